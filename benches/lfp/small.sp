* channel small signal in the lfp setting at the code found
{includes}
.param supply={vdd} logic_supply={vddd}
.param bit5={bit5} bit4={bit4} bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0}
.include {root}/benches/channel/held.inc
.include state.spice

* lfp setting
vlfp lfp 0 {vddd}

* electrode through 10 kohm a side, noiseless
vsp sourcep 0 dc 0 ac 0.5
vsn sourcen 0 dc 0 ac 0.5 180
rsp sourcep inp 10k noisy=0
rsn sourcen inn 10k noisy=0

* KLU breaks .noise
.option sparse

* The band is swept in two parts, because a .noise sweep by decades stops short of a stop
* frequency that is not on its grid: by decades up to 1 kHz, then linearly up to 2 kHz.
.control
op
print v(outp) v(outn) i(vpinp) i(vpinn) i(vpinvcm)
noise v(outp,outn) vsp dec 100 1 1k 1
setplot noise1
wrdata noise_low.txt onoise_spectrum
setplot noise2
print all
noise v(outp,outn) vsp lin 101 1k 2k 1
setplot noise3
wrdata noise_high.txt onoise_spectrum
setplot noise4
print all
ac dec 100 1 1k
wrdata band_low.txt v(outp)-v(outn)
ac lin 101 1k 2k
wrdata band_high.txt v(outp)-v(outn)
ac dec 40 1 1meg
wrdata wide.txt v(outp)-v(outn)
.endc
.end
