titrate-rail loop step: ldo, drivers and pump as loaded, reference step at codes 0 and 15, trim 16
.include $ROOT/spice/titrate_rail.spice
.param iload=20u tstep=3.5u tend=7u rise=10n
.param vstep=0.096
.csparam tstep={tstep}
.csparam tend={tend}

* looser than the core bench to keep two cores short; at 1e-2 the means of VCLK
* scattered by 20 mV at ff_hot
.option reltol=5e-3 trtol=10 abstol=1e-10 chgtol=1e-13

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* reference, 8% up at tstep, through the reference buffer's 500 ohm
vvref vref_src 0 pwl(0 1.2 {tstep} 1.2 {tstep+rise} {1.2+vstep})
rvref0 vref_src vref0 500
rvref15 vref_src vref15 500

* clock, enable and the code and trim levels through their source impedance
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk0 clk_src clk0 50
rclk15 clk_src clk15 50
ven en_src 0 {vddl}
ren0 en_src en0 50
ren15 en_src en15 50
vhigh high_src 0 {vddl}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50

* code 0
xbias0 en0 vref0 pgood0 ib_ldo0 ib_cmp0 vdd vddl 0 bias
xcore0 clk0 en0 low low low low low low low low high ib_ldo0 vref0 vout0 vcmp0 vdd vddl 0 titrate_core
ccmp0 vcmp0 0 0.5p
cload0 vout0 0 100p
bload0 0 vout0 i = {iload} * 0.5 * (1 - tanh((v(vout0) + 0.1) / 0.025))

* code 15
xbias15 en15 vref15 pgood15 ib_ldo15 ib_cmp15 vdd vddl 0 bias
xcore15 clk15 en15 high high high high low low low low high ib_ldo15 vref15 vout15 vcmp15 vdd vddl 0 titrate_core
ccmp15 vcmp15 0 0.5p
cload15 vout15 0 100p
bload15 0 vout15 i = {iload} * 0.5 * (1 - tanh((v(vout15) + 0.1) / 0.025))

* start the output near its level, so that only the loop's own settling is simulated
.ic v(vout0)=-2.85 v(vout15)=-4.4

.tran 5n {tend}

.control
set num_threads=1
save v(xcore0.vclk) v(vout0) v(xcore15.vclk) v(vout15)
run

* means over two clock periods after the step, against the mean before it
let period = 200n
let before = 3
let count = floor(($&tend - $&tstep) / period)
let overshoot_vclk_pct = -1000
let overshoot_vout_pct = -1000
foreach index 0 1 2 3
  if $index = 0
    set node = xcore0.vclk
  end
  if $index = 1
    set node = vout0
  end
  if $index = 2
    set node = xcore15.vclk
  end
  if $index = 3
    set node = vout15
  end

  let means = vector(count)
  let k = 0
  while k < count
    let from = $&tstep + k * period
    let to = from + period
    meas tran period_mean avg v($node) from=$&from to=$&to
    let means[k] = period_mean
    unlet period_mean
    let k = k + 1
  end
  let start = $&tstep - before * period
  meas tran initial avg v($node) from=$&start to=$&tstep
  let final = mean(means[count - before, count - 1])
  let change = final - initial
  let peak = vecmax(means)
  if change < 0
    let peak = vecmin(means)
  end
  let overshoot = 100 * (peak - final) / change
  let step_mv = 1000 * change
  unlet initial

  if $index = 0
    let overshoot_vclk0_pct = overshoot
    let step_vclk0_mv = step_mv
    print overshoot_vclk0_pct step_vclk0_mv
  end
  if $index = 1
    let overshoot_vout0_pct = overshoot
    let step_vout0_mv = step_mv
    print overshoot_vout0_pct step_vout0_mv
  end
  if $index = 2
    let overshoot_vclk15_pct = overshoot
    let step_vclk15_mv = step_mv
    print overshoot_vclk15_pct step_vclk15_mv
  end
  if $index = 3
    let overshoot_vout15_pct = overshoot
    let step_vout15_mv = step_mv
    print overshoot_vout15_pct step_vout15_mv
  end
end
let overshoot_vclk_pct = max(overshoot_vclk0_pct, overshoot_vclk15_pct)
let overshoot_vout_pct = max(overshoot_vout0_pct, overshoot_vout15_pct)
print overshoot_vclk_pct overshoot_vout_pct
wrdata loop_step.txt v(xcore0.vclk) v(vout0) v(xcore15.vclk) v(vout15)
rusage all
.endc
.end
