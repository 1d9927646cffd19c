"""Self-checking and reset testbenches of sar_ctrl in Icarus, on the RTL and on the synthesised netlist."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_ctrl.sv"
NETLIST = ROOT / "build" / "rtl" / "sar_ctrl_syn.v"
WRAPPER = ROOT / "tb" / "sar_dut.sv"

# testbench and the figure that it prints last
BENCHES = {"sar_tb": "failures", "sar_reset_tb": "unknown_outputs"}

# calibration timing, taken from sar_ctrl's parameter defaults and given to both testbenches
TIMING = ("T_START", "T_STEP3", "T_STEP2", "T_STEP1", "T_STEP0")
SYNC_STAGES = 2

# a whole run takes seconds; a hang must not hold the sign-off
TIMEOUT_S = 600

# misses echoed from each run, the rest stay in its log
SHOWN = 40


class BenchError(RuntimeError):
    """A testbench that could not be compiled, run or read."""


def kit_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]


def read_timing(text):
    """The calibration timing in clock cycles from the parameter defaults in sar_ctrl's source."""
    found = {}
    for name, value in re.findall(r"\bparameter\s+int\s+(\w+)\s*=\s*(\d+)\s*[,)]", text):
        if name in found:
            raise BenchError(f"parameter {name} is given twice in {RTL.name}")
        found[name] = int(value)
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise BenchError(f"{RTL.name} has no default for {', '.join(missing)}")
    return {name: found[name] for name in TIMING}


def ready_edge(timing):
    """The clock edge that raises READY, counted from the first one that sees EN and pgood high."""
    return SYNC_STAGES + 1 + sum(timing.values())


def sources(view, bench, timing):
    """Compile options and files. The testbench comes first, so that its timescale reaches the netlist,
    and the kit's models come last, because they turn off implicit nets. The RTL instantiates the kit's
    clock gate, so both views need the models."""
    options = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] + [f"-P{bench}.{name}={value}" for name, value in timing.items()]
    testbench = [WRAPPER, ROOT / "tb" / f"{bench}.sv"]
    if view == "rtl":
        return options, testbench + [RTL] + kit_models()
    return ["-DNETLIST"] + options, testbench + [NETLIST] + kit_models()


def find_icarus():
    """iverilog and the vvp beside it, of Icarus 13 or later, whose SystemVerilog the testbenches need."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not on PATH")
    vvp = Path(iverilog).parent / "vvp"
    if not os.access(vvp, os.X_OK):
        raise BenchError(f"no vvp beside {iverilog}")
    banner = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    version = re.search(r"Icarus Verilog version (\d+)\.", banner)
    if version is None or int(version.group(1)) < 13:
        found = banner.splitlines()[0] if banner else "no version banner"
        raise BenchError(f"{iverilog} is not Icarus 13 or later ({found})")
    return iverilog, str(vvp)


def check_inputs():
    files = [RTL, NETLIST, WRAPPER] + [ROOT / "tb" / f"{bench}.sv" for bench in BENCHES] + kit_models()
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing {path} (make rtl builds the netlist)")
    if NETLIST.stat().st_mtime_ns < RTL.stat().st_mtime_ns:
        raise BenchError(f"{NETLIST} is older than {RTL}: run make rtl")


def run_one(icarus, folder, view, bench, timing):
    """Compiles and runs one testbench, and returns its figure and its listed misses."""
    options, files = sources(view, bench, timing)
    image = folder / f"{bench}_{view}.vvp"
    log = folder / f"{bench}_{view}.log"
    iverilog, vvp = icarus
    image.unlink(missing_ok=True)
    compile_command = [iverilog, "-g2012", *options, "-s", bench, "-o", str(image), *map(str, files)]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{bench}_{view}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{bench} on the {view} did not compile:\n{result.stderr.strip()}")

    try:
        result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                                timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench} on the {view} ran past {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench} on the {view} exited with {result.returncode}, see {log}")

    figure = BENCHES[bench]
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{bench} on the {view} printed {len(values)} lines of {figure}, see {log}")
    misses = [line for line in result.stdout.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    if len(misses) != int(values[0]):
        raise BenchError(f"{bench} on the {view} counts {values[0]} but lists {len(misses)}, see {log}")
    check_ready_edge(result.stdout, bench, view, timing)
    return int(values[0]), misses


def check_ready_edge(output, bench, view, timing):
    """The self-checking testbench prints the READY edge that it expects, which must be this script's."""
    if bench != "sar_tb":
        return
    edges = re.findall(r"^READY on edge (\d+)$", output, re.MULTILINE)
    if edges != [str(ready_edge(timing))]:
        raise BenchError(f"{bench} on the {view} expects READY on edge {', '.join(edges) or 'none'}, "
                         f"the RTL's timing gives {ready_edge(timing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder for the compiled benches and their logs")
    args = parser.parse_args(argv)

    try:
        icarus = find_icarus()
        check_inputs()
        timing = read_timing(RTL.read_text())
        print("timing: " + ", ".join(f"{name} {value}" for name, value in timing.items())
              + f" cycles, READY on edge {ready_edge(timing)} after EN and pgood")
        args.folder.mkdir(parents=True, exist_ok=True)
        folder = args.folder.resolve()
        totals = dict.fromkeys(BENCHES.values(), 0)
        for view in ("rtl", "netlist"):
            for bench, figure in BENCHES.items():
                value, misses = run_one(icarus, folder, view, bench, timing)
                for line in misses[:SHOWN]:
                    print(f"{view}: {line}")
                if len(misses) > SHOWN:
                    print(f"{view}: {len(misses) - SHOWN} more in {folder / f'{bench}_{view}.log'}")
                print(f"{bench} on the {view}: {value} {figure.replace('_', ' ')}")
                totals[figure] += value
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1

    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
