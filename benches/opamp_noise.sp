* opamp_noise: filter op-amp alone in a gain of -1, inputs near vcm
.include ../spice/filter_opamp.spice

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib1 ibias1 0 2u
ib2 ibias2 0 2u

* differential source about vcm, through noiseless 1 Mohm resistors
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac 0.5 180
rip srcp sumn 1meg noisy=0
rin srcn sump 1meg noisy=0
rfp outp sumn 1meg noisy=0
rfn outn sump 1meg noisy=0

xop sump sumn outp outn vcm ibias1 ibias2 cm1 cm1 cm2 cm2 vdd 0 filter_opamp
cloadp outp 0 2p
cloadn outn 0 2p

* Nodes held only by leakage sit below the sparse solver's pivot threshold, and Newton
* failed at tt and ss, so every node gets 1e14 ohm and the threshold is lowered. KLU breaks .noise.
.option sparse rshunt=1e14 pivtol=1e-18
.control
op
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
set vocm = "$&vocm"
ac lin 1 1k 1k
let closed = mag(v(outp) - v(outn))
print closed
let noise_gain = 1 + closed
set noise_gain = "$&noise_gain"
noise v(outp, outn) vsp lin 1 1k 1k 1
setplot noise1
let density = onoise_spectrum / $noise_gain
let noise_nv = 1e9 * density
echo "output common mode $vocm V from vcm"
if abs($vocm) gt 0.1
  let noise_nv = 1e6
end
echo "noise_nv = $&noise_nv"
.endc
.end
