comparator offset behind the level-shift divider
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* output ramp moves the tap from about +10 to -10 mV in 10 us
vout vout_src 0 pwl(0 -3.52 1u -3.52 11u -3.60)
rout vout_src vout 100
xdiv vref vout vcmp 0 lsdiv

* bias stand-in, 1 uA as the bias cell sinks it
ibias ibias 0 1u

vstrobe strobe_src 0 pulse(0 {vddl} 60n 1n 1n 49n 100n)
rstrobe strobe_src strobe 50
ven en_src 0 pwl(0 0 100n 0 101n {vddl})
ren en_src en 50

xdut vcmp 0 strobe en ibias out vddl 0 comparator
xload out 0 0 vddl vddl load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1n 11u 0.5u
meas tran t_flip when v(out)=0.9 fall=1

* input just before the strobe edge that made the decision, ahead of its kickback
let t_decide = 60n + floor((t_flip - 60n) / 100n) * 100n - 1n
meas tran v_flip find v(vcmp) at=$&t_decide
let offset = v_flip*1000
echo "offset_mv = $&offset"
.endc
.end
