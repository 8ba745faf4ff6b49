.subckt bias iref ib_lna ib_flt1 ib_flt2 ib_cal vcm vdd vss

* reference stack, 1 uA
* 2u/4u units sit near 0.2 V of overdrive at 1 uA, long for matching
xm1 g1 g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xm2 iref iref g1 vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* input amplifier, 2 uA
xl1a sl1a g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xl1b sl1b g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xl2a ib_lna iref sl1a vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xl2b ib_lna iref sl1b vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* filter op-amp first stage, 2 uA
xf1a sf1a g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xf1b sf1b g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xf2a ib_flt1 iref sf1a vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xf2b ib_flt1 iref sf1b vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* filter op-amp output stage, 2 uA
xo1a so1a g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xo1b so1b g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xo2a ib_flt2 iref so1a vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xo2b ib_flt2 iref so1b vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* calibration, 1 uA
xc1 sc1 g1 vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xc2 ib_cal iref sc1 vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* common-mode reference, about 1 uA
* two equal 1.65 Mohm arms of rhigh give vdd/2 at any sheet; 5 pF sets 4 us
xrtop vdd vcm vss rhigh w=0.5u l=509.4u b=0
xrbot vcm vss vss rhigh w=0.5u l=509.4u b=0
xcvcm vcm vss cap_cmim w=57.7u l=57.7u

* wire
cw1 g1 vss 10f
cw2 iref vss 10f
cw3 vcm vss 20f

.ends bias
