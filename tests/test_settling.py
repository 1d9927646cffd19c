import numpy as np
import pytest

from titrate.measure import MeasureError
from titrate.measure import settled_after
from titrate.settling import segment_figures

PERIOD = 100e-9


def exponential(tau=1e-6, step=0.16, start=1e-6, stop=9e-6, ripple=0.01):
    time = np.linspace(0, stop, int(stop / PERIOD) * 100 + 1)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, value + ripple * np.sin(2 * np.pi * time / PERIOD)


def test_exponential_settles_after_tau_log_ratio():
    # a 160 mV step with tau 1 us is within 5 mV after tau ln(32), to a period
    time, value = exponential(tau=1e-6, step=0.16)
    after, final = settled_after(time, value, 1e-6, 9e-6, 5e-3)
    assert after == pytest.approx(1e-6 * np.log(32), abs=PERIOD)
    assert final == pytest.approx(0.16, abs=1e-3)


def test_negative_step_settles_the_same():
    time, value = exponential(tau=1e-6, step=-0.16)
    after, final = settled_after(time, value, 1e-6, 9e-6, 5e-3)
    assert after == pytest.approx(1e-6 * np.log(32), abs=PERIOD)
    assert final == pytest.approx(-0.16, abs=1e-3)


def test_twice_the_tau_takes_twice_as_long():
    time, value = exponential(tau=0.5e-6, step=0.16)
    fast, _ = settled_after(time, value, 1e-6, 9e-6, 5e-3)
    time, value = exponential(tau=1e-6, step=0.16)
    slow, _ = settled_after(time, value, 1e-6, 9e-6, 5e-3)
    assert slow == pytest.approx(2 * fast, abs=PERIOD)


def test_overshoot_past_final_level_is_found():
    time = np.linspace(0, 9e-6, 9001)
    # second-order step of 100 mV with 20% overshoot
    zeta = 0.456
    wn = 2 * np.pi * 200e3
    wd = wn * np.sqrt(1 - zeta ** 2)
    t = np.clip(time - 1e-6, 0, None)
    value = 0.1 * (1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t)))
    (_, final, _, past), = segment_figures(time, value, [("step", 1e-6)], 9e-6)
    assert final == pytest.approx(0.1, abs=1e-4)
    assert past == pytest.approx(20.0, abs=0.6)


def test_truncated_waveform_fails():
    time, value = exponential(stop=5e-6)
    with pytest.raises(MeasureError):
        settled_after(time, value, 1e-6, 9e-6, 5e-3)


def test_garbled_waveform_fails():
    time, value = exponential()
    value[500] = np.nan
    with pytest.raises(MeasureError):
        settled_after(time, value, 1e-6, 9e-6, 5e-3)
