Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and again later from the plan and the specification alone. Each finding below was worked through with a concrete failing case. The table keeps the case, its severity, the fix (or the reason for none) and the test or run that covers it. Figures name their run and whether they come from the schematic, an extraction or the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A PMOS-input first stage with an NMOS mirror cannot lift the pass gate high enough at ff_hot, so the loop rails and VOUT runs toward -6.5 V.
     - fatal
     - Folded-cascode first stage whose output reaches VDD - 0.3 V. The pass gate is held at VDD while disabled.
     - ``ldo_loop`` prints ``headroom0_mv`` and ``headroom15_mv`` before the phase margin (schematic, tt: 1033 and 1116 mV). Rows ``ldo_pm``, ``function`` and ``loadreg`` at ff_hot.
   * - D2
     - The stage-2 PMOS input switches see a body-affected threshold of about 1.5 V at ss_cold against about 1.41 V of gate drive at code 0, so stage 2 stops pumping at low codes.
     - fatal
     - Boost latch on VDD-swing phases drives every PMOS gate, so its gate-source voltage is VDD. PMOS n-wells at VSS, apart from the deep n-well.
     - ``benches/pump_char.sp`` at VCLK 1.35 V, every corner (schematic: -2.59 V at ss_cold and 20 uA). Row ``function`` at code 0, ss_cold, both loads.
   * - D3
     - Switch plus driver resistance of 1 kohm gives an RC of 20 ns against the 50 ns half period and load regulation past the stretch row.
     - minor
     - Switch plus driver under 500 ohm at ss_cold and VCLK 1.35 V.
     - ``pump_char`` prints switch resistance (schematic, worst 213 ohm at ss_cold). Rows ``loadreg`` and ``loadreg_stretch``.
   * - D4
     - A code step from 15 to 0 leaves about 540 pC on VCLK that the drivers alone drain in 3 to 8 us.
     - serious
     - The LDO sinks at least 0.5 mA from VCLK (class AB). Downward steps are budgeted by slew.
     - The rail bench steps 15 to 0 and then 0 to 8, with windows of 7 and 6 us. Row ``function`` at every corner and both loads.
   * - D5
     - With EN high and VDD ramping, the timed search runs on a dead rail and freezes at trim 31.
     - serious
     - bias provides pgood (VDD above 2.8 V and bias current present), and the search starts only after pgood.
     - ``bias_start`` with the VDD ramp prints ``ramp_pgood_v`` (schematic, tt: 2.81 V) and ``ramp_early_pgood``. The sar_bench case with pgood late and dropping is not written yet and is listed in the pending list.
   * - D6
     - A 60 ns EN glitch between clock edges resets the analog blocks but is missed by the synchroniser.
     - serious
     - EN and pgood clear the synchroniser at once, and the analog blocks take en_run from sar_ctrl.
     - ``rtl/sar_ctrl.sv`` clears asynchronously. The sar_bench glitch cases and the ``sar_reset`` row are pending.
   * - D7
     - The search's one-sided residual and the VREF drop add to 55 mV at code 8 with the comparator at its offset limit.
     - serious
     - lsdiv's zero is placed at -3.56 V, half a trim step past -3.55 V. VREF's current is measured by the rail bench (R22).
     - Rows ``error8`` and ``error8_mismatch``.
   * - D8
     - At ss_cold the output is still moving at the first strobe, so the MSB is decided early.
     - serious
     - LDO slew of at least 1 V/us at ss_cold. T_START counts from pgood.
     - The rail bench prints ``drift8_mv``, how far VOUT moved in the 2 us before the first strobe, as the row ``drift8`` at 5 mV. In the clean-clone CI run (pump and clkgen extracted) it is 0.96 mV or less at every corner and load, and ``error8`` is -5.8 to 3.1 mV. The first circuit had 110 to 115 mV of drift at ss_cold.
   * - D9
     - The budgets disagreed on driver current, edge charge and droop.
     - minor
     - One table of driver current and edge charge. Decoupling 400 pF. The loop gain, beta included, crosses unity near 250 kHz, so gm1/(2 pi Cc) is about 470 kHz, which also gives the 1 V/us start-up slew at ss_cold.
     - Row ``ldo_pm`` at codes 0 and 15 with the drivers' average current.
   * - D10
     - One rail run of 56 us with 1,700 BSIM4 instances takes 15 to 25 minutes, and seven side by side push CI past 30 minutes.
     - serious
     - A 5 us slice was timed first. With sar_ctrl as the kit's transistors it took 300 s, about an hour for a whole run, so sar_ctrl runs as its gate-level netlist in d_cosim (Icarus) behind kit cells as transistors at every input and output, 145 s for the slice.
     - The rail bench's time per run is printed by CI and recorded below.
   * - R1
     - Load regulation and ripple are binding on the extracted core, but the pump and drivers are still schematics, so the core bench reports a schematic figure that layout coupling could move past the ripple limit.
     - serious
     - The pump and clkgen are drawn, and every bench of the rail (rail, core, loop step, stress, clkgen, off state) simulates Magic's extraction of both, capacitance only, with each transistor's fingers merged into one device. The wire loads that stood in for their wiring are gone. Core bench at tt, extracted, reltol 5e-4: load regulation 83.3 mV, ripple 9.4 mV.
     - ``core`` bench, rows ``loadreg`` and ``ripple``.
   * - R2
     - Start-up measured only at code 8 hides the code change that follows READY, which can take the output past 40 us.
     - serious
     - The rail bench applies code 0 before EN, and ``startup_us`` runs until READY is high and VOUT is within 50 mV of the code 0 setting.
     - Row ``startup`` at every corner and both loads.
   * - R3
     - The first-cut comparator put a systematic offset of 3 to 10 mV on the divider tap, which is 12 to 40 mV at VOUT, from kickback into the 600 kohm tap.
     - serious
     - Lvt cascodes between the input pair and its loads, and 1 pF on each preamplifier output. The systematic offset is now 0.03 mV or less at every corner (schematic, ``comp_offset`` without mismatch). The mismatch sigma, then 2.53 mV at ff_hot, is now under 1 mV at every corner (R7).
     - Rows ``comp_offset``, ``comp_offset_ss_cold``, ``comp_offset_ff_hot`` and ``comp_systematic``.
   * - R4
     - The pump's voltage gain is 0.99 rather than the 0.94 the ladder step assumes, so each code step is about 103 mV and codes 0 and 15 sit about 20 mV from their settings after a code-8 trim.
     - minor
     - The ladder's taps moved down by 31 mV (0.704 to 1.094 V, step unchanged), which centres codes 0 and 15 about the trimmed code 8 over loads and corners: -37.3 to 44.2 mV in the clean-clone CI run with the pump and clkgen extracted.
     - Row ``function`` (codes 0 and 15).
   * - R5
     - The non-overlap gap was checked at VCLK 1.35 V only. At VCLK 2.35 V and ss_cold it fell to 0.2 ns, the phases overlapped, and stage 2 returned charge to VOUT in steps of 50 to 380 mV.
     - serious
     - The vclk level shifters take a fast inverter of their own instead of the slow gap chain. Gaps are now 2.0 to 7.0 ns over corners and VCLK, from a clkgen testbench with an ideal VCLK source and 20 pF loads on the schematic, which is not kept in the project yet. The 7.0 ns at ss_cold and VCLK 1.35 V is past the plan's 5 ns. The plan's window cannot be held by a delay chain over the whole VCLK range without feedback from the driven phases.
     - ``core`` bench ripple at every corner. Rows ``startup``, ``error8`` and ``function`` at ss_cold.
   * - R6
     - The stage-2 boost capacitors of the pump saw VDD plus the depth of mid, 5.5 to 5.8 V at VDD 3.6 V, against the 5.0 V operating range of cap_mim_m3_1 (SkyWater PDK documentation, device details, "MiM Capacitor"), and the stage-2 PMOS gates came within 5.75 V of their n-well.
     - fatal
     - The stage-2 boost capacitors are driven from the stage-1 boost gates, sized 11/11 um, and the stage-2 switches are 60 um wide. The bias start-up chain, whose inner nodes read -26 V at the enable edge, is switched below a chain that stays on. In ``stress`` at VDD 3.6 V, code 15 and trim 31 (pump and clkgen extracted, the rest schematic, clean-clone CI run): MIM 4.72 V (ss_cold) and 4.71 V (ff_hot), g5v0d10v5 gate 4.67 and 4.35 V, drain to source 4.34 and 4.10 V. The 1.8 V devices miss at ff_hot (R17).
     - Rows ``stress_mim``, ``stress_hv_gate``, ``stress_hv_vds`` and ``stress_lv`` at ss_cold and ff_hot, ``stress_junction`` for the record. Fault ``pump_boost_from_phases``.
   * - R7
     - The comparator's preamplifier had a gain of 4.4 to 5.4, so the latch's offset added and offset sigma was 2.53 mV at ff_hot.
     - serious
     - A second preamplifier stage (lvt pair 40/1, 130 kohm loads), total gain 35.5 (tt), 56.0 (ss_cold) and 23.2 (ff_hot). Offset sigma over 30 samples 0.91 mV (tt), 0.87 mV (ss_cold) and 1.01 mV (ff_hot), schematic, ``comp_offset``, with the latch input pair at 4/0.5 (R17).
     - Rows ``comp_offset`` (locked, tt), ``comp_offset_ss_cold``, ``comp_offset_ff_hot``, ``comp_gain``, ``comp_systematic`` and ``comp_kick``. Fault ``comparator_finger``.
   * - R8
     - The isolated p-well junctions used diode_pw2nd_05v5 with its series resistance forced to zero, and the deep n-well to substrate junction was missing.
     - serious
     - The wells are in the level above beside the pump: the kit's pw2dn junction for each p-well and diode_ps2dn for the deep n-well, which sits at VDD, with the drawn areas (R24). The kit's diode_pw2dn card in the combined models leaks about 0.1 mA of solver error through its 900e-12 ohm series resistance, so the kit's own no-resistor card from its ngspice parasitics is used, with its capacitance multipliers taken from the combined models' corner value.
     - ``pump_char`` (gain 0.964, 0.968 and 0.959 at VCLK 1.9 V and 20 uA), ``stress`` junction figures, and the rail at ff_hot.
   * - R9
     - With EN low the ladder and lsdiv drew about 2.3 uA from VREF.
     - minor
     - Both are cut from VREF by a PMOS switch while en_run is low, lsdiv with its top held at VSS so that no switch sees VOUT. The clock input stage of clkgen is a NAND with en. In ``off_state`` (pump and clkgen extracted): VREF -0.17 nA or less, VDD 43 nA and VDDL 914 nA at ff_hot.
     - Rows ``off_vref``, ``off_vdd`` and ``off_vddl`` at every corner.
   * - R10
     - Wide devices were one finger.
     - minor
     - The comparator, pump and LDO devices carry the fingers a layout would draw. The pump and clkgen schematics carry the fingers that their layouts draw (the 720/0.5 drivers as 36 fingers of 20 um).
     - LVS of pump and clkgen in ``signoff run signoff/core.toml``.
   * - R11
     - At ss_cold VOUT rang near 155 kHz with a damping ratio of about 0.2, and the bias current fell to 0.69 uA.
     - serious
     - A 150 kohm zero resistor in series with the Miller capacitor (250 kohm since R21), and ib_ldo from VREF across a 1.2 Mohm resistor (0.93 to 1.07 uA). ``ldo_loop`` gives 78.6 to 92.7 degrees, and ``loop_step`` an overshoot of 3.3% or less on VCLK and 1.7% or less on VOUT at every corner. With the zero resistor alone, VOUT at ss_cold still rang near 140 kHz after start-up at code 8 and moved 10 to 12 mV before the first decision. With the ladder's taps 31 mV lower (R4) it moves 0.26 mV or less (``signoff run``). Why the lower taps removed the ring was not traced.
     - Rows ``ldo_pm``, ``loop_step_vclk``, ``loop_step_vout``, ``core_step_vclk``, ``core_step_vout``, ``drift8`` and ``settle``. Fault ``ldo_miller_quarter``.
   * - R12
     - The leaf schematics have no wires.
     - serious (for a product)
     - pump and clkgen are redrawn with wires, signal left to right and supplies at top and bottom. netgen compared each new netlist with the old one once: pump, "Circuits match uniquely" with no property difference; clkgen, "Circuits match uniquely" (110 devices, 61 nets), with nf the only property changed, on 40 devices. The other five cells are listed in the pending list.
     - netgen against the old netlists, once each cell is redrawn.
   * - R13
     - Comments disagreed with the circuit.
     - minor
     - The LDO, bias, comparator and pump comments were rewritten with their circuits.
     - Reading.
   * - R14
     - Figures of a few mV were judged near the solver's resolution, ripple was taken over 10 periods, and code windows were not shown settled.
     - serious
     - The accuracy study below. Ripple is taken over 10 us at 20 uA. The rail bench prints, for each code window, the spread of VOUT's period means over its last microsecond, and the core bench the same over the ripple span. The core deck runs at reltol 1e-3 with the default tolerances.
     - Rows ``settle`` and ``core_settle``. The study below.
   * - R15
     - CI took 232 minutes of CPU.
     - serious
     - Series resistor units were merged (the LDO went from 583 to 224 instances). KLU gives the same rail figures in 38% of the time. The extracted drivers are simulated with their fingers merged, which keeps clkgen at 110 devices instead of 370. bypass, reltol 6e-3 and 1e-2, and a forced XSPICE trtol of 3 were each tried on a whole rail run and rejected, because they moved the code errors by 2.4 to 25 mV. With the extracted cells the rail deck needs reltol 2e-3 and the core deck 5e-4 (accuracy study below), and CI printed 30,505 s (508 min) of CPU on this machine, over its 90-minute budget, with the supply run cut to 40 us and clkgen eight devices smaller. xtrtol 2, vntol 1e-5 and abstol 1e-9 either moved code 15 by 2.9 mV or saved nothing. A rail run needs about 166,000 time points at 2e-3 whatever is tried, so the budget is out of reach while six whole-rail runs stay in transistors (Run time below). Listed in the pending list with its three attempts.
     - ``.ci/run`` prints its CPU time.
   * - R16
     - The ideal current sink pulled the unpowered output to +0.9 to +1.8 V.
     - minor
     - The load in every bench is a sink that stops conducting at 0 V.
     - Rail bench start-up.
   * - R17
     - The stress bench found 1.8 V devices past 1.98 V: the comparator's StrongARM latch kicks its preamplifier outputs to -1.3 V at each reset edge (3.26 V drain to well at ff_hot, 2.29 V at ss_cold), and at ff_hot, where VDDL is itself 1.98 V, switching kicks of 20 to 270 mV past a rail in clkgen, bias, ladder and ldo read 2.0 to 2.25 V.
     - serious
     - The latch input pair is 4/0.5 instead of 8/1, and 7 x 7 um capacitors hold lp and ln, which took the comparator from 3.26 to 2.25 V at ff_hot. At ff_hot VDDL equals the 1.98 V limit, so any edge's overshoot past a rail reads over it, the kit's own inv_1 included (2.08 V). Listed in the pending list with its attempts.
     - Row ``stress_lv``.
   * - R18
     - The drawn clkgen's non-overlap gaps are 10.1 to 29.0 ns (extracted, ``signoff run signoff/core.toml``), three times the schematic's 3.5 to 6.0 ns, because the long wires of the logic row load the 0.42/1.3 delay inverters. At ss_cold and VCLK 1.35 V the phases are high for about 17 ns of each 50 ns half period.
     - minor
     - The chain is two inverters per phase instead of four: a 0.42/0.2 and 0.42/0.15 first stage that charges the gates of a 3/0.65 second stage in two fingers, which also drives the long dela and delb wires. The delay is then set by the devices more than by the wires. Extracted gaps are now 2.3 to 5.7 ns at VCLK 1.9 and 2.35 V and 4.3 to 13.9 ns at 1.35 V, and the schematic reads 1.15 to 5.6 ns (``signoff run signoff/core.toml`` and ``signoff sim --schematic``). At 1.35 V the level shifter's slow rise of ya and the drivers' rise-fall asymmetry, not the chain, keep the gap above 5 ns. The cell shrank to 179 x 171 um.
     - Row ``clkgen_gap`` (at least 1 ns), rows ``loadreg`` and ``ripple``.
   * - R19
     - At every enable the pump's junctions forward bias, 1.17 V at ss_cold and 0.98 V at ff_hot, at the stage-1 PMOS drains in their n-well at VSS.
     - serious
     - Open at start-up, listed in the pending list. The peak is the first rising edge of fb1, with fa2 in the same edge, at VCLK near 1.25 V. The flying capacitors are empty and the boost phase has already released, because at that VCLK the flying chain lags phib by about half a period. tb1 and ta2 follow their phases to 1.16 V above the VSS n-wells, mid reaches 0.97 V, and on the falling edges the output NMOS drains fall 0.89 and 0.81 V below their p-wells. Ordered boost phases, slower edges, a precharge and the stage-1 n-well at VDD each leave one of these above 0.5 V, and the n-well at VDD also puts 6.8 V from gate to bulk (doc/failures.md, pump). With ideal phases and a flying amplitude ramped from 0 V the output NMOS drains still reach 0.85 V at ss_cold and 0.55 V at ff_hot, because a cross-coupled NMOS conducts only a threshold below its gate, the other top plate, which sits at the stage output while that output lags. With those gates driven from VDD-swing boost latches the same ideal run stays within 0.46 V, so the fix is a change to both cells: a flying amplitude that starts near 0 V and boost latches on the output NMOS gates. On the schematic that change needs a third part, a reference ramp in the LDO, because the pump cannot carry the charge of a faster rise of VCLK into the 100 pF load and its top plates then lag by up to 1 V. With the latches, pre-drivers on VDD with an NMOS pull-up beside the last PMOS, and the ramp at 0.24 V/us (ss_cold) and 0.37 V/us (ff_hot), the pump's and clkgen's junctions read 0.42 and 0.49 V from enable through steady pumping (stress testbench, schematic pump and clkgen, copies not kept). VOUT then reaches code 8's level about 3.5 us later at ss_cold. The change is not yet drawn. The bias cell's pgood stack and current detector also dipped 0.75 and 0.67 V below VSS at enable. Ballast PMOS to VDD on those nodes now hold them within 0.27 V. In steady pumping clkgen's latch and shifter nodes dipped 0.72 V below VSS at every edge. Their tracks now run next to the PMOS row and each node has a ballast PMOS to VDD, and they stay within 0.38 V.
     - ``stress_junction`` for the record (1.16 V at ss_cold, 0.95 V at ff_hot) and ``stress_junction_steady`` at most 0.5 V (0.38 and 0.32 V), signoff sim, extracted pump and clkgen.
   * - R20
     - off_vddl (52 to 914 nA) left out the logic. sar_ctrl ran in Icarus and drew nothing, while its flip-flops kept clocking with EN low. As kit transistors without a clock gate it drew 1.9 to 3.3 uA from VDDL.
     - serious
     - The logic's clock passes through the kit's sky130_fd_sc_hd__dlclkp_1, enabled by EN and pgood, the net that also clears the registers, so no register is clocked while the rail is off. off_state simulates sar_ctrl as its synthesised netlist in kit transistors.
     - Rows ``off_vref``, ``off_vdd`` and ``off_vddl`` at every corner (clean-clone CI run, extracted pump and clkgen: off_vddl 77, 69 and 876 nA at tt, ss_cold and ff_hot, of which the logic draws about 70, 63 and 227 nA in single runs with an ammeter in its VDDL lead). ``sar_bench`` and ``sar_flow`` on the gated logic.
   * - R21
     - loop_step started from .ic values, stepped the reference while VOUT still drifted and watched 3.5 us, so it read 1.5% at ss_cold where the start-up rang. After enable and after each trim step VOUT rang near 175 kHz at ss_cold, a 91 mV trim step overshooting by 11 to 12 mV.
     - serious
     - The zero resistor is 250 kohm instead of 150 kohm, a zero near 310 kHz, which damps the ring against the pump's reflected load (settling sweep below). loop_step starts from a settled state and steps the load from 2 to 20 uA at code 0, and the core bench's own load step gives code 15. Each is watched for 15 us, with the final value over the last 2 us. In the clean-clone CI run (extracted pump and clkgen, the LDO a schematic) VCLK recovers from a dip of about 4 mV with at most 2.0% past its final value, and VOUT overshoots by 3.5 to 7.6%, which is that dip as it appears through the pump. The VOUT ring has a period of 4.5 to 5.3 us and a damping ratio of 0.66 to 0.73 on this small step. With the Miller capacitor at a quarter the loaded step gets faster, so ``ldo_pm`` alone catches that fault.
     - Rows ``loop_step_vclk``, ``loop_step_vout``, ``core_step_vclk`` and ``core_step_vout`` at 20% (clean-clone CI run, extracted pump and clkgen: VCLK 0.2 to 2.0%, VOUT 3.5 to 7.6%), ``drift8`` and ``settle``.
   * - R22
     - No bench measured VREF's current, and the README gave it as at most 3.5 uA.
     - minor
     - The rail bench prints VREF's current over the last microsecond of each code window. lsdiv stays connected through and after the search, so its load on the pump is the one the trim saw.
     - Row ``vref_current`` for the record (clean-clone CI run, extracted pump and clkgen: 3.65 uA at tt, 3.34 uA at ss_cold and 4.01 uA at ff_hot, each at code 15).
   * - R23
     - Magic adds metal4 to metal3 overlap capacitance over capm, which counts part of each MIM twice.
     - minor
     - Not removable in Magic: the kit orders capm's plane after metal5, so metal4 over the MIM sees metal3 unshielded. A tech file with that order changed removes it, but leaves the pump below half of Magic's capacitance, which signoff refuses for a project's own netlist. The double count is 835 fF on each 20 pF flying capacitor (4.2%), 40.5 fF on C3 and C4 and 10.1 fF on C7 and C8, so the pump's output resistance and load regulation read about 4% low.
     - Magic extractions of the pump with the kit's plane order and with capm between metal3 and metal4 (one run each, outside CI).
   * - R24
     - The level above gave the wells as two 500 um2 p-wells and a 1,560 um2 deep n-well.
     - minor
     - The p-wells on mid and VOUT are 435.45 um2 and 96.82 um each, and the deep n-well is 1,092 um2 and 184 um, from Magic's extraction of the drawn pump (``layout/wells.py``). The level above, pump_gain and pump_char use them on the kit's no-resistor pw2dn card. The figures of this table are from the runs named beside them.
     - ``python3 layout/wells.py build/layout/pump.gds``.
   * - R25
     - The boost phase released the stage-1 PMOS only 0.04 to 0.16 ns before the flying phase fell, and at VCLK 2.35 V after it (-0.15 ns at ss_cold, extracted), and no row looked at that gap.
     - minor
     - The vclk shifters take the gap chain's outputs through two more inverters, so each flying edge follows the boost phase's release by a gap-chain delay more, and the boost engages only once the opposite flying phase is off. Extracted release 2.30 to 10.4 ns, engage 5.6 to 18.8 ns, flying gaps 2.81 to 14.3 ns (schematic 1.51, 2.20 and 1.16 ns at worst). clkgen is 205 x 176 um.
     - Row ``clkgen_gap`` over the flying pairs and each boost phase's release and engage (clean-clone CI run, extracted clkgen and pump: 2.30 ns at worst, ff_hot and VCLK 2.35 V).

