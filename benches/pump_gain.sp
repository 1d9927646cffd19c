pump voltage gain at VCLK 1.9 V and 20 uA

.param vclk=1.9 iload=20e-6
.param period=100n edge=1n gap=3n margin=3n
.param high={period/2 - gap - 2*edge}
.param boost={high - 2*margin - 2*edge}

* flying capacitor phases, 100 ohm drivers
vfa1 fa1s 0 pulse(0 {vclk} 0 {edge} {edge} {high} {period})
vfb1 fb1s 0 pulse(0 {vclk} {period/2} {edge} {edge} {high} {period})
vfa2 fa2s 0 pulse(0 {vclk} {period/2} {edge} {edge} {high} {period})
vfb2 fb2s 0 pulse(0 {vclk} 0 {edge} {edge} {high} {period})
rfa1 fa1s fa1 100
rfb1 fb1s fb1 100
rfa2 fa2s fa2 100
rfb2 fb2s fb2 100

* boost phases, low inside the matching flying phase
vba bas 0 pulse({vdd} 0 {edge + margin} {edge} {edge} {boost} {period})
vbb bbs 0 pulse({vdd} 0 {period/2 + edge + margin} {edge} {edge} {boost} {period})
rba bas ba 300
rbb bbs bb 300

vdd vdd 0 {vdd}
xdut fa1 fb1 fa2 fb2 ba bb vout mid vdd 0 pump

* well junctions with the drawn areas and perimeters, as layout/wells.py reads them from
* Magic's extraction of the pump; deep n-well on vdd
dpw1 mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=435.45 pj=96.82
dpw2 vout vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=435.45 pj=96.82
xdnw 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1092 perim=184

cload vout 0 100p
iload 0 vout {iload}

* start near the operating point, as pump_char does, to shorten settling
.param guess={-1.98*vclk + 4.9k*iload}
.ic v(vout)={guess} v(mid)={guess/2}
+ v(xdut.ta1)={guess/2} v(xdut.tb1)={guess/2} v(xdut.ta2)={guess} v(xdut.tb2)={guess}
+ v(xdut.ga1)=0 v(xdut.gb1)=0 v(xdut.ga2)={guess/2} v(xdut.gb2)={guess/2}

.control
set num_threads=1
save vout fa1s
tran 0.1n 6u 0 0.5n

* means over ten whole clock periods
meas tran vout_mean avg v(vout) from=5u to=6u
meas tran vout_before avg v(vout) from=4u to=5u
meas tran vclk_level max v(fa1s) from=5u to=6u
let gain = -vout_mean/(2*vclk_level)
let drift_mv = 1000*(vout_mean - vout_before)
let vout_v = vout_mean
echo "gain = $&gain"
echo "vout_v = $&vout_v"
echo "drift_mv = $&drift_mv"
rusage all
.endc
.end
