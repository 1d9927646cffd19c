import pytest

from tools.merge_fingers import merge, number


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device():
    merged = devices(merge(open("tests/cases/fingers.spice").read()))
    assert sorted(merged) == ["X0", "X3", "X4"]
    pfet = merged["X0"]
    assert pfet[1:6] == ["out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_g5v0d10v5"]
    values = params(pfet)
    assert float(values["w"]) == 30
    assert values["nf"] == "3"
    # drain areas at out: 1.45 + 1.45 + 1.45, source areas at vdd: 2.9 + 0 + 0
    assert float(values["ad"]) == pytest.approx(4.35)
    assert float(values["as"]) == pytest.approx(2.9)
    assert float(values["pd"]) == pytest.approx(30.87)
    assert float(values["ps"]) == pytest.approx(20.58)


def test_other_lines_pass_unchanged():
    text = merge(open("tests/cases/fingers.spice").read())
    assert "X4 out vdd sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in text
    assert "C0 out vss 1.5f" in text
    assert float(params(devices(text)["X3"])["w"]) == 10


def test_different_gates_stay_apart():
    text = ".subckt a x y z\nX0 x y z z sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 x z y z sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert sorted(devices(merge(text))) == ["X0", "X1"]


def test_garbled_or_truncated_netlist_fails():
    with pytest.raises(ValueError):
        merge(".subckt a x y z\nX0 x y z z sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n")
    with pytest.raises(ValueError):
        merge(".subckt a x y z\nX0 x y z z sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_numbers_with_scale_suffixes():
    assert number("4.09928k") == pytest.approx(4099.28)
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("1Meg") == pytest.approx(1e6)
    assert number("-3e-2") == pytest.approx(-0.03)
    assert number("0.29") == pytest.approx(0.29)


def test_unreadable_number_fails():
    with pytest.raises(ValueError):
        number("4.1kohm")
