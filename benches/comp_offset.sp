comparator offset behind the level-shift divider
vvddl vddl 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* the tap runs up from about -8 to +8 mV and back down, 50 us each way
vout vout_src 0 pwl(0 -3.5917 2u -3.5917 52u -3.5283 53u -3.5283 103u -3.5917)
rout vout_src vout 100
xdiv vref vout vcmp 0 lsdiv

ibias ibias 0 1u

* the search holds strobe high for one clock cycle, so it is high for 100 ns here
vstrobe strobe_src 0 pulse(0 {vddl} 260n 1n 1n 99n 500n)
rstrobe strobe_src strobe 50
ven en_src 0 pwl(0 0 100n 0 101n {vddl})
ren en_src en 50

xdut vcmp 0 strobe en ibias out vddl 0 comparator
xload out 0 0 vddl vddl load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* at the default reltol the latch decides on solver error within about 1 mV of its threshold
option reltol=1e-4
save v(out) v(vcmp)
tran 1n 103u 0 10n

* threshold of each ramp, midway between the input at the last two strobe edges
* the input is read 1 ns ahead of each edge, so the kick of the edge itself counts as offset
let first = 260n
let period = 500n
meas tran t_up when v(out)=0.9 rise=1 td=2u
meas tran t_down when v(out)=0.9 fall=1 td=53u
let edge_up = first + floor((t_up - first) / period) * period
let edge_down = first + floor((t_down - first) / period) * period
let before_up = edge_up - period - 1n
let before_down = edge_down - period - 1n
let edge_up = edge_up - 1n
let edge_down = edge_down - 1n
meas tran input_up find v(vcmp) at=$&edge_up
meas tran input_up_before find v(vcmp) at=$&before_up
meas tran input_down find v(vcmp) at=$&edge_down
meas tran input_down_before find v(vcmp) at=$&before_down
let threshold_up = (input_up + input_up_before) / 2
let threshold_down = (input_down + input_down_before) / 2

let offset = 500 * (threshold_up + threshold_down)
let hysteresis = 1000 * (threshold_up - threshold_down)
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
