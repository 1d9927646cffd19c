titrate-rail core: load regulation, ripple and loop step at code 15, trim 16
.include $ROOT/spice/titrate_rail.spice
.param tload=3u tend=18u
.csparam tload={tload}
.csparam tend={tend}

* against a reltol 1e-4 run at tt, trtol 10 with loose abstol and chgtol read the
* ripple 60% high and let VOUT wander by 7 mV; with the extracted pump and drivers
* reltol 1e-3 read it 57% high, while 6e-4 stayed within 1% and 0.9 mV at tt and ff_hot
.option klu reltol=6e-4

* supplies and reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* clock through its source impedance, running from the start, so that the ldo's start
* levels below meet the drivers' current at once
vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 {vddl}
ren en_src en 50

* code 15 and trim 16 held by logic-level sources
vhigh high_src 0 {vddl}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50

xbias en vref pgood ib_ldo ib_cmp vdd vddl 0 bias
xcore clk en high high high high low low low low high ib_ldo vref vout vcmp vdd vddl 0 titrate_core

* the comparator's input as the divider's load
ccmp vcmp 0 0.5p

* load: 100 pF and a sink of 2 uA, then 20 uA, that stops conducting at 0 V as a pre-driver's does
cload vout 0 100p
vmark mark 0 pwl(0 2 {tload} 2 {tload+10n} 20)
bload 0 vout i = 1e-6 * v(mark) * 0.5 * (1 - tanh((v(vout) + 0.1) / 0.025))

* the pump starts charged as it is with the clock low, stage 1 at mid and stage 2 at VOUT,
* so that it skips its climb from 0 V
.ic v(vout)=-4.2866 v(xcore.mid)=-2.1433
+ v(xcore.xpump.ta1)=-2.1433 v(xcore.xpump.tb1)=0 v(xcore.xpump.ta2)=-2.1433 v(xcore.xpump.tb2)=-4.2866

* VCLK and the ldo's pass gate start where the gate carries the drivers' current, the settled
* levels of this deck at each corner (known by its supply); from the operating point, with
* the clock stopped, the gate sits 0.2 V higher and VCLK takes 6 to 8 us to recover
.param vclk_start={vdd < 3.15 ? 2.1722 : (vdd > 3.45 ? 2.1755 : 2.1741)}
.param gate_start={vdd < 3.15 ? 1.6721 : (vdd > 3.45 ? 2.6156 : 2.1271)}
.ic v(xcore.vclk)={vclk_start} v(xcore.xldo.out1)={gate_start} v(xcore.xldo.mz)={gate_start}

.control
set num_threads=1
save v(vout) v(xcore.vclk) v(mark)
run
wrdata core.txt v(vout) v(xcore.vclk) v(mark)
echo $&tload $&tend > core_times.txt
rusage all
.endc
.tran 5n {tend}
.end
