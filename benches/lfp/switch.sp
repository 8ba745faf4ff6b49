* channel at rest: setting changed to lfp and back while it runs
{includes}
.param supply={vdd} logic_supply={vddd}
.param bit5={bit5} bit4={bit4} bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0}
.include {root}/benches/channel/held.inc
.include state.spice

* KLU: the extracted op-amp's coupling capacitors slow the sparse solver, and no .noise runs here
.option klu

* spike setting, then lfp and back, through its pad
vlfp setting 0 pwl(0 0 {rise} 0 {rise_end} {vddd} {fall} {vddd} {fall_end} 0)
rlfp setting lfp 1k

* electrodes at rest through 10 kohm a side
rsp inp 0 10k
rsn inn 0 10k

.control
save v(outp) v(outn) v(xdut.lfp)
tran {step} {stop} 0 {step}
wrdata switch.txt v(outp) v(outn) v(xdut.lfp)
.endc
.end
