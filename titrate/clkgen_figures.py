"""Non-overlap gaps of the pump's clock phases, from the clkgen testbench's waveforms."""
import argparse
import os
import sys

import numpy as np

from titrate.measure import MeasureError, check_waveform
from titrate.rail_figures import read_wrdata

PHASES = ["fa1", "fb1", "fa2", "fb2"]

# stage 2 runs in anti-phase, so fa1 and fb2 rise together, as do fb1 and fa2
OPPOSED = [("fa1", "fb1"), ("fa2", "fb2"), ("fa1", "fa2"), ("fb1", "fb2")]

# a phase counts as off below a tenth of VCLK, where its switches no longer conduct
LEVEL = 0.1


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    time, value = check_waveform(time, value)
    above = value > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    steps = steps[above[steps + 1] == rising]
    v0, v1 = value[steps], value[steps + 1]
    return time[steps] + (level - v0) / (v1 - v0) * (time[steps + 1] - time[steps])


def gaps(time, first, second, level):
    """Time from one phase falling through level to the other rising through it.

    Every rising edge of either phase that has falling edges of the other on
    both sides is paired with the nearest of them; a negative gap is an overlap.
    """
    result = []
    for off, on in ((first, second), (second, first)):
        falls = crossings(time, off, level, rising=False)
        rises = crossings(time, on, level, rising=True)
        if falls.size:
            rises = rises[(rises > falls[0]) & (rises < falls[-1])]
        if rises.size == 0:
            raise MeasureError("a phase does not switch in the window")
        for rise in rises:
            fall = falls[np.argmin(np.abs(falls - rise))]
            result.append(rise - fall)
    return np.array(result)


def smallest_gap(waves, vclk, start):
    """Smallest gap over every opposed pair of phases after start."""
    time = waves["time"]
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError(f"no waveform after {start:.4g} s")
    found = []
    for first, second in OPPOSED:
        found.extend(gaps(time[keep], waves[first][keep], waves[second][keep], LEVEL * vclk))
    return float(np.min(found))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder with clkgen_runs.txt and a waveform file for each VCLK")
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.run_dir, "clkgen_runs.txt")) as handle:
            runs = [line.split() for line in handle if line.strip()]
        if not runs:
            raise MeasureError("clkgen_runs.txt lists no run")
        results = []
        for run, vclk, start in runs:
            waves = read_wrdata(os.path.join(args.run_dir, f"clkgen_{run}.txt"), PHASES)
            tag = f"{float(vclk):.2f}".rstrip("0").replace(".", "p")
            results.append((tag, 1e9 * smallest_gap(waves, float(vclk), float(start))))
    except (OSError, ValueError) as error:
        print(f"clkgen_figures: {error}", file=sys.stderr)
        return 1
    for tag, gap in results:
        print(f"gap_ns = {gap:.3f}")
        print(f"gap_vclk{tag}_ns = {gap:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
