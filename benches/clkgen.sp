clkgen non-overlap gaps of the flying and boost phases with the pump as load, VCLK 1.35, 1.9 and 2.35 V
.param vclk=1.9

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* VCLK as the ldo gives it: a stiff source behind its decoupling
vvclk vclk_src 0 {vclk}
rvclk vclk_src vclk 20
cdecouple vclk 0 400p

* clock and enable through their source impedance
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 100n 0 101n {vddl})
ren en_src en 50

xclkgen clk en vclk fa1 fb1 fa2 fb2 ba bb vdd vddl 0 clkgen
xpump fa1 fb1 fa2 fb2 ba bb vout mid vdd 0 pump

* wire load as in the level above
cw_vclk vclk 0 0.5p

* gate driver load, 20 uA that stops at 0 V
cload vout 0 100p
bload 0 vout i = 20e-6 * 0.5 * (1 - tanh((v(vout) + 0.1) / 0.025))

.control
set num_threads=1
echo "" > clkgen_runs.txt
let run = 0
foreach level 1.35 1.9 2.35
  alterparam vclk = $level
  reset
  save v(fa1) v(fb1) v(fa2) v(fb2) v(ba) v(bb) v(vdd)
  tran 20p 3u 0 0.1n
  rusage all
  let vdd_level = mean(v(vdd))
  let run = run + 1
  wrdata clkgen_{$&run}.txt v(fa1) v(fb1) v(fa2) v(fb2) v(ba) v(bb)
  echo $&run $level 2e-6 $&vdd_level >> clkgen_runs.txt
end
.endc
.end
