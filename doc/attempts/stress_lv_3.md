# stress_lv, attempt 3: clkgen's delay chain

clkgen's non-overlap chain became two inverters per phase instead of four 0.42/1.3 inverters, which also brought the extracted gaps to 2.3 to 5.7 ns at VCLK 1.9 and 2.35 V. The delay nodes no longer swing past the rails by 0.3 V: clkgen's worst 1.8 V device went from 2.28 to 2.11 V at ff_hot (Mnor5b gate to source, with dela reaching 2.11 V on a 1.98 V supply).

The row is now set by the drain to source of the comparator's SR latch at 2.24 V. With VDDL at the limit, only a circuit whose nodes never overshoot a rail could meet it, which no CMOS gate with fast edges does.

Source: extracted pump and clkgen, `signoff sim signoff/rail.toml stress --corner ff_hot --at vdd=3.6`, and the clean-clone `.ci/run` that followed.
