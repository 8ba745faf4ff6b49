* model: filter alone at the code found, driven from a low impedance at vcm
{includes}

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

* input amplifier's output stood in by a noiseless 1 kohm
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac 0.5 180
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0

xfilter inp inn outp outn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 lfp lfpb ibias1 ibias2 vdd 0 filter

* The C2 extensions' plates and their hold node start at vcm, where they sit at DC: from ground,
* gmin stepping failed and ngspice's transient fallback left the outputs far from vcm.
.nodeset v(xfilter.xnet.c2hold)={vcm} v(xfilter.xnet.c2p)={vcm} v(xfilter.xnet.c2n)={vcm}

* adc load
cloadp outp 0 2p
cloadn outn 0 2p

.option sparse

.control
op
print v(outp) v(outn)
noise v(outp,outn) vinp lin 721 300 7500 1
setplot noise1
wrdata filter_noise.txt onoise_spectrum
ac dec 40 10 1meg
wrdata filter_wide.txt v(outp)-v(outn)
.endc
.end
