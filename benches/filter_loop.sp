* filter_loop: phase margin of the filter amplifier loops at codes 0 and 63 in both settings
.include ../spice/rbank.spice
.include ../spice/filter_opamp.spice
.include ../spice/filter.spice

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib1 ibias1 0 2u
ib2 ibias2 0 2u

* every bit takes the same level, so two sources set code 0 or 63
vcode code 0 0
vcodeb codeb 0 {vdd}

* bandwidth setting, spike first
vlfp lfp 0 0
vlfpb lfpb 0 {vdd}

* lna output, near a folded-cascode output impedance
rsp vcm inp 1meg
rsn vcm inn 1meg

* filter with its amplifier opened at three probes
xnet inp inn outp outn sump sumn vcm code code code code code code codeb codeb codeb codeb codeb codeb lfp lfpb vdd 0 filter_network
xop gatep gaten outp outn vcm ibias1 ibias2 cm1 cm1g cm2 cm2g vdd 0 filter_opamp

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

* adc load
cloadp outp 0 2p
cloadn outn 0 2p

* KLU: the extracted op-amp's coupling capacitors slow the sparse solver, and no .noise runs here
.option klu

.control
op
let supply = v(vdd)
set supply = "$&supply"

set pm_dm_deg = 999
set pm_cm1_deg = 999
set pm_cm2_deg = 999

foreach case 1 2 3 4
  if $case = 1
    set setting = spike
    set code = 0
  end
  if $case = 2
    set code = 63
    alter vcode dc = $supply
    alter vcodeb dc = 0
  end
  if $case = 3
    set setting = lfp
    alter vlfp dc = $supply
    alter vlfpb dc = 0
  end
  if $case = 4
    set code = 0
    alter vcode dc = 0
    alter vcodeb dc = $supply
  end

  op
  let vocm = (v(outp) + v(outn))/2 - v(vcm)
  let vodm = v(outp) - v(outn)
  set opok = 0
  if abs(vocm) lt 0.05 and abs(vodm) lt 0.05
    set opok = 1
  end
  let codelevel = v(code) - v(codeb)
  echo "$setting code $code: code - codeb $&codelevel V, output cm $&vocm V, dm $&vodm V"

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
    echo "$setting code $code loop $loop: dc gain $&dc_db dB, unity gain $&ugf Hz, margin $&pm deg"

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
