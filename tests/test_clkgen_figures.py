import numpy as np
import pytest

from titrate.clkgen_figures import gaps, main, smallest_gap
from titrate.measure import MeasureError

PERIOD = 100e-9
VCLK = 1.9


def phase(time, rise, fall, edge=2e-9):
    """A phase high from rise to fall in every period, with linear edges."""
    t = time % PERIOD
    up = np.clip((t - rise) / edge, 0, 1)
    down = np.clip((t - fall) / edge, 0, 1)
    return VCLK * (up - down)


def two_phases(gap, edge=2e-9):
    # a falling edge crosses a tenth of VCLK 0.9 edge after it starts, a rising one 0.1 edge after
    time = np.linspace(0, 10 * PERIOD, 100001)
    a = phase(time, 0.0, 45e-9, edge)
    b = phase(time, 45e-9 + 0.8 * edge + gap, PERIOD - 0.8 * edge - gap, edge)
    return time, a, b


@pytest.mark.parametrize("gap", [3e-9, 1.5e-9])
def test_known_gap(gap):
    time, a, b = two_phases(gap)
    assert gaps(time, a, b, 0.1 * VCLK).min() == pytest.approx(gap, abs=0.05e-9)


def test_gap_is_the_same_in_both_orders():
    time, a, b = two_phases(2e-9)
    assert gaps(time, a, b, 0.1 * VCLK).min() == pytest.approx(gaps(time, b, a, 0.1 * VCLK).min())


def test_overlap_reads_negative():
    time, a, b = two_phases(-2e-9)
    assert gaps(time, a, b, 0.1 * VCLK).min() == pytest.approx(-2e-9, abs=0.05e-9)


def test_smallest_over_the_four_pairs():
    time, a, b = two_phases(3e-9)
    _, a2, b2 = two_phases(1e-9)
    waves = {"time": time, "fa1": a, "fb1": b, "fb2": a, "fa2": b2}
    # fa2 against fb2 and against fa1 sees the 1 ns phase
    assert smallest_gap(waves, VCLK, 0.0) == pytest.approx(1e-9, abs=0.05e-9)


def test_phase_that_never_switches_fails():
    time, a, _ = two_phases(3e-9)
    with pytest.raises(MeasureError):
        gaps(time, a, np.zeros_like(time), 0.1 * VCLK)


def test_missing_runs_fail(tmp_path):
    assert main([str(tmp_path)]) == 1
    (tmp_path / "clkgen_runs.txt").write_text("1 1.9 2e-6\n")
    (tmp_path / "clkgen_1.txt").write_text("0 0.1 0.2\ngarbled\n")
    assert main([str(tmp_path)]) == 1
