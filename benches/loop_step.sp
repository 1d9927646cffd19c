titrate-rail loop step: load step at code 0, trim 16, ldo, drivers and pump as loaded
.include $ROOT/spice/titrate_rail.spice
.param tload=6.5u tend=21.5u
.csparam tload={tload}
.csparam tend={tend}

* the same solver settings as the core bench, which gives the same step at code 15
.option klu reltol=5e-4

* supplies and reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* clock through its source impedance, enabled from the start
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 {vddl}
ren en_src en 50

* code 0 and trim 16 held by logic-level sources
vhigh high_src 0 {vddl}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50

xbias en vref pgood ib_ldo ib_cmp vdd vddl 0 bias
xcore clk en low low low low low low low low high ib_ldo vref vout vcmp vdd vddl 0 titrate_core

* the comparator's input as the divider's load
ccmp vcmp 0 0.5p

* load: 100 pF and a sink of 2 uA, then 20 uA, that stops conducting at 0 V
cload vout 0 100p
vmark mark 0 pwl(0 2 {tload} 2 {tload+10n} 20)
bload 0 vout i = 1e-6 * v(mark) * 0.5 * (1 - tanh((v(vout) + 0.1) / 0.025))

* the pump starts charged as it is with the clock low (see the core bench)
.ic v(vout)=-2.820 v(xcore.mid)=-1.410
+ v(xcore.xpump.ta1)=-1.410 v(xcore.xpump.tb1)=0 v(xcore.xpump.ta2)=-1.410 v(xcore.xpump.tb2)=-2.820

.control
set num_threads=1
save v(vout) v(xcore.vclk) v(mark)
run
wrdata loop_step.txt v(vout) v(xcore.vclk) v(mark)
echo $&tload $&tend > loop_step_times.txt
rusage all
.endc
.tran 5n {tend}
.end
