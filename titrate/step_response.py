"""Overshoot, ring period and damping of a step response, from clock-period means."""
import argparse
import math
import os
import sys

import numpy as np

from titrate.measure import MeasureError, check_waveform, mean_over, period_means
from titrate.rail_figures import read_wrdata

PERIOD = 100e-9
SETTLED_SPAN = 1e-6
FINAL_SPAN = 2e-6
# the first peak must stand this far above the spread of the settled spans
RESOLUTION = 10
RING_PERIODS = 3
COLUMNS = ["vout", "vclk", "mark"]


def response(time, value, t_step, stop, period, before, expect):
    """Overshoot and ring of the response to a step at t_step, watched until stop.

    The final value is the mean over the last 2 us of clock-period means. The
    first peak is the largest distance from it, the settled level before the
    step included, and the earlier one where two are equal. The overshoot is
    the largest excursion past the final value on the other side after the
    first peak, as a share of it.

    When the node's own level steps (a reference step, or VOUT under a load
    step, which moves through the pump's output resistance) the first peak is
    the step, and this is the usual overshoot. When a regulated node only dips
    under a load step (VCLK), the first peak is the dip, and the overshoot is
    the ring's second peak over its first. For a pole pair of damping zeta both
    read exp(-pi zeta / sqrt(1 - zeta^2)), which the damping is given from.

    expect is the sign of the first peak (-1 when the node starts below its
    final value or dips below it), so a response of the wrong sign fails.
    """
    time, value = check_waveform(time, value)
    if expect not in (-1, 1):
        raise MeasureError("expect must be -1 or 1")
    if t_step - before < time[0]:
        raise MeasureError("the waveform starts after the settled span before the step")
    if time[-1] < stop - 1e-3 * period:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before {stop:.4g} s")
    count = int(math.floor((stop - t_step) / period + 1e-6))
    if count * period < FINAL_SPAN + 3 * period:
        raise MeasureError("the watch after the step is shorter than its final span")
    end = min(t_step + count * period, time[-1])

    initial = mean_over(time, value, t_step - before, t_step)
    settled = period_means(time, value, period, t_step, int(round(before / period)))
    means = period_means(time, value, period, end, count)
    tail = int(round(FINAL_SPAN / period))
    final = float(means[-tail:].mean())
    spread = float(max(np.ptp(means[-tail:]), np.ptp(settled)))

    # deviation from the final value, the settled level before the step first
    deviation = np.concatenate(([initial - final], means - final))
    moment = np.concatenate(([t_step], t_step + period * (np.arange(count) + 0.5)))
    first = int(np.argmax(np.abs(deviation)))
    sign = 1 if deviation[first] > 0 else -1
    size = abs(vertex(deviation, first))
    if size < RESOLUTION * max(spread, 1e-12):
        raise MeasureError(
            f"the response ({1e3 * size:.3g} mV) does not stand above the spread of the "
            f"settled spans ({1e3 * spread:.3g} mV)")
    if sign != expect:
        raise MeasureError(
            f"the response starts {'above' if sign > 0 else 'below'} its final value, "
            f"against {'above' if expect > 0 else 'below'} expected")

    after = -sign * deviation[first + 1:]
    overshoot = 0.0
    if after.size and after.max() > 0:
        overshoot = -sign * vertex(deviation, first + 1 + int(np.argmax(after)))

    figures = {
        "overshoot_pct": 100 * overshoot / size,
        "change_mv": 1e3 * (final - initial),
        "first_peak_mv": 1e3 * sign * size,
        "spread_mv": 1e3 * spread,
    }
    figures.update(ring(deviation[first:], moment[first:], spread))
    if "ring_period_us" in figures:
        # a ring seen in two lobes only has its third within the spread, so it is damped
        # well enough to die out in two periods; a longer ring is watched for three
        periods = RING_PERIODS if figures["lobes"] > 2 else 2
        watch = 1e6 * (end - t_step)
        if periods * figures["ring_period_us"] > watch:
            raise MeasureError(
                f"a ring of {figures['ring_period_us']:.3g} us is watched for "
                f"{watch:.3g} us, under {periods} periods")
    else:
        # no second lobe above the spread: the overshoot is below spread / size
        bound = max(spread / size, 1e-9)
        figures["damping_min"] = damping_of(bound)
    return figures


def vertex(deviation, index):
    """Extremum of the parabola through a mean and its two neighbours.

    The first mean after the step keeps its own value, since the span before
    the step is not a clock period.
    """
    if index < 2 or index > deviation.size - 2:
        return float(deviation[index])
    left, centre, right = deviation[index - 1:index + 2]
    curvature = left - 2 * centre + right
    if curvature == 0 or abs(right - left) > abs(curvature):
        return float(centre)
    return float(centre - (right - left) ** 2 / (8 * curvature))


def damping_of(ratio):
    """Damping of a pole pair whose successive opposite peaks have this ratio."""
    decrement = -math.log(ratio)
    return decrement / math.sqrt(math.pi ** 2 + decrement ** 2)


def ring(deviation, moment, spread):
    """Period and damping from the alternating peaks of a deviation that starts at its first peak.

    A new lobe starts only once the deviation passes the settled spread on the
    other side, so that solver wander about the final value adds no lobes. With
    fewer than two lobes the response does not ring, and neither is given.
    """
    sign = 1 if deviation[0] > 0 else -1
    peaks = []
    peak_time, peak = moment[0], abs(deviation[0])
    for when, value in zip(moment[1:], deviation[1:]):
        if sign * value > peak:
            peak_time, peak = when, sign * value
        elif -sign * value > spread:
            peaks.append((peak_time, peak))
            sign = -sign
            peak_time, peak = when, sign * value
    peaks.append((peak_time, peak))
    if len(peaks) < 2:
        return {}
    period = 2 * (peaks[-1][0] - peaks[0][0]) / (len(peaks) - 1)
    return {"ring_period_us": 1e6 * period, "damping": damping_of(peaks[1][1] / peaks[0][1]),
            "lobes": len(peaks)}


def load_step_figures(waves, t_load, end):
    """Figures of VCLK and VOUT after the load rises from 2 to 20 uA.

    The heavier load pulls VCLK down and lets VOUT rise towards 0 V, so both
    start below their final values.
    """
    figures = {}
    for node in ("vclk", "vout"):
        result = response(waves["time"], waves[node], t_load, end, PERIOD, SETTLED_SPAN, -1)
        for name, value in result.items():
            if name == "overshoot_pct":
                figures[f"overshoot_{node}_pct"] = value
            else:
                figures[f"{node}_{name}"] = value
    return figures


def print_figures(figures):
    for name, value in figures.items():
        # levels in volts to 10 uV, since load regulation is their difference
        print(f"{name} = {value:.6g}" if name.endswith("_v") else f"{name} = {value:.4g}")
    for node in ("vclk", "vout"):
        if f"{node}_ring_period_us" not in figures and f"{node}_damping_min" in figures:
            print(f"{node}: no second lobe above the settled spread, damping at least "
                  f"{figures[f'{node}_damping_min']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder with NAME.txt and NAME_times.txt from the deck")
    parser.add_argument("name", help="the deck's output name (loop_step)")
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.run_dir, f"{args.name}_times.txt")) as handle:
            t_load, end = (float(word) for word in handle.read().split()[:2])
        waves = read_wrdata(os.path.join(args.run_dir, f"{args.name}.txt"), COLUMNS)
        figures = load_step_figures(waves, t_load, end)
    except (OSError, ValueError, MeasureError) as error:
        print(f"step_response: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
