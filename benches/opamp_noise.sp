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

* Nodes held only by leakage sit below the sparse solver's pivot threshold, so every node gets
* 1e14 ohm and the threshold is lowered. KLU breaks .noise.
.option sparse rshunt=1e14 pivtol=1e-18

* Newton from ground drives the outputs below ground and cuts stage 1 off, so the outputs start
* at vcm and stage 1 near its own level (0.5 to 0.7 V at every corner).
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xop.o1p)=0.6 v(xop.o1n)=0.6

.control
* plain Newton only: a stepped or transient operating point must fail the row, not pass with a note
optran 1 0 0 0 1 0
op
let points = 0
let points = length(v(outp))
if points = 0
  echo "no Newton operating point"
  echo "noise_nv = 1e6"
  quit
end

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
