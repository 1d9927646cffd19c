# Design failures

Each entry gives what failed, its cause and the fix. All were seen on schematics at the corner named.

## clkgen

- Phase pulses came out about 10 ns wide instead of 45 ns (tt). The gap-delay inverters at L = 4 um took about 10 ns each, so the non-overlap latch ate most of each half period. Fix: L = 1 um, which gave gaps of 2.2 to 4.8 ns over the three corners at VCLK 1.35 V in the same clkgen testbench.
- The flying-capacitor phases rose in 30 ns at VCLK 1.35 V (tt). A 240 um output PMOS on g5v0d10v5 has only about 0.35 V of overdrive there. Fix: 720 um PMOS and 240 um NMOS with a x4 taper, 4.5 ns (tt) and 9.6 ns (ss_cold) rise into 20 pF.
- Rising phase edges lagged by 10 ns, so the gaps were 12 ns. The level shifters' 1/1 PMOS latch was too weak at VCLK 1.35 V. Fix: 10/0.5 pull-downs and a 2/0.5 latch.
- The boost phases never switched. The sense latch's 0.5/1 PMOS on VDD beat a 2/1 NMOS driven from VCLK 1.35 V. Fix: 8/0.5 NMOS and 0.5/1 PMOS.

- At ss_cold and VCLK 2.3 V the phases overlapped for a few ns and stage 2's cross-coupled NMOS pair returned charge to VOUT, so VOUT jumped by 50 to 380 mV every few microseconds (core testbench ripple 461 mV). The vclk shifters' second pull-down was driven from the first slow gap inverter, which sat on a Miller plateau while the latch PMOS grew stronger, so the shifter output hung and the falling phase ended late. The gaps had only been checked at VCLK 1.35 V. Fix: the pull-downs take their own fast inverter, the shifter latch is 3/0.5 and the gap inverters are 0.42/1.3. Gaps are now 2.0 to 7.0 ns over corners and VCLK 1.35 to 2.35 V (schematic, a clkgen testbench with an ideal VCLK source that is not kept in the project yet), and the ss_cold ripple in the core testbench is 8.6 mV.

- With EN low the input stage kept switching at 10 MHz, and the off-state current from VDDL at ff_hot was 2.48 uA for the whole rail (off_state testbench). The clk inverter charged the non-overlap latch's gates every cycle. Fix: the input stage is a NAND of clk and en, which cut the figure to 1.51 uA.

- Magic extracts each finger of the drivers as its own transistor, 370 devices where the schematic has 110, and the clkgen testbench took 260 s instead of 86 s at tt. Fix: the extracted netlists are simulated with each transistor's fingers merged back into one device of the summed width and diffusion, with nf set (tools/merge_fingers.py). The clkgen testbench then took 78 s and gave the same gaps to 1 ps (13.105 against 13.106 ns at VCLK 2.35 V).
- The boost phases released the stage-1 PMOS after the flying phase had started to fall at VCLK 2.35 V (-0.15 ns at ss_cold, extracted), because za and ya both left phia's fall and raced through three VDD gates against the driver taper. Fix: the vclk shifters take the gap chain's output through two more inverters.
- Driving the shifters from dela and a fast inverter of it gave only 0.87 ns of release at ff_hot and 2.35 V (schematic), the chain's own delay. Fix: a second 0.42/0.3 into 3/0.65 stage.
- A copy of the gap chain shortened the flying gaps to 0.88 ns at ff_hot and 2.35 V (schematic), because its strong rising edge replaced the NOR's weak pull-up on Mlsn1. A 2/1.5 pull-up on latea restored the schematic but lengthened the extracted gaps by 0.7 to 2.7 ns, because it drove the long latea wire. Fix: the strong 3/0.65 stage stays on the wire, and the skew sits on the short slowa node (0.42/0.3 pull-up, 0.42/0.8 pull-down).
- The low nodes of the sense latches, the VCLK and VDD shifters and the NAND stacks (sxa, sa, xa, ua, ga and their b sides) dipped up to 0.72 V below VSS at every edge at ss_cold in the stress testbench (0.48 V at ff_hot, extracted). The gate and drain columns of each cross-coupled PMOS ran side by side over the whole track band, coupling 5 to 6 fF between the two nodes of a latch, and d3a1 reset sa in the same 0.3 ns as fa1 fell. Fix: the latch nets' tracks next to the PMOS row and a ballast PMOS to VDD on each node, now 0.38 V at ss_cold and 0.32 V at ff_hot.
- A sense NMOS of 4 um in place of 8 um let sxa dip further (0.66 V), because the wider device clamps the node in reverse while fa1 falls. Not kept.
- Magic gave the VCLK rail's leftover diffusion to a ballast PMOS whose source and drain were both on VCLK, and wrote its perimeter as 4.09928k, which the merge of fingers cannot read. Fix: the ballast of xa and xb sits in the VDD well.

