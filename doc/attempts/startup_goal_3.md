# startup_goal, attempt 3: T_START of 95 cycles

With T_START at 95 cycles READY comes 216 cycles after pgood, 21.75 us after EN. drift8 read -0.9 to 3.4 mV, and start-up 24.7 to 25.3 us, worst at ss_cold and 2 uA, where the step from code 8 to code 0 takes 3.5 us to come within 50 mV. Kept. In the clean-clone run that followed, with the rail deck at reltol 1e-3, drift8 read -0.9 to 4.8 mV (4.75 mV at ss_cold and 2 uA, inside its 5 mV) and start-up 24.5 to 25.3 us.

Both parts of the remaining start-up rest on the same time constant near 0.9 us, the pump's output resistance against the 100 pF load: the first decision waits for VOUT's climb from 0 V and its ring at ss_cold, each later decision for its trim step to settle, and the code step after READY for VOUT to reach the new code. The goal would need a lower output resistance (larger flying capacitors or a faster clock) or a search that tolerates unsettled decisions.

Source: extracted pump and clkgen, `signoff sim signoff/rail.toml rail --corner tt,ss_cold,ff_hot --at iload=2e-6,20e-6`, rail deck at reltol 2e-3 and chgtol 1e-12; then the clean-clone `.ci/run` of 5a2b2a0.
