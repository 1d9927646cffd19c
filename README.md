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

Every figure below comes from the schematics (no block is drawn yet), from the run `signoff run signoff/rail.toml` that `.ci/run` makes, here on a clean clone. Corners are tt (VDD 3.3 V, VDDL 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (3.6 V, 1.98 V, 125 C, low ones). The logic runs as its gate-level netlist in d_cosim behind the kit's cells as transistors. Errors are VOUT minus the code's setting, averaged over the last microsecond of each code window, at codes 0 (after start-up), 15, 0 (after 15) and 8. Where a row has two loads, the range covers 2 and 20 uA.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| start-up, EN to READY and VOUT within 50 mV of code 0 (us) | 40 | 32.8 to 33.0 | 33.1 to 36.6 | 32.8 to 33.0 |
| error at code 8 after trim (mV) | +-50 | -3.8 to 1.7 | -1.1 to 15.6 | -4.9 to -1.9 |
| error at codes 0, 15, 0 and 8 (mV) | +-50 | -26.6 to 39.4 | -17.0 to 47.9 | -37.7 to 34.4 |
| error at code 8 before trim, reported (mV) | | -62.2 to 22.3 | -63.5 to 12.7 | -59.8 to 35.6 |
| supply current, both supplies, code 8, 10 uA (uA) | 600 | 342 | | |
| load regulation at code 15, 2 to 20 uA (mV) | 250 (stretch 120) | 84.0 | 75.8 | 95.2 |
| ripple at 20 uA, code 15, over 10 us (mV peak to peak) | 25 | 9.4 | 9.6 | 8.6 |
| LDO phase margin at codes 0 and 15 (deg) | 45 | 83.8, 90.5 | 88.4, 92.7 | 78.6, 86.9 |
| bias start-up to pgood (us) | 5 | 0.41 | 0.91 | 0.17 |
| comparator offset sigma, 30 samples (mV) | 2 | 0.92 | 0.89 | 0.95 |

Rows of the project's own:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VOUT's drift before the first decision (mV) | +-5 | -0.06 | 0.05 to 0.26 | -0.06 to -0.04 |
| drift of the period means in the last microsecond of each code window (mV) | 5 | 5.17 | 4.81 | 4.59 |
| drift over the core's 10 us ripple span (mV) | 5 | 1.75 | 1.92 | 0.89 |
| overshoot of VCLK and VOUT after a reference step, codes 0 and 15 (%) | 20 | 3.3, 1.5 | 1.0, 1.4 | 1.0, 1.7 |
| smallest non-overlap gap, VCLK 1.35 to 2.35 V (ns) | at least 1 | 4.2 | 6.0 | 3.5 |
| current with EN low from VREF, VDD and VDDL (nA) | 10, 1000, 1000 | 0.001, 0.25, 64 | 0.001, 0.15, 47 | 0.17, 38, 885 |
| preamplifier gain (V/V) | at least 10 | 35.5 | 56.0 | 23.3 |
| comparator offset without mismatch (mV) | +-0.1 | -0.0005 | -0.0024 | -0.0016 |
| largest voltage across a MIM at VDD 3.6 V, code 15, trim 31 (V) | 5.0 | | 4.74 | 4.73 |
| largest g5v0d10v5 gate and drain-source voltage, same case (V) | 5.5, 10.5 | | 4.94, 4.27 | 4.62, 4.04 |
| largest voltage on a 1.8 V device, same case (V) | 1.98 | | 2.29 | 3.26 |

Two rows are missed and stand in `signoff/pending` with their reasons. The code-0 window after the step from 15 is 7 us long and ends with 5.17 mV of drift at tt and 2 uA. In the stress testbench the comparator's latch kicks its preamplifier outputs to about -1.3 V at each reset edge, and at ff_hot, where VDDL is itself 1.98 V, switching kicks of 20 to 270 mV past a rail read over 1.98 V on several 1.8 V devices. Load regulation and ripple are binding on the extracted core, and stay judged on schematics until the pump and drivers are drawn.

The rows of the model, the logic's bench and its flow are not built yet.

![VOUT and READY at tt](doc/rail_tt.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the seven leaf cells as xschem schematics |
| layout/ | `cells.tcl`, which draws pump and clkgen with Magic's device generators for the kit, the configuration of their extraction, and `png.py`, which renders the layout pictures in doc/ |
| spice/ | the level above (`titrate_rail.spice`: the core of ladder, LDO, drivers, pump and divider with the pump's well junctions, and the whole rail) and the d_cosim wrapper of the logic |
| rtl/ | `sar_ctrl.sv` and its Yosys script |
| benches/ | ngspice testbenches, one a bench of signoff/rail.toml |
| titrate/ | waveform measurements and plots used by the benches |
| tools/ | netlist writer for the synthesised logic, and the merge of each extracted transistor's fingers into one device |
| signoff/ | the sign-off configurations (`rail.toml` for the rail, `core.toml` for the drawn pump and clkgen), the locked limits and the pending list |
| sweeps/ | configurations of the runs made once outside CI: crossings and solver accuracy |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
| doc/ | design review, design failures, plots |

## Use

The project needs the tools of this machine's kind on PATH: ngspice 45 with XSPICE d_cosim and Icarus's ivlng library, xschem with the sky130A PDK under `$PDK_ROOT`, Magic, Netgen and KLayout, Yosys with read_slang, Icarus Verilog, GNU make, Python 3 with venv, and `signoff`, the project's sign-off tool. Python packages are installed by the make targets into `build/venv`.

Draw pump and clkgen (build/layout/), extract them and merge each transistor's fingers (build/extracted/merged/), which `make all` does too:

    make layout extracted

The layout pictures `doc/pump_layout.png` and `doc/clkgen_layout.png` are generated by `layout/png.py` (`make doc/pump_layout.png`, with `PYTHON_EXE` a Python that has the klayout module).

Run the rail at the typical corner, print its figures and write `doc/rail_tt.png` (VOUT and READY):

    make rail-tt

Run the tests of the measurement code:

    make test

Run each block's shortest testbench at the corners beyond the sign-off's (ff at 125 C and low supply, ss with low resistors and capacitors, ff with high ones), and the rail and core testbenches against copies at reltol 1e-4:

    make crossings
    make accuracy

Sign-off is `signoff run signoff/core.toml` and `signoff run signoff/rail.toml` (or `make signoff`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which gives the reason for each open row and each part not built yet.
