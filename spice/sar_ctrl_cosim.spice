* sar_ctrl as its gate-level netlist in Icarus, behind the kit's cells as transistors
* The deck defines the model sar_ctrl_vvp (d_cosim), because only the deck knows where the build is.

.subckt sar_ctrl clk en pgood code0 code1 code2 code3 cmp en_run trim0 trim1 trim2 trim3 trim4
+ sel0 sel1 sel2 sel3 strobe comp_en ready VDDL VSS

* input cells
xin_clk clk VSS VSS VDDL VDDL clk_a sky130_fd_sc_hd__clkbuf_1
xin_en en VSS VSS VDDL VDDL en_a sky130_fd_sc_hd__buf_1
xin_pgood pgood VSS VSS VDDL VDDL pgood_a sky130_fd_sc_hd__buf_1
xin_code0 code0 VSS VSS VDDL VDDL code0_a sky130_fd_sc_hd__buf_1
xin_code1 code1 VSS VSS VDDL VDDL code1_a sky130_fd_sc_hd__buf_1
xin_code2 code2 VSS VSS VDDL VDDL code2_a sky130_fd_sc_hd__buf_1
xin_code3 code3 VSS VSS VDDL VDDL code3_a sky130_fd_sc_hd__buf_1
xin_cmp cmp VSS VSS VDDL VDDL cmp_a sky130_fd_sc_hd__buf_1

aadc [clk_a en_a pgood_a code0_a code1_a code2_a code3_a cmp_a]
+ [clk_d en_d pgood_d code0_d code1_d code2_d code3_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}

* icarus orders ports as declared, inputs then outputs
alogic [clk_d en_d pgood_d code0_d code1_d code2_d code3_d cmp_d]
+ [en_run_d trim0_d trim1_d trim2_d trim3_d trim4_d sel0_d sel1_d sel2_d sel3_d strobe_d comp_en_d ready_d]
+ sar_ctrl_vvp

adac [en_run_d trim0_d trim1_d trim2_d trim3_d trim4_d sel0_d sel1_d sel2_d sel3_d strobe_d comp_en_d ready_d]
+ [en_run_a trim0_a trim1_a trim2_a trim3_a trim4_a sel0_a sel1_a sel2_a sel3_a strobe_a comp_en_a ready_a] to_cells
.model to_cells dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=0.3n t_fall=0.3n

* output cells
xout_en_run en_run_a VSS VSS VDDL VDDL en_run sky130_fd_sc_hd__buf_2
xout_trim0 trim0_a VSS VSS VDDL VDDL trim0 sky130_fd_sc_hd__buf_2
xout_trim1 trim1_a VSS VSS VDDL VDDL trim1 sky130_fd_sc_hd__buf_2
xout_trim2 trim2_a VSS VSS VDDL VDDL trim2 sky130_fd_sc_hd__buf_2
xout_trim3 trim3_a VSS VSS VDDL VDDL trim3 sky130_fd_sc_hd__buf_2
xout_trim4 trim4_a VSS VSS VDDL VDDL trim4 sky130_fd_sc_hd__buf_2
xout_sel0 sel0_a VSS VSS VDDL VDDL sel0 sky130_fd_sc_hd__buf_2
xout_sel1 sel1_a VSS VSS VDDL VDDL sel1 sky130_fd_sc_hd__buf_2
xout_sel2 sel2_a VSS VSS VDDL VDDL sel2 sky130_fd_sc_hd__buf_2
xout_sel3 sel3_a VSS VSS VDDL VDDL sel3 sky130_fd_sc_hd__buf_2
xout_strobe strobe_a VSS VSS VDDL VDDL strobe sky130_fd_sc_hd__buf_2
xout_comp_en comp_en_a VSS VSS VDDL VDDL comp_en sky130_fd_sc_hd__buf_2
xout_ready ready_a VSS VSS VDDL VDDL ready sky130_fd_sc_hd__buf_2
.ends sar_ctrl
