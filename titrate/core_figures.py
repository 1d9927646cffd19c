"""Load regulation, ripple and the loop's step response from the core testbench's waveforms."""
import argparse
import os
import sys

from titrate.measure import MeasureError, drift, mean_over, ripple_pp
from titrate.rail_figures import PERIOD, read_wrdata
from titrate.step_response import COLUMNS, load_step_figures, print_figures

WINDOW = 10
RIPPLE_PERIODS = 100


def core_figures(waves, t_load, end):
    time, vout = waves["time"], waves["vout"]
    if time[-1] < end - PERIOD:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before {end:.4g} s")
    light = mean_over(time, vout, t_load - WINDOW * PERIOD, t_load)
    heavy = mean_over(time, vout, end - WINDOW * PERIOD, end)
    # ripple over 10 us at 20 uA, which must already have settled
    if end - RIPPLE_PERIODS * PERIOD < t_load:
        raise MeasureError("the ripple span starts before the load step")
    figures = {
        "vout_2u_v": light,
        "vout_20u_v": heavy,
        "loadreg_mv": 1e3 * (heavy - light),
        "ripple_mv": 1e3 * ripple_pp(time, vout, PERIOD, end, RIPPLE_PERIODS),
        "settle_2u_mv": 1e3 * drift(time, vout, PERIOD, t_load, WINDOW),
        "settle_20u_mv": 1e3 * drift(time, vout, PERIOD, end, RIPPLE_PERIODS),
    }
    figures.update(load_step_figures(waves, t_load, end))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder with core.txt and core_times.txt from the deck")
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.run_dir, "core_times.txt")) as handle:
            t_load, end = (float(word) for word in handle.read().split()[:2])
        waves = read_wrdata(os.path.join(args.run_dir, "core.txt"), COLUMNS)
        figures = core_figures(waves, t_load, end)
    except (OSError, ValueError, MeasureError) as error:
        print(f"core_figures: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
