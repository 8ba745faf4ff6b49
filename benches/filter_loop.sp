* filter_loop: phase margin of the filter amplifier loops in the channel, codes 0 and 63, both settings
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
* every bit takes the same level, so one source sets code 0 or 63
vcode code_lv 0 0
vcal cal_en 0 0
vstrobe strobe 0 0
vsettle settle_lv 0 0
ccmp cmp 0 20f

* bandwidth setting, spike first
vlfp lfp_lv 0 0

* electrode through 10 kohm a side
vsp srcp 0 0
vsn srcn 0 0
rsp srcp inp 10k
rsn srcn inn 10k

* channel core as built, with the filter amplifier opened at three probes
xbias iref ib_lna ib_flt1 ib_flt2 ib_cal vcm vdd 0 bias
xlna inp inn lna_outp lna_outn vcm settle settleb ib_lna vdd 0 lna
xnet lna_outp lna_outn outp outn sump sumn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0
+ lfp lfpb vdd 0 filter_network
xop gatep gaten outp outn vcm ib_flt1 ib_flt2 cm1 cm1g cm2 cm2g vdd 0 filter_opamp
xlslfp lfp_lv lfp lfpb vdd vddd 0 level_shift
xcal rext ib_cal cal_en strobe cmp code_lv code_lv code_lv code_lv code_lv code_lv
+ code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 settle_lv settle settleb vdd vddd 0 cal

* wire between blocks, as in channel_core
cwlp lna_outp 0 30f
cwln lna_outn 0 30f
cwvcm vcm 0 50f
cwset settle 0 30f
cwsetb settleb 0 30f
cwib1 ib_lna 0 20f
cwib2 ib_flt1 0 20f
cwib3 ib_flt2 0 20f
cwib4 ib_cal 0 20f
cwlfp lfp 0 40f
cwlfpb lfpb 0 40f

* differential probe between the summing nodes and the input gates, p side turned round
* so that acmag=1 on both sides injects a differential signal
vdmp sumn gatep dc 0 ac 0
vdmn gaten sump dc 0 ac 0
idmp sumn 0 dc 0 ac 0
idmn 0 sump dc 0 ac 0

* stage-1 and output common-mode probes
vcm1 cm1g cm1 dc 0 ac 0
icm1 0 cm1 dc 0 ac 0
vcm2 cm2g cm2 dc 0 ac 0
icm2 0 cm2 dc 0 ac 0

* adc load, each 2 pF sampling capacitor through its track gate, tracking first
vtrack track 0 {vdd}
vtrackb trackb 0 0
xtnp outp track holdp 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xtpp outp trackb holdp vdd sg13_hv_pmos w=4u l=0.4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
xtnn outn track holdn 0 sg13_hv_nmos w=2u l=0.45u as=1.2p ad=1.2p ps=5.2u pd=5.2u
xtpn outn trackb holdn vdd sg13_hv_pmos w=4u l=0.4u as=2.4p ad=2.4p ps=9.2u pd=9.2u
csamplep holdp 0 2p
csamplen holdn 0 2p

* DC aids, as in the channel's small-signal decks. The summing nodes of the input amplifier are
* held only by its pseudo-resistors and the off legs of cal only by leakage. 1e24 H is open at
* every frequency analysed. Plain Newton failed at every corner, so noopiter starts each solve
* with gmin stepping.
.option gmin=1e-14 rshunt=1e14 noopiter
lholdp xlna.sumn lna_outp 1e24
lholdn xlna.sump lna_outn 1e24

* Neither plain Newton nor gmin stepping found the input amplifier's state from its own start, so
* each output is also pinned at DC. The control section moves the pins onto the state in which
* they carry no current, and a case whose pins carry 1 nA or more fails.
lpinp lna_outp restp 1e24
vpinp restp 0 {vdd/2}
lpinn lna_outn restn 1e24
vpinn restn 0 {vdd/2}

* KLU: the extracted op-amp's coupling capacitors slow the sparse solver, and no .noise runs here
.option klu

.control
op
let supply = v(vdd)
set supply = "$&supply"
let logic = v(vddd)
set logic = "$&logic"

set pm_dm_deg = 999
set pm_cm1_deg = 999
set pm_cm2_deg = 999

