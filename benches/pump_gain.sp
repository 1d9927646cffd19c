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
xpw1 mid vdd pwell_dnw area=435.45 perim=96.82
xpw2 vout vdd pwell_dnw area=435.45 perim=96.82
xdnw 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1092 perim=184

* the same card as in spice/titrate_rail.spice, where it is defined inside titrate_core
.subckt pwell_dnw a c area=1 perim=1
djunction a c pwell_dnw_junction area={area} pj={perim}
.model pwell_dnw_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0
+ ik={2.08e-009/1e-12} ikr=0 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
+ ttt1=0 ttt2=0 tm1=0 tm2=0 lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends pwell_dnw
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
