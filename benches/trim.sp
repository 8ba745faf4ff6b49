* trim: bias, calibration and controller, replica bank against the reference resistor
.include ../spice/bias.spice
.include ../spice/rbank.spice
.include ../spice/comparator.spice
.include ../spice/level_shift.spice
.include ../spice/cal.spice
.include ../spice/cal_ctrl.spice

.param period=10u
.param rref=1meg
.csparam rref={rref}

* supply order: 0 logic supply first, 1 analog supply first, 2 both together
.param order=0
.param vdd_start={order == 1 ? 10n : 10u}
.param vdd_end={order == 1 ? 20u : 30u}
.param vddd_start={order == 1 ? 20u : (order == 2 ? 10u : 10n)}
.param vddd_end={order == 0 ? 10u : 30u}

* supplies from a ramp, both up by 30 us
vddd vddd 0 pwl(0 0 {vddd_start} 0 {vddd_end} {vddd})
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_end} {vdd})
iref vdd iref pwl(0 0 {vdd_start} 0 {vdd_end} 1u)
xbias iref ib_lna ib_flt1 ib_flt2 ib_cal vcm vdd 0 bias

* the other blocks' bias diodes
rlna vdd ib_lna 1meg
rflt1 vdd ib_flt1 1meg
rflt2 vdd ib_flt2 1meg
cvcm vcm 0 0.2p

* off-chip reference with pad, package and trace, 20 pF at most
rext rext 0 {rref}
cext rext 0 20p

* clock and reset through their pads
vclk clock 0 pulse(0 {vddd} 5u 20n 20n {period/2-20n} {period})
rclk clock clk 1k
vrst reset 0 pwl(0 0 40u 0 40.02u {vddd})
rrst reset rst_n 1k

xcal rext ib_cal cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0
+ code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 settle_lv settle settleb vdd vddd 0 cal
xctrl clk rst_n cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 cal_en strobe settle_lv done 0 cal_ctrl

* gates of the six filter banks and the settle switches
ccode5 code5 0 0.2p
ccode4 code4 0 0.2p
ccode3 code3 0 0.2p
ccode2 code2 0 0.2p
ccode1 code1 0 0.2p
ccode0 code0 0 0.2p
ccodeb5 codeb5 0 0.2p
ccodeb4 codeb4 0 0.2p
ccodeb3 codeb3 0 0.2p
ccodeb2 codeb2 0 0.2p
ccodeb1 codeb1 0 0.2p
ccodeb0 codeb0 0 0.2p
csettle settle 0 0.1p
csettleb settleb 0 0.1p

* 42 cycles from reset to done, and one more
.tran 0.2u {45u + 43 * period} 0 0.5u uic

.control
save v(xcal.rep) @n.xcal.xrep.xrbase.nr1[ibody] v(code_lv5) v(code_lv4) v(code_lv3) v(code_lv2) v(code_lv1) v(code_lv0) v(done) v(rext) v(vddd) v(clock) v(strobe) v(cal_en)
run

* replica resistance at each trial and in the hold cycles
meas tran vddd_level find v(vddd) at=100u
let half = vddd_level / 2
let sum_c = 0
let sum_r = 0
let sum_cc = 0
let sum_cr = 0
let count = 0
* sampled 2 % of a period ahead of the end of each strobe and of the hold cycles
meas tran edge1 when v(clock)=$&half rise=1
meas tran edge2 when v(clock)=$&half rise=2
let period = edge2 - edge1
let step = 0
while step < 7
  if step < 6
    let fall = step + 1
    meas tran ends when v(strobe)=$&half fall=$&fall
  else
    meas tran ends when v(cal_en)=$&half fall=1
  end
  let t = ends - 0.02 * period
  meas tran b5 find v(code_lv5) at=$&t
  meas tran b4 find v(code_lv4) at=$&t
  meas tran b3 find v(code_lv3) at=$&t
  meas tran b2 find v(code_lv2) at=$&t
  meas tran b1 find v(code_lv1) at=$&t
  meas tran b0 find v(code_lv0) at=$&t
  meas tran vr find v(xcal.rep) at=$&t
  meas tran ir find @n.xcal.xrep.xrbase.nr1[ibody] at=$&t
  let c = 32 * (b5 gt half) + 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  let r = vr / abs(ir)
  let sum_c = sum_c + c
  let sum_r = sum_r + r
  let sum_cc = sum_cc + c * c
  let sum_cr = sum_cr + c * r
  let count = count + 1
  let step = step + 1
end

* straight line through the trials, then the code nearest the reference
let lsb = (count * sum_cr - sum_c * sum_r) / (count * sum_cc - sum_c * sum_c)
let base = (sum_r - lsb * sum_c) / count
let nearest = floor((rref - base) / lsb + 0.5)
if nearest > 63
  let nearest = 63
end
if nearest < 0
  let nearest = 0
end
let code_found = c
let code_nearest = nearest
let rounding_lsb = abs(c - nearest)
let error_pct = abs(r / rref - 1) * 100
let lsb_pct = lsb / rref * 100
meas tran tdone when v(done)=$&half rise=1
print code_found code_nearest rounding_lsb lsb_pct error_pct
.endc
.end