foreach code 0 63
  if $code = 0
    alter vcode dc = 0
  else
    alter vcode dc = $logic
  end

  * the pins' level, by one secant step from two levels 2 mV apart, spike setting
  alter vlfp dc = 0
  let pin = $supply/2
  set pin0 = "$&pin"
  alter vpinp dc = $pin0
  alter vpinn dc = $pin0
  op
  let current = i(vpinp) + i(vpinn)
  set current0 = "$&current"
  let pin = $pin0 + 2m
  set pin1 = "$&pin"
  alter vpinp dc = $pin1
  alter vpinn dc = $pin1
  op
  let current = i(vpinp) + i(vpinn)
  let pin = $pin1 - current*($pin1 - $pin0)/(current - ($current0))
  set pin = "$&pin"
  alter vpinp dc = $pin
  alter vpinn dc = $pin
  echo "code $code: input amplifier's outputs pinned at $pin V"

  foreach lfp 0 1
    if $lfp = 0
      set setting = spike
      alter vlfp dc = 0
    else
      set setting = lfp
      alter vlfp dc = $logic
    end
    foreach track 1 0
      if $track = 1
        set phase = track
        alter vtrack dc = $supply
        alter vtrackb dc = 0
      else
        set phase = hold
        alter vtrack dc = 0
        alter vtrackb dc = $supply
      end

      op
      let vocm = (v(outp) + v(outn))/2 - v(vcm)
      let vodm = v(outp) - v(outn)
      let codelevel = v(code5) - v(codeb5)
      let lfplevel = v(lfp) - v(lfpb)
      let pincurrent = abs(i(vpinp)) + abs(i(vpinn))
      set opok = 0
      if abs(vocm) lt 0.05 and abs(vodm) lt 0.05 and pincurrent lt 1n
        set opok = 1
      end
      if $code = 0 and codelevel gt -0.9*$supply
        set opok = 0
      end
      if $code = 63 and codelevel lt 0.9*$supply
        set opok = 0
      end
      if $lfp = 0 and lfplevel gt -0.9*$supply
        set opok = 0
      end
      if $lfp = 1 and lfplevel lt 0.9*$supply
        set opok = 0
      end
      echo "$setting code $code $phase: code - codeb $&codelevel V, lfp - lfpb $&lfplevel V, vcm $&v(vcm) V, output cm $&vocm V, dm $&vodm V, pins $&pincurrent A"

      foreach index 1 2 3
        if $index = 1
          set loop = dm
        end
        if $index = 2
          set loop = cm1
        end
        if $index = 3
          set loop = cm2
        end

        * voltage injection, Tian's method
        if $index = 1
          alter vdmp acmag = 1
          alter vdmn acmag = 1
        else
          alter v$loop acmag = 1
        end
        ac dec 20 10 1g
        if $index = 1
          let vx = v(gaten) - v(gatep)
          let vy = v(sump) - v(sumn)
        else
          let vx = v({$loop}g)
          let vy = v($loop)
        end
        let tv = -vy/vx
        set vplot = $curplot
        if $index = 1
          alter vdmp acmag = 0
          alter vdmn acmag = 0
        else
          alter v$loop acmag = 0
        end

        * current injection
        if $index = 1
          alter idmp acmag = 1
          alter idmn acmag = 1
        else
          alter i$loop acmag = 1
        end
        ac dec 20 10 1g
        if $index = 1
          let injected = 2
          let ix = -i(vdmp) - i(vdmn)
        else
          let injected = 1
          let ix = -i(v$loop)
        end
        let ti = (injected - ix)/ix
        if $index = 1
          alter idmp acmag = 0
          alter idmn acmag = 0
        else
          alter i$loop acmag = 0
        end

        let tv = {$vplot}.tv
        let loopgain = (tv*ti - 1)/(tv + ti + 2)
        let loopmag = mag(loopgain)
        let loopphase = 180/pi*cph(loopgain)
        let ugf = 0
        let phase_ugf = 0
        meas ac ugf when loopmag=1 fall=1
        meas ac phase_ugf find loopphase at=$&ugf
        let pm = 180 + phase_ugf
        if ugf le 0
          let pm = -999
        end
        if $opok = 0
          let pm = -999
        end
        let dc_db = db(loopmag[0])
        echo "$setting code $code $phase loop $loop: dc gain $&dc_db dB, unity gain $&ugf Hz, margin $&pm deg"

        if $index = 1
          if pm lt $pm_dm_deg
            set pm_dm_deg = $&pm
          end
        end
        if $index = 2
          if pm lt $pm_cm1_deg
            set pm_cm1_deg = $&pm
          end
        end
        if $index = 3
          if pm lt $pm_cm2_deg
            set pm_cm2_deg = $&pm
          end
        end
      end
    end
  end
end

* a loop never measured keeps its start value and must fail
if $pm_dm_deg = 999
  set pm_dm_deg = -999
end
if $pm_cm1_deg = 999
  set pm_cm1_deg = -999
end
if $pm_cm2_deg = 999
  set pm_cm2_deg = -999
end
echo "pm_dm_deg = $pm_dm_deg"
echo "pm_cm1_deg = $pm_cm1_deg"
echo "pm_cm2_deg = $pm_cm2_deg"
.endc
