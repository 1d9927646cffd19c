titrate-rail whole circuit: start-up, calibration and code steps
.include $ROOT/spice/titrate_rail.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]

* code windows from the latest READY over corners and loads; VOUT approaches each
* code's level with a time constant near 0.9 us, so the 1.5 V steps get 7 us and
* the 0.8 V steps 6 us (6.5 us from READY) to end within a few millivolts
.param tready=23u
.param tstep15={tready+6.25u} tstep0={tstep15+7u} tstep8={tstep0+7u}
* the supply row's run at 10 uA needs calibration and code 8 only, so it holds
* code 8 from the start and stops once the current after READY has been taken
.param supply_run={abs(iload - 10u) < 1n ? 1 : 0}
.param code8_first={supply_run * vddl}
.param tend={supply_run ? tready+3u : tstep8+6u}
.csparam tend={tend}

* the logic's event-driven models make ngspice hold trtol at 1, so the truncation error is
* loosened through chgtol instead: charges under 1 pC (the transistors' own) no longer set
* the step, while the capacitors of the pump, the ldo and the load still do; reltol 2e-3
* with it tipped the search's last decision at tt, which sits 0.8 mV from its threshold
* klu gives the same figures as the default solver in 38% of the time
.option klu reltol=1e-3 abstol=1e-10 chgtol=1e-12

* supplies and reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* 10 MHz clock and enable through their source impedance
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1u 0 1.001u {vddl})
ren en_src en 50

* code 0 before enable, then 15, 0 and 8; code 8 throughout in the supply run
vcode0 c0_src 0 pwl(0 0 {tstep15} 0 {tstep15+1n} {vddl} {tstep0} {vddl} {tstep0+1n} 0)
vcode1 c1_src 0 pwl(0 0 {tstep15} 0 {tstep15+1n} {vddl} {tstep0} {vddl} {tstep0+1n} 0)
vcode2 c2_src 0 pwl(0 0 {tstep15} 0 {tstep15+1n} {vddl} {tstep0} {vddl} {tstep0+1n} 0)
vcode3 c3_src 0 pwl(0 {code8_first} {tstep15} {code8_first} {tstep15+1n} {vddl} {tstep0} {vddl} {tstep0+1n} 0 {tstep8} 0 {tstep8+1n} {vddl})
rcode0 c0_src c0 50
rcode1 c1_src c1 50
rcode2 c2_src c2 50
rcode3 c3_src c3 50

xrail en clk c0 c1 c2 c3 vref vout ready t0 t1 t2 t3 t4 vdd vddl 0 titrate_rail

* gate driver load, a sink that stops conducting at 0 V, and the chip's logic behind the outputs
cload vout 0 100p
bload 0 vout i = {iload} * 0.5 * (1 - tanh((v(vout) + 0.1) / 0.025))
xready ready 0 0 vddl vddl ready_b sky130_fd_sc_hd__inv_1
xtrim0 t0 0 0 vddl vddl trim0_b sky130_fd_sc_hd__inv_1
xtrim1 t1 0 0 vddl vddl trim1_b sky130_fd_sc_hd__inv_1
xtrim2 t2 0 0 vddl vddl trim2_b sky130_fd_sc_hd__inv_1
xtrim3 t3 0 0 vddl vddl trim3_b sky130_fd_sc_hd__inv_1
xtrim4 t4 0 0 vddl vddl trim4_b sky130_fd_sc_hd__inv_1

.tran 5n {tend}

.control
set num_threads=1
save v(vout) v(ready) v(en) v(xrail.strobe) i(vvdd) i(vvddl) i(vvref) v(c0) v(c1) v(c2) v(c3) v(t0) v(t1) v(t2) v(t3) v(t4)
run
wrdata rail.txt v(vout) v(ready) v(en) v(xrail.strobe) i(vvdd) i(vvddl) i(vvref) v(c0) v(c1) v(c2) v(c3) v(t0) v(t1) v(t2) v(t3) v(t4)
echo $&tend > rail_end.txt
rusage all
.endc
.end
