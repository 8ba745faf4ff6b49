* channel under a 100 Hz tone from the calibrated state: setting held, or changed at an output peak
{includes}
.param supply={vdd} logic_supply={vddd}
.param bit5={bit5} bit4={bit4} bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0}
.include {root}/benches/channel/held.inc
.include state.spice

* KLU: the extracted op-amp's coupling capacitors slow the sparse solver, and no .noise runs here
.option klu

* setting through its pad
vlfp setting 0 pwl(0 {before} {change} {before} {change_end} {after})
rlfp setting lfp 1k

* electrode through 10 kohm a side, tone from zero phase as in the tone deck
vsp sourcep 0 dc 0 sin(0 10m 100 0)
vsn sourcen 0 dc 0 sin(0 -10m 100 0)
rsp sourcep inp 10k
rsn sourcen inn 10k

.control
save v(outp) v(outn) v(xdut.lfp)
tran {step} {stop} 0 {step}
wrdata {record} v(outp)-v(outn) v(xdut.lfp)
.endc
.end
