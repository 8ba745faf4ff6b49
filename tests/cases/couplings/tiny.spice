* tiny op-amp, coupling capacitors written by hand
.subckt filter_opamp inp inn outp outn vdd vss
X0 o1p inp tail1 tail1 sg13_hv_pmos w=2u l=1u
X1 o1n inn tail1 tail1 sg13_hv_pmos w=2u l=1u
X2 outp o1p vss vss sg13_hv_nmos w=4u l=1u
X3 outn o1n vss vss sg13_hv_nmos w=4u l=1u
X4 o1p n1 vss rhigh l=10u w=0.5u b=0
X5 n1 sense1 vss rhigh l=10u w=0.5u b=0
X6 o1n n2 vss rhigh l=10u w=0.5u b=0
X7 n2 sense1 vss rhigh l=10u w=0.5u b=0
X8 sense1 vdd vss vss sg13_hv_nmos w=1u l=1u
C0 outp vss 2f
C1 outp__1 vss 1.5e-15
C2 outn vss 3.0f
C3 outp vdd 1f
C4 outn vdd 0.9f
C5 o1p tail1 0.20f
C6 o1n tail1 0.25f
C7 n1 vss 0.4f
C8 n2 vss 0.1f
C9 n1 n2 5f
C10 outp outn 7f
C11 body outp 6f
C12 body vss 9f
Rfloat0 body 0 1e15
.ends filter_opamp
