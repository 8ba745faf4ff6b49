* opamp_rail: recovery of the filter op-amp from outputs forced to a rail
.include ../spice/rbank.spice
.include ../spice/filter_opamp.spice
.include ../spice/filter.spice

.param level=0 split=0

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib1 ibias1 0 2u
ib2 ibias2 0 2u

* op-amp in the filter at code 63, fed from a 1 Mohm lna output
vcode code 0 {vdd}
vcodeb codeb 0 0

* spike setting
vlfp lfp 0 0
vlfpb lfpb 0 {vdd}
rsp vcm inp 1meg
rsn vcm inn 1meg
xfilter inp inn outp outn vcm code code code code code code codeb codeb codeb codeb codeb codeb lfp lfpb ibias1 ibias2 vdd 0 filter
cloadp outp 0 2p
cloadn outn 0 2p

* op-amp alone as a differential follower, so its input common mode is its output common mode
xop fon fop fop fon vcm ibias1 ibias2 fcm1 fcm1 fcm2 fcm2 vdd 0 filter_opamp
cfp fop 0 2p
cfn fon 0 2p

* KLU: the extracted op-amp's coupling capacitors slow the sparse solver, and no .noise runs here
* The first iteration found the matrix singular, so every node gets 1e14 ohm as in opamp_noise.
.option klu rshunt=1e14

.ic v(outp)={level} v(outn)={split ? vdd - level : level} v(fop)={level} v(fon)={level}

* With the outputs clamped, Newton from ground runs stage 1 off to tens of volts. Stage 1 starts
* near its own level (0.5 to 0.7 V at every corner), the filter's o1p high and o1n at ground when
* split, and the follower's stage 1 at ground when its inputs sit at vdd. Guesses from 0.5 to 0.6 V
* and 200 iterations solved every start at tt, ss, ff and the crossings, so itl1 is doubled.
.option itl1=400
.nodeset v(xfilter.xop.o1p)={split ? 1.4 : 0.55} v(xfilter.xop.o1n)={split ? 0 : 0.55}
+ v(xop.o1p)={level > 0 ? 0 : 0.55} v(xop.o1n)={level > 0 ? 0 : 0.55}

.control
* the right state has both output common modes at vcm
let supply = @vsup[dc]
set supply = "$&supply"
let half = supply / 2
set half = "$&half"
set worst = 0
foreach start 0 1 2
  if $start = 0
    alterparam level = 0
    alterparam split = 0
    set high = 0
    set low = 0
  end
  if $start = 1
    alterparam level = $supply
    alterparam split = 0
    set high = $supply
    set low = $supply
  end
  if $start = 2
    alterparam level = $supply
    alterparam split = 1
    set high = $supply
    set low = 0
  end
  reset

  * plain Newton only: gmin or source stepping and the transient op fail the start, and the
  * transient op also drops the clamp
  optran 1 0 0 0 1 0
  tran 1u 1m
  let points = 0
  let points = length(time)
  if points = 0
    echo "start $start: no Newton operating point"
    set worst = 1
    continue
  end

  * clamp held at the start
  let clamp = vector(4)
  let clamp[0] = abs(v(outp)[0] - $high)
  let clamp[1] = abs(v(outn)[0] - $low)
  let clamp[2] = abs(v(fop)[0] - $high)
  let clamp[3] = abs(v(fon)[0] - $high)
  let clamp_error = vecmax(clamp)
  if clamp_error gt 0.01
    echo "start $start: outputs began $&clamp_error V from the forced level"
    set worst = 1
  end

  meas tran fp find v(outp) at=1m
  meas tran fn find v(outn) at=1m
  meas tran gp find v(fop) at=1m
  meas tran gn find v(fon) at=1m
  let errors = vector(5)
  let errors[0] = $worst
  let errors[1] = abs((fp + fn) / 2 - $half)
  let errors[2] = abs(fp - fn)
  let errors[3] = abs((gp + gn) / 2 - $half)
  let errors[4] = abs(gp - gn)
  let largest = vecmax(errors)
  set worst = "$&largest"
  echo "start $start: filter $&fp $&fn, follower $&gp $&gn"
end
let rail_error_mv = 1000 * $worst
echo "rail_error_mv = $&rail_error_mv"
.endc
.end
