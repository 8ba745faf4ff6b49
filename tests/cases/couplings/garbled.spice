* a capacitor value cut short
.subckt filter_opamp inp inn outp outn vdd vss
X0 o1p inp tail1 tail1 sg13_hv_pmos w=2u l=1u
C0 outp vss 2f
C1 outn vss 3.0fF.
.ends filter_opamp
