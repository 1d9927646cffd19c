import numpy as np
import pytest

from titrate import stress
from titrate.stress import StressError

DECK = """stress test deck
.subckt stage top bottom gate well
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xm1 top gate bottom well sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
xlv gate top bottom well sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
xa a b g 0 stage
xb b c g w stage
xd w a pwell_dnw area=500 perim=90
cload a 0 1p
vsup a 0 1
.control
run
.endc
.end
"""


def waves(peaks_first, peaks_second, points=301):
    """Node voltages whose only large swing is one peak on each MIM, at times 1 and 2."""
    time = np.linspace(0, 3e-6, points)
    first = np.exp(-((time - 1e-6) / 0.1e-6) ** 2)
    second = np.exp(-((time - 2e-6) / 0.1e-6) ** 2)
    return time, {
        "a": peaks_first * first,
        "b": np.zeros(points),
        "c": -peaks_second * second,
        "g": np.full(points, 0.5),
        "w": np.full(points, -0.2),
    }


def write_raw(path, time, nodes, points=None):
    names = ["time"] + [f"v({name})" for name in nodes]
    data = np.column_stack([time] + list(nodes.values()))
    count = data.shape[0] if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data.astype("<f8").tobytes())


def make_run(tmp_path, peaks_first, peaks_second, deck=DECK, drop=None, end=3e-6, steady=2.5e-6):
    time, nodes = waves(peaks_first, peaks_second)
    if drop:
        nodes.pop(drop)
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "stress_end.txt").write_text(f"{end} {steady}\n")
    write_raw(tmp_path / "stress.raw", time, nodes)
    return tmp_path


def test_flatten_names_nodes_as_ngspice():
    subckts, top = stress.parse_netlists(DECK)
    devices = {name: (kind, nodes) for kind, _, name, nodes, _ in stress.flatten(subckts, top)}
    assert devices["xb.xc1"] == ("mim", ["b", "c"])
    assert devices["xa.xm1"] == ("hv", ["a", "g", "b", "0"])
    assert devices["xb.xlv"] == ("lv", ["g", "b", "c", "w"])
    assert devices["xd"] == ("diode", ["w", "a"])


def test_worst_mim_is_found_in_either_order(tmp_path):
    worst, _, _, _, _ = stress.run_figures(make_run(tmp_path, 4.5, 4.0))
    value, device, _, at = worst["mim_max_v"]
    assert value == pytest.approx(4.5, abs=1e-6)
    assert device == "xa.xc1"
    assert at == pytest.approx(1e-6, abs=2e-8)

    worst, _, _, _, _ = stress.run_figures(make_run(tmp_path, 4.0, 4.5))
    value, device, _, at = worst["mim_max_v"]
    assert value == pytest.approx(4.5, abs=1e-6)
    assert device == "xb.xc1"
    assert at == pytest.approx(2e-6, abs=2e-8)


def test_known_gate_drain_and_forward_figures(tmp_path):
    worst, counts, _, _, _ = stress.run_figures(make_run(tmp_path, 3.0, 1.5))
    # xa.xm1: gate at 0.5 V against its drain at 3.0 V, ahead of xb.xm1's 2.0 V to its source
    assert worst["hv_gate_max_v"][:3] == (pytest.approx(2.5, abs=1e-6), "xa.xm1", "g-d")
    assert worst["hv_vds_max_v"][:2] == (pytest.approx(3.0, abs=1e-6), "xa.xm1")
    # xa.xlv: gate on node a at 3.0 V against its source at 0 V
    assert worst["lv_max_v"][:3] == (pytest.approx(3.0, abs=1e-6), "xa.xlv", "g-s")
    # xb.xm1's p-well at -0.2 V over its source, which falls to -1.5 V
    assert worst["junction_forward_max_v"][:3] == (pytest.approx(1.3, abs=1e-6), "xb.xm1",
                                                   "bulk-source")
    assert counts == {"mim": 2, "hv": 2, "lv": 2, "diode": 1}


def test_steady_junction_figure_leaves_out_the_earlier_peaks(tmp_path):
    worst, _, _, _, _ = stress.run_figures(make_run(tmp_path, 3.0, 1.5))
    # after 2.5 us only xb.xlv's drain, at 0.5 V over its n-well at -0.2 V, is forward biased
    value, device, terminals, at = worst["junction_steady_max_v"]
    assert (value, device, terminals) == (pytest.approx(0.7, abs=1e-6), "xb.xlv", "bulk-drain")
    assert at >= 2.5e-6

    # from 1.5 us the window holds xb.xm1's peak at 2 us
    worst, _, _, _, _ = stress.run_figures(make_run(tmp_path, 3.0, 1.5, steady=1.5e-6))
    assert worst["junction_steady_max_v"][:3] == (pytest.approx(1.3, abs=1e-6), "xb.xm1",
                                                  "bulk-source")


def test_missing_start_of_steady_pumping_is_an_error(tmp_path):
    run = make_run(tmp_path, 4.5, 4.0)
    (run / "stress_end.txt").write_text("3e-6\n")
    with pytest.raises(StressError, match="steady"):
        stress.run_figures(run)
    (run / "stress_end.txt").write_text("3e-6 4e-6\n")
    with pytest.raises(StressError, match="outside the run"):
        stress.run_figures(run)


def test_unsaved_net_is_an_error(tmp_path):
    with pytest.raises(StressError, match="not saved"):
        stress.run_figures(make_run(tmp_path, 4.5, 4.0, drop="c"))


def test_short_waveform_is_an_error(tmp_path):
    with pytest.raises(StressError, match="before"):
        stress.run_figures(make_run(tmp_path, 4.5, 4.0, end=4e-6))


def test_truncated_raw_file_is_an_error(tmp_path):
    run = make_run(tmp_path, 4.5, 4.0)
    data = (run / "stress.raw").read_bytes()
    (run / "stress.raw").write_bytes(data[:-80])
    with pytest.raises(StressError, match="bytes of data"):
        stress.run_figures(run)


def test_unknown_device_is_an_error(tmp_path):
    deck = DECK.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_g5v0d16v0")
    with pytest.raises(StressError, match="neither a kit device"):
        stress.run_figures(make_run(tmp_path, 4.5, 4.0, deck=deck))


def test_missing_raw_file_fails_the_run(tmp_path):
    run = make_run(tmp_path, 4.5, 4.0)
    (run / "stress.raw").unlink()
    assert stress.main([str(run)]) == 1
