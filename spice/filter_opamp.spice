* The common-mode loops close outside the cell, from cm1 to cm1g and cm2 to cm2g, so
* that filter_loop can open them at the pins of the drawn cell.
.subckt filter_opamp inp inn outp outn vcm ibias1 ibias2 cm1 cm1g cm2 cm2g vdd vss

* bias
xpb1 ibias1 ibias1 vdd vdd sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=21.2u pd=21.2u
xpt1a tail1 ibias1 vdd vdd sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=21.2u pd=21.2u
xpt1b tail1 ibias1 vdd vdd sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=21.2u pd=21.2u
xptc1 tailc1 ibias1 vdd vdd sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=21.2u pd=21.2u
xpb2 ibias2 ibias2 vdd vdd sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=21.2u pd=21.2u
xpr vref1 ibias2 vdd vdd sg13_hv_pmos w=5u l=2u as=3p ad=3p ps=11.2u pd=11.2u
* replica of the output driver at 1 uA sets the stage-1 output level
xnr vref1 vref1 vss vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xntc2a tailc2 vref1 vss vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xntc2b tailc2 vref1 vss vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* input pair
* 60u/1.5u: weak inversion for gm1, area for flicker noise
xp1 o1p inp tail1 tail1 sg13_hv_pmos w=60u l=1.5u as=36p ad=36p ps=121.2u pd=121.2u
xp2 o1n inn tail1 tail1 sg13_hv_pmos w=60u l=1.5u as=36p ad=36p ps=121.2u pd=121.2u

* stage-1 loads
* 3u/8u units: low gm and large area for flicker noise
xn1a o1p cm1g vss vss sg13_hv_nmos w=3u l=8u as=1.8p ad=1.8p ps=7.2u pd=7.2u
xn1b o1p cm1g vss vss sg13_hv_nmos w=3u l=8u as=1.8p ad=1.8p ps=7.2u pd=7.2u
xn2a o1n cm1g vss vss sg13_hv_nmos w=3u l=8u as=1.8p ad=1.8p ps=7.2u pd=7.2u
xn2b o1n cm1g vss vss sg13_hv_nmos w=3u l=8u as=1.8p ad=1.8p ps=7.2u pd=7.2u

* stage-1 cm sense
* 8 Mohm a half, long because the sense loads the stage-1 output and so sets its gain
* drawn as 50 straight segments of 49.41u, interleaved with the other half, same leff
xrs1p o1p sense1 vss rhigh w=0.5u l=48.745u b=49
xrs1n o1n sense1 vss rhigh w=0.5u l=48.745u b=49
xcs1p o1p sense1 cap_cmim w=8.15u l=8.15u
xcs1n o1n sense1 cap_cmim w=8.15u l=8.15u

* stage-1 cmfb, reference side diode drives the loads
xpc1a dc1 sense1 tailc1 tailc1 sg13_hv_pmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xpc1b cm1 vref1 tailc1 tailc1 sg13_hv_pmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xnc1a dc1 dc1 vss vss sg13_hv_nmos w=3u l=8u as=1.8p ad=1.8p ps=7.2u pd=7.2u
xnc1b cm1 cm1 vss vss sg13_hv_nmos w=3u l=8u as=1.8p ad=1.8p ps=7.2u pd=7.2u

* output stage, class a
* 56u/1u at 14 uA, because the pull-up must restore a sampling adc's
* kick within its track before the kick's charge reaches the filter state
xn3 outp o1p vss vss sg13_hv_nmos w=56u l=1u as=33.6p ad=33.6p ps=113.2u pd=113.2u
xn4 outn o1n vss vss sg13_hv_nmos w=56u l=1u as=33.6p ad=33.6p ps=113.2u pd=113.2u
* 75u/1u carries the driver's 14 uA and the bleed's 1 uA at the cmfb's balance
xp3 outp cm2g vdd vdd sg13_hv_pmos w=75u l=1u as=45p ad=45p ps=151.2u pd=151.2u
xp4 outn cm2g vdd vdd sg13_hv_pmos w=75u l=1u as=45p ad=45p ps=151.2u pd=151.2u

* output bleed, 1 uA a side
* With the input pair starved (input common mode near vdd) stage 1 falls to vss and the
* drivers turn off, so without a fixed pull-down the outputs stayed at vdd.
xn5 outp vref1 vss vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xn6 outn vref1 vss vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* miller compensation
* rz well above 1/gm2 puts the zero in the left half plane, near the output pole
xrzp o1p nzp vss rhigh w=0.5u l=5.46u b=0
xrzn o1n nzn vss rhigh w=0.5u l=5.46u b=0
* 4 pF with gm1 sets the gbw, and splits the poles with gm2
xccp nzp outp cap_cmim w=51.6u l=51.6u
xccn nzn outn cap_cmim w=51.6u l=51.6u

* output cm sense
* drawn as 26 straight segments of 47.505u, interleaved with the other half, same leff
xrs2p outp sense2 vss rhigh w=0.5u l=46.855u b=25
xrs2n outn sense2 vss rhigh w=0.5u l=46.855u b=25
xcs2p outp sense2 cap_cmim w=11.5u l=11.5u
xcs2n outn sense2 cap_cmim w=11.5u l=11.5u

* output cmfb, vcm side diode drives the pmos loads
xnc2a dc2 sense2 tailc2 vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xnc2b cm2 vcm tailc2 vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xpc2a dc2 dc2 vdd vdd sg13_hv_pmos w=5u l=1u as=3p ad=3p ps=11.2u pd=11.2u
xpc2b cm2 cm2 vdd vdd sg13_hv_pmos w=5u l=1u as=3p ad=3p ps=11.2u pd=11.2u

.ends filter_opamp