## comparator

- The latch showed a systematic offset of about 25 mV at its input (tt), favouring its last decision. Its outputs drove the SR latch directly, whose Miller load depends on the stored state. Fix: inverters between the latch and a NAND SR latch.

- The divider tap showed kickback spikes of about 16 mV at each decision, a systematic offset of 4 to 7 mV (tt to ff_hot). The latch tail swings about 0.7 V at each strobe edge and kicks the preamplifier outputs, which reach the input through the pair's overlap and well junction. Because inp sits behind the divider's 590 kohm and inn is a hard ground, the common-mode kick became a differential input. Fix: lvt cascodes between the pair and its loads, with their gate bias tracking the loads, and 1 pF on each preamplifier output. The systematic offset is now 0.03 mV or less at every corner.
- Near threshold the latch decided on solver error over about 1 mV at the default tolerance. Fix: reltol = 1e-4 in the offset testbench.
- The first offset testbench referenced a second copy of the divider, whose own ratio mismatch leaked into the figure. Fix: the testbench reads the comparator's own input node 1 ns before each deciding edge.
- The resistor-loaded preamplifier reached a gain of only 4.8 to 8.2, because its gain is gm/I times the drop across the loads and the cascode's headroom caps that drop (0.13 V of source-drain voltage at ff_hot). Fix: a second stage, an lvt pair of 40/1 with 130 kohm loads, for a total gain of 23 to 60 (schematic, comp_offset).
- The bias diode sat outside the enable switch while the tail mirrors were behind it, so the weak-inversion mirrors lost about 20% of their current to the switch's 10 mV drop. Fix: the diode's source is on the switched node.
- At each reset the latch's input pair drains fell from VDDL to VSS and pulled the second-stage outputs lp and ln to about -1.3 V through the 8/1 devices' gate capacitance, which put 3.26 V from drain to well on the second-stage pair at ff_hot (stress testbench). Those nodes have only the 130 kohm loads behind them. Fix: the latch input pair is 4/0.5, a quarter of the gate area, and 7 x 7 um MIM capacitors hold lp and ln. The comparator now reads at most 2.24 V there (its SR latch, a switching edge at VDDL 1.98 V), with gain, systematic offset and kick unchanged in comp_offset.
- With en low the SR latch could come out of the operating point at mid-rail and draw 180 uA through the output buffer, because no strobe came to resolve it. Fix: en low forces the latch to out low, with a matching dummy on the other side.
- With en low at ff_hot the comparator leaked 1.2 uA from VDDL through its 0.15 um devices. Fix: L = 0.5 on the static gates, 0.3 on the latch tail and an 8/0.5 enable switch, now 11 to 18 nA.
- Each sample of the offset testbench took 14 to 19 s, set by its 206 strobes. Fix: a DC sweep finds the preamplifier's balance point first, and the ramp takes 96 strobes around it, about 9 s. Over five seeds at ff_hot the two benches agree within 0.05 mV.
- The one-finger fault moved the balance point outside a sweep of 8 mV, so its runs stopped with an error instead of missing the row. Fix: the balance sweep spans 25 mV at the tap.

## ldo

