* lna_loop: the input amplifier's loops in the channel as built, by double injection at its output pins and at cm/cmg
.include ../spice/bias.spice
.include ../spice/lna_ota.spice
.include ../spice/lna.spice
.include ../spice/rbank.spice
.include ../spice/filter_opamp.spice
.include ../spice/filter.spice
.include ../spice/comparator.spice
.include ../spice/level_shift.spice
.include ../spice/cal.spice

* supplies, reference and rext
vsup vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
rext rext 0 1meg
cext rext 0 20p

* controller outputs after done: code held, cal_en, strobe and settle low
vcode5 code_lv5 0 0
vcode4 code_lv4 0 0
vcode3 code_lv3 0 0
vcode2 code_lv2 0 0
vcode1 code_lv1 0 0
vcode0 code_lv0 0 0
vcal cal_en 0 0
vstrobe strobe 0 0
vsettle settle_lv 0 0
ccmp cmp 0 20f

* the search's view of the code, from copies of cal's replica bank and reference
* The copies carry 1 uA each from ideal sources: trbase at code 0, and trbit5 to trbit0 with one
* bit high. The bank is a chain, so the drop at any code is the base's plus the steps of its bits,
* and the control section runs the search bit by bit from the top against the reference, 1 Mohm
* and the half-lsb segment of cal: a bit stays set while the bank's drop is below the reference's.
vhigh high 0 {vdd}
itrbase 0 trbase 1u
xtrbase trbase 0 0 0 0 0 0 0 high high high high high high vdd 0 rbank
itrbit5 0 trbit5 1u
xtrbit5 trbit5 0 high 0 0 0 0 0 0 high high high high high vdd 0 rbank
itrbit4 0 trbit4 1u
xtrbit4 trbit4 0 0 high 0 0 0 0 high 0 high high high high vdd 0 rbank
itrbit3 0 trbit3 1u
xtrbit3 trbit3 0 0 0 high 0 0 0 high high 0 high high high vdd 0 rbank
itrbit2 0 trbit2 1u
xtrbit2 trbit2 0 0 0 0 high 0 0 high high high 0 high high vdd 0 rbank
itrbit1 0 trbit1 1u
xtrbit1 trbit1 0 0 0 0 0 high 0 high high high high 0 high vdd 0 rbank
itrbit0 0 trbit0 1u
xtrbit0 trbit0 0 0 0 0 0 0 high high high high high high 0 vdd 0 rbank
itrref 0 trref 1u
xtrhalf trref trext 0 rhigh w=0.5u l=1.9857u b=0
rtrext trext 0 1meg

* bandwidth setting, spike first
vlfp lfp_lv 0 0

* electrode through 10 kohm a side
vsp srcp 0 0
vsn srcn 0 0
rsp srcp inp 10k
rsn srcn inn 10k

* channel core as built, with the input amplifier opened at its output pins and at cm/cmg
xbias iref ib_lna ib_flt1 ib_flt2 ib_cal vcm vdd 0 bias
xnetp inp sumn loadp settle settleb vdd 0 lna_network
xnetn inn sump loadn settle settleb vdd 0 lna_network
xota sump sumn corep coren vcm cmo cmg ib_lna vdd 0 lna_ota
xfilter loadp loadn outp outn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0
+ lfp lfpb ib_flt1 ib_flt2 vdd 0 filter
xlslfp lfp_lv lfp lfpb vdd vddd 0 level_shift
xcal rext ib_cal cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0
+ code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 settle_lv settle settleb vdd vddd 0 cal

* wire between blocks, as in channel_core
cwlp loadp 0 30f
cwln loadn 0 30f
cwvcm vcm 0 50f
cwset settle 0 30f
cwsetb settleb 0 30f
cwib1 ib_lna 0 20f
cwib2 ib_flt1 0 20f
cwib3 ib_flt2 0 20f
cwib4 ib_cal 0 20f
cwlfp lfp 0 40f
cwlfpb lfpb 0 40f

* probes
vprobep loadp corep dc 0 ac 0
vproben loadn coren dc 0 ac 0
iprobep 0 loadp dc 0 ac 0
iproben 0 loadn dc 0 ac 0
vprobecm cmg cmo dc 0 ac 0
iprobecm 0 cmg dc 0 ac 0

* adc load, each 2 pF sampling capacitor through its track gate, tracking
* In a run of this bench with both phases, holding gave the same margins as tracking within
* 0.01 deg at tt, ss and ff, so the bench runs the tracking phase alone.
vtrack track 0 {vdd}
vtrackb trackb 0 0
xtnp outp track holdp 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xtpp outp trackb holdp vdd sg13_hv_pmos w=4u l=0.4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xtnn outn track holdn 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xtpn outn trackb holdn vdd sg13_hv_pmos w=4u l=0.4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
csamplep holdp 0 2p
csamplen holdn 0 2p

