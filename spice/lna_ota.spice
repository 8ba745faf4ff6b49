.subckt lna_ota inp inn outp outn vcm cm cmg ibias vdd vss

* bias input, 2 uA
xpb ibias ibias vdd vdd sg13_hv_pmos w=4u l=4u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* tail, 18 uA
xpt tail ibias vdd vdd sg13_hv_pmos w=36u l=4u ng=4 as=21.6p ad=21.6p ps=73.2u pd=73.2u

* input pair
* 400u/0.9u: weak inversion at 9 uA, and area for flicker noise
* wells on vdd: the reverse body bias steepens the subthreshold slope
* Mismatch of this pair sets the CMRR, which came out better at l=0.9u than at 600u/0.6u
* of the same area.
xp1 foldn inp tail vdd sg13_hv_pmos w=400u l=0.9u ng=40 as=240p ad=240p ps=801.2u pd=801.2u
xp2 foldp inn tail vdd sg13_hv_pmos w=400u l=0.9u ng=40 as=240p ad=240p ps=801.2u pd=801.2u

* fixed sinks, 5 uA
* Sink noise is flicker and scales with I/L^2, so the sinks are long. Fingers of 1u match
* the reference diode, whose narrow width skews the ratio. They carry only half of the 10 uA
* a side, so that their ratio error over the corners, which the common-mode loop must take up,
* stays small.
xn1 foldn nref vss vss sg13_hv_nmos w=9u l=16u ng=9 as=5.4p ad=5.4p ps=19.2u pd=19.2u
xn2 foldp nref vss vss sg13_hv_nmos w=9u l=16u ng=9 as=5.4p ad=5.4p ps=19.2u pd=19.2u

* common-mode controlled sinks, 5 uA
* Long for their flicker noise, like the fixed sinks. They copy xnf 5:2 rather than 5:1, so the
* gate load of cmg stays small against the transconductance of xnf, and at l=12u the mirror pole
* needs only the lead of xca and xcb to keep the phase margin.
xn3 foldn cmg vss vss sg13_hv_nmos w=5u l=12u ng=5 as=3p ad=3p ps=11.2u pd=11.2u
xn4 foldp cmg vss vss sg13_hv_nmos w=5u l=12u ng=5 as=3p ad=3p ps=11.2u pd=11.2u

* cascodes
xn5 outn vbnc foldn vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xn6 outp vbnc foldp vss sg13_hv_nmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xp5 outn vbpc topn vdd sg13_hv_pmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xp6 outp vbpc topp vdd sg13_hv_pmos w=4u l=1u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* output sources, 1 uA
xp3 topn ibias vdd vdd sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xp4 topp ibias vdd vdd sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* sink reference, 0.5 uA
xp7 nref ibias vdd vdd sg13_hv_pmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xn7 nref nref vss vss sg13_hv_nmos w=1u l=16u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* cascode bias, 0.25 uA each
* xn8 is long so that the sinks keep their saturation margin at ss, 0 C
xp8 vbnc ibias vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xn8 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xn9 vbpc nref vss vss sg13_hv_nmos w=0.5u l=16u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp9 vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* common-mode sense, 2 uA a tail
* Each output is compared with vcm by a pMOS pair whose sources are split by rhigh. The pair
* stays linear while the current in the resistor is below its tail, so tail current times
* resistance sets the sensed range and the resistance alone sets the sense gain. Twice the
* current across half the resistance of a 1 uA sense keeps the range and makes up for the
* 5:2 mirror below.
xta1 sa1 ibias vdd vdd sg13_hv_pmos w=4u l=4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xta2 sa2 ibias vdd vdd sg13_hv_pmos w=4u l=4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xtb1 sb1 ibias vdd vdd sg13_hv_pmos w=4u l=4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xtb2 sb2 ibias vdd vdd sg13_hv_pmos w=4u l=4u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* wells on the sources, wide and short for a low gate-source drop, which sets the top of
* the sensed range at ss, 3.0 V, 0 C
xa1 dump outp sa1 sa1 sg13_hv_pmos w=32u l=1u ng=4 as=19.2p ad=19.2p ps=65.2u pd=65.2u
xa2 cm vcm sa2 sa2 sg13_hv_pmos w=32u l=1u ng=4 as=19.2p ad=19.2p ps=65.2u pd=65.2u
xb1 dump outn sb1 sb1 sg13_hv_pmos w=32u l=1u ng=4 as=19.2p ad=19.2p ps=65.2u pd=65.2u
xb2 cm vcm sb2 sb2 sg13_hv_pmos w=32u l=1u ng=4 as=19.2p ad=19.2p ps=65.2u pd=65.2u
xra sa1 sa2 vss rhigh w=0.5u l=45u b=3
xrb sb1 sb2 vss rhigh w=0.5u l=45u b=3

* about 120 fF across each resistor
* The zero it adds near the crossover buys back the phase that the long mirror costs.
xca sa1 sa2 cap_cmim w=8.9u l=8.9u
xcb sb1 sb2 cap_cmim w=8.9u l=8.9u

* output capacitors, about 0.8 pF each, bottom plate on vss
* They set the dominant pole of both loops. The filter's input and the wiring add little to the
* outputs, and without these the common-mode loop would cross over where the mirror and
* folding-node poles leave too little phase.
xcop outp vss cap_cmim w=23u l=23u
xcon outn vss cap_cmim w=23u l=23u

* sense difference into the sinks, 2 uA at balance
* xns takes the output-side current that xnd mirrors from cm, so both sides of each pair act
* and only xpc's current reaches xnf at balance. The sinks copy xnf 5:2.
* l=3.69u trims xpc, and with it the static common-mode error, to the middle of its spread
* over the corners.
xpc cm ibias vdd vdd sg13_hv_pmos w=4u l=3.69u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xnd dump dump vss vss sg13_hv_nmos w=2u l=6u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xns cm dump vss vss sg13_hv_nmos w=2u l=6u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xnf cm cm vss vss sg13_hv_nmos w=2u l=12u as=1.2p ad=1.2p ps=5.2u pd=5.2u

.ends lna_ota

