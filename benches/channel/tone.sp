* channel calibration and tone
{includes}

.param supply={vdd} logic_supply={vddd}
.include {root}/benches/channel/start.inc

* adc load
cloadp outp 0 2p
cloadn outn 0 2p

* electrode through 10 kohm a side, tone from zero phase after done
vsp sourcep 0 dc 0 sin(0 10m 1k {start})
vsn sourcen 0 dc 0 sin(0 -10m 1k {start})
rsp sourcep inp 10k
rsn sourcen inn 10k

.control
save v(outp) v(outn) v(inp) v(inn) v(sourcep) v(sourcen) i(vdd) v(xdut.done) v(xdut.code_lv5) v(xdut.code_lv4) v(xdut.code_lv3) v(xdut.code_lv2) v(xdut.code_lv1) v(xdut.code_lv0)
stop when time = {state_at}
tran 0.5u {stop} 0 0.5u uic
wrnodev state.txt
resume
meas tran tdone when v(xdut.done)={half} rise=1
meas tran idd avg i(vdd) from={window} to={stop}
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran rest_dm avg differential from={window} to={stop}
meas tran rest_cm avg common from={window} to={stop}
meas tran bit5 find v(xdut.code_lv5) at={state_at}
meas tran bit4 find v(xdut.code_lv4) at={state_at}
meas tran bit3 find v(xdut.code_lv3) at={state_at}
meas tran bit2 find v(xdut.code_lv2) at={state_at}
meas tran bit1 find v(xdut.code_lv1) at={state_at}
meas tran bit0 find v(xdut.code_lv0) at={state_at}
wrdata tone.txt v(outp)-v(outn) v(sourcep)-v(sourcen)
.endc
.end
