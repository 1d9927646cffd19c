# Design failures

Each entry gives what failed, its cause and the fix. All were seen on schematics at the corner named.

## clkgen

- Phase pulses came out about 10 ns wide instead of 45 ns (tt). The gap-delay inverters at L = 4 um took about 10 ns each, so the non-overlap latch ate most of each half period. Fix: L = 1 um, which gave gaps of 2.2 to 4.8 ns over the three corners at VCLK 1.35 V in the same clkgen testbench.
- The flying-capacitor phases rose in 30 ns at VCLK 1.35 V (tt). A 240 um output PMOS on g5v0d10v5 has only about 0.35 V of overdrive there. Fix: 720 um PMOS and 240 um NMOS with a x4 taper, 4.5 ns (tt) and 9.6 ns (ss_cold) rise into 20 pF.
- Rising phase edges lagged by 10 ns, so the gaps were 12 ns. The level shifters' 1/1 PMOS latch was too weak at VCLK 1.35 V. Fix: 10/0.5 pull-downs and a 2/0.5 latch.
- The boost phases never switched. The sense latch's 0.5/1 PMOS on VDD beat a 2/1 NMOS driven from VCLK 1.35 V. Fix: 8/0.5 NMOS and 0.5/1 PMOS.

- At ss_cold and VCLK 2.3 V the phases overlapped for a few ns and stage 2's cross-coupled NMOS pair returned charge to VOUT, so VOUT jumped by 50 to 380 mV every few microseconds (core testbench ripple 461 mV). The vclk shifters' second pull-down was driven from the first slow gap inverter, which sat on a Miller plateau while the latch PMOS grew stronger, so the shifter output hung and the falling phase ended late. The gaps had only been checked at VCLK 1.35 V. Fix: the pull-downs take their own fast inverter, the shifter latch is 3/0.5 and the gap inverters are 0.42/1.3. Gaps are now 2.0 to 7.0 ns over corners and VCLK 1.35 to 2.35 V (schematic, a clkgen testbench with an ideal VCLK source that is not kept in the project yet), and the ss_cold ripple in the core testbench is 8.6 mV.

## comparator

- The latch showed a systematic offset of about 25 mV at its input (tt), favouring its last decision. Its outputs drove the SR latch directly, whose Miller load depends on the stored state. Fix: inverters between the latch and a NAND SR latch.

- The divider tap showed kickback spikes of about 16 mV at each decision, a systematic offset of 4 to 7 mV (tt to ff_hot). The latch tail swings about 0.7 V at each strobe edge and kicks the preamplifier outputs, which reach the input through the pair's overlap and well junction. Because inp sits behind the divider's 590 kohm and inn is a hard ground, the common-mode kick became a differential input. Fix: lvt cascodes between the pair and its loads, with their gate bias tracking the loads, and 1 pF on each preamplifier output. The systematic offset is now 0.03 mV or less at every corner.
- Near threshold the latch decided on solver error over about 1 mV at the default tolerance. Fix: reltol = 1e-4 in the offset testbench.
- The first offset testbench referenced a second copy of the divider, whose own ratio mismatch leaked into the figure. Fix: the testbench reads the comparator's own input node 1 ns before each deciding edge.

## ldo

- The class-AB replica read 10 to 14 times too much current, so the sink never engaged and the light-load phase margin was 38 to 40 degrees. A W = 0.5, L = 0.5 replica suffers DIBL at its 2.4 V drain-source voltage and the narrow-width effect. Fix: replica W = 2, L = 1 with a mirror gain of 4, giving 68 to 78 degrees at light load.
- With 364 kohm of degeneration the loop's unity-gain frequency was 145 kHz and the start-up ramp about 1 V/us, because the input pair never slews. Fix: 170 kohm, giving 213 to 258 kHz and 1.12 V/us at ss_cold with at least 58.9 degrees of phase margin.

## bias

- pgood went high at VDD of about 1.0 V during a supply ramp. With the VDD side underpowered, every "good" input of the pgood gate defaulted high. Fix: the UVLO comparator now needs its PMOS stage to source for "good", and a current detector whose unpowered state is low was added.
- pgood glitched at VDD of about 1.2 V while the start-up still pulled the bias node, because the comparator output floated. Fix: a "start-up done" input on the pgood gate.
- The output current alternated by 30% between time steps at ss_cold with steady node voltages. Trapezoidal integration rang on the diode-loaded output. Fix: gear integration in the start-up testbench.
- VDDL leakage with en low was 206 nA at ff_hot. Fix: L = 0.5 um on the 1.8 V inverters, now 0.6 nA.
- The core current came out at 2.2 uA with a 39 kohm resistor sized for weak inversion, while the core runs in moderate inversion. Fix: 65 kohm.

## pump

- The p-well to deep n-well diode (diode_pw2nd_05v5 at its default series resistance) gave rounding-noise currents of tens of uA of either sign, so VOUT depended on the time step and start point (-3.44 to -4.6 V). Fix: rs_int = 0 on the instance.

- A first start-point guess for the output assumed a gain of 0.94 and was 140 mV off, against an output time constant of about 0.6 us. Fix: -1.98 VCLK + 4.9 kohm x I.

## rail

- A 5 us slice of the whole rail with sar_ctrl as the kit's transistors took 300 s (tt), so a whole run would take about an hour. Fix: sar_ctrl runs as its gate-level netlist in d_cosim behind kit cells as transistors, 145 s for the same slice.
- The first whole-rail run reported its code-15 window as code 14, because the deck never raised CODE bit 0. The figure script decodes the applied code from the CODE waveforms, so the slip showed at once. Fix: bit 0 now follows the other bits.
- One rail run took 55 minutes with default tolerances (tt, three runs side by side). Fix: reltol 3e-3, trtol 10 and looser absolute tolerances in the rail and core testbenches. A 5 us start-up slice took 84 s instead of 158 s and moved by less than 3 mV.
- At ss_cold the error at code 8 after trim is 62 mV (2 uA) and 96 mV (20 uA). VOUT still moves by 110 to 115 mV in the 2 us before the first strobe, so the MSB is decided before the output has settled. Not fixed yet: the settling at ss_cold (bias current 0.69 uA there, LDO start-up and pump) must be traced before T_START or the LDO's slew is changed.
