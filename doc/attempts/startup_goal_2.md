# startup_goal, attempt 2: T_START of 90 cycles

The sweep's core starts its LDO with the bias, up to 0.9 us later than the rail's, so the whole rail was run with T_START taken down to 90 cycles and the other waits kept. Start-up read 24.2 to 24.8 us, but drift8 read -15.8 mV at ss_cold and 20 uA, -12.0 mV at ss_cold and 2 uA and -5.9 mV at tt and 20 uA, past its 5 mV, because VOUT still rang after its climb from 0 V. Not kept.

Source: extracted pump and clkgen, `signoff sim signoff/rail.toml rail --corner tt,ss_cold,ff_hot --at iload=2e-6,20e-6`, rail deck at reltol 2e-3 and chgtol 1e-12.
