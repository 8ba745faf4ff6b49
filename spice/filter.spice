.subckt filter inp inn outp outn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 lfp lfpb ibias1 ibias2 vdd vss
xnet inp inn outp outn sump sumn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 lfp lfpb vdd vss filter_network
xop sumn sump outp outn vcm ibias1 ibias2 cm1 cm1 cm2 cm2 vdd vss filter_opamp
.ends filter

* The passive network is a subcircuit of its own so that filter_loop can close it around
* the opened amplifier core.
.subckt filter_network inp inn outp outn sump sumn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 lfp lfpb vdd vss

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

* lfp setting: c1 and c2 times 3.75, banks unchanged
* Scaling the banks instead scales the rhigh's own capacitance with them, which raises Q
* and leaves the cutoff above 2.09 kHz.

* c1 extension, 2.75 x 11.25 pF as two opposite halves
* Each half has a gate at both plates, so in the spike setting both plates sit at vcm
* through the hold gates and xp, xn see only the off gates' junctions.
xc1xa c1ap c1am cap_cmim w=101.5u l=101.5u
xc1xb c1bp c1bm cap_cmim w=101.5u l=101.5u

* series gates, 1u/0.45u with 2u/0.4u: two in series with a 15.45 pF half keep the extra
* zero well above 100 kHz wherever xp and xn swing
xs1an xp lfp c1ap vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs1ap xp lfpb c1ap vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xs1bn xn lfp c1am vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs1bp xn lfpb c1am vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xs1cn xn lfp c1bp vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs1cp xn lfpb c1bp vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xs1dn xp lfp c1bm vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs1dp xp lfpb c1bm vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* hold gates, minimum size: they carry only the plates' charge when the setting changes
xh1an c1ap lfpb vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xh1ap c1ap lfp vcm vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xh1bn c1am lfpb vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xh1bp c1am lfp vcm vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xh1cn c1bp lfpb vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xh1cp c1bp lfp vcm vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xh1dn c1bm lfpb vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xh1dp c1bm lfp vcm vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* c2 extension, 2.75 x 2.8 pF, bottom plate on the output
xc2xp c2p outp cap_cmim w=71.5u l=71.5u
xc2xn c2n outn cap_cmim w=71.5u l=71.5u

* series gates on the summing-node side, 0.5u/0.45u with 1u/0.4u: the zero with 7.67 pF stays
* above 1 MHz, and the summing node gets the least junction
xs2pn sump lfp c2p vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xs2pp sump lfpb c2p vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs2nn sumn lfp c2n vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xs2np sumn lfpb c2n vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* hold gates to c2hold
* The switched-out extension keeps the output's charge against vcm, close to what it needs
* against the summing node, so a change to lfp under signal is seamless. Shorted to the output
* instead, it would step the output by about 70 % of its value at the change, and the filter
* would take a few hundred microseconds to recover. The cost is 7.67 pF on each output for the
* differential signal in the spike setting.
xh2pn c2p lfpb c2hold vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xh2pp c2p lfp c2hold vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xh2nn c2n lfpb c2hold vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xh2np c2n lfp c2hold vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* c2hold to vcm, 2 Mohm
* The differential signal leaves c2hold at rest, but the outputs' common mode reaches it through
* 15.3 pF, and vcm is the reference of both common-mode loops. 2 Mohm passes vcm about an eighth
* of that drive near the loops' crossovers (about 100 kHz) and holds c2hold at vcm at DC.
xrhold c2hold vcm vss rhigh w=0.5u l=617.6u b=0

* wire and bottom plates
cw_xp xp vss 130f
cw_xn xn vss 130f
cw_sump sump vss 15f
cw_sumn sumn vss 15f
cw_outp outp vss 240f
cw_outn outn vss 240f
cw_c1am c1am vss 320f
cw_c1bm c1bm vss 320f
cw_c1ap c1ap vss 10f
cw_c1bp c1bp vss 10f
cw_c2p c2p vss 10f
cw_c2n c2n vss 10f
cw_c2hold c2hold vss 10f
cw_lfp lfp vss 30f
cw_lfpb lfpb vss 30f

.ends filter_network
