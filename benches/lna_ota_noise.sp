* lna_ota_noise: the input amplifier's ota alone in its own capacitive feedback, cm joined to cmg
.include ../spice/lna_ota.spice

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib ibias 0 2u

* electrode through noiseless 10 kohm a side
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp inp 10k noisy=0
rsn srcn inn 10k noisy=0

* input and feedback capacitors of one half, as in the input amplifier
.subckt feedback in sum out vss
xcin1 in sum cap_cmim w=18.2u l=18.2u
xcin2 in sum cap_cmim w=18.2u l=18.2u
xcin3 in sum cap_cmim w=18.2u l=18.2u
xcin4 in sum cap_cmim w=18.2u l=18.2u
xcin5 in sum cap_cmim w=18.2u l=18.2u
xcin6 in sum cap_cmim w=18.2u l=18.2u
xcin7 in sum cap_cmim w=18.2u l=18.2u
xcin8 in sum cap_cmim w=18.2u l=18.2u
xcin9 in sum cap_cmim w=18.2u l=18.2u
xcin10 in sum cap_cmim w=18.2u l=18.2u
xcin11 in sum cap_cmim w=18.2u l=18.2u
xcin12 in sum cap_cmim w=18.2u l=18.2u
xcin13 in sum cap_cmim w=18.2u l=18.2u
xcin14 in sum cap_cmim w=18.2u l=18.2u
xcin15 in sum cap_cmim w=18.2u l=18.2u
xcin16 in sum cap_cmim w=18.2u l=18.2u
xcin17 in sum cap_cmim w=18.2u l=18.2u
xcin18 in sum cap_cmim w=18.2u l=18.2u
xcin19 in sum cap_cmim w=18.2u l=18.2u
xcin20 in sum cap_cmim w=18.2u l=18.2u
xcf out sum cap_cmim w=18.2u l=18.2u
cbottom sum vss 210f
.ends feedback

xfbp inp sumn outp 0 feedback
xfbn inn sump outn 0 feedback
xota sump sumn outp outn vcm cmfb cmfb ibias vdd 0 lna_ota

* dc hold in place of the pseudo-resistors
* The inductors close the loop at dc only, so the pseudo-resistors' own noise stays out of
* the figure and the summing nodes need no leakage path to solve.
lholdp sumn outp 1e24
lholdn sump outn 1e24

* filter input: noiseless r1 to its virtual ground, c and wiring
vfilt filt 0 {vdd/2}
r1p outp filt 4meg noisy=0
r1n outn filt 4meg noisy=0
cloadp outp 0 0.8p
cloadn outn 0 0.8p

* Nodes held only by leakage sit below the sparse solver's pivot threshold, so every node gets
* 1e14 ohm and the threshold is lowered. KLU breaks .noise.
.option sparse rshunt=1e14 pivtol=1e-18
* Newton from ground cuts the pair off at ss, 0 C, so the ota starts near its own levels.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2} v(cmfb)=0.9
.nodeset v(xota.tail)={vdd-0.6} v(xota.foldn)=0.55 v(xota.foldp)=0.55 v(xota.dump)=1.15
.nodeset v(xota.sa1)={vdd/2+0.7} v(xota.sa2)={vdd/2+0.7} v(xota.sb1)={vdd/2+0.7} v(xota.sb2)={vdd/2+0.7}

.control
* plain Newton only: a stepped or transient operating point must fail the row
optran 1 0 0 0 1 0
op
let points = 0
let points = length(v(outp))
if points = 0
  echo "no Newton operating point"
  echo "noise_nv = 1e6"
  quit
end

let vocm = (v(outp) + v(outn))/2 - v(vcm)
set vocm = "$&vocm"
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
set gain = "$&gain"
noise v(outp, outn) vsp lin 1 1k 1k 1
setplot noise1
let noise_nv = 1e9*onoise_spectrum/$gain
echo "closed gain $gain, output common mode $vocm V from vcm"
if abs($vocm) gt 0.1
  let noise_nv = 1e6
end
echo "noise_nv = $&noise_nv"
.endc
.end
