* pair, extracted by Magic
.subckt pair inp inn da db tail vdd vss
X0 vdd vdd vdd vdd sg13_hv_pmos ad=2.72p pd=16.68u as=42.2656p ps=0.32176m w=8u l=2u pre_layout=0
X1 da inp tail vdd sg13_hv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X2 tail inp da vdd sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=2u pre_layout=0
X3 db inn tail vdd sg13_hv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X4 net_a net_b vss rhigh l=47.085u w=0.5u b=0
X5 db inn tail vdd sg13_hv_pmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=2u pre_layout=0
X6 tail vss vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X7 da inp tail vdd sg13_hv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=4u l=2u pre_layout=0
C0 da db 1.5f
.ends pair
