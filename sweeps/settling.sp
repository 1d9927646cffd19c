titrate-rail core settling: start-up, the search's trim steps and the code steps
.include $ROOT/spice/titrate_rail.spice

* trim 16 from enable, then one search's steps of 8, 4, 2 and 1 trim units, then
* codes 0, 15, 0 and 8 as the rail bench applies them after READY
.param ten=0.5u t1=14.5u t2=19.5u t3=24.5u t4=28.5u t5=32.5u
.param c1=38.5u c2=44.5u c3=50.5u tend=56.5u
.csparam tend={tend}
* the rail deck's tolerances; trtol is 1 there, where the XSPICE devices force it
.option klu reltol=2e-3 trtol=1 abstol=1e-10 chgtol=1e-13

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vddl})
ren en_src en 50

* trim 16, 24, 20, 22, 21
vt4 t4_src 0 {vddl}
vt3 t3_src 0 pwl(0 0 {t1} 0 {t1+1n} {vddl} {t2} {vddl} {t2+1n} 0)
vt2 t2_src 0 pwl(0 0 {t2} 0 {t2+1n} {vddl})
vt1 t1_src 0 pwl(0 0 {t3} 0 {t3+1n} {vddl} {t4} {vddl} {t4+1n} 0)
vt0 t0_src 0 pwl(0 0 {t4} 0 {t4+1n} {vddl})
rt4 t4_src t4 50
rt3 t3_src t3 50
rt2 t2_src t2 50
rt1 t1_src t1 50
rt0 t0_src t0 50

* code 8 through the search, then 0, 15, 0 and 8
vs3 s3_src 0 pwl(0 {vddl} {t5} {vddl} {t5+1n} 0 {c1} 0 {c1+1n} {vddl} {c2} {vddl} {c2+1n} 0 {c3} 0 {c3+1n} {vddl})
vs012 s012_src 0 pwl(0 0 {c1} 0 {c1+1n} {vddl} {c2} {vddl} {c2+1n} 0)
rs3 s3_src s3 50
rs2 s012_src s2 50
rs1 s012_src s1 50
rs0 s012_src s0 50

xbias en vref pgood ib_ldo ib_cmp vdd vddl 0 bias
xcore clk en s0 s1 s2 s3 t0 t1 t2 t3 t4 ib_ldo vref vout vcmp vdd vddl 0 titrate_core
ccmp vcmp 0 0.5p
cload vout 0 100p
bload 0 vout i = {iload} * 0.5 * (1 - tanh((v(vout) + 0.1) / 0.025))

.tran 5n {tend}

.control
set num_threads=1
save v(vout) v(xcore.vclk) v(xcore.mid)
run
wrdata settling.txt v(vout) v(xcore.vclk) v(xcore.mid)
rusage all
.endc
.end
