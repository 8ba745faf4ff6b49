.subckt comparator inp inn strobe en ibias out vdd vss

* enable and strobe inverters
xmpen enb en vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmnen enb en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmpst strobeb strobe vdd vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmnst strobeb strobe vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmpck clock strobeb vdd vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmnck clock strobeb vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* bias diode and tail, tail switched off by en
* a switch in series with the diode stalled the transient at the strobe edges, so
* the diode stays unswitched and the sink feeding ibias must itself turn off
xmpb ibias ibias vdd vdd sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmpt nt ibias vdd vdd sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmst tail enb nt vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* preamp input pair
* 32u/2u: weak inversion at 0.5 uA for a high gm/id, and area for matching
xmp1 da inp tail vdd sg13_hv_pmos w=32u l=2u as=19.2p ad=19.2p ps=65.2u pd=65.2u
xmp2 db inn tail vdd sg13_hv_pmos w=32u l=2u as=19.2p ad=19.2p ps=65.2u pd=65.2u

* cascodes with grounded gates, to keep the latch kickback off the inputs
* Their margin is mostly threshold less load voltage, so length helps little. 1u/4u lifts
* the sources a little and the lower loads below give the 0.1 V at ss.
xmc1 pa vss da vdd sg13_hv_pmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmc2 pb vss db vdd sg13_hv_pmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* loads, 1.83 Mohm: the gain is gm/id times the voltage across each, lowest at ff where the
* sheet is lowest, and the cascodes' margin is thinnest at ss where it is highest
xrla pa vss vss rhigh w=0.5u l=565u b=0
xrlb pb vss vss rhigh w=0.5u l=565u b=0

* the latch edges kick its inputs by hundreds of mV, and with the preamp driven hard the
* cascode on the high side leaves saturation and passes the kick on. 200 fF on each
* output takes most of that kick's charge before it reaches the inputs
xcpa pa vss cap_cmim w=11.55u l=11.55u
xcpb pb vss cap_cmim w=11.55u l=11.55u

* strongarm latch with nmos inputs, reset high while strobe is low
* its inputs sit near the nmos threshold, so its offset is mostly threshold mismatch
xmlt lt clock vss vss sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmli1 a1 pa lt vss sg13_hv_nmos w=2u l=1u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmli2 a2 pb lt vss sg13_hv_nmos w=2u l=1u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmln1 o1 o2 a1 vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmln2 o2 o1 a2 vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmlp1 o1 o2 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmlp2 o2 o1 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmr1 o1 clock vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmr2 o2 clock vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmr3 a1 clock vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmr4 a2 clock vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* equal inverter loads on the latch outputs, so the held state cannot tilt the next decision
xmb1 ob1 o1 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xnb1 ob1 o1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmb2 ob2 o2 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xnb2 ob2 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* nor sr latch holds the decision through reset
xmq1 q1 ob1 vdd vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmq2 q qb q1 vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmq3 q ob1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmq4 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmq5 qb1 ob2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmq6 qb q qb1 vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmq7 qb ob2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmq8 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* output buffer
xmpo out qb vdd vdd sg13_hv_pmos w=2u l=0.4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmno out qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u

.ends comparator
