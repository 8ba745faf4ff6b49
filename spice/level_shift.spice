.subckt level_shift in out outb vdd vddd vss

* input inverter on vddd
xmpi inb in vddd vddd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmni inb in vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* pull-downs, driven from 1.08 V at ss
xmn1 x in vss vss sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmn2 y inb vss vss sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* cross-coupled loads
* 0.5u/2u: weak enough for the pull-downs to win at ss
xmp1 x y vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmp2 y x vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* keeper on the vdd side: holds y low, so out low, while in is low, even with vddd absent
* without it both latch nodes rose together with vdd during a ramp ahead of vddd and the
* latch resolved either way, turning on cal's current sources in reset
* 0.5u/8u: weak enough for the in pull-down to take w at 1.08 V
xmk w y vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmkn w in vss vss sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmky y w vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* output drivers
xmpo out x vdd vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmno out x vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmpob outb y vdd vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmnob outb y vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u

cw_inb inb vss 5f
cw_x x vss 5f
cw_y y vss 5f
cw_w w vss 2f

.ends level_shift