- The class-AB replica read 10 to 14 times too much current, so the sink never engaged and the light-load phase margin was 38 to 40 degrees. A W = 0.5, L = 0.5 replica suffers DIBL at its 2.4 V drain-source voltage and the narrow-width effect. Fix: replica W = 2, L = 1 with a mirror gain of 4, giving 68 to 78 degrees at light load.
- With 364 kohm of degeneration the loop's unity-gain frequency was 145 kHz and the start-up ramp about 1 V/us, because the input pair never slews. Fix: 170 kohm, giving 213 to 258 kHz and 1.12 V/us at ss_cold with at least 58.9 degrees of phase margin.
- At ss_cold a start-up at code 8 rang near 160 kHz, VOUT swinging -166 and +240 mV and growing for a few half-cycles, against the pump's reflected capacitance on VCLK. A small reference step at codes 0 and 15 did not show it. Fix: a 150 kohm res_high_po in series with the Miller capacitor, a left-half-plane zero near 530 kHz, which cut the swing to -125 and +42 mV (rail and scratch start-up testbenches, schematic). The ring is reduced, not removed (rail, ss_cold, drift8).
- The loop-step testbench's per-period means of VCLK scattered by 20 mV at ff_hot at reltol 1e-2. Fix: reltol 5e-3, an 8% step of the reference and means over two clock periods.
- At t = 0 the class-AB sink is on with no load, so VCLK sagged about 100 mV and VOUT took 3 us to recover in the loop-step testbench. Fix: VOUT starts from an initial condition near its level, and the step comes at 3.5 us.
- The merged resistor strings were first sized with two heads a joint. The kit's res_high_po model has one head a device of about 300 ohm at w = 1, so each joint adds 1.17 um of L. VCLK at trim 16 is now within 0.1 mV of the unit strings at the three corners.
- A soft start of VCLK, a 1 uA ramp on 4 pF as a second input beside vtap on the reference side of the input pair, left the pump's largest junction forward bias at 1.16 V (ss_cold) and 0.93 V (ff_hot) in the stress testbench (signoff sim, schematic LDO, extracted pump and clkgen). The LDO's pass gate sat at VDD until the ramp was 0.45 V, then VCLK caught up at about 1 V/us, and the forward bias came from clkgen's first flying pulses at VCLK near 1.25 V, which ran while the boost phases were still high and the stage-1 PMOS off. Not kept. The junctions need the start of clkgen's phases to be ordered, not a slower VCLK.
- With the 150 kohm zero resistor, VOUT at ss_cold still rang near 175 kHz after enable and after each trim step (a 91 mV trim step overshot by 11 to 12 mV), so drift8 stayed above 5 mV until 13.5 us after enable and the second decision needed 3.9 us to settle within 5 mV (settling sweep, schematic LDO, extracted pump and clkgen). Fix: 250 kohm, a zero near 310 kHz. The same sweep then reads drift8 within 3.5 mV from 11.5 us, the 91 mV step within 5.2 mV after 2 us, and code steps within 10 mV in 3.9 to 4.7 us. 350 kohm damped the ring further but slowed every step at tt and ff_hot and the code steps to 4.9 us, and with the Miller capacitor at a quarter it still read 45.2 degrees, so ldo_pm no longer caught that slip.

## bias

- pgood went high at VDD of about 1.0 V during a supply ramp. With the VDD side underpowered, every "good" input of the pgood gate defaulted high. Fix: the UVLO comparator now needs its PMOS stage to source for "good", and a current detector whose unpowered state is low was added.
- pgood glitched at VDD of about 1.2 V while the start-up still pulled the bias node, because the comparator output floated. Fix: a "start-up done" input on the pgood gate.
- The output current alternated by 30% between time steps at ss_cold with steady node voltages. Trapezoidal integration rang on the diode-loaded output. Fix: gear integration in the start-up testbench.
- VDDL leakage with en low was 206 nA at ff_hot. Fix: L = 0.5 um on the 1.8 V inverters, now 0.6 nA.
- The core current came out at 2.2 uA with a 39 kohm resistor sized for weak inversion, while the core runs in moderate inversion. Fix: 65 kohm.
- The beta multiplier's current rose with temperature through the mobility, 0.69 uA at ss_cold and 1.68 uA at ff_hot, which starved the LDO at ss_cold. Fix: ib_ldo comes from VREF held across a 1.2 Mohm res_high_po by a small amplifier and follower, 0.93 to 1.07 uA. ib_cmp still comes from the beta multiplier.
- The start-up pull-up was four 0.42/20 PMOS in series with their gates on en_hb. At the enable edge their channels formed from inner nodes with almost no capacitance, and the stress testbench read those nodes at -26 V, 27 V from gate to drain, at any solver tolerance. Fix: the long gates are held on at VSS and a 0.42/1 PMOS at the top switches the chain.
- After the long gates were held on, the chain's inner nodes still read -23 V at the enable edge, because the top switch turned the chain's channels on at that edge. Fix: the chain stays on from VDD at all times and the switch sits below it, so that no long channel forms at the edge; the stress testbench then reads 4.94 V at most on any g5v0d10v5 gate.
- At enable the inner nodes of the pgood gate's four-transistor stack (nand2 and nand3, either side of the device gated by started) fell 0.75 V below VSS at ss_cold, and the current detector's output cur 0.67 V, because started and pbias fall from VDD while those nodes float, and their gate capacitance pulls them down (stress testbench). Fix: a 4/1.5 PMOS from each stack node and an 8/2 PMOS from cur to VDD as ballast capacitance. Their junctions now read 0.27 V at most in the bias cell (xbias.xmlsn2, ss_cold), bias start-up moved by less than 0.03 us, the off currents kept their figures, and the rail at ss_cold kept its start-up and drift8 within 0.02 us and 0.02 mV (signoff sim of stress at ss_cold and ff_hot, bias_start and off_state at three corners, rail at ss_cold and both loads, extracted pump and clkgen).

