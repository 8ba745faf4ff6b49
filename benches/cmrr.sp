* cmrr at 1 kHz under mismatch, code 22 held on the banks
.include ../spice/bias.spice
.include ../spice/lna_ota.spice
.include ../spice/lna.spice
.include ../spice/filter_opamp.spice
.include ../spice/rbank.spice
.include ../spice/filter.spice
.include ../spice/comparator.spice
.include ../spice/level_shift.spice
.include ../spice/cal.spice
.include ../spice/channel.spice

.param common=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
rext rext 0 1meg
cext rext 0 20p

* controller idle after calibration, code 22
vcode5 code_lv5 0 0
vcode4 code_lv4 0 {vddd}
vcode3 code_lv3 0 0
vcode2 code_lv2 0 {vddd}
vcode1 code_lv1 0 {vddd}
vcode0 code_lv0 0 0
vcal cal_en 0 0
vstrobe strobe 0 0
vsettle settle_lv 0 0

* differential drive, or common mode when common=1
vsp sourcep 0 dc 0 ac 0.5
vsn sourcen 0 dc 0 ac 0.5 {180 * (1 - common)}
rsp sourcep inp 10k
rsn sourcen inn 10k

xdut inp inn outp outn iref rext cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 settle_lv
+ vdd vddd 0 channel_core
ccmp cmp 0 20f
cloadp outp 0 2p
cloadn outn 0 2p

.control
ac lin 1 1k 1k
let differential = mag(v(outp) - v(outn))
set differential = "$&differential"
alterparam common=1
reset
ac lin 1 1k 1k
let converted = mag(v(outp) - v(outn))
let cmrr_db = 20 * log10($differential / converted[0])
print cmrr_db
.endc
.end
