"""Figures of the rail testbench, from the waveforms that it writes."""
import argparse
import os
import sys

import numpy as np

from titrate.measure import (MeasureError, drift, first_crossing, mean_over,
                             settled_after, settling_time, worst)

PERIOD = 100e-9
BAND = 0.05
STEP_BAND = 0.01
COLUMNS = ["vout", "ready", "en", "strobe", "i_vdd", "i_vddl", "i_vref", "code0", "code1", "code2", "code3"]


def setting(code):
    return -(2.75 + 0.1 * code)


def read_wrdata(path, names):
    """ngspice wrdata gives a time and a value column for every vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] < 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, {2 * len(names)} expected")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def read_end(path):
    """The run's end time, which the deck writes from its own parameter."""
    try:
        with open(path) as handle:
            return float(handle.read().split()[0])
    except (OSError, ValueError, IndexError) as error:
        raise MeasureError(f"cannot read the end time from {path}: {error}") from error


def code_steps(waves, half, end):
    """(time, code) for every code applied, and (end, None) to close the last window."""
    bits = [waves[f"code{k}"] > half for k in range(4)]
    code = sum(bit.astype(int) << k for k, bit in enumerate(bits))
    changes = np.flatnonzero(np.diff(code)) + 1
    steps = [(waves["time"][0], int(code[0]))]
    steps += [(waves["time"][index], int(code[index])) for index in changes]
    return steps + [(end, None)]


def rail_figures(waves, end):
    """Figures of one run, and the reasons for those that could not be measured.

    The run must reach end, where the last code window closes.
    """
    time, vout = waves["time"], waves["vout"]
    if time[-1] < end - PERIOD:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before {end:.4g} s")
    half = waves["en"].max() / 2
    steps = code_steps(waves, half, min(end, time[-1]))
    t_enable = first_crossing(time, waves["en"], half)
    t_ready = first_crossing(time, waves["ready"], half)
    figures, problems = {}, []

    def measure(name, function):
        try:
            figures[name] = function()
        except MeasureError as error:
            problems.append(f"{name}: {error}")

    # search at code 8 before its first decision
    def before_search():
        t_strobe = first_crossing(time, waves["strobe"], half)
        before = mean_over(time, vout, t_strobe - 10 * PERIOD, t_strobe)
        earlier = mean_over(time, vout, t_strobe - 30 * PERIOD, t_strobe - 20 * PERIOD)
        figures["drift8_mv"] = 1e3 * (before - earlier)
        return 1e3 * (before - setting(8))

    measure("untrimmed8_mv", before_search)
    figures["ready_us"] = 1e6 * (t_ready - t_enable)

    # start-up into the first code's band; none if it never settles in its window
    def startup():
        settled = settling_time(time, vout, setting(steps[0][1]), BAND, t_enable,
                                steps[1][0] - PERIOD)
        return 1e6 * max(t_ready - t_enable, settled)

    measure("startup_us", startup)

    # error over the last microsecond of every code window, and how still it was there
    # the first window's step is READY, where sel leaves code 8
    errors, settles, references, steps_settled = [], [], [], []
    for (start, code), (stop, _) in zip(steps[:-1], steps[1:]):
        if stop - 11 * PERIOD < t_ready:
            raise MeasureError(f"code {code} window ends before READY")
        after, _ = settled_after(time, vout, max(start, t_ready), stop, STEP_BAND)
        steps_settled.append((code, 1e6 * after))
        level = mean_over(time, vout, stop - 11 * PERIOD, stop - PERIOD)
        errors.append((code, 1e3 * (level - setting(code))))
        settles.append((code, 1e3 * drift(time, vout, PERIOD, stop - PERIOD, 10)))
        references.append((code, -1e6 * mean_over(time, waves["i_vref"], stop - 11 * PERIOD,
                                                   stop - PERIOD)))
    figures["errors"] = errors
    figures["settles"] = settles
    figures["references"] = references
    figures["steps_settled"] = steps_settled
    figures["step_settle_us"] = max(after for _, after in steps_settled)
    figures["vref_ua"] = max(current for _, current in references)
    measure("error8_mv", lambda: worst(error for code, error in errors if code == 8))

    # both supplies, after calibration, in the last code window
    supply = -(waves["i_vdd"] + waves["i_vddl"])
    figures["supply_ua"] = 1e6 * mean_over(time, supply, steps[-1][0] - 10 * PERIOD, steps[-1][0])
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder with rail.txt and rail_end.txt from the deck")
    args = parser.parse_args(argv)
    try:
        end = read_end(os.path.join(args.run_dir, "rail_end.txt"))
        figures, problems = rail_figures(
            read_wrdata(os.path.join(args.run_dir, "rail.txt"), COLUMNS), end)
    except (MeasureError, ValueError) as error:
        print(f"rail_figures: {error}", file=sys.stderr)
        return 1
    # a figure that could not be measured is left out, so its row reads as unmeasured
    for problem in problems:
        print(f"rail_figures: not measured, {problem}", file=sys.stderr)
    for code, error in figures.pop("errors"):
        print(f"error_mv = {error:.3f}")
        print(f"error_code{code}_mv = {error:.3f}")
    for code, settle in figures.pop("settles"):
        print(f"settle_mv = {settle:.3f}")
        print(f"settle_code{code}_mv = {settle:.3f}")
    for code, current in figures.pop("references"):
        print(f"vref_code{code}_ua = {current:.3f}")
    for code, after in figures.pop("steps_settled"):
        print(f"step_settle_code{code}_us = {after:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