Calibration timing
------------------

The search's waits were set from ``sweeps/settling.sp`` (``signoff sim sweeps/settling.toml settling``, schematic LDO, ladder, bias and divider, extracted pump and clkgen, the rail deck's tolerances with trtol 1). The deck enables the core at code 8 and trim 16, steps the trim as one search does (+8, -4, +2 and -1 units) and then applies codes 0, 15, 0 and 8. The core is enabled together with the bias there, so its start is up to 0.9 us later than the rail's, where the LDO starts after pgood. Figures are the worst of 2 and 20 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 150 kohm
     - ss_cold, 250 kohm
     - tt, 150 kohm
     - ff_hot, 150 kohm
   * - first decision, drift8 within 5 mV from (us after enable)
     - 13.5
     - 11.5
     - 11.0
     - 10.0
   * - trim +8: residual within 5 mV after (us)
     - 2.6 (ring to -5.4 mV at 3.5 us)
     - 2.9
     - 3.3
     - 3.2
   * - trim -4: residual within 5 mV after (us)
     - 3.9 (overshoot 11.6 mV)
     - 2.0 (largest 5.2 mV)
     - 2.8
     - 2.8
   * - trim +2 and -1: residual within 5 mV after (us)
     - 2.5, 2.0
     - 2.4, 1.9
     - 2.3, 1.8
     - 2.3, 1.8
   * - VCLK within 10 mV after a code step (us)
     - 2.1 to 4.2
     - 2.8 to 3.5
     - 
     - 

