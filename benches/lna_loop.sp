* lna loop gain by double injection at the amplifier output pins and at cm/cmg
.include ../spice/lna_ota.spice
.include ../spice/lna.spice

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib ibias 0 2u
vsettle settle 0 0
vsettleb settleb 0 {vdd}

* electrode through 10 kohm a side
vsp srcp 0 0
vsn srcn 0 0
rsp srcp inp 10k
rsn srcn inn 10k

* the lna from its own cells, opened at the amplifier's output pins and at cm/cmg
xnetp inp sumn loadp settle settleb vdd 0 lna_network
xnetn inn sump loadn settle settleb vdd 0 lna_network
xota sump sumn corep coren vcm cmo cmg ibias vdd 0 lna_ota

* dc hold across each pseudo-resistor
* Newton cannot settle the summing nodes through the pseudo-resistors (about 1e-17 S
* at ss, 0 C), so an inductor ties them to the outputs at dc.
lholdp sumn loadp 1e24
lholdn sump loadn 1e24

* probes
vprobep loadp corep dc 0 ac 0
vproben loadn coren dc 0 ac 0
iprobep 0 loadp dc 0 ac 0
iproben 0 loadn dc 0 ac 0
vprobecm cmg cmo dc 0 ac 0
iprobecm 0 cmg dc 0 ac 0

* filter input: r1 to its virtual ground, c and wiring
vfilt filt 0 {vdd/2}
r1p loadp filt 4meg
r1n loadn filt 4meg
c1p loadp 0 0.5p
c1n loadn 0 0.5p
cwp loadp 0 0.3p
cwn loadn 0 0.3p

.control
* Newton misses the core's operating point at ss, 0 C from its own start, and a failed
* first try voids the run. A shunt of 1e14 ohm on every node finds it at every corner. It
* leaves the loop above 100 Hz unchanged. It sets the high-pass corner at tt and ss (below
* 0.01 Hz either way) and moves it at ff, 70 C from 0.49 to 0.48 Hz.
option rshunt=1e14
op
let half = vdd/2
set opok = 0
if abs((v(corep) + v(coren))/2 - half) < 0.1
  set opok = 1
end
print v(corep) v(coren) v(sump) v(sumn) i(vdd)

* static output common-mode error against vcm
let cm_offset_mv = 1000*((v(corep) + v(coren))/2 - v(vcm))
let cm_error_mv = abs(cm_offset_mv)
set cmoff = $&cm_offset_mv
set cmerr = $&cm_error_mv

* differential: voltage, then current
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 40 100 100meg
let tv = -(v(corep) - v(coren))/(v(loadp) - v(loadn))
set vplot = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 40 100 100meg
let iab = -(i(vprobep) - i(vproben))
let ti = -iab/(iab + 2)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm_dm_deg = -999
meas ac fdm when tdb=0 fall=last
meas ac phdm find tph at=fdm
let pm_dm_deg = 180 + phdm
meas ac tdm1k find tdb at=1k
let loop_gain_1k = 10^(tdm1k/20)
set pmdm = $&pm_dm_deg
set tdm = $&loop_gain_1k

* common mode at cm/cmg: voltage, then current
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobecm[acmag] = 1
ac dec 40 100 100meg
let tv = -v(cmo)/v(cmg)
set vplot = $curplot
alter @vprobecm[acmag] = 0
alter @iprobecm[acmag] = 1
ac dec 40 100 100meg
let iab = -i(vprobecm)
let ti = -iab/(iab + 1)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm_cm_deg = -999
meas ac fcm when tdb=0 fall=last
meas ac phcm find tph at=fcm
let pm_cm_deg = 180 + phcm
meas ac tcm1k find tdb at=1k
let cm_loop_gain_1k = 10^(tcm1k/20)
set pmcm = $&pm_cm_deg
set tcm = $&cm_loop_gain_1k

if $opok = 0
  echo "operating point out of range"
  set pmdm = -999
  set pmcm = -999
  set tdm = 0
  set cmerr = 1000
end
echo "pm_dm_deg = $pmdm"
echo "pm_cm_deg = $pmcm"
echo "loop_gain_1k = $tdm"
echo "cm_loop_gain_1k = $tcm"
echo "cm_offset_mv = $cmoff"
echo "cm_error_mv = $cmerr"
.endc
