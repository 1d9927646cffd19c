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
     - The rail bench steps 15 to 0 and then 0 to 8, each with a 7 us window. Row ``function`` at every corner and both loads.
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
     - lsdiv's zero is placed at -3.56 V, half a trim step past -3.55 V. VREF current is 3.5 uA.
     - Rows ``error8`` and ``error8_mismatch``.
   * - D8
     - At ss_cold the output is still moving at the first strobe, so the MSB is decided early.
     - serious
     - LDO slew of at least 1 V/us at ss_cold. T_START counts from pgood.
     - The rail bench prints ``drift8_mv``, how far VOUT moved in the 2 us before the first strobe. Rows ``startup``, ``error8`` and ``untrimmed8`` at ss_cold. In the run ``signoff run signoff/rail.toml`` (schematic) the drift is under 0.03 mV at tt and ff_hot but 110 to 115 mV at ss_cold, so the case still fails there and ``error8`` is 62 to 96 mV. It stays open in the pending list.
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
     - The core bench takes the extracted pump and clkgen once they are drawn. Until then both rows are judged on schematics and the layout items stay in the pending list.
     - ``core`` bench. Pending items ``pump_layout``, ``clkgen_layout`` and ``core_config``.
   * - R2
     - Start-up measured only at code 8 hides the code change that follows READY, which can take the output past 40 us.
     - serious
     - The rail bench applies code 0 before EN, and ``startup_us`` runs until READY is high and VOUT is within 50 mV of the code 0 setting.
     - Row ``startup`` at every corner and both loads.
   * - R3
     - The first-cut comparator put a systematic offset of 3 to 10 mV on the divider tap, which is 12 to 40 mV at VOUT, from kickback into the 600 kohm tap.
     - serious
     - Lvt cascodes between the input pair and its loads, and 1 pF on each preamplifier output. The systematic offset is now 0.03 mV or less at every corner (schematic, ``comp_offset`` without mismatch). The mismatch sigma is 1.51 mV at tt but 2.53 mV at ff_hot, over the 2 mV limit. signoff draws its mismatch samples at tt only, so the ff_hot figure comes from a scratch run and stands in the pending list under its own key.
     - Row ``comp_offset``, 30 samples at tt. Pending item ``comp_offset_ff_hot``.
   * - R4
     - The pump's voltage gain is 0.99 rather than the 0.94 the ladder step assumes, so each code step is about 103 mV and codes 0 and 15 sit about 20 mV from their settings after a code-8 trim.
     - minor
     - None yet. Drawn wiring will lower the gain, so the ladder step is revisited once the pump is extracted.
     - Row ``function`` (codes 0 and 15).
   * - R5
     - The non-overlap gap was checked at VCLK 1.35 V only. At VCLK 2.35 V and ss_cold it fell to 0.2 ns, the phases overlapped, and stage 2 returned charge to VOUT in steps of 50 to 380 mV.
     - serious
     - The vclk level shifters take a fast inverter of their own instead of the slow gap chain. Gaps are now 2.0 to 7.0 ns over corners and VCLK, from a clkgen testbench with an ideal VCLK source and 20 pF loads on the schematic, which is not kept in the project yet. The 7.0 ns at ss_cold and VCLK 1.35 V is past the plan's 5 ns. The plan's window cannot be held by a delay chain over the whole VCLK range without feedback from the driven phases.
     - ``core`` bench ripple at every corner. Rows ``startup``, ``error8`` and ``function`` at ss_cold.

Run time of the rail bench
--------------------------

The rail bench runs 62 us. It simulates sar_ctrl as its gate-level netlist in d_cosim (Icarus, ``build/rtl/sar_ctrl.vvp``) with sky130_fd_sc_hd cells as transistors at its nine inputs and thirteen outputs.
The solver tolerances of the rail and core testbenches are loosened (reltol 3e-3, trtol 10), which halved the time of a 5 us slice and moved it by less than 3 mV.

In ``.ci/run`` on a clean clone on an 8-core machine, with all seven rail runs side by side, each rail run took 1194 to 1466 s of ngspice time (1260 to 1369 s at tt, 1336 to 1466 s at ss_cold, 1194 to 1236 s at ff_hot), and the whole sign-off took 24.5 minutes. CI prints each run's time after sign-off. On a 2-core machine the same sign-off would take about four times as long.
