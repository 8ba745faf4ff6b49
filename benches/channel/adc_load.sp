* channel calibration and tone into the adc load
{includes}

.param supply={vdd} logic_supply={vddd} sample_start={sample_start}
.include {root}/benches/channel/start.inc

{load}

* electrode through 10 kohm a side, tone from zero phase after done
vsp sourcep 0 dc 0 sin(0 10m 1k {start})
vsn sourcen 0 dc 0 sin(0 -10m 1k {start})
rsp sourcep inp 10k
rsn sourcen inn 10k

.control
* The controller's xspice bridge lowers trtol to 1 for the whole circuit. A trtol of 3 shortens
* this run. At 7 the step grew to tens of ns ahead of the level shifters' flip during the supply
* ramp, and with the extracted cells the run at tt stopped there with a time step too small.
set xtrtol=3
save v(outp) v(outn) {held} v(sourcep) v(sourcen) i(vdd) v(xdut.done) v(xdut.code_lv5) v(xdut.code_lv4) v(xdut.code_lv3) v(xdut.code_lv2) v(xdut.code_lv1) v(xdut.code_lv0)
tran {step} {stop} 0 {step} uic
meas tran tdone when v(xdut.done)={half} rise=1
meas tran idd avg i(vdd) from={window} to={stop}
meas tran bit5 find v(xdut.code_lv5) at={start}
meas tran bit4 find v(xdut.code_lv4) at={start}
meas tran bit3 find v(xdut.code_lv3) at={start}
meas tran bit2 find v(xdut.code_lv2) at={start}
meas tran bit1 find v(xdut.code_lv1) at={start}
meas tran bit0 find v(xdut.code_lv0) at={start}
wrdata {record}.txt v(outp)-v(outn) {held_differential} v(sourcep)-v(sourcen) v(outp) v(outn)
.endc
.end
