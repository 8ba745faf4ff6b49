.subckt cal rext ibias cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0
+ code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0
+ settle_lv settle settleb vdd vddd vss

* level shifters
xls5 code_lv5 code5 codeb5 vdd vddd vss level_shift
xls4 code_lv4 code4 codeb4 vdd vddd vss level_shift
xls3 code_lv3 code3 codeb3 vdd vddd vss level_shift
xls2 code_lv2 code2 codeb2 vdd vddd vss level_shift
xls1 code_lv1 code1 codeb1 vdd vddd vss level_shift
xls0 code_lv0 code0 codeb0 vdd vddd vss level_shift
xlss settle_lv settle settleb vdd vddd vss level_shift
xlse cal_en en enb vdd vddd vss level_shift
xlst strobe strobe_hv strobe_hvb vdd vddd vss level_shift

* reference leg, left on after calibration because a starved bias sink stalled supply ramps
* cascode gate on the ibias pin, 250 kohm below g1
* 5u/32u: gm/id 2.8, so about 0.14 % current mismatch (1 sigma) from threshold alone
xmr tr g1 vdd vdd sg13_hv_pmos w=5u l=32u as=3p ad=3p ps=11.2u pd=11.2u
* 10u/1u: cascodes near weak inversion leave the mirror in saturation at ff
xcr g1 ibias tr vdd sg13_hv_pmos w=10u l=1u as=6p ad=6p ps=21.2u pd=21.2u
xrc g1 ibias vss rhigh w=0.5u l=77.1u b=0

* comparator bias sink held off with cal
xnbo nbias enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* replica source
xma sa g1 vdd vdd sg13_hv_pmos w=5u l=32u as=3p ad=3p ps=11.2u pd=11.2u
xsa ta enb sa vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xca rep ibias ta vdd sg13_hv_pmos w=10u l=1u as=6p ad=6p ps=21.2u pd=21.2u

* reference source
xmb sb g1 vdd vdd sg13_hv_pmos w=5u l=32u as=3p ad=3p ps=11.2u pd=11.2u
xsb tb enb sb vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xcb refs ibias tb vdd sg13_hv_pmos w=10u l=1u as=6p ad=6p ps=21.2u pd=21.2u

* comparator bias, 1 uA sunk from its ibias pin
xmc sc g1 vdd vdd sg13_hv_pmos w=5u l=32u as=3p ad=3p ps=11.2u pd=11.2u
xsc tc enb sc vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xcc nbias ibias tc vdd sg13_hv_pmos w=10u l=1u as=6p ad=6p ps=21.2u pd=21.2u
xnd nbias nbias vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xns icmp nbias vss vss sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* replica bank and half-lsb segment, same width as the bank so it tracks the sheet
xrep rep vss code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss rbank
xrhalf refs rext vss rhigh w=0.5u l=1.9857u b=0

* comparator, refs against rep
xcmp refs rep strobe_hv en icmp decision vdd vss comparator

* decision back to vddd
xmpd1 decisionb decision vddd vddd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmnd1 decisionb decision vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmpd2 cmp decisionb vddd vddd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmnd2 cmp decisionb vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u

cw_g1 g1 vss 10f
cw_ibias ibias vss 10f
cw_rep rep vss 10f
cw_refs refs vss 10f
cw_nbias nbias vss 5f
cw_icmp icmp vss 5f

.ends cal
