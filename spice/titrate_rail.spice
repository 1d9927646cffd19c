* titrate_rail: the whole rail above the leaf cells

* ladder, ldo, drivers, pump and divider, with the wires between them
.subckt titrate_core CLK en_run sel0 sel1 sel2 sel3 trim0 trim1 trim2 trim3 trim4 ib_ldo
+ VREF VOUT vcmp VDD VDDL VSS

* reference path
xladder VREF en_run sel0 sel1 sel2 sel3 vtap VDDL VSS ladder
xldo vtap trim0 trim1 trim2 trim3 trim4 en_run ib_ldo vclk vclk VDD VDDL VSS ldo

* pump and its drivers
xclkgen CLK en_run vclk fa1 fb1 fa2 fb2 ba bb VDD VDDL VSS clkgen
xpump fa1 fb1 fa2 fb2 ba bb VOUT mid VDD VSS pump

* pump wells as drawn: two p-wells of 11.94 x 36.47 um in one deep n-well of 14 x 78 um
* the deep n-well sits at VDD, above both p-wells (mid and VOUT) and the substrate at
* all times, so no well junction forward biases when a stage node kicks above 0 V at
* enable, and the reverse bias keeps the well capacitance on mid and VOUT low
* the kit's pw2dn card without series resistance: its 900e-12 ohm divided by the area
* is below what double precision resolves at a few volts, and leaks solver error
dpw1 mid VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=435.45 pj=96.82
dpw2 VOUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=435.45 pj=96.82
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1092 perim=184

* output sensing
xlsdiv VREF en_run VOUT vcmp VDDL VSS lsdiv

* estimated wire loads between blocks; clkgen abuts the pump, and both are extracted
cw_vtap vtap VSS 30f
cw_vclk vclk VSS 0.5p
cw_vout VOUT VSS 0.3p
cw_vcmp vcmp VSS 40f
.ends titrate_core

.subckt titrate_rail EN CLK code0 code1 code2 code3 VREF VOUT READY trim0 trim1 trim2 trim3 trim4 VDD VDDL VSS

* calibration logic
xlogic CLK EN pgood code0 code1 code2 code3 cmp en_run trim0 trim1 trim2 trim3 trim4
+ sel0 sel1 sel2 sel3 strobe comp_en READY VDDL VSS sar_ctrl

xbias EN VREF pgood ib_ldo ib_cmp VDD VDDL VSS bias
xcore CLK en_run sel0 sel1 sel2 sel3 trim0 trim1 trim2 trim3 trim4 ib_ldo VREF VOUT vcmp VDD VDDL VSS
+ titrate_core
xcomparator vcmp VSS strobe comp_en ib_cmp cmp VDDL VSS comparator

cw_cmp cmp VSS 10f
cw_strobe strobe VSS 10f
cw_en_run en_run VSS 50f
.ends titrate_rail
