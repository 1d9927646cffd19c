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
| VREF | input | 1.2 V | the rail draws up to 3.65 uA from it at tt and 4.0 uA at ff_hot, both at code 15 |
| CLK | input | 10 MHz, VDDL logic | |
| EN | input | VDDL logic | low holds the rail off and clears the search at once |
| CODE[3:0] | input | VDDL logic | VOUT = -(2.75 V + 0.1 V x CODE) |
| VOUT | output | -2.75 to -4.25 V | 2 to 20 uA and 100 pF outside the macro |
| READY | output | VDDL logic | high once the search is done, 216 clock cycles after pgood |
| TRIM[4:0] | output | VDDL logic | trim code, for test |

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit 5a2b2a0 (`signoff run signoff/core.toml` and `signoff run signoff/rail.toml`). The pump and clkgen are simulated as drawn, from Magic's extraction with capacitance only and each transistor's fingers merged into one device. The ladder, LDO, bias, divider and comparator are schematics, and the logic runs as its gate-level netlist in d_cosim behind the kit's cells as transistors (in off_state, as the kit's transistors). Corners are tt (VDD 3.3 V, VDDL 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (3.6 V, 1.98 V, 125 C, low ones). Errors are VOUT minus the code's setting, averaged over the last microsecond of each code window, at codes 0 (after start-up), 15, 0 (after 15) and 8. Where a row has two loads, the range covers 2 and 20 uA.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| start-up, EN to READY and VOUT within 50 mV of code 0 (us) | 40 | 24.5 to 25.0 | 24.8 to 25.3 | 24.7 to 24.9 |
| error at code 8 after trim (mV) | +-50 | -3.9 to 18.5 | -7.6 to 7.2 | -11.6 to -3.7 |
| error at codes 0, 15, 0 and 8 (mV) | +-50 | -16.9 to 20.2 | -16.6 to 14.0 | -17.0 to 10.8 |
| error at code 8 before trim, reported (mV) | | -45.8 to 35.7 | -45.8 to 27.9 | -42.7 to 48.3 |
| supply current, both supplies, code 8, 10 uA (uA) | 600 | 383 | | |
| load regulation at code 15, 2 to 20 uA (mV) | 250 (stretch 120) | 81.1 | 73.6 | 90.8 |
| ripple at 20 uA, code 15, over 10 us (mV peak to peak) | 25 | 8.3 | 8.4 | 8.3 |
| LDO phase margin at codes 0 and 15 (deg) | 45 | 95.5, 102.9 | 100.0, 103.8 | 89.4, 98.8 |
| bias start-up to pgood (us) | 5 | 0.41 | 0.91 | 0.17 |
| comparator offset sigma, 30 samples (mV) | 2 | 0.94 | 0.85 | 1.08 |

Rows of the project's own:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VOUT's drift before the first decision (mV) | +-5 | -0.9 to 0.1 | 1.8 to 4.8 | 3.2 to 3.8 |
| drift of the period means in the last microsecond of each code window (mV) | 5 | 3.03 | 2.43 | 2.93 |
| drift over the core's 10 us ripple span (mV) | 5 | 0.68 | 0.87 | 0.60 |
| overshoot of VCLK and VOUT after a 2 to 20 uA load step, code 0 (%) | 20 | 0.4, 6.1 | 0.4, 7.7 | 0.8, 4.7 |
| overshoot of VCLK and VOUT after the core's load step, code 15 (%) | 20 | 1.0, 4.9 | 2.2, 6.4 | 1.6, 3.4 |
| smallest gap of the pump's phases, flying gaps and boost release and engage, VCLK 1.35 to 2.35 V (ns) | at least 1 | 3.16 | 4.62 | 2.27 |
| current with EN low from VREF, VDD and VDDL, the logic as kit transistors (nA) | 10, 1000, 1000 | 0.001, 0.29, 79 | 0.001, 0.17, 69 | 0.17, 44, 884 |
| preamplifier gain (V/V) | at least 10 | 35.5 | 56.0 | 23.3 |
| comparator offset without mismatch (mV) | +-0.1 | -0.0003 | -0.0023 | -0.0014 |
| largest voltage across a MIM at VDD 3.6 V, code 15, trim 31 (V) | 5.0 | | 4.68 | 4.68 |
| largest g5v0d10v5 gate and drain-source voltage, same case (V) | 5.5, 10.5 | | 4.65, 4.27 | 4.33, 4.04 |
| largest voltage on a 1.8 V device, same case (V) | 1.98 | | 1.94 | 2.24 |
| largest junction forward bias, same case, for the record (V) | | | 1.16 | 0.95 |
| largest junction forward bias in steady pumping, same case (V) | 0.5 | | 0.38 | 0.32 |
| time for VOUT to stay within 10 mV after READY or a code step, goal (us) | 5 | 4.7 to 4.8 | 4.8 to 4.9 | 4.4 to 4.5 |
| current from VREF, largest code window (uA) | | 3.65 | 3.34 | 4.01 |

The drawn blocks alone (`signoff/core.toml`, extracted, SIGNOFF PASS): DRC clean and LVS matched for both; the pump's voltage gain at VCLK 1.9 V and 20 uA is 0.961 (tt), 0.965 (ss_cold) and 0.955 (ff_hot), at least 0.94; the flying capacitors' difference under a 1% per 100 um gradient is 0 (common centroid); the smallest gap is as above. The pump is 249 x 357 um and clkgen 235 x 176 um.

One row is missed and stands in `signoff/pending` as out of reach after three recorded attempts (doc/attempts/), with its best figure of 2.24 V. At ff_hot, where VDDL is itself 1.98 V, every switching edge's overshoot past a rail reads over 1.98 V on some 1.8 V device, the kit's own inverter included. The pending list also gives the parts still open: start-up misses its 25 us goal by 0.3 us at ss_cold and 2 uA after three recorded attempts, and the pump's junctions forward bias at enable (1.16 V at ss_cold), while in steady pumping they stay within 0.38 V. `.ci/run` prints each bench's simulation time and time points; this run took 9,339 s (156 min) of CPU on an 8-core machine, 1,710 s for the two sign-off runs, and 3,079,339 time points in all. The seven rail runs took 556,822, the rail at tt and 20 uA 85,644 against its budget of 110,000, and the core at tt 67,515 against 75,000.

The search logic's own rows (Icarus and the OpenROAD flow, one run each, no corner):

| Row | Limit | Figure |
|---|---|---|
| failed checks of the self-checking bench, RTL and netlist (738 cases each) | 0 | 0 |
| outputs unknown after EN or pgood falls, RTL and netlist | 0 | 0 |
| worst setup slack, slow and fast Liberty, 5% derate, routed (ns) | at least 0 | 8.47 |
| worst hold slack, same (ns) | at least 0 | 0.161 |
| routing, antenna and DRC violations after detailed routing | 0 | 0 |

The routed block is 58.9 x 58.9 um with 140 logic cells from synthesis, its clock gated by EN and pgood through the kit's dlclkp. The rows of the model are not built yet.

![VOUT and READY at tt](doc/rail_tt.png)

| Pump | clkgen | sar_ctrl, routed |
|---|---|---|
| ![pump layout](doc/pump_layout.png) | ![clkgen layout](doc/clkgen_layout.png) | ![sar_ctrl layout](doc/sar_ctrl_layout.png) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the seven leaf cells as xschem schematics |
| layout/ | `cells.tcl`, which draws pump and clkgen with Magic's device generators for the kit, the configuration of their extraction, `png.py`, which renders the layout pictures in doc/, and `wells.py`, which reads the pump's well areas and perimeters from its extraction |
| spice/ | the level above (`titrate_rail.spice`: the core of ladder, LDO, drivers, pump and divider with the pump's well junctions, and the whole rail) and the d_cosim wrapper of the logic |
| rtl/ | `sar_ctrl.sv` and its Yosys script |
| flow/ | configuration, constraints and post-tree step of sar_ctrl in the stock OpenROAD flow on sky130hd, run by `titrate/sar_flow.py` |
| tb/ | Icarus testbenches of sar_ctrl, the self-checking search bench and the reset test, each run on the RTL and on the synthesised netlist by `titrate/sar_bench.py` |
| benches/ | ngspice testbenches, one a bench of signoff/rail.toml |
| titrate/ | waveform measurements and plots used by the benches |
| tools/ | netlist writer for the synthesised logic, and the merge of each extracted transistor's fingers into one device |
| signoff/ | the sign-off configurations (`rail.toml` for the rail, `core.toml` for the drawn pump and clkgen), the locked limits and the pending list |
| sweeps/ | configurations of the runs made once outside CI: crossings, solver accuracy and the core's settling, from which the search's waits were set |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
| doc/ | design review, design failures, plots |

## Use

The project needs the tools of this machine's kind on PATH: ngspice 45 with XSPICE d_cosim and Icarus's ivlng library, xschem with the sky130A PDK under `$PDK_ROOT`, Magic, Netgen and KLayout, Yosys with read_slang, Icarus Verilog, GNU make, Python 3 with venv, and `signoff`, the project's sign-off tool. Python packages are installed by the make targets into `build/venv`.

Draw pump and clkgen (build/layout/), extract them and merge each transistor's fingers (build/extracted/merged/), which `make all` does too:

    make layout extracted

The layout pictures `doc/pump_layout.png`, `doc/clkgen_layout.png` and `doc/sar_ctrl_layout.png` are generated by `layout/png.py` (`make doc/pump_layout.png`, with `PYTHON_EXE` a Python that has the klayout module). The routed search logic comes from `make doc/sar_ctrl_layout.png`, which runs the flow script `titrate/sar_flow.py` into build/sar_flow.

Run the rail at the typical corner, print its figures and write `doc/rail_tt.png` (VOUT and READY):

    make rail-tt

Run the tests of the measurement code:

    make test

Run each block's shortest testbench at the corners beyond the sign-off's (ff at 125 C and low supply, ss with low resistors and capacitors, ff with high ones), and the rail and core testbenches against copies at reltol 1e-4:

    make crossings
    make accuracy

Sign-off is `signoff run signoff/core.toml` and `signoff run signoff/rail.toml` (or `make signoff`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which gives the reason for each open row and each part not built yet.
