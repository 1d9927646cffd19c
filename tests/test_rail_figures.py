import numpy as np
import pytest

from titrate.measure import MeasureError
from titrate.rail_figures import COLUMNS, main, rail_figures, read_wrdata

VDDL = 1.8
END = 30e-6


def synthetic_run(end=END, offset=0.0):
    """EN at 1 us, strobe at 10 us, READY at 12 us, code 0 then 15 at 18 us and 8 at 24 us."""
    time = np.linspace(0, end, 30001)
    code = np.where(time < 18e-6, 0, np.where(time < 24e-6, 15, 8))
    search = (time > 2e-6) & (time < 12e-6)
    target = np.where(search, -3.55 + 0.02, -(2.75 + 0.1 * code)) + offset
    vout = np.where(time < 1e-6, 0.0, target)
    waves = {
        "time": time,
        "vout": vout,
        "en": np.where(time > 1e-6, VDDL, 0.0),
        "ready": np.where(time > 12e-6, VDDL, 0.0),
        "strobe": np.where((time > 10e-6) & (time < 10.1e-6), VDDL, 0.0),
        "i_vdd": np.full_like(time, -200e-6),
        "i_vddl": np.full_like(time, -50e-6),
        # the reference current follows the divider's load, 1 uA more at code 15
        "i_vref": -(3.0e-6 + np.where(code == 15, 1.0e-6, 0.0)),
    }
    for bit in range(4):
        waves[f"code{bit}"] = np.where((code >> bit) & 1, VDDL, 0.0)
    return waves


def test_figures_of_known_run():
    figures, problems = rail_figures(synthetic_run(offset=0.01), END)
    assert problems == []
    assert figures["untrimmed8_mv"] == pytest.approx(30.0, abs=0.5)
    assert figures["startup_us"] == pytest.approx(11.0, abs=0.01)
    assert [code for code, _ in figures["errors"]] == [0, 15, 8]
    assert all(error == pytest.approx(10.0, abs=0.1) for _, error in figures["errors"])
    assert figures["supply_ua"] == pytest.approx(250.0, rel=1e-6)
    assert figures["vref_ua"] == pytest.approx(4.0, rel=1e-6)
    assert [current for _, current in figures["references"]] == pytest.approx([3.0, 4.0, 3.0])


def test_supply_run_of_one_code_8_window():
    # the supply run holds code 8 from the start and ends before any code step
    end = 16e-6
    waves = synthetic_run(end=end)
    time = waves["time"]
    for bit in range(4):
        waves[f"code{bit}"] = np.full_like(time, VDDL if bit == 3 else 0.0)
    waves["vout"] = np.where(time < 1e-6, 0.0, np.where(time > 12e-6, -3.55 - 0.004, waves["vout"]))
    waves["i_vddl"] = np.where(time > 14e-6, -80e-6, -50e-6)
    figures, problems = rail_figures(waves, end)
    assert problems == []
    assert [code for code, _ in figures["errors"]] == [8]
    assert figures["error8_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(280.0, rel=1e-6)


def test_settled_windows_read_still():
    figures, _ = rail_figures(synthetic_run(), END)
    assert [code for code, _ in figures["settles"]] == [0, 15, 8]
    assert all(settle == pytest.approx(0.0, abs=1e-6) for _, settle in figures["settles"])


def test_window_still_moving_is_seen():
    # code 8 window still creeping up by 4 mV/us at its end
    waves = synthetic_run()
    creep = (waves["time"] > 24e-6) * 4e3 * (waves["time"] - 24e-6)
    waves["vout"] = waves["vout"] + creep
    figures, _ = rail_figures(waves, END)
    settles = dict(figures["settles"])
    assert settles[8] == pytest.approx(3.6, rel=0.01)
    assert settles[15] == pytest.approx(0.0, abs=1e-6)


def test_error_sign_follows_output():
    figures, _ = rail_figures(synthetic_run(offset=-0.02), END)
    assert figures["error8_mv"] == pytest.approx(-20.0, abs=0.1)


def test_unsettled_start_leaves_startup_out():
    waves = synthetic_run()
    waves["vout"] = np.where(waves["time"] < 18e-6, waves["vout"] - 0.07, waves["vout"])
    figures, problems = rail_figures(waves, END)
    assert "startup_us" not in figures
    assert problems and problems[0].startswith("startup_us")


def test_truncated_run_fails():
    waves = synthetic_run(end=20e-6)
    with pytest.raises(MeasureError):
        rail_figures(waves, END)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rail.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, COLUMNS)
    (tmp_path / "rail_end.txt").write_text("3e-05\n")
    assert main([str(tmp_path)]) == 1


def test_code_step_settling_of_known_exponential():
    # the code-15 window at 18 us approaches its level with tau 0.5 us, so a 1.5 V
    # step is within 10 mV after 0.5 us ln(150)
    waves = synthetic_run()
    time = waves["time"]
    later = time >= 18e-6
    waves["vout"][later] = -4.25 + 1.5 * np.exp(-(time[later] - 18e-6) / 0.5e-6)
    figures, _ = rail_figures(waves, END)
    settled = dict(figures["steps_settled"])
    assert settled[15] == pytest.approx(0.5 * np.log(150), abs=0.1)
    assert figures["step_settle_us"] == pytest.approx(settled[15], abs=1e-9)
    assert settled[0] < 0.2
