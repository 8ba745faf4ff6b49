.subckt lna inp inn outp outn vcm settle settleb ibias vdd vss
xnetp inp sumn outp settle settleb vdd vss lna_network
xnetn inn sump outn settle settleb vdd vss lna_network
xota sump sumn outp outn vcm cmfb cmfb ibias vdd vss lna_ota
.ends lna

* One half of the capacitive network. It is a separate cell so that the loop bench
* can open the amplifier output ahead of it.
.subckt lna_network in sum out settle settleb vdd vss

* input capacitor, 20 units of 0.5 pF
* Bottom plates face the summing node. The kit puts a 55 mohm resistor in series
* with the top plate, and on a node held only by the pseudo-resistor it leaves
* the DC matrix singular.
xcin1 in sum cap_cmim w=18.2u l=18.2u
xcin2 in sum cap_cmim w=18.2u l=18.2u
xcin3 in sum cap_cmim w=18.2u l=18.2u
xcin4 in sum cap_cmim w=18.2u l=18.2u
xcin5 in sum cap_cmim w=18.2u l=18.2u
xcin6 in sum cap_cmim w=18.2u l=18.2u
xcin7 in sum cap_cmim w=18.2u l=18.2u
xcin8 in sum cap_cmim w=18.2u l=18.2u
xcin9 in sum cap_cmim w=18.2u l=18.2u
xcin10 in sum cap_cmim w=18.2u l=18.2u
xcin11 in sum cap_cmim w=18.2u l=18.2u
xcin12 in sum cap_cmim w=18.2u l=18.2u
xcin13 in sum cap_cmim w=18.2u l=18.2u
xcin14 in sum cap_cmim w=18.2u l=18.2u
xcin15 in sum cap_cmim w=18.2u l=18.2u
xcin16 in sum cap_cmim w=18.2u l=18.2u
xcin17 in sum cap_cmim w=18.2u l=18.2u
xcin18 in sum cap_cmim w=18.2u l=18.2u
xcin19 in sum cap_cmim w=18.2u l=18.2u
xcin20 in sum cap_cmim w=18.2u l=18.2u

* feedback capacitor, one unit
xcf out sum cap_cmim w=18.2u l=18.2u

* pseudo-resistor, three back-to-back pairs
* 0.5u/3u: the off current of a pair sets the corner and its 1/f^2 noise below 100 Hz,
* which 3u instead of 2u brings down at ff, 70 C
xr1a out m1 m1 m1 sg13_hv_pmos w=0.5u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr1b r1 m1 m1 m1 sg13_hv_pmos w=0.5u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr2a r1 m2 m2 m2 sg13_hv_pmos w=0.5u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr2b r2 m2 m2 m2 sg13_hv_pmos w=0.5u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr3a r2 m3 m3 m3 sg13_hv_pmos w=0.5u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr3b sum m3 m3 m3 sg13_hv_pmos w=0.5u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* settle switch
* kept small because its junction leakage flows through the pseudo-resistor
* An nMOS alone, because both ends sit near vcm, where it still conducts at ss. A pMOS beside
* it put its larger junction leakage, and that leakage's shot noise, on the summing node.
xsn out settle sum vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* bottom plates, about 10 fF a unit
cb_sum sum vss 210f

* wire loads
cw_sum sum vss 20f
cw_in in vss 20f
.ends lna_network
