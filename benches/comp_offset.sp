comparator offset behind the level-shift divider
vvddl vddl 0 {vddl}
vvddl_cmp vddl_cmp 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 500

* the tap ramps +-2 mV around the balance point found below, 0.04 mV per strobe
* within 0.4 mV of it and 0.16 mV per strobe beyond
vcentre vout_centre 0 -3.56
vramp vout_src vout_centre pwl(0 -7.92m 0.5u -7.92m 1.5u -1.584m 3.5u 1.584m 4.5u 7.92m
+ 4.8u 7.92m 5.8u 1.584m 7.8u -1.584m 8.8u -7.92m) ac 1
rout vout_src vout 100
xdiv vref vddl vout vcmp vddl 0 lsdiv

* bias output as the bias cell draws it
iref vddl nbias 1u
xnref nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xnout ibias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* strobed at the clock rate, so each decision has half the time that the search gives it
vstrobe strobe_src 0 pulse(0 {vddl} 150n 1n 1n 49n 100n)
rstrobe strobe_src strobe 50
ven en_src 0 pwl(0 {vddl} 9u {vddl} 9.001u 0)
ren en_src en 50

xdut vcmp 0 strobe en ibias out vddl_cmp 0 comparator
xload out 0 0 vddl vddl load_out sky130_fd_sc_hd__inv_1

* wire loads as in the rail
cw_vcmp vcmp 0 40f
cw_strobe strobe 0 10f
cw_out out 0 10f

.control
set num_threads=1

* preamplifier gain with the latch in reset
op
ac lin 1 1k 1k
let preamp_gain = mag(v(xdut.ln) - v(xdut.lp)) / mag(v(vcmp))
echo "preamp_gain = $&preamp_gain"

* centre the ramp where the preamplifier balances, so that it need not span every offset
dc vcentre -3.66 -3.46 8m
let balance = v(xdut.ln) - v(xdut.lp)
meas dc centre when balance=0
meas dc balance_tap find v(vcmp) when balance=0
let balance_mv = 1000 * balance_tap
echo "balance_mv = $&balance_mv"
let centre = centre - 7.92m
alter vcentre dc = $&centre

* at the default reltol the latch decides on solver error within about 1 mV of its threshold
option reltol=1e-4
save v(out) v(vcmp) v(vddl) i(vvddl_cmp)
tran 1n 9.6u 0 10n

* threshold of each ramp, midway between the input at the deciding edge and the edge before
* the input is read 1 ns ahead of each edge, so the kick of the edge itself counts as offset
let first = 150n
let period = 100n
let half = v(vddl)[0] / 2
meas tran t_up when v(out)=$&half rise=1 td=0.5u
meas tran t_down when v(out)=$&half fall=1 td=4.8u
let edge_up = first + floor((t_up - first) / period) * period
let edge_down = first + floor((t_down - first) / period) * period
let decide_ns = 1e9 * max(t_up - edge_up, t_down - edge_down)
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
echo "decide_ns = $&decide_ns"

* kick of one strobe cycle on the tap, input held
meas tran tap_base find v(vcmp) at=249n
meas tran tap_max max v(vcmp) from=250n to=349n
meas tran tap_min min v(vcmp) from=250n to=349n
let kick_uv = 1e6 * max(tap_max - tap_base, tap_base - tap_min)
echo "kick_uv = $&kick_uv"

* supply current enabled and after en falls
meas tran supply_on avg i(vvddl_cmp) from=0.5u to=8.8u
meas tran supply_off avg i(vvddl_cmp) from=9.3u to=9.6u
let supply_ua = -1e6 * supply_on
let off_na = -1e9 * supply_off
echo "supply_ua = $&supply_ua"
echo "off_na = $&off_na"
rusage all
.endc
.end