## pump

- The p-well to deep n-well diode (diode_pw2nd_05v5 at its default series resistance) gave rounding-noise currents of tens of uA of either sign, so VOUT depended on the time step and start point (-3.44 to -4.6 V). Fix: rs_int = 0 on the instance.

- A first start-point guess for the output assumed a gain of 0.94 and was 140 mV off, against an output time constant of about 0.6 us. Fix: -1.98 VCLK + 4.9 kohm x I.
- The stage-2 boost capacitors were driven by VDD-swing phases referenced to ground, so they saw VDD plus the depth of mid (5.5 to 5.8 V at VDD 3.6 V), and the gates swung 0.94 VDD below mid, up to 5.75 V from their n-well at VSS. Fix: they are driven from the stage-1 boost gates, sized 11/11 um for a swing of 0.64 to 0.72 VDD, and the stage-2 PMOS switches are 60 um wide to make up for it (stress testbench, schematic).
- The first drawn pump read a voltage gain of 0.940 at tt and 0.933 at ff_hot (extracted, pump_gain), against 0.964 and 0.959 on the schematic. Every row of the capacitor array was crossed by eight full-width m5 buses over the other nets' plates, and the top-plate spines ran side by side, so each top plate coupled 266 to 280 fF into nets of the opposite phase (99 fF from ta1 to tb1). Fix: the array rows are grouped by phase, each bus runs only to its own spine, and a VSS track separates the two stages' top-plate spines. The coupling to the opposite phase is now 13 to 17 fF a plate, and the gain reads 0.961, 0.965 and 0.955 at tt, ss_cold and ff_hot with the dummy ring around the array.
- The kit's diode_pw2dn card carries a series resistance of 900e-12 ohm divided by the area, below what double precision resolves at a well potential of a few volts, so each well leaked about 0.1 mA of solver error and VOUT at 2 uA moved from -3.75 V to -3.44 V in pump_char. Fix: the project card pwell_dnw, the kit's card with rs = 0, with the same capacitance and current at 0 V. The kit's own no-resistor card, sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor from its ngspice parasitics, now stands in its place, with its capacitance multipliers taken from the combined models' corner value, which gives the same capacitance and leakage at the three corners.
- Engaging the boost from d2a1 instead of fa1 left the start-up forward bias at 1.11 to 1.15 V (a run of clkgen and pump alone with VCLK replayed from the stress testbench, not kept in the project). At VCLK 1.2 V the flying chain lags phib by half a period, so zb's window closes before the first pulse, and in steady pumping an engage ahead of the edge discharges the flying capacitor. Not kept.
- Flying edges slowed by 500 ohm in series left 1.10 V on the first pulses and 0.83 V after, because the PMOS switch is off during the edge. A pull-down return ramped over 2 and 4 us left 1.14 V, because the first pulse still rises from 0 V. Not kept.
- With ideal phases and the flying amplitude ramped from 0 V over 4 and 10 us, the output NMOS drains still fell 0.80 to 0.86 V below their p-wells at ss_cold (0.55 V at ff_hot), since a cross-coupled NMOS conducts only a threshold below the other top plate. Only gates driven from boost latches as well kept the run within 0.46 V. These runs of clkgen and pump alone are not kept in the project.

