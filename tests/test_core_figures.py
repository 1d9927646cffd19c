import math

import numpy as np
import pytest

from titrate.core_figures import core_figures, main
from titrate.measure import MeasureError

T_LOAD = 6.5e-6
END = 21.5e-6
PERIOD = 100e-9


def core_run(overshoot_zeta=None, ripple=0.008, end=END):
    """VOUT from -4.318 V to -4.238 V at the load step, VCLK dipping 4 mV and recovering."""
    time = np.linspace(0, end, int(end / 0.5e-9) + 1)
    since = np.clip(time - T_LOAD, 0, None)
    if overshoot_zeta is None:
        shape = 1 - np.exp(-since / 0.5e-6)
    else:
        omega_d = 2 * math.pi / 4e-6
        omega_n = omega_d / math.sqrt(1 - overshoot_zeta ** 2)
        shape = 1 - np.exp(-overshoot_zeta * omega_n * since) * (
            np.cos(omega_d * since)
            + overshoot_zeta / math.sqrt(1 - overshoot_zeta ** 2) * np.sin(omega_d * since))
    sawtooth = ripple * ((time / PERIOD) % 1.0 - 0.5)
    vout = -4.318 + 0.080 * shape + sawtooth
    vclk = 2.187 - 0.004 * (np.exp(-since / 1e-6) - np.exp(-since / 0.2e-6)) * 1.6
    vclk = vclk + 0.03 * np.sin(2 * math.pi * time / PERIOD)
    mark = np.where(time < T_LOAD, 2.0, 20.0)
    return {"time": time, "vout": vout, "vclk": vclk, "mark": mark}


def test_figures_of_known_run():
    figures = core_figures(core_run(), T_LOAD, END)
    assert figures["loadreg_mv"] == pytest.approx(80.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(8.0, rel=0.01)
    assert figures["settle_2u_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settle_20u_mv"] < 0.01
    assert figures["overshoot_vout_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["overshoot_vclk_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["vclk_first_peak_mv"] < -2


def test_ringing_output_is_read():
    zeta = 0.4
    figures = core_figures(core_run(overshoot_zeta=zeta), T_LOAD, END)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["overshoot_vout_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["vout_ring_period_us"] == pytest.approx(4.0, rel=0.05)


def test_truncated_run_fails():
    waves = core_run(end=18e-6)
    with pytest.raises(MeasureError):
        core_figures(waves, T_LOAD, END)


def test_load_falling_instead_of_rising_is_caught():
    # a sink that sources instead: VOUT falls at the step, which no load step of this bench does
    waves = core_run()
    waves["vout"] = -8.636 - waves["vout"]
    with pytest.raises(MeasureError, match="above its final value"):
        core_figures(waves, T_LOAD, END)


def test_main_reads_deck_output(tmp_path, capsys):
    waves = core_run()
    columns = []
    for name in ("vout", "vclk", "mark"):
        columns += [waves["time"], waves[name]]
    np.savetxt(tmp_path / "core.txt", np.column_stack(columns))
    (tmp_path / "core_times.txt").write_text(f"{T_LOAD} {END}\n")
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "loadreg_mv = 80" in out
    assert "overshoot_vclk_pct = " in out and "overshoot_vout_pct = " in out


def test_main_fails_without_output(tmp_path):
    assert main([str(tmp_path)]) == 1
