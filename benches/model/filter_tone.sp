* model: filter's distortion at the code found, driven from a low impedance at vcm
{includes}
.param peak={peak_v}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ib1 ibias1 0 2u
ib2 ibias2 0 2u

* code found, gate levels of the banks
vc5 code5 0 {gate5}
vc4 code4 0 {gate4}
vc3 code3 0 {gate3}
vc2 code2 0 {gate2}
vc1 code1 0 {gate1}
vc0 code0 0 {gate0}
vcb5 codeb5 0 {gateb5}
vcb4 codeb4 0 {gateb4}
vcb3 codeb3 0 {gateb3}
vcb2 codeb2 0 {gateb2}
vcb1 codeb1 0 {gateb1}
vcb0 codeb0 0 {gateb0}

* spike setting
vlfp lfp 0 0
vlfpb lfpb 0 {vdd}

* input amplifier's output stood in by 1 kohm, tone from zero phase
vinp sp vcm dc 0 sin(0 {peak} 1k)
vinn sn vcm dc 0 sin(0 {-peak} 1k)
rsp sp inp 1k
rsn sn inn 1k

xfilter inp inn outp outn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 lfp lfpb ibias1 ibias2 vdd 0 filter

* The C2 extensions' plates and their hold node start at vcm, where they sit at DC: from ground,
* gmin stepping failed and ngspice's transient fallback left the outputs far from vcm.
.nodeset v(xfilter.xnet.c2hold)={vcm} v(xfilter.xnet.c2p)={vcm} v(xfilter.xnet.c2n)={vcm}

* adc load
cloadp outp 0 2p
cloadn outn 0 2p

* linear stand-in on the same source, for the floor of the run
rstand sp stand 100k
cstand stand 0 10p

* Distortion near -100 dB needs a tighter tolerance than the kit's benches and a fixed
* step of 4000 points a period, so the stand-in's harmonics show the floor of the run.
.option reltol=1e-6

* KLU, because the sparse solver takes minutes a run on the extracted op-amp. At tt the two
* agreed within 0.3 dB from 40 mVpp up and differed only in the residue below.
.option klu

.control
save v(outp) v(outn) v(stand)
tran 0.25u 2.5m 0 0.25u
wrdata tone.txt v(outp)-v(outn) v(stand)
.endc
.end