The later decisions follow their strobes by 36, 33, 27 and 23 cycles, one cycle more than the settling above with margin. T_START, from en_run to the first strobe, was first set to 115 cycles from the sweep's ss_cold column, so READY came 236 cycles after pgood instead of 302. The whole rail settles sooner than the sweep's core, whose LDO starts with the bias, and T_START was then taken down on the rail itself (``signoff sim signoff/rail.toml rail``, every corner at 2 and 20 uA, extracted pump and clkgen). At 90 cycles drift8 read -15.8 mV at ss_cold and 20 uA, -12.0 mV at ss_cold and 2 uA and -5.9 mV at tt and 20 uA. At 95 cycles it read -0.9 to 3.4 mV and start-up 24.7 to 25.3 us, against 26.5 to 27.3 us with 115, and in the clean-clone run of 5a2b2a0, with the rail deck at reltol 1e-3, -0.9 to 4.8 mV and 24.5 to 25.3 us. drift8's worst, 4.75 mV at ss_cold and 2 uA, is close to its 5 mV limit. T_START is 95 cycles, and READY comes 216 cycles after pgood. At tt and ff_hot with 350 kohm every step was slower than with 150 kohm, and VCLK's large steps slow with a larger zero resistor at every corner, so 250 kohm is the compromise. VOUT approaches a new code with a time constant of about 0.9 us, set by the pump's two stages and its 100 pF load, so a 1.5 V code step needs about 6 us to come within 5 mV. The rail bench's code windows are 7 us for the 1.5 V steps and 6 us for the 0.8 V steps.

