# titrate-rail

titrate-rail is a self-calibrating negative bias rail for the GaN gate-driver section of a SKY130 power-management chip. It sets a pre-driver's off level from -2.75 V to -4.25 V in sixteen 100 mV steps and serves loads of 2 to 20 uA from a 3.0 to 3.6 V supply over -40 to 125 C.

The output comes from a two-stage cross-coupled negative charge pump whose clock amplitude VCLK is set by an LDO, so VOUT is about -1.9 times VCLK. The LDO's reference is one tap of a 16-step resistor ladder chosen by CODE. At enable, a 5-bit successive-approximation search trims the LDO's feedback divider until the output at code 8 (-3.55 V) matches a level-shifted copy of the 1.2 V reference, which calibrates out pump loss, LDO offset and process spread at the load present at that time.

```
 VREF ──┬─────────────────────────────────────────────────────┐
        │                                                     │ lsdiv
   ┌────┴───┐ vtap ┌───────┐ vclk ┌────────┐ fa/fb, ba/bb ┌──────┐ VOUT  │
   │ ladder ├─────►│  ldo  ├─────►│ clkgen ├─────────────►│ pump ├──┬────┤
   └───▲────┘      └───▲───┘      └───▲────┘              └──────┘  load │ vcmp
       │ sel           │ trim         │ CLK, en_run              ┌───────▼────┐
   ┌───┴───────────────┴──────────────┴───────────┐  cmp        │ comparator │
   │ sar_ctrl (sky130_fd_sc_hd on VDDL)           │◄────────────┤            │
   └───▲─────▲────────▲───────▲───────────────────┘ strobe ────►└────────────┘
       EN   CODE     CLK     pgood ◄── bias (beta multiplier, UVLO) ──► ldo, comparator
```

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | bias, LDO, boost phases, deep n-well of the pump |
| VDDL | supply | 1.62 to 1.98 V | logic, comparator, gate trees |
| VSS | ground | 0 V | the one ground, which also taps the substrate |
| VREF | input | 1.2 V | the rail draws at most 3.5 uA from it |
| CLK | input | 10 MHz, VDDL logic | |
| EN | input | VDDL logic | low holds the rail off and clears the search at once |
| CODE[3:0] | input | VDDL logic | VOUT = -(2.75 V + 0.1 V x CODE) |
| VOUT | output | -2.75 to -4.25 V | 2 to 20 uA and 100 pF outside the macro |
| READY | output | VDDL logic | high once the search is done, 302 clock cycles after pgood |
| TRIM[4:0] | output | VDDL logic | trim code, for test |

## Results

Every figure below comes from the schematics (no block is drawn yet) at the typical corner (tt, VDD 3.3 V, VDDL 1.8 V, 27 C), from the run `signoff run signoff/rail.toml`, which CI makes on every landing. The logic runs as its gate-level netlist in d_cosim behind the kit's cells as transistors. Errors are VOUT minus the code's setting, averaged over the last microsecond of each code window.

| Figure | Bench | 2 uA | 20 uA | Limit |
|---|---|---|---|---|
| start-up, EN to READY and VOUT within 50 mV of code 0 (us) | rail | 32.9 | 32.8 | 40 |
| error at code 8 after trim (mV) | rail | 10.9 | 0.5 | +-50 |
| error at code 8 before trim (mV) | rail | -184.5 | -100.0 | reported |
| error at code 0 after start-up, then after 15 to 0 (mV) | rail | -5.8, -5.2 | 5.5, 5.8 | +-50 |
| error at code 15 (mV) | rail | 25.2 | -4.2 | +-50 |
| READY after EN (us) | rail | 30.5 | 30.5 | |

| Figure | Bench | Value | Limit |
|---|---|---|---|
| supply current, both supplies, code 8, 10 uA (uA) | rail | 340.7 | 600 |
| load regulation at code 15, 2 to 20 uA (mV) | core | 87.9 | 250 (stretch 120) |
| ripple at 20 uA, code 15 (mV peak to peak) | core | 14.7 | 25 |
| LDO phase margin at code 0 and code 15 (deg) | ldo_loop | 60.6, 65.9 | 45 |
| bias start-up to pgood (us) | bias_start | 0.56 | 5 |
| comparator offset sigma, 30 samples (mV) | comp_offset | 1.51 | 2 |

At ss_cold the output is still moving when the search takes its first decision, so the error at code 8 after trim is 62 mV (2 uA) and 96 mV (20 uA) there. Those rows stand in `signoff/pending` with their figures. Every other transistor row is met at tt, ss_cold and ff_hot. Load regulation and ripple are binding on the extracted core, and stay judged on schematics until the pump and drivers are drawn.

![VOUT and READY at tt](doc/rail_tt.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the seven leaf cells as xschem schematics |
| spice/ | the level above (`titrate_rail.spice`) and the d_cosim wrapper of the logic |
| rtl/ | `sar_ctrl.sv` and its Yosys script |
| benches/ | ngspice testbenches, one a bench of signoff/rail.toml |
| titrate/ | waveform measurements and plots used by the benches |
| tools/ | netlist writer for the synthesised logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |

## Use

The project needs the tools of this machine's kind on PATH: ngspice 45 with XSPICE d_cosim and Icarus's ivlng library, xschem with the sky130A PDK under `$PDK_ROOT`, Yosys with read_slang, Icarus Verilog, GNU make, Python 3 with venv, and `signoff`, the project's sign-off tool. Python packages are installed by the make targets into `build/venv`.

Run the rail at the typical corner, print its figures and write `doc/rail_tt.png` (VOUT and READY):

    make rail-tt

Run the tests of the measurement code:

    make test

Sign-off is `signoff run signoff/rail.toml` (or `make signoff`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which gives the reason for each open row and each part not built yet.
