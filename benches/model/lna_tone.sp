* model: input amplifier's distortion, loaded by the filter's input resistors
{includes}
.param peak={peak_v}

* supplies and bias from a ramp
vdd vdd 0 pwl(0 0 20u {vdd})
vcm vcm 0 pwl(0 0 20u {vcm})
ib ibias 0 pwl(0 0 20u 2u)

* settle closed through the ramp, opened at 200 us
vsettle settlesrc 0 pwl(0 0 20u {vdd} 200u {vdd} 200.02u 0)
vsettleb settlebsrc 0 pwl(0 0 20u 0 200u 0 200.02u {vdd})
rsettle settlesrc settle 1k
rsettleb settlebsrc settleb 1k

* electrode through 10 kohm a side, tone from zero phase after settle opens
vsp srcp 0 dc 0 sin(0 {peak} 1k 250u)
vsn srcn 0 dc 0 sin(0 {-peak} 1k 250u)
rsp srcp inp 10k
rsn srcn inn 10k

xlna inp inn outp outn vcm settle settleb ibias vdd 0 lna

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

* filter input at its own code: r1 to the virtual ground, c and wiring
xr1p outp filt code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd 0 rbank scale=4
xr1n outn filt code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd 0 rbank scale=4
vfilt filt 0 pwl(0 0 20u {vcm})
c1p outp 0 0.5p
c1n outn 0 0.5p

* linear stand-in on the same source, for the floor of the run
rstand srcp stand 100k
cstand stand 0 10p

* Distortion near -100 dB needs a tighter tolerance than the kit's benches and a fixed
* step of 4000 points a period, so the stand-in's harmonics show the floor of the run.
.option reltol=1e-6

.control
save v(outp) v(outn) v(stand)
tran 0.25u 2.5m 0 0.25u uic
wrdata tone.txt v(outp)-v(outn) v(stand)
.endc
.end