Solver accuracy
---------------

The rail and core decks are checked against copies of themselves at reltol 1e-4 with every other tolerance at its default, at tt and ff_hot and 20 uA, by ``make accuracy``. The bounds are 2 mV on means and 10% on ripple.

The rail deck carries the logic as event-driven models, and with those in the circuit ngspice holds trtol at 1 whatever the deck sets: a copy of the rail with the logic replaced by ties ran its first 5 us in 2,810 time points at trtol 10 and 9,214 at trtol 1, and the same copy with one unconnected event-driven source added took exactly 9,214 at trtol 10 (tt, 20 uA). The deck is loosened through chgtol instead. At chgtol 1e-12 the charges of the transistors themselves no longer set the step, while the pump's, the LDO's and the load's capacitors still do, and the same 5 us took 4,498 time points. With reltol 2e-3 beside it the search ended one trim step higher at tt (trim 18 against the reference's 17), because its last decision there sits 0.8 mV from the threshold, so the deck runs at reltol 1e-3. The runs below are both decks as they now stand on the present circuit, extracted pump and clkgen (``make accuracy`` at cd0c5bc, which runs signoff sim on each deck and on a copy at reltol 1e-4).

.. list-table::
   :header-rows: 1

   * - Figure (rail, 20 uA)
     - tt, reltol 1e-3, chgtol 1e-12
     - tt, reltol 1e-4
     - ff_hot, reltol 1e-3, chgtol 1e-12
     - ff_hot, reltol 1e-4
   * - trim after the search
     - 17
     - 17
     - 19
     - 19
   * - error at codes 0, 15, 0 and 8 (mV)
     - 18.10, 20.20, 19.63, 18.53
     - 18.13, 20.45, 19.68, 18.77
     - -2.68, -16.97, -1.33, -11.55
     - -2.38, -16.27, -1.05, -11.08
   * - error at code 8 before trim (mV)
     - 35.68
     - 36.04
     - 48.26
     - 48.71
   * - drift of the period means in the last microsecond of each window (mV)
     - 0.20, 1.20, 1.37, 3.03
     - 0.18, 1.12, 1.37, 2.88
     - 1.21, 0.19, 2.64, 1.48
     - 1.27, 0.17, 2.62, 1.42
   * - drift before the first decision (mV)
     - -0.86
     - -0.74
     - 3.16
     - 3.21
   * - start-up (us)
     - 24.49
     - 24.49
     - 24.68
     - 24.68
   * - time points
     - 85,644
     - 768,103
     - 82,394
     - 698,638

