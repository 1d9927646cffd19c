# stress_lv, attempt 2: the comparator's latch

The latch input pair was made 4/0.5 instead of 8/1, and 7 x 7 um MIM capacitors hold lp and ln, so the reset edge kicks the preamplifier outputs less. The comparator's largest voltage on a 1.8 V device went from 3.26 to 2.25 V at ff_hot, and the row stayed unmet at 2.28 V on a clkgen delay inverter.

At ff_hot VDDL is itself 1.98 V, the limit, so any edge that overshoots a rail reads over it. The kit's own sky130_fd_sc_hd__inv_1, which loads the comparator's output, reads 2.08 V in the same run.

Source: extracted pump and clkgen, clean-clone `.ci/run`, `signoff run signoff/rail.toml`.
