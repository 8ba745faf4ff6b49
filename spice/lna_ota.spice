.subckt lna_ota inp inn outp outn vcm ibias vdd vss
xcore inp inn outp outn cmfb ibias vdd vss lna_ota_core
xcmfb outp outn vcm cmfb ibias vdd vss lna_ota_cmfb
.ends lna_ota

* The common-mode sense is a separate cell so that the loop bench can break the
* output node ahead of it and see both loops at one point.
.subckt lna_ota_core inp inn outp outn cmfb ibias vdd vss

* bias input, 2 uA
xpb ibias ibias vdd vdd sg13_hv_pmos w=4u l=4u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* tail, 18 uA
xpt tail ibias vdd vdd sg13_hv_pmos w=36u l=4u ng=4 as=21.6p ad=21.6p ps=73.2u pd=73.2u

* input pair
* 600u/0.6u: weak inversion for about 190 uS at 9 uA, and area for flicker noise
* wells on vdd: the reverse body bias steepens the subthreshold slope
xp1 foldn inp tail vdd sg13_hv_pmos w=600u l=0.6u ng=60 as=360p ad=360p ps=1201.2u pd=1201.2u
xp2 foldp inn tail vdd sg13_hv_pmos w=600u l=0.6u ng=60 as=360p ad=360p ps=1201.2u pd=1201.2u

* fixed sinks, 8 uA
* 14u/8u: low gm keeps their noise a few percent of the pair's
xn1 foldn nref vss vss sg13_hv_nmos w=14u l=8u ng=2 as=8.4p ad=8.4p ps=29.2u pd=29.2u
xn2 foldp nref vss vss sg13_hv_nmos w=14u l=8u ng=2 as=8.4p ad=8.4p ps=29.2u pd=29.2u

* common-mode controlled sinks, 2 uA
xn3 foldn cmfb vss vss sg13_hv_nmos w=4u l=2u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xn4 foldp cmfb vss vss sg13_hv_nmos w=4u l=2u as=2.4p ad=2.4p ps=9.2u pd=9.2u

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
xn7 nref nref vss vss sg13_hv_nmos w=1u l=8u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* cascode bias, 0.25 uA each
* long diodes set about 0.3 V across the sinks and the output sources
xp8 vbnc ibias vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xn8 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=20u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xn9 vbpc nref vss vss sg13_hv_nmos w=0.5u l=8u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xp9 vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* wire loads
cw_tail tail vss 10f
cw_foldp foldp vss 10f
cw_foldn foldn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_nref nref vss 5f
cw_vbnc vbnc vss 5f
cw_vbpc vbpc vss 5f
.ends lna_ota_core

.subckt lna_ota_cmfb outp outn vcm cmfb ibias vdd vss

* tails, 0.5 uA each
xpt1 tail1 ibias vdd vdd sg13_hv_pmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xpt2 tail2 ibias vdd vdd sg13_hv_pmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* sense pairs
* 2u/4u: low gm keeps the common-mode crossover below the mirror pole
xc1 vss outp tail1 tail1 sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xc2 cmfb vcm tail1 tail1 sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xc3 vss outn tail2 tail2 sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xc4 cmfb vcm tail2 tail2 sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* mirror into the sinks, 1:4
xnf cmfb cmfb vss vss sg13_hv_nmos w=1u l=2u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* wire loads
cw_cmfb cmfb vss 10f
cw_tail1 tail1 vss 5f
cw_tail2 tail2 vss 5f
.ends lna_ota_cmfb