The rail's figures hold within 0.70 mV, the largest being the error at code 15 at ff_hot. An earlier run of the same comparison on the clkgen before its ballast PMOS held within 0.83 mV. The deck at reltol 2e-3 and chgtol 1e-12 (68,429 time points at tt, on that earlier clkgen) held within 1.45 mV at ff_hot but tipped the tt search, as above.

.. list-table::
   :header-rows: 1

   * - Figure (core, code 15)
     - tt, reltol 6e-4
     - tt, reltol 1e-4
     - ff_hot, reltol 6e-4
     - ff_hot, reltol 1e-4
   * - VOUT at 2 uA (V)
     - -4.28704
     - -4.28714
     - -4.28422
     - -4.28431
   * - VOUT at 20 uA (V)
     - -4.20595
     - -4.20593
     - -4.19340
     - -4.19334
   * - load regulation (mV)
     - 81.09
     - 81.21
     - 90.82
     - 90.96
   * - ripple over 10 us (mV)
     - 8.314
     - 8.327
     - 8.271
     - 8.276
   * - drift of the period means over the ripple span (mV)
     - 0.68
     - 0.69
     - 0.60
     - 0.59
   * - VOUT overshoot after the load step (%)
     - 4.88
     - 4.89
     - 3.37
     - 3.41
   * - time points
     - 67,515
     - 148,533
     - 64,895
     - 139,301

