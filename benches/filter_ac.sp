* filter_ac: gain and cutoff at code 22 in both settings
.include ../spice/rbank.spice
.include ../spice/filter_opamp.spice
.include ../spice/filter.spice

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib1 ibias1 0 2u
ib2 ibias2 0 2u

* code 22
vc5 code5 0 0
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 0
vcb5 codeb5 0 {vdd}
vcb4 codeb4 0 0
vcb3 codeb3 0 {vdd}
vcb2 codeb2 0 0
vcb1 codeb1 0 0
vcb0 codeb0 0 {vdd}

* spike setting first
vlfp lfp 0 0
vlfpb lfpb 0 {vdd}

* low-impedance differential drive
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

xf inp inn outp outn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 lfp lfpb ibias1 ibias2 vdd 0 filter

* adc load
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
let supply = v(vdd)
set supply = "$&supply"
let vocm = (v(outp) + v(outn))/2 - v(vcm)
let vodm = v(outp) - v(outn)
let idd_ua = -i(vsup)*1e6
print vocm vodm idd_ua
set opok = 0
if abs(vocm) lt 0.05 and abs(vodm) lt 0.05
  set opok = 1
end

ac dec 50 100 100k
let gain = db(v(outp) - v(outn))
let gain_db = -99
let cutoff_khz = 0
let gain_1k = -99
meas ac gain_1k find gain at=1k
let target = gain_1k - 3
let f3db = 0
meas ac f3db when gain=$&target fall=1
if $opok
  let gain_db = gain_1k
  let cutoff_khz = f3db/1000
end
echo "gain_db = $&gain_db"
echo "cutoff_khz = $&cutoff_khz"

* lfp setting
alter vlfp dc = $supply
alter vlfpb dc = 0
op
let vocm = (v(outp) + v(outn))/2 - v(vcm)
let vodm = v(outp) - v(outn)
set opok = 0
if abs(vocm) lt 0.05 and abs(vodm) lt 0.05
  set opok = 1
end
ac dec 50 10 100k
let gain = db(v(outp) - v(outn))
let lfp_gain_db = -99
let lfp_cutoff_khz = 0
let gain_100 = -99
meas ac gain_100 find gain at=100
let target = gain_100 - 3
let f3db = 0
meas ac f3db when gain=$&target fall=1
if $opok
  let lfp_gain_db = gain_100
  let lfp_cutoff_khz = f3db/1000
end
echo "lfp_gain_db = $&lfp_gain_db"
echo "lfp_cutoff_khz = $&lfp_cutoff_khz"
.endc
