titrate-rail core: load regulation and ripple at code 15, trim 16
.param tload=20u tend=32u
.csparam tload={tload}
.csparam tend={tend}

* looser than the defaults to halve the run time; figures are means over whole
* clock periods, and a 5 us start-up slice moved by less than 3 mV
.option reltol=3e-3 trtol=10 abstol=1e-10 chgtol=1e-13

* supplies and reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* clock and enable through their source impedance
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vddl})
ren en_src en 50

* code 15 and trim 16 held by logic-level sources
vhigh high_src 0 {vddl}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50

xbias en vref pgood ib_ldo ib_cmp vdd vddl 0 bias
xladder vref high high high high vtap vddl 0 ladder
xldo vtap low low low low high en ib_ldo vclk vclk vdd vddl 0 ldo
xclkgen clk en vclk fa1 fb1 fa2 fb2 ba bb vdd vddl 0 clkgen
xpump fa1 fb1 fa2 fb2 ba bb vout vdd 0 pump
xlsdiv vref vout vcmp 0 lsdiv

* comparator input as the divider's load, and estimated wire loads
ccmp vcmp 0 0.5p
cw_vtap vtap 0 30f
cw_vclk vclk 0 0.5p
cw_fa1 fa1 0 0.4p
cw_fb1 fb1 0 0.4p
cw_fa2 fa2 0 0.4p
cw_fb2 fb2 0 0.4p
cw_ba ba 0 0.2p
cw_bb bb 0 0.2p
cw_vout vout 0 0.3p

* load: 100 pF and a sink of 2 uA, then 20 uA; mark gives the sink in uA
cload vout 0 100p
vmark mark 0 pwl(0 2 {tload} 2 {tload+10n} 20)
gload 0 vout mark 0 1u

.control
set num_threads=1
save v(vout) v(mark)
run
wrdata core.txt v(vout) v(mark)
echo $&tload $&tend > core_times.txt
rusage all
.endc
.tran 5n {tend}
.end
