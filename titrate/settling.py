"""Settling of VOUT and VCLK after enable, after each trim step of a search and after each code step."""
import argparse
import os
import sys

import numpy as np

from titrate.measure import MeasureError, settled_after, window_means
from titrate.rail_figures import PERIOD, read_wrdata

BANDS_MV = (10.0, 5.0, 2.0)

# the settling deck's steps: enable, four trim steps and four code steps, then its end
STEPS = [("enable", 0.5e-6), ("trim +8", 14.5e-6), ("trim -4", 19.5e-6), ("trim +2", 24.5e-6),
         ("trim -1", 28.5e-6), ("code 8 to 0", 32.5e-6), ("code 0 to 15", 38.5e-6),
         ("code 15 to 0", 44.5e-6), ("code 0 to 8", 50.5e-6)]
END = 56.5e-6


def segment_figures(time, value, steps, end, bands=BANDS_MV):
    """For each step: its final level and the time to each band, in us, and the largest excursion past the final level."""
    rows = []
    bounds = [at for _, at in steps] + [end]
    for (name, start), stop in zip(steps, bounds[1:]):
        times = []
        for band in bands:
            after, final = settled_after(time, value, start, stop, 1e-3 * band)
            times.append(1e6 * after)
        means = window_means(time, value, start, stop)
        before = means[0]
        past = (means - final) * np.sign(final - before)
        rows.append((name, final, times, 1e3 * past.max()))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder with settling.txt from the settling deck")
    args = parser.parse_args(argv)
    try:
        waves = read_wrdata(os.path.join(args.run_dir, "settling.txt"), ["vout", "vclk", "mid"])
        for node in ("vout", "vclk"):
            for name, final, times, past in segment_figures(waves["time"], waves[node], STEPS, END):
                label = name.replace(" ", "_").replace("+", "up").replace("-", "down")
                print(f"{node}_{label}_final_v = {final:.5g}")
                for band, after in zip(BANDS_MV, times):
                    print(f"{node}_{label}_{band:g}mv_us = {after:.3g}")
                print(f"{node}_{label}_past_mv = {past:.3g}")
    except (MeasureError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
