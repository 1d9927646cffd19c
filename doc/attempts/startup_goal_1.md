# startup_goal, attempt 1: waits from the settling sweep

The search's waits were set from the settling sweep (`signoff sim sweeps/settling.toml settling`): T_START of 115 cycles, from the ss_cold column with the 250 kohm zero resistor, and 36, 33, 27 and 23 cycles after the four later strobes. READY came 236 cycles after pgood, 23.75 us after EN at every corner, and start-up read 26.5 to 27.3 us against the 25 us goal. After READY the step from code 8 to code 0 takes 2.7 to 3.5 us to come within 50 mV, because VOUT approaches each code with a time constant near 0.9 us.

Source: extracted pump and clkgen, clean-clone `.ci/run` of d8062c2, `signoff run signoff/rail.toml`.
