* lna large-signal tones: output common-mode shift and the level where thd crosses -60 dB
.include ../spice/lna_ota.spice
.include ../spice/lna.spice

.param amp=40m
.param tone=250u
.param stop=2.25m

* supplies and bias from a ramp
vdd vdd 0 pwl(0 0 20u {vdd})
vcm vcm 0 pwl(0 0 20u {vdd/2})
ib ibias 0 pwl(0 0 20u 2u)

* settle closed through the ramp, opened at 200 us
vsettle settlesrc 0 pwl(0 0 20u {vdd} 200u {vdd} 200.02u 0)
vsettleb settlebsrc 0 pwl(0 0 20u 0 200u 0 200.02u {vdd})
rsettle settlesrc settle 1k
rsettleb settlebsrc settleb 1k

* electrode through 10 kohm a side, tone from zero phase after settle opens
vsp srcp 0 dc 0 sin(0 {amp/4} 1k {tone})
vsn srcn 0 dc 0 sin(0 {-amp/4} 1k {tone})
rsp srcp inp 10k
rsn srcn inn 10k

xlna inp inn outp outn vcm settle settleb ibias vdd 0 lna

* filter input: r1 to its virtual ground, c and wiring
vfilt filt 0 pwl(0 0 20u {vdd/2})
r1p outp filt 4meg
r1n outn filt 4meg
c1p outp 0 0.5p
c1n outn 0 0.5p
cwp outp 0 0.3p
cwn outn 0 0.3p

.control
save v(outp) v(outn)
set worst40 = -1
foreach level 40 100 150 200 250 300
  alterparam amp = {$level}m
  reset
  tran 0.5u 2.25m 0 0.5u uic
  let cm = (v(outp) + v(outn))/2
  meas tran cmrest avg cm from=210u to=250u
  meas tran cmtone avg cm from=0.25m to=2.25m
  let shift = 1000*abs(cmtone - cmrest)
  echo "cm_rest_{$level} = $&cmrest"
  echo "cm_shift_{$level}_mv = $&shift"
  wrdata tone_{$level}.txt v(outp)-v(outn)
end
.endc
