.subckt lna_ota inp inn outp outn vcm cm cmg ibias vdd vss

* bias input, 2 uA
xpb ibias ibias vdd vdd sg13_hv_pmos w=4u l=4u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* tail, 18 uA
xpt tail ibias vdd vdd sg13_hv_pmos w=36u l=4u ng=4 as=21.6p ad=21.6p ps=73.2u pd=73.2u

* input pair
* 600u/0.6u: weak inversion for about 190 uS at 9 uA, and area for flicker noise
* wells on vdd: the reverse body bias steepens the subthreshold slope
xp1 foldn inp tail vdd sg13_hv_pmos w=600u l=0.6u ng=60 as=360p ad=360p ps=1201.2u pd=1201.2u
xp2 foldp inn tail vdd sg13_hv_pmos w=600u l=0.6u ng=60 as=360p ad=360p ps=1201.2u pd=1201.2u

* fixed sinks, 7.5 uA
* Sink noise is flicker and scales with I/L^2, so the sinks are long. 14u/16u runs
* near 0.45 V of overdrive, which also halves their gm against the first cut.
* Fingers of 1u match the reference diode, whose narrow width otherwise skews the ratio.
xn1 foldn nref vss vss sg13_hv_nmos w=14u l=16u ng=14 as=8.4p ad=8.4p ps=29.2u pd=29.2u
xn2 foldp nref vss vss sg13_hv_nmos w=14u l=16u ng=14 as=8.4p ad=8.4p ps=29.2u pd=29.2u

* common-mode controlled sinks, 2.5 uA
* l=12u keeps their gate load, and so the mirror pole, above the common-mode crossover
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
* xn8 sets about 0.55 V across the sinks at ss, 0 C
xp8 vbnc ibias vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xn8 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xn9 vbpc nref vss vss sg13_hv_nmos w=0.5u l=16u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp9 vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* common-mode sense
* Capacitors average the outputs, so the sense stays linear over the whole swing and
* loads the outputs with no resistance. Pseudo-resistors set the dc level of sense.
* They are odd in voltage, so a large differential swing leaves no dc on sense.
xcsp outp sense cap_cmim w=25.8u l=25.8u
xcsn outn sense cap_cmim w=25.8u l=25.8u
xrsp outp sense lna_ota_pseudo
xrsn outn sense lna_ota_pseudo

* reference copy of the sense network on vcm
* It sees the same capacitive division from a cold start, so the outputs come up at
* vcm even though the pseudo-resistors take seconds to level sense.
xcrp vcm ref cap_cmim w=25.8u l=25.8u
xcrn vcm ref cap_cmim w=25.8u l=25.8u
xrrp vcm ref lna_ota_pseudo
xrrn vcm ref lna_ota_pseudo

* sense pair, 1 uA tail
* 1u/8u: low gm puts the common-mode crossover near 450 kHz, below the mirror pole
xpc tailc ibias vdd vdd sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xc1 dump sense tailc tailc sg13_hv_pmos w=1u l=8u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xc2 cm ref tailc tailc sg13_hv_pmos w=1u l=8u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* mirror into the sinks, 1:5 through cm and cmg
* xnd only copies the drain voltage of xnf, so the pair splits evenly at balance
xnf cm cm vss vss sg13_hv_nmos w=1u l=12u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xnd dump dump vss vss sg13_hv_nmos w=1u l=12u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* wire loads and bottom plates (about 20 fF a sense capacitor)
cw_tail tail vss 10f
cw_foldp foldp vss 10f
cw_foldn foldn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_nref nref vss 5f
cw_vbnc vbnc vss 5f
cw_vbpc vbpc vss 5f
cw_cm cm vss 5f
cw_tailc tailc vss 5f
cb_sense sense vss 45f
cb_ref ref vss 45f
.ends lna_ota

* three back-to-back pairs, as across the feedback capacitors
.subckt lna_ota_pseudo a b
xr1a a m1 m1 m1 sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr1b r1 m1 m1 m1 sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr2a r1 m2 m2 m2 sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr2b r2 m2 m2 m2 sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr3a r2 m3 m3 m3 sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xr3b b m3 m3 m3 sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
.ends lna_ota_pseudo
