* titrate_rail: the whole rail above the leaf cells

.subckt titrate_rail EN CLK code0 code1 code2 code3 VREF VOUT READY trim0 trim1 trim2 trim3 trim4 VDD VDDL VSS

* calibration logic
xlogic CLK EN pgood code0 code1 code2 code3 cmp en_run trim0 trim1 trim2 trim3 trim4
+ sel0 sel1 sel2 sel3 strobe comp_en READY VDDL VSS sar_ctrl

* reference path
xbias EN VREF pgood ib_ldo ib_cmp VDD VDDL VSS bias
xladder VREF sel0 sel1 sel2 sel3 vtap VDDL VSS ladder
xldo vtap trim0 trim1 trim2 trim3 trim4 en_run ib_ldo vclk vclk VDD VDDL VSS ldo

* pump and its drivers
xclkgen CLK en_run vclk fa1 fb1 fa2 fb2 ba bb VDD VDDL VSS clkgen
xpump fa1 fb1 fa2 fb2 ba bb VOUT VDD VSS pump

* output sensing
xlsdiv VREF VOUT vcmp VSS lsdiv
xcomparator vcmp VSS strobe comp_en ib_cmp cmp VDDL VSS comparator

* estimated wire loads between blocks
cw_vtap vtap VSS 30f
cw_vclk vclk VSS 0.5p
cw_fa1 fa1 VSS 0.4p
cw_fb1 fb1 VSS 0.4p
cw_fa2 fa2 VSS 0.4p
cw_fb2 fb2 VSS 0.4p
cw_ba ba VSS 0.2p
cw_bb bb VSS 0.2p
cw_vout VOUT VSS 0.3p
cw_vcmp vcmp VSS 40f
cw_cmp cmp VSS 10f
cw_strobe strobe VSS 10f
cw_en_run en_run VSS 50f
.ends titrate_rail
