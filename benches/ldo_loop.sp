ldo loop gain at codes 0 and 15, trim 16

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vddl}

* code 0, drivers' average current 100 uA
Vtap0 tapsrc0 0 0.735
Rtap0 tapsrc0 vtap0 100k
Ibias0 ibias0 0 1u
X0 vtap0 0 0 0 0 VDDL VDDL ibias0 vclk0 sense0 VDD VDDL 0 ldo
Iload0 vclk0 0 100u
Lbreak0 vclk0 sense0 1G
Cinj0 inj0 sense0 1
Vinj0 inj0 0 dc 0 ac 1

* code 15, 200 uA
Vtap15 tapsrc15 0 1.125
Rtap15 tapsrc15 vtap15 100k
Ibias15 ibias15 0 1u
X15 vtap15 0 0 0 0 VDDL VDDL ibias15 vclk15 sense15 VDD VDDL 0 ldo
Iload15 vclk15 0 200u
Lbreak15 vclk15 sense15 1G
Cinj15 inj15 sense15 1
Vinj15 inj15 0 dc 0 ac 1

.control
set num_threads=1
op

* first stage away from its rails
let top0 = v(VDD) - v(x0.out1)
let bottom0 = v(x0.out1)
let headroom0_mv = 1000 * top0
if bottom0 < top0
  let headroom0_mv = 1000 * bottom0
end
let top15 = v(VDD) - v(x15.out1)
let bottom15 = v(x15.out1)
let headroom15_mv = 1000 * top15
if bottom15 < top15
  let headroom15_mv = 1000 * bottom15
end
let vclk0_v = v(vclk0)
let vclk15_v = v(vclk15)
print headroom0_mv headroom15_mv vclk0_v vclk15_v

ac dec 40 10 100meg

* loop gain is -vclk/sense, phase starts at 0 deg
let gain0 = db(-v(vclk0)/v(sense0))
let phase0 = 180/pi*cph(-v(vclk0)/v(sense0))
let gain15 = db(-v(vclk15)/v(sense15))
let phase15 = 180/pi*cph(-v(vclk15)/v(sense15))
meas ac ugf0 when gain0=0 fall=1
meas ac lag0 find phase0 at=ugf0
meas ac ugf15 when gain15=0 fall=1
meas ac lag15 find phase15 at=ugf15

let ugf0_khz = ugf0/1000
let pm_deg = 180 + lag0
print ugf0_khz pm_deg
let ugf15_khz = ugf15/1000
let pm_deg = 180 + lag15
print ugf15_khz pm_deg
rusage all
.endc
.end
