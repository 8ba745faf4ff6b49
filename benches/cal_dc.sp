* cal: replica and reference at two codes, decisions, and supply current after calibration
.include ../spice/bias.spice
.include ../spice/cal.spice
.include ../spice/comparator.spice
.include ../spice/level_shift.spice
.include ../spice/rbank.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bias block on a supply of its own, so that i(vdd) is the current of cal
vbias vbias 0 {vdd}
iref vbias iref 1u
xbias iref ib_lna ib_flt1 ib_flt2 ibias vcm_bias vbias 0 bias
rlna vbias ib_lna 1meg
rflt1 vbias ib_flt1 1meg
rflt2 vbias ib_flt2 1meg
cvcm vcm_bias 0 0.2p

* off-chip reference with pad and package
rext rext 0 1meg
cext rext 0 20p

* controller outputs at 1.2 V, 10 ns edges
* codes 21 and 23 sit one lsb either side of the reference
vcal_en cal_en 0 pwl(0 0 5u 0 5.01u {vddd} 260u {vddd} 260.01u 0)
vstrobe strobe 0 pwl(0 0 210u 0 210.01u {vddd} 220u {vddd} 220.01u 0 240u 0 240.01u {vddd} 250u {vddd} 250.01u 0)
vsettle settle_lv 0 pwl(0 0 5u 0 5.01u {vddd} 300u {vddd} 300.01u 0)
vc5 code_lv5 0 0
vc4 code_lv4 0 {vddd}
vc3 code_lv3 0 0
vc2 code_lv2 0 {vddd}
vc1 code_lv1 0 pwl(0 0 225u 0 225.01u {vddd})
vc0 code_lv0 0 {vddd}

xcal rext ibias cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0
+ code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0
+ settle_lv settle settleb vdd vddd 0 cal

* loads: both filter banks on the code lines, settle switches, controller input
vcm vcm 0 {vdd/2}
xfilter1 vcm vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd 0 rbank scale=4
xfilter2 vcm vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd 0 rbank scale=4
csettle settle 0 50f
csettleb settleb 0 50f
ccmp cmp 0 5f

.tran 50n 400u
.save v(vddd) v(xcal.rep) v(xcal.refs) v(xcal.ibias) v(rext) v(cmp) i(vdd) i(vddd) @n.xcal.xca.nsg13_hv_pmos[ids]

.control
run
* replica current from the drain of its cascode
let irep = abs(@n.xcal.xca.nsg13_hv_pmos[ids])
let bad = 0

* code 21, strobe ends at 220 us
let rep21 = -1e9
let irep21 = -1e9
let refs21 = -1e9
let cmp21 = -1e9
meas tran rep21 find v(xcal.rep) at=219u
meas tran irep21 find irep at=219u
meas tran refs21 find v(xcal.refs) at=219u
meas tran cmp21 find v(cmp) at=219.9u

* code 23, strobe ends at 250 us
let rep23 = -1e9
let irep23 = -1e9
let refs23 = -1e9
let cmp23 = -1e9
let iref = -1e9
meas tran rep23 find v(xcal.rep) at=249u
meas tran irep23 find irep at=249u
meas tran refs23 find v(xcal.refs) at=249u
meas tran cmp23 find v(cmp) at=249.9u
meas tran iref find v(rext) at=249u

* supply while calibrating and after
let idd_cal = 1e9
meas tran idd_cal avg i(vdd) from=150u to=200u
let idd = 1e9
let iddd = 1e9
meas tran idd avg i(vdd) from=350u to=400u
meas tran iddd avg i(vddd) from=350u to=400u

if (rep21 < -1e8) | (irep21 < -1e8) | (refs21 < -1e8) | (cmp21 < -1e8)
  let bad = bad + 1
end
if (rep23 < -1e8) | (irep23 < -1e8) | (refs23 < -1e8) | (cmp23 < -1e8) | (iref < -1e8)
  let bad = bad + 1
end
let cmp21_bit = 0
let cmp23_bit = 0
if cmp21 > 0.5 * v(vddd)[0]
  let cmp21_bit = 1
end
if cmp23 > 0.5 * v(vddd)[0]
  let cmp23_bit = 1
end
if bad > 0
  let rep21 = 999
  let rep23 = 999
  let refs21 = 999
  let cmp21_bit = -1
  let cmp23_bit = -1
end

let rep21_v = rep21
let rep23_v = rep23
let refs_v = refs21
let irep21_ua = 1e6 * irep21
let irep23_ua = 1e6 * irep23
let iref_ua = 1e6 * iref / 1meg
let idd_cal_ua = -1e6 * idd_cal
let idd_off_ua = -1e6 * idd
let iddd_off_ua = -1e6 * iddd
echo "rep21_v = $&rep21_v"
echo "irep21_ua = $&irep21_ua"
echo "cmp21 = $&cmp21_bit"
echo "rep23_v = $&rep23_v"
echo "irep23_ua = $&irep23_ua"
echo "cmp23 = $&cmp23_bit"
echo "refs_v = $&refs_v"
echo "iref_ua = $&iref_ua"
echo "idd_cal_ua = $&idd_cal_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "iddd_off_ua = $&iddd_off_ua"
.endc
.end
