* start-up from a supply ramp, with the reference current and the clock running
.include ../spice/bias.spice
.include ../spice/lna_ota.spice
.include ../spice/lna.spice
.include ../spice/filter_opamp.spice
.include ../spice/rbank.spice
.include ../spice/filter.spice
.include ../spice/comparator.spice
.include ../spice/level_shift.spice
.include ../spice/cal.spice
.include ../spice/cal_ctrl.spice
.include ../spice/channel.spice

.param ramp=20u stop=1.2m

* supply order: 0 logic supply first, 1 analog supply first, 2 both together
.param order=0
.param vdd_start={order == 1 ? 10n : 10u}
.param vdd_end={order == 1 ? ramp : 10u + ramp}
.param vddd_start={order == 1 ? ramp : (order == 2 ? 10u : 10n)}
.param vddd_end={order == 0 ? 10u : 10u + ramp}

* supplies and reference, both up by 10 us plus the ramp
vddd vddd 0 pwl(0 0 {vddd_start} 0 {vddd_end} {vddd})
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_end} {vdd})
iref vdd iref pwl(0 0 {vdd_start} 0 {vdd_end} 1u)

* off-chip reference resistor, pad and package
rext rext 0 1meg
cext rext 0 20p

* clock from the start, reset released after the ramp
vclk clock 0 pulse(0 {vddd} 5u 20n 20n 4.98u 10u)
rclk clock clk 1k
vrst reset 0 pwl(0 0 40u 0 40.02u {vddd})
rrst reset rst_n 1k

* electrodes at rest
rsp inp 0 10k
rsn inn 0 10k

* setting: 0 spike, 1 lfp with the pin tied to the logic supply
.param lfp=0
vlfp lfp 0 pwl(0 0 {vddd_start} 0 {vddd_end} {lfp * vddd})

xdut inp inn outp outn iref rext clk rst_n lfp vdd vddd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

* KLU: with both supplies together the ten level shifters flip at once as vddd rises, where the
* sparse solver stalled with a time step too small
.option klu

.control
save v(vdd) v(vddd) v(outp) v(outn) v(xdut.done)
tran 0.5u 1.2m 0 1u uic
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
meas tran vd_end avg vd from=1.15m to=1.2m
meas tran vc_end avg vc from=1.15m to=1.2m
meas tran vdd_end find v(vdd) at=1.2m
let v90 = 0.9 * vdd_end
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran vddd_end find v(vddd) at=1.2m

* last time the output was out of its band, first time done was high
let outside = (abs(vd - vd_end) gt 0.02) | (abs(vc - vc_end) gt 0.05)
let t_out = vecmax(time * outside)
let high = v(xdut.done) gt vddd_end / 2
let t_done = vecmin(time + 1 * (1 - high))
let t_ready = t_out
if t_done > t_out
  let t_ready = t_done
end
let settle_us = (t_ready - t90) * 1e6
if t_ready > 1.15m
  let settle_us = 1.2e3
end
let done_us = t_done * 1e6
let band_us = (t_out - t90) * 1e6
print done_us band_us settle_us
.endc
.end