* DC aids
* Newton cannot settle the summing nodes through the pseudo-resistors (about 1e-17 S at ss,
* 0 C), so an inductor ties them to the outputs at dc; 1e24 H is open at every frequency
* analysed. The shunt of 1e14 ohm on every node lets gmin stepping find the channel's operating
* point from its own start, and leaves the loops above 100 Hz unchanged. Plain Newton fails
* first and then gmin stepping finds the point, so noopiter starts each solve with gmin stepping.
* With KLU gmin stepping failed and the transient fallback landed in a false state (note on the
* input amplifier's common-mode loop with the filter as its load).
.option rshunt=1e14 noopiter
lholdp sumn loadp 1e24
lholdn sump loadn 1e24

.control
op
let supply = v(vdd)
set supply = "$&supply"
let logic = v(vddd)
set logic = "$&logic"

* the search on the copies, then the code onto the level shifters' inputs
let code = 0
let drop = v(trbase)
foreach bit 5 4 3 2 1 0
  let trial = drop + v(trbit$bit) - v(trbase)
  if trial le v(trref)
    let drop = trial
    let code = code + 2^$bit
    alter vcode$bit dc = $logic
  end
end
echo "calibrated code $&code"

set pmdm = 999
set pmcm = 999
set tdm = 1e9
set tcm = 1e9
set cmerr = 0
set cmoff = 0

foreach lfp 0 1
  if $lfp = 0
    set setting = spike
    alter vlfp dc = 0
  else
    set setting = lfp
    alter vlfp dc = $logic
  end
  op
  let half = $supply/2
  let codelevel = v(code5) - v(codeb5)
  let lfplevel = v(lfp) - v(lfpb)
  set opok = 1
  if abs((v(corep) + v(coren))/2 - half) gt 0.1
    set opok = 0
  end
  if $lfp = 0 and lfplevel gt -0.9*$supply
    set opok = 0
  end
  if $lfp = 1 and lfplevel lt 0.9*$supply
    set opok = 0
  end
  if abs(v(outp) - v(outn)) gt 0.05 or abs((v(outp) + v(outn))/2 - v(vcm)) gt 0.05
    set opok = 0
  end

  * static output common-mode error against vcm
  let cm_offset_mv = 1000*((v(corep) + v(coren))/2 - v(vcm))
  echo "$setting: vcm $&v(vcm) V, input amplifier output cm $&cm_offset_mv mV against vcm, code5 - codeb5 $&codelevel V, lfp - lfpb $&lfplevel V"
  if abs(cm_offset_mv) gt $cmerr
    let cm_error_mv = abs(cm_offset_mv)
    set cmerr = "$&cm_error_mv"
    set cmoff = "$&cm_offset_mv"
  end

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
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fdm = 0
  let phdm = -999
  meas ac fdm when tdb=0 fall=last
  meas ac phdm find tph at=fdm
  let pm = 180 + phdm
  if fdm le 0 or $opok = 0
    let pm = -999
  end
  meas ac tdm1k find tdb at=1k
  let gain1k = 10^(tdm1k/20)
  echo "$setting loop dm: gain at 1 kHz $&gain1k, unity gain $&fdm Hz, margin $&pm deg"
  if pm lt $pmdm
    set pmdm = "$&pm"
  end
  if gain1k lt $tdm
    set tdm = "$&gain1k"
  end

  * common mode at cm/cmg: voltage, then current
  alter @vprobecm[acmag] = 1
  ac dec 40 100 100meg
  let tv = -v(cmo)/v(cmg)
  set vplot = $curplot
  alter @vprobecm[acmag] = 0
  alter @iprobecm[acmag] = 1
  ac dec 40 100 100meg
  let iab = -i(vprobecm)
  let ti = -iab/(iab + 1)
  alter @iprobecm[acmag] = 0
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fcm = 0
  let phcm = -999
  meas ac fcm when tdb=0 fall=last
  meas ac phcm find tph at=fcm
  let pm = 180 + phcm
  if fcm le 0 or $opok = 0
    let pm = -999
  end
  meas ac tcm1k find tdb at=1k
  let gain1k = 10^(tcm1k/20)
  echo "$setting loop cm: gain at 1 kHz $&gain1k, unity gain $&fcm Hz, margin $&pm deg"
  if pm lt $pmcm
    set pmcm = "$&pm"
  end
  if gain1k lt $tcm
    set tcm = "$&gain1k"
  end

  if $opok = 0
    echo "$setting: operating point out of range"
    set tdm = 0
    set cmerr = 1000
  end
end

* a loop never measured keeps its start value and must fail
if $pmdm = 999
  set pmdm = -999
end
if $pmcm = 999
  set pmcm = -999
end
echo "pm_dm_deg = $pmdm"
echo "pm_cm_deg = $pmcm"
echo "loop_gain_1k = $tdm"
echo "cm_loop_gain_1k = $tcm"
echo "cm_offset_mv = $cmoff"
echo "cm_error_mv = $cmerr"
.endc
