titrate-rail whole circuit held off: currents from VREF and both supplies with EN low
.include $ROOT/spice/titrate_rail.spice
* the logic as its synthesised netlist of kit cells, so that its leakage and the
* clock gate's own switching count in the current from VDDL
.include $ROOT/build/rtl/sar_ctrl.spice

* supplies and reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* the chip's clock keeps running while EN is low, and CODE sits at 15
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 0
ren en_src en 50
vcode code_src 0 {vddl}
rcode code_src code 50

xrail en clk code code code code vref vout ready t0 t1 t2 t3 t4 vdd vddl 0 titrate_rail

* gate driver load, and the chip's logic behind the outputs on a supply of its own
vvddl_chip vddl_chip 0 {vddl}
cload vout 0 100p
bload 0 vout i = 20e-6 * 0.5 * (1 - tanh((v(vout) + 0.1) / 0.025))
xready ready 0 0 vddl_chip vddl_chip ready_b sky130_fd_sc_hd__inv_1
xtrim0 t0 0 0 vddl_chip vddl_chip trim0_b sky130_fd_sc_hd__inv_1
xtrim1 t1 0 0 vddl_chip vddl_chip trim1_b sky130_fd_sc_hd__inv_1
xtrim2 t2 0 0 vddl_chip vddl_chip trim2_b sky130_fd_sc_hd__inv_1
xtrim3 t3 0 0 vddl_chip vddl_chip trim3_b sky130_fd_sc_hd__inv_1
xtrim4 t4 0 0 vddl_chip vddl_chip trim4_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vvref) i(vvdd) i(vvddl)
tran 1n 3u 0 5n

* whole clock periods after the first microsecond
meas tran iref avg i(vvref) from=1u to=3u
meas tran idd avg i(vvdd) from=1u to=3u
meas tran iddl avg i(vvddl) from=1u to=3u
let off_vref_na = -iref * 1e9
let off_vdd_na = -idd * 1e9
let off_vddl_na = -iddl * 1e9
print off_vref_na off_vdd_na off_vddl_na
rusage all
.endc
.end
