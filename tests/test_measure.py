import numpy as np
import pytest

from titrate.measure import (MeasureError, drift, first_crossing, mean_over,
                             period_means, ripple_pp, settling_time, worst)

PERIOD = 100e-9


def sawtooth(periods=20, amplitude=0.012, offset=-3.55, points=200):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time / PERIOD) % 1.0
    return time, offset + amplitude * (phase - 0.5)


def settling(tau=1e-6, step=-0.8, start=2e-6, stop=20e-6):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_ripple_of_known_sawtooth():
    time, value = sawtooth(amplitude=0.012)
    assert ripple_pp(time, value, PERIOD, time[-1], 5) == pytest.approx(0.012, rel=0.01)


def test_ripple_halves_with_amplitude():
    time, value = sawtooth(amplitude=0.006)
    assert ripple_pp(time, value, PERIOD, time[-1], 5) == pytest.approx(0.006, rel=0.01)


def test_mean_of_sawtooth_is_its_offset():
    time, value = sawtooth()
    assert mean_over(time, value, 5 * PERIOD, 15 * PERIOD) == pytest.approx(-3.55, abs=1e-4)


def test_settling_time_of_known_exponential():
    # 0.8 V step with tau 1 us enters a 50 mV band after tau ln(16)
    time, value = settling(tau=1e-6, step=-0.8, start=2e-6)
    result = settling_time(time, value, -0.8, 0.05, 2e-6, time[-1])
    assert result == pytest.approx(1e-6 * np.log(16), rel=0.005)


def test_settling_time_doubles_with_tau():
    time, value = settling(tau=2e-6, step=-0.8, start=2e-6)
    result = settling_time(time, value, -0.8, 0.05, 2e-6, time[-1])
    assert result == pytest.approx(2e-6 * np.log(16), rel=0.005)


def test_settling_sees_sign_of_step():
    # a rising step must not count as settled at the falling target
    time, value = settling(step=+0.8)
    with pytest.raises(MeasureError):
        settling_time(time, value, -0.8, 0.05, 2e-6, time[-1])


def test_first_crossing_tells_edges_apart():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where((time > 1e-6) & (time < 3e-6), 1.8, 0.0)
    assert first_crossing(time, value, 0.9, rising=True) == pytest.approx(1e-6, abs=2e-9)
    assert first_crossing(time, value, 0.9, rising=False) == pytest.approx(3e-6, abs=2e-9)


@pytest.mark.parametrize("values", [(30.0, -30.0, 12.0), (-30.0, 12.0, 30.0)])
def test_worst_of_equal_values_in_both_orders(values):
    assert worst(values) == 30.0


@pytest.mark.parametrize("values", [(-41.0, 40.0), (40.0, -41.0)])
def test_worst_keeps_sign_in_both_orders(values):
    assert worst(values) == -41.0


def test_truncated_waveform_fails():
    time, value = settling(stop=20e-6)
    cut = time < 5e-6
    with pytest.raises(MeasureError):
        settling_time(time[cut], value[cut], -0.8, 0.05, 2e-6, 20e-6)
    with pytest.raises(MeasureError):
        ripple_pp(time[cut], value[cut], PERIOD, 20e-6, 5)


def test_garbled_waveform_fails():
    time, value = sawtooth()
    value[10] = np.nan
    with pytest.raises(MeasureError):
        ripple_pp(time, value, PERIOD, time[-1], 5)
    with pytest.raises(MeasureError):
        mean_over(time[::-1], value, 0, PERIOD)


def test_empty_worst_fails():
    with pytest.raises(MeasureError):
        worst([])


def test_period_means_of_sawtooth_are_its_offset():
    time, value = sawtooth(amplitude=0.012)
    means = period_means(time, value, PERIOD, time[-1], 10)
    assert means.shape == (10,)
    assert means == pytest.approx(np.full(10, -3.55), abs=1e-4)


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_drift_of_ramp_under_ripple(slope):
    # 2 mV/us under 12 mV of ripple moves the period means 1.8 mV over ten periods
    time, value = sawtooth(periods=30, amplitude=0.012)
    value = value + slope * time
    assert drift(time, value, PERIOD, time[-1], 10) == pytest.approx(1.8e-3, rel=0.01)


def test_drift_sees_ringing_that_ends_where_it_started():
    time = np.linspace(0, 2e-6, 20001)
    value = -3.55 + 0.01 * np.sin(2 * np.pi * time / 1e-6)
    assert drift(time, value, PERIOD, 1.5e-6, 10) > 0.015


def test_truncated_drift_fails():
    time, value = sawtooth(periods=5)
    with pytest.raises(MeasureError):
        drift(time, value, PERIOD, time[-1], 10)
