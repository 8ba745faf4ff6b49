* channel in the lfp setting: 100 Hz tone from the calibrated state
{includes}
.param supply={vdd} logic_supply={vddd}
.param bit5={bit5} bit4={bit4} bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0}
.include {root}/benches/channel/held.inc
.include state.spice

* KLU: the extracted op-amp's coupling capacitors slow the sparse solver, and no .noise runs here
.option klu

* lfp setting
vlfp lfp 0 {vddd}

* electrode through 10 kohm a side, tone from zero phase
vsp sourcep 0 dc 0 sin(0 10m 100 0)
vsn sourcen 0 dc 0 sin(0 -10m 100 0)
rsp sourcep inp 10k
rsn sourcen inn 10k

.control
save v(outp) v(outn) v(sourcep) v(sourcen)
tran {step} {stop} 0 {step}
wrdata tone.txt v(outp)-v(outn) v(sourcep)-v(sourcen)
.endc
.end
