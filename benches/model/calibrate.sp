* model: short calibration of the channel, no tone
{includes}

.param supply={vdd} logic_supply={vddd}
.include {root}/benches/channel/start.inc

* electrode at rest through 10 kohm a side
rsp inp 0 10k
rsn inn 0 10k

.control
save v(outp) v(outn) v(xdut.done) v(xdut.code_lv5) v(xdut.code_lv4) v(xdut.code_lv3) v(xdut.code_lv2) v(xdut.code_lv1) v(xdut.code_lv0)
tran 0.5u {stop} 0 0.5u uic
wrnodev state.txt
meas tran tdone when v(xdut.done)={half} rise=1
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran rest_dm avg differential from={window} to={stop}
meas tran rest_cm avg common from={window} to={stop}
meas tran bit5 find v(xdut.code_lv5) at={window}
meas tran bit4 find v(xdut.code_lv4) at={window}
meas tran bit3 find v(xdut.code_lv3) at={window}
meas tran bit2 find v(xdut.code_lv2) at={window}
meas tran bit1 find v(xdut.code_lv1) at={window}
meas tran bit0 find v(xdut.code_lv0) at={window}
.endc
.end
