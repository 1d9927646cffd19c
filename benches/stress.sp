titrate-rail device voltages: core at code 15 and trim 31, from enable through steady pumping
.include $ROOT/spice/titrate_rail.spice
.param tend=11u
.csparam tend={tend}

* steady pumping from 7 us: VOUT is then within 1% of its final value at ss_cold and ff_hot
.param tsteady=7u
.csparam tsteady={tsteady}

* tighter than the other decks: at reltol 3e-3 or chgtol 1e-13 the inner node of a
* stacked gate in clkgen, which holds its charge with both devices off, wandered to
* 6 to 21 V; at reltol 1e-3 and chgtol 1e-16 it stays inside the rails
.option reltol=1e-3 abstol=1e-12 chgtol=1e-16

* supplies and reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* clock, enable and strobe through their source impedance
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vddl})
ren en_src en 50
vstrobe strobe_src 0 pulse(0 {vddl} 0.5u 1n 1n 99n 200n)
rstrobe strobe_src strobe 50

* code 15 and trim 31, the deepest output the trim can reach
vhigh high_src 0 {vddl}
rhigh high_src high 50

xbias en vref pgood ib_ldo ib_cmp vdd vddl 0 bias
xcore clk en high high high high high high high high high ib_ldo vref vout vcmp vdd vddl 0 titrate_core
xcomparator vcmp 0 strobe en ib_cmp cmp vddl 0 comparator
xcmp_load cmp 0 0 vddl vddl cmp_b sky130_fd_sc_hd__inv_1

* 100 pF and 20 uA that stops conducting at 0 V
cload vout 0 100p
bload 0 vout i = 20e-6 * 0.5 * (1 - tanh((v(vout) + 0.1) / 0.025))

* every node voltage is kept, because the post script checks every device of the netlist
.control
set num_threads=1
set filetype=binary
run
write stress.raw
echo $&tend $&tsteady > stress_end.txt
rusage all
.endc
.tran 5n {tend}
.end
