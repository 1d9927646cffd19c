# stress_lv, attempt 1: solver tolerances

The stress testbench read 1.8 V devices past 1.98 V at ff_hot (VDD 3.6 V, code 15, trim 31), the largest being the comparator's StrongARM latch kicking its preamplifier outputs to -1.3 V at each reset edge (3.26 V drain to well). The same bench was run with tighter solver tolerances to see whether the kicks were solver error. They stayed, so the kicks are real, and the circuit had to change (attempts 2 and 3).

Source: schematic, `signoff sim signoff/rail.toml stress`.
