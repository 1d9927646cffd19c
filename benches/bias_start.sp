bias start-up from enable and under a slow VDD ramp

* enable step at steady supply
vdd1 vdd1 0 {vdd}
vddl1 vddl1 0 {vddl}
vref1 vref1_src 0 1.2
rref1 vref1_src vref1 500
ven1 en1_src 0 pwl(0 0 1u 0 1.001u {vddl})
ren1 en1_src en1 50
x1 en1 vref1 pgood1 ib_ldo1 ib_cmp1 vdd1 vddl1 0 bias

* next-stage loads
vsense1 ldo_load1 ib_ldo1 0
xload_ldo1 ldo_load1 ldo_load1 vdd1 vdd1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xload_cmp1 ib_cmp1 ib_cmp1 vddl1 vddl1 sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* VDD ramp with enable high
vdd2 vdd2 0 pwl(0 0 100u {vdd})
vddl2 vddl2 0 {vddl}
vref2 vref2_src 0 1.2
rref2 vref2_src vref2 500
ven2 en2_src 0 {vddl}
ren2 en2_src en2 50
x2 en2 vref2 pgood2 ib_ldo2 ib_cmp2 vdd2 vddl2 0 bias
xload_ldo2 ib_ldo2 ib_ldo2 vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xload_cmp2 ib_cmp2 ib_cmp2 vddl2 vddl2 sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* gear, because trapezoidal integration rings on the diode-loaded outputs at ss_cold
.option method=gear

.control
set num_threads=1
save time v(pgood1) v(pgood2) v(vdd2) v(vddl1) i(vsense1) i(vdd1) i(vddl1)
tran 5n 120u 0 20n

let half = v(vddl1)[0] / 2
let ramp_end = 100u

* enable step: pgood and the ib_ldo current both settled
meas tran ib_final avg i(vsense1) from=15u to=20u
meas tran pgood_t when v(pgood1)=$&half rise=1 from=1u
let outside = abs(i(vsense1) - ib_final) gt 0.1 * ib_final
let current_t = vecmax(time * outside * (time lt 20u))
let start_us = (max(pgood_t, current_t) - 1u) * 1e6
let ib_ldo_ua = ib_final * 1e6

* supply current with enable low and high
meas tran idd_off avg i(vdd1) from=0.5u to=0.9u
meas tran iddl_off avg i(vddl1) from=0.5u to=0.9u
meas tran idd_on avg i(vdd1) from=15u to=20u
let idd_ua = -idd_on * 1e6
let idd_off_na = -idd_off * 1e9
let iddl_off_na = -iddl_off * 1e9

* VDD ramp: trip point and no early pgood
meas tran ramp_t when v(pgood2)=$&half rise=1
let ramp_pgood_v = ramp_t * vdd2[length(vdd2) - 1] / ramp_end
let early_end = ramp_end * 2.7 / vdd2[length(vdd2) - 1]
meas tran early_max max v(pgood2) from=0 to=$&early_end
let ramp_early_pgood = early_max gt half

print start_us ib_ldo_ua idd_ua idd_off_na iddl_off_na ramp_pgood_v ramp_early_pgood
rusage all
.endc

.end
