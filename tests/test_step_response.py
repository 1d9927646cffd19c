import math

import numpy as np
import pytest

from titrate.measure import MeasureError
from titrate.step_response import response

PERIOD = 100e-9
T_STEP = 3e-6
STOP = 21e-6


def expected_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def clock_ripple(time, amplitude=0.01):
    # ripple at the clock and its second harmonic, which the period means must remove
    phase = 2 * math.pi * time / PERIOD
    return amplitude * (np.sin(phase) + 0.5 * np.cos(2 * phase))


def second_order_step(zeta, ring_period=3e-6, change=0.1, level=2.0):
    time = np.linspace(0, STOP, 84001)
    omega_d = 2 * math.pi / ring_period
    omega_n = omega_d / math.sqrt(1 - zeta ** 2)
    since = np.clip(time - T_STEP, 0, None)
    shape = 1 - np.exp(-zeta * omega_n * since) * (
        np.cos(omega_d * since) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(omega_d * since))
    return time, level + change * shape + clock_ripple(time)


def disturbance(zeta, ring_period=3e-6, dip=0.005, level=2.19):
    time = np.linspace(0, STOP, 84001)
    omega_d = 2 * math.pi / ring_period
    sigma = zeta * omega_d / math.sqrt(1 - zeta ** 2)
    since = np.clip(time - T_STEP, 0, None)
    return time, level - dip * np.exp(-sigma * since) * np.sin(omega_d * since) + clock_ripple(time)


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
def test_reference_step_of_known_damping(zeta):
    time, value = second_order_step(zeta)
    figures = response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=-1)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot(zeta), rel=0.01)
    assert figures["change_mv"] == pytest.approx(100, rel=0.01)
    assert figures["ring_period_us"] == pytest.approx(3.0, rel=0.05)
    assert figures["damping"] == pytest.approx(zeta, abs=0.01)


@pytest.mark.parametrize("zeta", [0.2, 0.45])
def test_falling_step_reads_the_same(zeta):
    # VOUT falls at a deeper code: the same response mirrored
    time, value = second_order_step(zeta, change=-0.08, level=-4.3)
    figures = response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=1)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot(zeta), rel=0.01)
    assert figures["change_mv"] == pytest.approx(-80, rel=0.01)


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
def test_load_dip_of_known_damping(zeta):
    time, value = disturbance(zeta)
    figures = response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=-1)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot(zeta), rel=0.01)
    assert figures["change_mv"] == pytest.approx(0, abs=0.01)
    assert figures["damping"] == pytest.approx(zeta, abs=0.01)
    assert figures["ring_period_us"] == pytest.approx(3.0, rel=0.05)


@pytest.mark.parametrize("first", [1, -1])
def test_equal_peaks_in_both_orders(first):
    # one whole undamped cycle, then still: the earlier peak is the main one
    time = np.linspace(0, STOP, 84001)
    since = time - T_STEP
    cycle = (since > 0) & (since < 4e-6)
    value = 1.5 + first * 0.01 * np.sin(2 * math.pi * since / 4e-6) * cycle
    figures = response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=first)
    assert figures["overshoot_pct"] == pytest.approx(100, rel=0.01)
    assert figures["first_peak_mv"] == pytest.approx(first * 10, rel=0.01)
    assert figures["ring_period_us"] == pytest.approx(4.0, rel=0.05)


def test_first_order_step_does_not_overshoot():
    time = np.linspace(0, STOP, 84001)
    value = -4.3 + 0.08 * (1 - np.exp(-np.clip(time - T_STEP, 0, None) / 0.7e-6))
    figures = response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=-1)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert "ring_period_us" not in figures
    assert figures["damping_min"] > 0.9


def test_dip_without_ring_reads_no_overshoot():
    # a regulated node that dips and recovers on one time constant, settling 0.3 mV lower
    time = np.linspace(0, STOP, 84001)
    since = np.clip(time - T_STEP, 0, None)
    value = 2.187 - 0.0003 * (since > 0) - 0.012 * (np.exp(-since / 1e-6) - np.exp(-since / 0.3e-6))
    figures = response(time, value + clock_ripple(time), T_STEP, STOP, PERIOD, 1e-6, expect=-1)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert figures["first_peak_mv"] < -5
    assert figures["change_mv"] == pytest.approx(-0.3, abs=0.01)


def test_ring_longer_than_a_third_of_the_watch_fails():
    time, value = second_order_step(0.2, ring_period=6.5e-6)
    with pytest.raises(MeasureError, match="under 3 periods"):
        response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=-1)


def test_two_lobes_need_two_periods():
    # solver wander of 0.3 mV hides the third lobe of a well-damped 100 mV step
    time, value = second_order_step(0.7, ring_period=6.5e-6)
    wander = 3e-4 * np.sin(2 * math.pi * time / 1.3e-6)
    figures = response(time, value + wander, T_STEP, STOP, PERIOD, 1e-6, expect=-1)
    assert figures["lobes"] == 2
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot(0.7), rel=0.1)
    time, value = second_order_step(0.7, ring_period=10e-6)
    with pytest.raises(MeasureError, match="under 2 periods"):
        response(time, value + wander, T_STEP, STOP, PERIOD, 1e-6, expect=-1)


def test_sign_error_is_caught():
    time, value = second_order_step(0.3)
    with pytest.raises(MeasureError, match="below its final value"):
        response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=1)
    with pytest.raises(MeasureError, match="above its final value"):
        response(time, -value, T_STEP, STOP, PERIOD, 1e-6, expect=-1)


def test_truncated_waveform_fails():
    time, value = second_order_step(0.3)
    keep = time < 15e-6
    with pytest.raises(MeasureError, match="ends"):
        response(time[keep], value[keep], T_STEP, STOP, PERIOD, 1e-6, expect=-1)


def test_garbled_waveform_fails():
    time, value = second_order_step(0.3)
    broken = value.copy()
    broken[40000] = np.nan
    with pytest.raises(MeasureError):
        response(time, broken, T_STEP, STOP, PERIOD, 1e-6, expect=-1)
    shuffled = time.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    with pytest.raises(MeasureError):
        response(shuffled, value, T_STEP, STOP, PERIOD, 1e-6, expect=-1)
    with pytest.raises(MeasureError):
        response(time, value[:-5], T_STEP, STOP, PERIOD, 1e-6, expect=-1)


def test_response_within_the_settled_spread_fails():
    time = np.linspace(0, STOP, 84001)
    value = 2.19 + clock_ripple(time) + 1e-4 * np.sin(2 * math.pi * time / 1.7e-6)
    with pytest.raises(MeasureError, match="does not stand above the spread"):
        response(time, value, T_STEP, STOP, PERIOD, 1e-6, expect=-1)


def test_watch_too_short_fails():
    time, value = second_order_step(0.3)
    with pytest.raises(MeasureError, match="shorter"):
        response(time, value, T_STEP, T_STEP + 2e-6, PERIOD, 1e-6, expect=-1)
