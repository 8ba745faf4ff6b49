.subckt channel_core inp inn outp outn iref rext cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 settle_lv lfp_lv vdd vddd vss

xbias iref ib_lna ib_flt1 ib_flt2 ib_cal vcm vdd vss bias

xlna inp inn lna_outp lna_outn vcm settle settleb ib_lna vdd vss lna

xfilter lna_outp lna_outn outp outn vcm code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0
+ lfp lfpb ib_flt1 ib_flt2 vdd vss filter

* bandwidth setting, static
xlslfp lfp_lv lfp lfpb vdd vddd vss level_shift

xcal rext ib_cal cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0
+ code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 settle_lv settle settleb vdd vddd vss cal

* wire between blocks
cwlp lna_outp vss 30f
cwln lna_outn vss 30f
cwvcm vcm vss 50f
cwset settle vss 30f
cwsetb settleb vss 30f
cwib1 ib_lna vss 20f
cwib2 ib_flt1 vss 20f
cwib3 ib_flt2 vss 20f
cwib4 ib_cal vss 20f
cwlfp lfp vss 40f
cwlfpb lfpb vss 40f

.ends channel_core

.subckt channel inp inn outp outn iref rext clk rst_n lfp vdd vddd vss

xcore inp inn outp outn iref rext cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 settle_lv
+ lfp vdd vddd vss channel_core

xctrl clk rst_n cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 cal_en strobe settle_lv done vss cal_ctrl

.ends channel