The core's means hold within 0.14 mV and its ripple within 0.2%. An earlier reference run, recorded here before, read up to 0.89 mV apart from the same deck; why the two reference runs differ was not traced. The same deck at reltol 5e-4 held within 0.11 mV at tt on the clkgen before its ballast PMOS and took 75,654 time points, over the core run's budget of 75,000.

Earlier studies
~~~~~~~~~~~~~~~

Each loose deck was run against a copy of itself at reltol 1e-4, at tt, by ``make accuracy`` (schematic, on the circuit before the ladder's taps moved by 31 mV). The bounds are 2 mV on means and 10% on ripple.

.. list-table::
   :header-rows: 1

   * - Figure (core, code 15)
     - reltol 3e-3, trtol 10, abstol 1e-10, chgtol 1e-13
     - reltol 1e-3, default tolerances
     - reltol 1e-4
   * - VOUT at 2 uA (V)
     - -4.454
     - -4.454
     - -4.454
   * - VOUT at 20 uA (V)
     - -4.373
     - -4.370
     - -4.370
   * - load regulation (mV)
     - 81.4
     - 84.3
     - 84.2
   * - ripple over 10 us (mV)
     - 16.3
     - 9.38
     - 9.12
   * - drift of the period means over the ripple span (mV)
     - 7.38
     - 1.68
     - 1.41
   * - CPU (s)
     - 359
     - 436
     - 1717

The first column fails the study on ripple and on VOUT at 20 uA. Its wander and ripple came from the loose trtol, abstol and chgtol, since reltol 1e-3 with them kept (14.7 mV of ripple, 7.2 mV of wander) was no better. The core deck now runs at reltol 1e-3 with the default tolerances.

The rail deck, at tt and 20 uA on the same circuit, holds within 0.31 mV on every figure, so its reltol of 3e-3 stands (trtol is forced to 1 there by the XSPICE devices).

.. list-table::
   :header-rows: 1

   * - Figure (rail, tt, 20 uA)
     - reltol 3e-3
     - reltol 1e-4
   * - error at codes 0, 15, 0 and 8 (mV)
     - 8.42, -2.56, 12.65, 2.40
     - 8.26, -2.24, 12.54, 2.53
   * - error at code 8 before trim (mV)
     - -96.89
     - -97.20
   * - drift of the period means in the last microsecond of each window (mV)
     - 0.39, 1.61, 4.26, 0.52
     - 0.39, 1.56, 4.29, 0.52
   * - drift before the first decision (mV)
     - -0.009
     - -0.023
   * - start-up (us)
     - 33.02
     - 33.02
   * - CPU (s)
     - 1,898
     - 8,905

KLU and the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~

The rail deck was run again with KLU (``.option klu``) at reltol 3e-3 and at 1e-4, at tt and 20 uA (schematic, comparator before its latch pair shrank, 7 us windows). KLU alone gave the default solver's figures to 0.02 mV.

.. list-table::
   :header-rows: 1

   * - Figure (rail, tt, 20 uA)
     - reltol 3e-3, KLU
     - reltol 1e-4, KLU
   * - error at codes 0, 15, 0 and 8 (mV)
     - 34.38, -26.55, 39.38, 1.67
     - 34.37, -26.43, 39.29, 1.78
   * - error at code 8 before trim (mV)
     - 22.32
     - 22.38
   * - drift of the period means in the last microsecond of each window (mV)
     - 0.38, 1.58, 4.70, 0.57
     - 0.41, 1.61, 4.67, 0.58
   * - start-up (us)
     - 32.78
     - 32.78
   * - CPU (s)
     - 733
     - 4,040

With the extracted pump and drivers, the core deck at reltol 1e-3 no longer held (tt, code 15):

.. list-table::
   :header-rows: 1

   * - Figure (core, extracted, tt)
     - reltol 1e-3
     - reltol 5e-4
     - reltol 3e-4
     - reltol 1e-4
   * - VOUT at 20 uA (V)
     - -4.228
     - -4.225
     - -4.225
     - -4.225
   * - load regulation (mV)
     - 81.3
     - 83.3
     - 83.3
     - 83.3
   * - ripple over 10 us (mV)
     - 14.75
     - 9.44
     - 9.38
     - 9.37
   * - drift of the period means over the ripple span (mV)
     - 7.88
     - 1.44
     - 1.39
     - 1.38
   * - CPU (s)
     - 293
     - 451
     - 574
     - 820

The core deck runs at reltol 5e-4. The rail deck on the extracted cells at reltol 3e-3 showed the same kind of wobble in its period means (about 3 mV from one half microsecond to the next in the code-15 window at ff_hot and 20 uA, 6.6 mV over its last microsecond), so it was run at several tolerances on the extracted cells (8 us windows, KLU):

.. list-table::
   :header-rows: 1

   * - Figure (rail, extracted, 20 uA)
     - reltol 3e-3
     - reltol 2e-3
     - reltol 1e-3
     - reltol 1e-4
   * - tt: error at codes 0, 15, 0 and 8 (mV)
     - 36.58, -23.61, 38.02, 3.16
     - 35.78, -24.54, 37.26, 2.39
     - 35.80, -24.24, 37.15, 2.66
     - 35.74, -24.46, 37.07, 2.53
   * - tt: error at code 8 before trim (mV)
     - 42.98
     - 43.40
     - 43.34
     - 43.18
   * - tt: largest drift in the last microsecond of a window (mV)
     - 2.04
     - 1.97
     - 2.01
     - 1.97
   * - tt: start-up (us)
     - 35.17
     - 34.87
     - 32.79
     - 32.79
   * - ff_hot: error at codes 0, 15, 0 and 8 (mV)
     - 29.07, -32.55, 30.13, -5.09
     - 28.98, -37.33, 30.06, -5.82
     - 28.88, -37.32, 29.87, -6.13
     - not run
   * - ff_hot: largest drift in the last microsecond of a window (mV)
     - 6.59
     - 1.69
     - 1.65
     - not run
   * - CPU at tt (s)
     - 1,102
     - 1,081
     - 1,391
     - 4,827

The 3e-3 column comes from the clean-clone CI run, the others from single runs beside it, so their CPU times are not strictly comparable. At ff_hot, 3e-3 moved code 15 by 4.8 mV against 1e-3, past the 2 mV bound, while 2e-3 stayed within 0.3 mV of 1e-3 and, at tt, within 0.2 mV of 1e-4 on every error. The rail deck runs at 2e-3. Its start-up figure at tt and 20 uA reads 2.1 us later than at 1e-3 and 1e-4, because VOUT's approach to the 50 mV band after READY is slow there, so the start-up row is judged with about 2 us of solver uncertainty (worst 36.3 us against 40 us).


The core deck that starts from the pump's charged state and steps the load at 6.5 us was run against a copy at reltol 1e-4 (``make accuracy``, core part, ``signoff sim``), on the circuit before clkgen's ordered boost phases, the 250 kohm zero resistor and the ladder's shorter step:

.. list-table::
   :header-rows: 1

   * - Figure (core, code 15)
     - tt, 5e-4
     - tt, 1e-4
     - ff_hot, 5e-4
     - ff_hot, 1e-4
   * - VOUT at 2 uA (V)
     - -4.31786
     - -4.31784
     - -4.31525
     - -4.31517
   * - VOUT at 20 uA (V)
     - -4.23758
     - -4.23750
     - -4.22515
     - -4.22509
   * - load regulation (mV)
     - 80.28
     - 80.34
     - 90.09
     - 90.08
   * - ripple (mV)
     - 7.988
     - 7.981
     - 8.068
     - 8.077
   * - drift over the ripple span (mV)
     - 0.387
     - 0.382
     - 0.335
     - 0.344
   * - overshoot of VCLK and VOUT (%)
     - 0.50, 5.37
     - 0.43, 5.32
     - 0.67, 3.54
     - 0.40, 3.55
   * - time points
     - 71,164
     - 140,585
     - 67,669
     - 129,929

The means agree within 0.08 mV and the ripple within 0.1%, so reltol 5e-4 stands for the core deck. The same study on the rail deck with its new calibration timing and windows, and on the core with the latest clkgen and LDO, has not been run and is listed in the pending list.

Crossings
---------

Each block's shortest testbench was run once by ``make crossings`` (schematic) at three corners beyond the sign-off's: ff_hot_low (ff, 125 C, VDD 3.0 V, VDDL 1.62 V, low resistors and capacitors), ss_lowrc (ss, -40 C, 3.0 V, 1.62 V, low resistors and capacitors) and ff_highrc (ff, 125 C, 3.6 V, 1.98 V, high resistors and capacitors). Slow and cold is the sign-off's own ss_cold. No block stopped working and every row was met, so no case was added.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - load regulation, code 15 (mV)
     - 95.6
     - 95.0
     - 75.4
   * - ripple at 20 uA over 10 us (mV)
     - 9.37
     - 9.24
     - 10.1
   * - LDO phase margin, codes 0 and 15 (deg)
     - 78.1 to 86.5
     - 81.3 to 84.6
     - 85.1 to 93.3
   * - loop-step overshoot, VCLK and VOUT (%)
     - 2.5, 1.4
     - 2.0, 1.0
     - 5.4, 2.1
   * - bias start-up (us)
     - 0.24
     - 0.48
     - 0.31
   * - smallest non-overlap gap (ns)
     - 4.72
     - 6.02
     - 3.46
   * - pump gain at VCLK 1.9 V and 20 uA
     - 0.959
     - 0.960
     - 0.967
   * - preamplifier gain (V/V)
     - 22.4
     - 33.2
     - 39.1
   * - comparator offset without mismatch (mV)
     - -0.0015
     - 0.0003
     - -0.0037
   * - current with EN low from VREF, VDD and VDDL (nA)
     - 0.11, 34.6, 458
     - 0.001, 0.15, 47.8
     - -0.17, 40.0, 885

Run time
--------

The rail bench enables at 1 us, reaches READY 21.75 us later at every corner and applies codes 15, 0 and 8 at 29.25, 36.25 and 43.25 us, ending at 49.25 us. Its supply run at 10 uA holds code 8 and stops at 26 us. It simulates sar_ctrl as its gate-level netlist in d_cosim (Icarus, ``build/rtl/sar_ctrl.vvp``) with sky130_fd_sc_hd cells as transistors at its nine inputs and thirteen outputs, so ngspice holds trtol at 1 and the deck is loosened through chgtol (Solver accuracy). The core bench starts its pump, VCLK and the LDO's pass gate at their running levels with the clock running from 0 s, steps its load at 3 us and ends at 18 us.

``.ci/run`` prints each bench's time points, summed over its runs, from ngspice's own account. In the clean-clone CI run of 5a2b2a0 (8 cores, 9,339 s of CPU, 1,710 s for the two sign-off runs) they were:

.. list-table::
   :header-rows: 1

   * - Bench
     - runs
     - time points
   * - rail
     - 7
     - 556,822 (tt and 20 uA: 85,644, against 140,554 at d8062c2)
   * - comp_offset, and its fault
     - 96
     - 1,155,927
   * - core
     - 3
     - 203,574 (tt: 67,515, against 96,994 at d8062c2)
   * - clkgen (rail and core)
     - 6
     - 564,368
   * - loop_step
     - 3
     - 265,090
   * - stress, and its fault
     - 4
     - 251,115
   * - all
     - 134
     - 3,079,339

The rail run at tt and 20 uA is within its budget of 110,000 time points and its goal of 100,000, and the core run at tt within its budget of 75,000. The rail's points fell because chgtol 1e-12 takes the transistors' own charges out of the step control, which halved the points a microsecond, and reltol went from 2e-3 to 1e-3 to keep the search's decisions, which gave part of that back. The core's fell because it no longer waits 8.5 us for VCLK to recover from the operating point. clkgen's ballast PMOS (R19) added about 2.6% to the time points of the benches that carry it. comp_offset, 93 runs of the comparator alone, is now the largest share.

Earlier runs: one rail run alone at tt and 20 uA with the 64 us deck (extracted pump and clkgen, reltol 2e-3) took 166,198 time points, of which 50,130 were rejected on truncation error, and 739,118 Newton iterations. The time points fall evenly over the run in bursts of about 45 after each clock edge and each non-overlap edge, where the drivers and the pump switch. The solver settings tried against it are in doc/failures.md.
