"""Non-overlap gaps of the pump's clock phases, from the clkgen testbench's waveforms."""
import argparse
import os
import sys

import numpy as np

from titrate.measure import MeasureError, check_waveform
from titrate.rail_figures import read_wrdata

PHASES = ["fa1", "fb1", "fa2", "fb2", "ba", "bb"]

# stage 2 runs in anti-phase, so fa1 and fb2 rise together, as do fb1 and fa2
OPPOSED = [("fa1", "fb1"), ("fa2", "fb2"), ("fa1", "fa2"), ("fb1", "fb2")]

# a boost phase turns on the PMOS that ties one top plate to its stage input: ba that of
# ta1 and, through the stage-2 boost capacitor, that of tb2, bb those of tb1 and ta2.
# Each boost phase must release its PMOS before the top plate's own phase falls and
# pushes the plate down, and engage it only after the opposite phase has turned off
# the NMOS on the other side of that plate
BOOSTED = {"ba": (("fa1", "fb1"), ("fb2", "fa2")), "bb": (("fb1", "fa1"), ("fa2", "fb2"))}

# a flying phase counts as off below a tenth of VCLK, where its switches no longer
# conduct, and at rest above nine tenths, before its edge moves the top plate far;
# a boost phase counts as released above nine tenths of VDD
LEVEL = 0.1
REST = 0.9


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


def nearest(edges, around, reach):
    """For each time in around, the nearest of edges; fails where none is within reach."""
    if edges.size == 0:
        raise MeasureError("the boost phase does not switch in the window")
    found = edges[np.argmin(np.abs(edges[None, :] - around[:, None]), axis=1)]
    if np.any(np.abs(found - around) > reach):
        raise MeasureError("the boost phase misses a cycle of its flying phase")
    return found


def boost_gaps(time, boost, own, opposite, vdd, vclk):
    """Margins of a boost phase against the flying phases about one top plate.

    Gives (release, engage): the time from the boost phase rising through REST of vdd
    to its own flying phase falling through REST of vclk, and from the opposite flying
    phase falling through LEVEL of vclk to the boost phase falling through REST of vdd,
    for every edge with a whole period of waveform on both sides. A negative margin
    means that the PMOS conducts while the plate is pushed down or while the NMOS
    across the plate is still on.
    """
    falls = crossings(time, own, REST * vclk, rising=False)
    offs = crossings(time, opposite, LEVEL * vclk, rising=False)
    if falls.size < 3 or offs.size < 3:
        raise MeasureError("a flying phase does not switch in the window")
    period = float(np.median(np.diff(falls)))
    falls = falls[(falls > time[0] + period) & (falls < time[-1] - period)]
    offs = offs[(offs > time[0] + period) & (offs < time[-1] - period)]
    if falls.size == 0 or offs.size == 0:
        raise MeasureError("the window holds no whole period")

    reach = period / 2
    released = nearest(crossings(time, boost, REST * vdd, rising=True), falls, reach)
    engaged = nearest(crossings(time, boost, REST * vdd, rising=False), offs, reach)
    return falls - released, engaged - offs


def smallest_gap(waves, vclk, start):
    """Smallest gap over every opposed pair of flying phases after start."""
    time = waves["time"]
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError(f"no waveform after {start:.4g} s")
    found = []
    for first, second in OPPOSED:
        found.extend(gaps(time[keep], waves[first][keep], waves[second][keep], LEVEL * vclk))
    return float(np.min(found))


def phase_gaps(waves, vclk, vdd, start):
    """Smallest flying gap, boost release and boost engage margins after start."""
    flying = smallest_gap(waves, vclk, start)
    keep = waves["time"] >= start
    time = waves["time"][keep]
    release, engage = [], []
    for boost, plates in BOOSTED.items():
        for own, opposite in plates:
            late, early = boost_gaps(time, waves[boost][keep], waves[own][keep],
                                     waves[opposite][keep], vdd, vclk)
            release.extend(late)
            engage.extend(early)
    return flying, float(np.min(release)), float(np.min(engage))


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
        for run, vclk, start, vdd in runs:
            waves = read_wrdata(os.path.join(args.run_dir, f"clkgen_{run}.txt"), PHASES)
            tag = f"{float(vclk):.2f}".rstrip("0").replace(".", "p")
            found = phase_gaps(waves, float(vclk), float(vdd), float(start))
            results.append((tag, [1e9 * value for value in found]))
    except (OSError, ValueError) as error:
        print(f"clkgen_figures: {error}", file=sys.stderr)
        return 1
    for tag, (flying, release, engage) in results:
        figures = {"gap": min(flying, release, engage), "flying_gap": flying,
                   "boost_release": release, "boost_engage": engage}
        for name, value in figures.items():
            print(f"{name}_ns = {value:.3f}")
            print(f"{name}_vclk{tag}_ns = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
