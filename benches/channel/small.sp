* channel small signal at the code found
{includes}
.param supply={vdd} logic_supply={vddd}
.param bit5={bit5} bit4={bit4} bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0}
.include {root}/benches/channel/held.inc

* spike setting
vlfp lfp 0 0
.include state.spice

* electrode through 10 kohm a side, noiseless
vsp sourcep 0 dc 0 ac 0.5
vsn sourcen 0 dc 0 ac 0.5 180
rsp sourcep inp 10k noisy=0
rsn sourcen inn 10k noisy=0

* KLU breaks .noise
.option sparse

.control
op
print v(outp) v(outn) i(vpinp) i(vpinn) i(vpinvcm)
noise v(outp,outn) vsp lin 721 300 7500 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all
ac dec 40 10 1meg
wrdata wide.txt v(outp)-v(outn)
ac lin 721 300 7500
wrdata band.txt v(outp)-v(outn)
.endc
.end
