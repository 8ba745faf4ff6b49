* lna closed-loop gain and high-pass corner
.include ../spice/lna_ota.spice
.include ../spice/lna.spice

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib ibias 0 2u
vsettle settle 0 0
vsettleb settleb 0 {vdd}

* electrode through 10 kohm a side
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp inp 10k
rsn srcn inn 10k

xlna inp inn outp outn vcm settle settleb ibias vdd 0 lna

* dc hold across each pseudo-resistor
* Newton cannot settle the summing nodes through the pseudo-resistors (about 1e-17 S
* at ss, 0 C), so an inductor ties them to the outputs at dc. It stays far above the
* pseudo-resistor down to 1 uHz.
lholdp xlna.sumn outp 1e24
lholdn xlna.sump outn 1e24

* filter input: r1 to its virtual ground, c and wiring
vfilt filt 0 {vdd/2}
r1p outp filt 4meg
r1n outn filt 4meg
c1p outp 0 0.5p
c1n outn 0 0.5p
cwp outp 0 0.3p
cwn outn 0 0.3p

.control
* Newton misses the core's operating point at ss, 0 C from its own start, and a failed
* first try voids the run. A shunt of 1e14 ohm on every node finds it at every corner. It
* leaves the loop above 100 Hz unchanged. It sets the high-pass corner at tt and ss (below
* 0.01 Hz either way). At ff, 70 C it draws the pseudo-resistors' inner nodes off their
* outputs and so lowers the corner, by more the weaker the pseudo-resistor.
option rshunt=1e14
op
let half = vdd/2
set opok = 0
if abs((v(outp) + v(outn))/2 - half) < 0.1
  set opok = 1
end
print v(outp) v(outn) i(vdd)

ac dec 20 1u 1meg
let gain = db(v(outp) - v(outn))
let gain_db = -999
let hp_hz = 1e12
meas ac gain_db find gain at=1k
let target = gain_db - 3
meas ac hp_hz when gain=target rise=1
if $opok = 0
  let gain_db = -999
  let hp_hz = 1e12
  echo "operating point out of range"
end
echo "gain_db = $&gain_db"
echo "hp_hz = $&hp_hz"
.endc
