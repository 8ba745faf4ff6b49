* channel common-mode rejection
{includes}
.param supply={vdd} logic_supply={vddd}
.param bit5={bit5} bit4={bit4} bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0}
.include {root}/benches/channel/held.inc

* spike setting
vlfp lfp 0 0

* electrode through 10 kohm a side, differential or common mode
.param common=0
vsp sourcep 0 dc 0 ac 0.5
vsn sourcen 0 dc 0 ac 0.5 {180 * (1 - common)}
rsp sourcep inp 10k
rsn sourcen inn 10k

{dc_start}

* The first pass ties the input amplifier's outputs and vcm to half the supply at DC, solves the
* operating point alone and writes it out, because from its own start the free channel took up to
* 25 minutes of gmin stepping at some mismatch samples. The second pass is free and starts every
* solve from those node sets, so its three operating points converge by Newton.
.control
op
print v(outp) v(outn)
if {first}
  wrnodev state.txt
  quit
end
ac lin 1 1k 1k
let differential = mag(v(outp) - v(outn))
print differential
alterparam common=1
reset
ac lin 1 1k 1k
let converted = mag(v(outp) - v(outn))
print converted
.endc
.end