- Driving the output NMOS gates from VDD-swing boost latches (complements of ba and bb from clkgen into stage 1, stage 2 coupled from the stage-1 gate nodes, restore pairs in each p-well) left the start-up forward bias at 1.19 V at ss_cold, because the first flying pulse still rose at VCLK near 1.2 V with empty capacitors. The pump's own junctions stayed within 0.25 V in steady pumping (stress testbench, schematic pump and clkgen, copies not kept in the project). This is one half of the fix, not kept alone.
- With those latches, flying drivers whose pre-drivers run on VDD (an NMOS pull-up from VCLK beside the PMOS, so the flying amplitude follows VCLK from 0 V) and no change to the LDO, the start-up forward bias was 0.86 V at ss_cold. VOUT lagged its ideal level by up to 1 V, because the LDO raises VCLK at about 1 V/us and the pump cannot carry the charge that this asks of the 100 pF load. A reference ramp in the LDO (a second input device beside the reference input, its gate on a MIM capacitor charged from the LDO's bias mirror and cleared while disabled) at 0.8, 0.43 and 0.23 V/us gave 0.78, 0.57 and 0.57 V at ss_cold (schematic). The last two were set by a new effect: the VDD-swing edge of the last pre-driver kicked the flying phase 0.5 V above VCLK through the driver's gate capacitance while the top plate floated between its switches. Fix tried: the last pre-driver's PMOS at 45 um instead of 180 um, and the pull-up's gate taken from an inverter on the pre-driver, so that the pull-down holds the phase before the pull-up lets go. With the ramp at 0.24 V/us (ss_cold) and 0.37 V/us (ff_hot) the pump and clkgen junctions then stayed within 0.42 and 0.49 V from enable to steady pumping (schematic). VOUT took 7 us longer to reach -4.59 V at ss_cold, and about 3.5 us longer to reach code 8's level. Not yet drawn.

## lsdiv

- Merging the 119 divider units into two devices and adding the VREF switch moved the tap by -0.84 mV at tt and -1.46 mV at ss_cold against the unit string, which is 3.3 to 5.8 mV at VOUT. Fix: a 20/0.15 switch in four fingers and Rtop shortened by its typical on-resistance, which leaves the tap within -0.56 to +1.2 mV at VOUT of the unit string at the three corners (operating point, schematic).

## rail

- A 5 us slice of the whole rail with sar_ctrl as the kit's transistors took 300 s (tt), so a whole run would take about an hour. Fix: sar_ctrl runs as its gate-level netlist in d_cosim behind kit cells as transistors, 145 s for the same slice.
- The first whole-rail run reported its code-15 window as code 14, because the deck never raised CODE bit 0. The figure script decodes the applied code from the CODE waveforms, so the slip showed at once. Fix: bit 0 now follows the other bits.
- One rail run took 55 minutes with default tolerances (tt, three runs side by side). Fix: reltol 3e-3, trtol 10 and looser absolute tolerances in the rail and core testbenches. A 5 us start-up slice took 84 s instead of 158 s and moved by less than 3 mV.
- Forcing the XSPICE truncation tolerance to 3 (`set xtrtol=3`) cut a rail run at tt and 20 uA from 2,043 s to 1,284 s of CPU, but the search ended at trim 11 instead of 10 and every code error moved by 16 to 25 mV. The solver no longer resolved the comparator's decisions. Not used.
- At ss_cold the error at code 8 after trim was 62 mV (2 uA) and 96 mV (20 uA), because VOUT still moved by 110 to 115 mV in the 2 us before the first strobe. Fix: the LDO's zero resistor and an ib_ldo that holds over temperature (ldo and bias above). The error is now -10.3 mV (2 uA) and 25.4 mV (20 uA) there, but VOUT still moves 10 to 12 mV before the first decision (drift8, open).
- Other solver settings were tried on a whole rail run at tt and 20 uA against the run at reltol 3e-3 (2,043 s of CPU, error8 9.2 mV). bypass = 1 took 1,605 s and moved the code errors by 2.9 to 5.3 mV. reltol 1e-2 moved them by 20 mV. itl4 = 30 changed nothing, because the rejected time points are rejected by truncation error, not by convergence. Gear integration was slower and was stopped after 48 minutes. None is used.
- Merging resistor units, the VREF switch and the pump's new boost drive left code 0 at -54.5 mV after start-up at ss_cold and 2 uA, just past the 50 mV limit, while it read -7.5 mV at 20 uA (rail testbench, schematic). The ladder's bottom had been sized for the pump's loss at a middle load, so light loads sat low at code 0 and high at code 15. Fix: the taps moved down by 31 mV (0.704 to 1.094 V, step unchanged), which moves code 0 up and code 15 down about their trimmed code 8 and centres the untrimmed error in the trim range.
- With T_START raised from 100 to 150 cycles, drift8_mv at ss_cold and 20 uA fell from -10 to -5.35 mV, still past 5 mV, and start-up took 38.4 us against the 40 us limit. Not used.
- The core testbench at reltol 3e-3 with trtol 10, abstol 1e-10 and chgtol 1e-13 read the ripple at tt as 16.3 mV where a reltol 1e-4 run of the same deck read 9.1 mV, and its period means wandered by 7.4 mV against 1.4 mV. At ff_hot the same settings read 29.2 mV of ripple, past the 25 mV limit. reltol 1e-3 alone with those loose settings still read 14.7 mV. Fix: the core deck runs at reltol 1e-3 with the default tolerances, 9.4 mV of ripple and 1.7 mV of wander at tt.
- KLU (`.option klu`) gave the same rail figures as the default sparse solver to 0.02 mV at tt and 20 uA and took 733 s of CPU instead of 1,944 s, so the rail and core decks use it. On top of KLU, `set xtrtol=3` (435 s) moved code 15 by 3.5 mV at ff_hot and 2 uA, and reltol 6e-3 (502 s) moved code 15 by 2.4 mV and drift8 from 0.05 to -4.4 mV at ss_cold and 2 uA, against the same deck at reltol 3e-3. Both fail the 2 mV bound and are not used.
- With the extracted pump and drivers, the core testbench at reltol 1e-3 read 14.8 mV of ripple and 7.9 mV of drift over its 10 us span at tt, where reltol 1e-4 read 9.37 and 1.38 mV, so the core_settle row failed on solver error. Fix: reltol 5e-4 (9.44 and 1.44 mV, 451 s of CPU against 293 s).
- The code-15 and code-0 windows of the rail testbench were 7 us long, and with the extracted pump the code-15 window at ss_cold and 2 uA ended with 5.6 mV of drift in its last microsecond. Both windows are now 8 us long, which took that case to 0.7 mV, but the drift at ff_hot and 20 uA rose to 6.6 mV, which was solver error (see the reltol 2e-3 entry below).
- `make extracted` first took Magic's netlist from `signoff extract signoff/core.toml`, but once core.toml named the merged netlists as its extraction, that command checked the old merged file instead of extracting, and a changed layout failed to build. Fix: the extraction has its own configuration, layout/extract.toml, which names no extracted netlist.
- With the extracted pump and drivers, the rail testbench at reltol 3e-3 read code 15 at ff_hot and 20 uA as -32.5 mV, where reltol 1e-3 read -37.3 mV, and its code-15 window drifted 6.6 mV in its last microsecond against 0.9 mV. Fix: the rail deck runs at reltol 2e-3, within 0.3 mV of 1e-3 there and within 0.2 mV of 1e-4 at tt, at about 1.3 times the CPU time of 3e-3.
- Three more solver settings were tried on the extracted rail at tt and 20 uA against the deck at reltol 2e-3 (2,494 s of CPU when run alone, 166,198 time points, 739,118 iterations). `set xtrtol=2` cut the time points to 103,577 but moved code 15 from -24.5 to -27.4 mV, past the 2 mV bound. vntol = 1e-5 (714,458 iterations) and abstol = 1e-9 (735,128) kept the time points and saved nothing measurable. None is used.
- The drawn clkgen's non-overlap gaps were 10.1 to 29.0 ns, three times the schematic's, because the wires of the logic row loaded the four 0.42/1.3 delay inverters of each phase. A chain with its delay in long-L devices stayed 2 ns above the schematic and reached 7.9 ns at ss_cold and VCLK 1.9 V, and a 1.5/1.3 second stage coupled phian's fall onto dela and pulled it to -0.22 V. Fix: two inverters per phase, a weak 0.42/0.2 and 0.42/0.15 stage into a 3/0.65 stage in two fingers, so the extracted gap sits about 1.2 ns above the schematic (2.3 to 5.7 ns at VCLK 1.9 and 2.35 V). The fastest chain left the schematic at 0.69 ns at ff_hot and 2.35 V, so the chain keeps enough delay for the schematic to read 1.15 ns there.
- With the first strobe 100 cycles after en_run and steps of 32, 26, 22 and 18 cycles, the rail at ss_cold and 20 uA read drift8 36.1 mV and code 0 errors of 52.8 and 54.6 mV, because VOUT still rang after start-up and 18 cycles after the bit-1 decision is shorter than VOUT's settling, so the trim ended at 16 instead of 17. Fix: the waits were set from the settling sweep (115 cycles, then 36, 33, 27 and 23).
- With 5 us code windows after READY the rail's settle row read 14 to 24 mV (signoff sim, extracted pump and clkgen), because VOUT approaches each code with a time constant near 0.9 us. The settling sweep had read those steps as settled within 10 mV in 4.4 us, but it took the final level from the window's own last microsecond, which was still moving. Fix: windows of 6.5, 7, 7 and 6 us.
- The core bench's old ripple span started 4 us after the load step, while VOUT still moved 1.5 mV in its first microsecond, so ripple read 8.99 mV against 7.56 mV settled (tt). Fix: the span starts 5 us after the step.
- A core start with .ic on VOUT and VCLK read VCLK at 1.99 V in the first 0.5 us, and with .ic on VOUT and mid only the flying capacitors started from the operating point's charge and kicked VOUT to -4.55 V. Fix: .ic on VOUT, mid and the four top plates as they are with the clock low, and VCLK left to the operating point.
- The rail deck's trtol of 10 never took effect: with the logic's event-driven models in the circuit ngspice holds trtol at 1. A copy of the rail with the logic replaced by ties ran its first 5 us in 2,810 time points at trtol 10 and 9,214 at trtol 1, and the same copy with one unconnected event-driven source added took 9,214 at trtol 10. Fix: chgtol 1e-12, which halved the time points over the first 5 us.
- At reltol 2e-3 with chgtol 1e-12 the tt search ended at trim 18 where the reltol 1e-4 run ended at 17, because its last decision sits 0.8 mV from the threshold (tt, 20 uA, extracted pump and clkgen). Fix: reltol 1e-3, which ends at 17 and holds every figure within 0.83 mV of the reference at tt and ff_hot.
- With T_START at 90 cycles drift8 read -15.8 mV at ss_cold and 20 uA, -12.0 mV at ss_cold and 2 uA and -5.9 mV at tt and 20 uA (signoff sim, extracted pump and clkgen), because VOUT still rang after its climb from 0 V. Fix: 95 cycles, where drift8 reads -0.9 to 3.4 mV.
- Holding only the LDO's pass gate (and the Miller node) at its running level in the core bench's operating point drove VCLK to 2.75 V with the clock stopped, and VOUT swung to -4.77 V before it settled (tt). Fix: VCLK is held at its running level beside the gate, from the settled levels of the 8.5 us deck at each corner.
- With the load step at 2.5 us the core bench's step check refused to measure at every corner: VCLK still crept by 0.4 to 0.6 mV over the microsecond before the step, against a VCLK response of about 4 mV that must stand ten times above it. Fix: start levels to 0.1 mV of the settled run and the step at 3 us. VOUT's level at 2 uA then reads 1.2 mV short of the 8.5 us deck's (tt), which load regulation carries.

## sar_ctrl flow

- The stock flow takes ABC's clock period from the SDC's -period in picoseconds, so the kit's 100 ns would reach ABC as 100 ps. Fix: ABC_CLOCK_PERIOD_IN_PS = 100000 in flow/config.mk.
- The platform's half-adder map gave 145 cells for the search logic. Fix: an empty ADDER_MAP_FILE, 138 cells.
- The detailed router skips the LEF58_ENCLOSURE rules on mcon and via (DRT-0349), so its count of zero violations does not cover them. Fix: the flow's own KLayout DRC runs too, and its count is added to the violations figure.

## sar_ctrl

- With the clock gated by EN and pgood, the RTL view of the self-checking testbench read every output as unknown. en and pgood started at 0 from time 0, so the RTL's asynchronous clear saw no falling edge, and the closed gate let no clock edge through either. The netlist was not affected, because the kit's flip-flops clear on the level. Fix: the testbench holds en and pgood unknown until its first case drives them low, and checks from that case on.
