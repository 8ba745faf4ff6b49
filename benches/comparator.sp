* comparator: kickback and trip point with the real source impedances
.include ../spice/comparator.spice
.include ../spice/rbank.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vdd}

* bias sunk through an nmos mirror as in cal. An ideal source straight into the pmos
* diode stopped some mismatch samples at strobe edges with 'timestep too small' at ibias.
ib 0 nbias 1u
xnd nbias nbias 0 0 sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xns ibias nbias 0 0 sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* reference side: rext 1 Mohm with 20 pF of pad and package, half-lsb segment
vref ref 0 1.0
rext ref pad 1meg
cpad pad 0 20p
xrhalf pad inp 0 rhigh w=0.5u l=1.9857u b=0

* replica side: the bank itself at code 21 plus 0.3 pF, driven from its far end
* 20 mV either side for two strobes each, then a ramp through the trip point. The ramp moves
* 0.3 mV a strobe within 4.8 mV of balance and 1.2 mV a strobe beyond, out to 10.8 mV either
* side, so a far trip is still found and the fine steps cost 32 strobes.
vrep rep 0 pwl(0 1.020 20.5u 1.020 20.51u 0.980 45u 0.980 45.01u 1.012 105u 1.0048 425u 0.9952 485u 0.988)
xbank inn rep 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 rbank
crep inn 0 0.3p

* strobe from a 3.3 V gate, 10 us period
vstrobe strobe_source 0 pulse(0 {vdd} 5u 10n 10n 5u 10u)
rstrobe strobe_source strobe 1k

xcmp inp inn strobe en ibias out vdd 0 comparator

* next stage: inverter on vddd
xmpl outl out vddd vddd sg13_hv_pmos w=1u l=0.4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmnl outl out 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* margins=1 adds the cascodes' saturation margin at the trip point. Device names exist in the
* schematic only, so it needs --schematic once the cell has its layout.
.param margins=0
.csparam margins={margins}

* The maximum step stays at the 20 ns print step. ngspice gives up below 1e-11 of the maximum
* step, and some strobe edges converge only at steps near 2.5e-19 s, so a maximum of 0.2 us
* stopped most of the schematic's mismatch samples with 'timestep too small' at nbias.
.tran 20n 490u
.save v(inp) v(inn) v(out) v(strobe) v(vdd) i(vdd) v(xcmp.pa) v(xcmp.pb)

.control
run
let diff = v(inp) - v(inn)
let preamp = v(xcmp.pb) - v(xcmp.pa)
let half = 0.5 * v(vdd)[0]

* kickback at both edges of a strobe on either side of the trip
let kick = 0
let bad = 0
foreach edge 5 10 35 40
  let t0 = ($edge - 0.05) * 1e-6
  let t1 = $edge * 1e-6
  let t2 = ($edge + 2) * 1e-6
  foreach node inp inn
    let before = -1e9
    let top = -1e9
    let bottom = -1e9
    meas tran before find v($node) at=$&t0
    meas tran top max v($node) from=$&t1 to=$&t2
    meas tran bottom min v($node) from=$&t1 to=$&t2
    if (before < -1e8) | (top < -1e8) | (bottom < -1e8)
      let bad = bad + 1
    end
    let step = top - before
    if (before - bottom) > step
      let step = before - bottom
    end
    if step > kick
      let kick = step
    end
  end
end

* decisions at plus and minus 20 mV
let errors = 0
let d0 = -1e9
let d1 = -1e9
meas tran d0 find v(out) at=19.9u
meas tran d1 find v(out) at=39.9u
let delay = 1
* the first strobe resolves the latch from its operating point, which can sit between the
* rails, so the output's rise is counted only after the inputs swap at 20.5 us
meas tran delay trig v(strobe) val=$&half rise=3 targ v(out) val=$&half rise=1 td=20.5u
if (d0 < -1e8) | (d1 < -1e8)
  let bad = bad + 1
end
if d0 > half
  let errors = errors + 1
end
if d1 < half
  let errors = errors + 1
end

* trip point from the ramp, one strobe every 10 us
* near the trip the decisions can dither by the simulator's tolerance, so the
* trip is the middle of the band between the highest 0 and the lowest 1
let k = 5
let high0 = -1
let low1 = 1
while k < 48
  let ts = (10 * k + 5) * 1e-6
  let te = (10 * k + 9.9) * 1e-6
  let dk = -1e9
  let ok = -1e9
  meas tran dk find diff at=$&ts
  meas tran ok find v(out) at=$&te
  if (dk < -1e8) | (ok < -1e8)
    let bad = bad + 1
  end
  if (ok > half) & (dk < low1)
    let low1 = dk
  end
  if (ok < half) & (dk > high0)
    let high0 = dk
  end
  let k = k + 1
end
let trip = 0.5 * (high0 + low1)
let spread = high0 - low1
if spread < 0
  let spread = 0
end
if (high0 < -0.5) | (low1 > 0.5)
  let trip = 999
end
if bad > 0
  let kick = 999
  let trip = 999
end

* preamplifier gain from two points of the ramp about 2.4 mV either side of zero, latch in reset
let in1 = -1e9
let in2 = -1e9
let out1 = -1e9
let out2 = -1e9
meas tran in1 find diff at=184.9u
meas tran in2 find diff at=344.9u
meas tran out1 find preamp at=184.9u
meas tran out2 find preamp at=344.9u
let gain = 0
if (in1 > -1e8) & (in2 > -1e8) & (out1 > -1e8) & (out2 > -1e8)
  let gain = (out2 - out1) / (in2 - in1)
end

let decision_ns = 1e9 * delay
let kickback_mv = 1000 * kick
let trip_mv = 1000 * trip
let idd = 1e9
meas tran idd avg i(vdd) from=36u to=39.9u
let idd_ua = -1e6 * idd
echo "kickback_mv = $&kickback_mv"
echo "trip_mv = $&trip_mv"
let spread_mv = 1000 * spread
echo "trip_spread_mv = $&spread_mv"
echo "decision_ns = $&decision_ns"
echo "decision_errors = $&errors"
echo "idd_ua = $&idd_ua"
echo "preamp_gain = $&gain"

* cascode margin, vsd less vdsat, inputs balanced and latch in reset
if margins > 0
  alter vref 1.020
  op
  let margin1 = abs(@n.xcmp.xmc1.nsg13_hv_pmos[vds]) - abs(@n.xcmp.xmc1.nsg13_hv_pmos[vdss])
  let margin2 = abs(@n.xcmp.xmc2.nsg13_hv_pmos[vds]) - abs(@n.xcmp.xmc2.nsg13_hv_pmos[vdss])
  let balance_mv = 1000 * (v(inp) - v(inn))
  echo "cascode_balance_mv = $&balance_mv"
  echo "cascode_margin1_v = $&margin1"
  echo "cascode_margin2_v = $&margin2"
end
.endc
.end
