import numpy as np
import pytest

from titrate.clkgen_figures import boost_gaps, gaps, main, phase_gaps, smallest_gap
from titrate.measure import MeasureError

PERIOD = 100e-9
VCLK = 1.9
VDD = 3.3


def phase(time, rise, fall, edge=2e-9, level=VCLK):
    """A phase high from rise to fall in every period, with linear edges."""
    t = time % PERIOD
    up = np.clip((t - rise) / edge, 0, 1)
    down = np.clip((t - fall) / edge, 0, 1)
    return level * (up - down)


def boost(time, low, high, edge=2e-9):
    """A boost phase low from low to high in every period."""
    return VDD - phase(time, low, high, edge, VDD)


def two_phases(gap, edge=2e-9):
    # a falling edge crosses a tenth of VCLK 0.9 edge after it starts, a rising one 0.1 edge after
    time = np.linspace(0, 10 * PERIOD, 100001)
    a = phase(time, 0.0, 45e-9, edge)
    b = phase(time, 45e-9 + 0.8 * edge + gap, PERIOD - 0.8 * edge - gap, edge)
    return time, a, b


def all_phases(release, engage, flying=3e-9, edge=2e-9):
    """Six phases with known gaps: ba falls engage after fb1 is off and rises release before fa1 falls."""
    time, a, b = two_phases(flying, edge)
    # fb1 falls through a tenth of VCLK at -0.8 edge - flying + 0.9 edge, fa1 through nine
    # tenths at 45 ns + 0.1 edge; the boost phases are drawn 20 ns late so that no edge wraps
    late = 20e-9
    off = -0.8 * edge - flying + 0.9 * edge
    low = late + off + engage - 0.1 * edge
    high = late + 45e-9 + 0.1 * edge - release - 0.9 * edge
    waves = {"time": time, "fa1": a, "fb1": b, "fa2": b, "fb2": a,
             "ba": boost(time + late, low, high, edge),
             "bb": boost(time + late, low + PERIOD / 2, high + PERIOD / 2, edge)}
    return waves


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


@pytest.mark.parametrize("release, engage", [(3.4e-9, 5.4e-9), (1.2e-9, 2e-9), (-1.6e-9, 4e-9)])
def test_known_boost_margins(release, engage):
    waves = all_phases(release, engage)
    late, early = boost_gaps(waves["time"], waves["ba"], waves["fa1"], waves["fb1"], VDD, VCLK)
    assert late == pytest.approx(np.full(late.size, release), abs=0.05e-9)
    assert early == pytest.approx(np.full(early.size, engage), abs=0.05e-9)
    assert late.size >= 7 and early.size >= 7


def test_smallest_over_flying_and_boost():
    waves = all_phases(1.2e-9, 5e-9, flying=2.5e-9)
    flying, release, engage = phase_gaps(waves, VCLK, VDD, 0.0)
    assert flying == pytest.approx(2.5e-9, abs=0.05e-9)
    assert release == pytest.approx(1.2e-9, abs=0.05e-9)
    assert engage == pytest.approx(5e-9, abs=0.05e-9)


def test_boost_that_misses_a_cycle_fails():
    waves = all_phases(3e-9, 5e-9)
    time = waves["time"]
    stuck = (time > 3 * PERIOD) & (time < 4 * PERIOD)
    waves["ba"] = np.where(stuck, VDD, waves["ba"])
    with pytest.raises(MeasureError):
        boost_gaps(time, waves["ba"], waves["fa1"], waves["fb1"], VDD, VCLK)


def test_boost_that_never_switches_fails():
    waves = all_phases(3e-9, 5e-9)
    with pytest.raises(MeasureError):
        boost_gaps(waves["time"], np.full(waves["time"].size, VDD), waves["fa1"], waves["fb1"], VDD, VCLK)


def test_figures_from_a_run(tmp_path, capsys):
    waves = all_phases(2e-9, 5e-9, flying=3e-9)
    names = ["fa1", "fb1", "fa2", "fb2", "ba", "bb"]
    columns = []
    for name in names:
        columns += [waves["time"], waves[name]]
    np.savetxt(tmp_path / "clkgen_1.txt", np.column_stack(columns))
    (tmp_path / "clkgen_runs.txt").write_text(f"\n1 1.9 2e-7 {VDD}\n")
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gap_ns"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["flying_gap_vclk1p9_ns"]) == pytest.approx(3.0, abs=0.05)
    assert float(printed["boost_release_vclk1p9_ns"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["boost_engage_vclk1p9_ns"]) == pytest.approx(5.0, abs=0.05)


def test_missing_runs_fail(tmp_path):
    assert main([str(tmp_path)]) == 1
    (tmp_path / "clkgen_runs.txt").write_text("1 1.9 2e-6 3.3\n")
    (tmp_path / "clkgen_1.txt").write_text("0 0.1 0.2\ngarbled\n")
    assert main([str(tmp_path)]) == 1


def test_run_line_without_vdd_fails(tmp_path):
    (tmp_path / "clkgen_runs.txt").write_text("1 1.9 2e-6\n")
    assert main([str(tmp_path)]) == 1
