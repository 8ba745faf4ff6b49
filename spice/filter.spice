.subckt filter inp inn outp outn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 ibias1 ibias2 vdd vss
xnet inp inn outp outn sump sumn code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss filter_network
xop sumn sump outp outn vcm ibias1 ibias2 cm1 cm1 cm2 cm2 vdd vss filter_opamp
.ends filter

* The passive network is a subcircuit of its own so that filter_loop can close it around
* the opened amplifier core.
.subckt filter_network inp inn outp outn sump sumn code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss

* banks, switch ends on the quieter node
xr1p inp xp code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss rbank scale=4
xr2p outp xp code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss rbank scale=8
xr3p xp sump code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss rbank scale=0.89
xr1n inn xn code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss rbank scale=4
xr2n outn xn code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss rbank scale=8
xr3n xn sumn code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss rbank scale=0.89

* c1 floats between the halves, 11.25 pF as two halves turned opposite ways so each
* side carries one bottom plate
xc1a xp xn cap_cmim w=61.2u l=61.2u
xc1b xn xp cap_cmim w=61.2u l=61.2u

* c2, 2.8 pF, bottom plate on the output
xc2p sump outp cap_cmim w=43.1u l=43.1u
xc2n sumn outn cap_cmim w=43.1u l=43.1u

* wire and bottom plates
cw_xp xp vss 120f
cw_xn xn vss 120f
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_outp outp vss 70f
cw_outn outn vss 70f

.ends filter_network
