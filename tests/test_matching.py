from pathlib import Path

import numpy as np
import pytest

from titrate.matching import (FLYING, LayoutError, capacitances, check_array, main,
                              mismatch_pct, read_units)

CASES = Path(__file__).parent / "cases"
GRADIENT = 1e-4
PITCH = 50.0

# Magic's .ext lines for a 4 x 4 array of 20 um units at a 50 um pitch, in units of 5 nm,
# written by the tests themselves: rows from y = 0 up, each unit named by its bottom plate
CENTROID = [["fa1", "fb1", "fa2", "fb2"], ["fa2", "fb2", "fa1", "fb1"],
            ["fb1", "fa1", "fb2", "fa2"], ["fb2", "fa2", "fb1", "fa1"]]
SIDE_BY_SIDE = [["fa1", "fb1", "fa2", "fb2"]] * 4

# dummies and boost capacitors, which the figure must leave out
OTHERS = [(-9960, 40, 4000, "tss", "vss"), (-9960, 30040, 4000, "tss", "vss"),
          (40040, 40, 4000, "tss", "vss"), (40040, 30040, 4000, "tss", "vss"),
          (40, 50040, 2000, "ta", "ba"), (10040, 50040, 2000, "tb", "bb"),
          (20040, 50040, 1000, "tb1", "gb1"), (30040, 50040, 1000, "ta1", "ga1")]


def device(x, y, size, top, bottom):
    return (f'device csubckt sky130_fd_pr__cap_mim_m3_1 {x} {y} {x + 1} {y + 1} w={size} l={size} '
            f'"None" "{top}" 15680 0 "{bottom}" 0 17837760,16904')


def extraction(rows, others=OTHERS, style="ngspice(si)", scale="1000 1 0.5", moved=None):
    lines = ["timestamp 0", "version 8.3", "tech sky130A", f"style {style}", f"scale {scale}",
             "parameters sky130_fd_pr__cap_mim_m3_1 w=w l=l",
             'substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0 0 0']
    for row, nets in enumerate(rows):
        for column, bottom in enumerate(nets):
            x, y = 40 + 10000 * column, 40 + 10000 * row
            if moved and moved[0] == (column, row):
                x, y = 40 + 10000 * moved[1][0], 40 + 10000 * moved[1][1]
            lines.append(device(x, y, 4000, "t" + bottom[1:], bottom))
    lines += [device(*other) for other in others]
    return "\n".join(lines) + "\n"


def case_text(name):
    if name == "centroid.ext":
        return extraction(CENTROID)
    if name == "moved.ext":
        # the fa1 unit at the corner (0, 0) moved to (4, 4) pitches
        return extraction(CENTROID, moved=((0, 0), (4, 4)))
    if name == "unbalanced.ext":
        rows = [list(nets) for nets in CENTROID]
        rows[0][1] = "fa1"
        return extraction(rows)
    if name == "garbled.ext":
        return extraction(CENTROID).replace("10040 10040 10041", "1OO40 10040 10041", 1)
    if name == "truncated.ext":
        return extraction(CENTROID)[:1560]
    if name == "side_by_side.ext":
        return extraction(SIDE_BY_SIDE, others=[])
    if name == "plain_style.ext":
        return extraction(SIDE_BY_SIDE, others=[], style="ngspice()", scale="1000 1 500000")
    raise KeyError(name)


@pytest.fixture
def cases(tmp_path):
    def write(name):
        path = tmp_path / name
        if name != "missing.ext":
            path.write_text(case_text(name))
        return path
    return write


def figure(path, gradient=(GRADIENT, GRADIENT)):
    centres, sizes, owners = read_units(path)
    check_array(sizes, owners)
    return mismatch_pct(capacitances(centres, owners, gradient=gradient))


def printed(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


def test_units_read_from_extraction(cases):
    centres, sizes, owners = read_units(cases("centroid.ext"))
    assert len(owners) == 16
    assert np.allclose(sizes, 20.0)
    # lower-left corner at 40 units of 5 nm, plus half of the 20 um unit
    assert centres[0] == pytest.approx([10.2, 10.2])
    assert owners[:4] == FLYING


@pytest.mark.parametrize("gradient", [(GRADIENT, GRADIENT), (GRADIENT, 0), (0, -GRADIENT),
                                      (-3e-4, 7e-5), (1e-2, 1e-2)])
def test_common_centroid_is_exact_under_any_gradient(gradient, cases):
    assert figure(cases("centroid.ext"), gradient) == pytest.approx(0, abs=1e-9)


def test_side_by_side_columns(cases):
    # one column a capacitor, columns 50 um apart: about the array's centre the
    # columns sit at -75, -25, 25 and 75 um, so C = 4 C0 (1 + g x) and the y
    # gradient adds the same to all four.
    # largest difference 4 C0 g (75 + 75) over a mean of 4 C0 is 150 g = 1.5%
    assert figure(cases("side_by_side.ext")) == pytest.approx(1.5, rel=1e-9)

    centres, _, owners = read_units(cases("side_by_side.ext"))
    values = capacitances(centres, owners, gradient=(GRADIENT, GRADIENT))
    assert values == pytest.approx(4 * (1 + GRADIENT * np.array([-75, -25, 25, 75])), rel=1e-12)


def test_moved_unit(cases):
    # one fa1 unit moved from the corner (0, 0) to (4, 4) pitches: the array's
    # centre moves a sixteenth of that, so about it fa1's units sum to 3 pitches
    # in x and in y and every other capacitor's to -1.
    # fa1 = C0 (4 + 6 g p), the others C0 (4 - 2 g p): 8 g p C0 over 4 C0 is 2 g p = 1.0%
    assert figure(cases("moved.ext")) == pytest.approx(100 * 2 * GRADIENT * PITCH, rel=1e-9)
    assert figure(cases("moved.ext")) == pytest.approx(1.0, rel=1e-9)

    # the x and y shifts cancel when the gradients are opposed
    assert figure(cases("moved.ext"), (GRADIENT, -GRADIENT)) == pytest.approx(0, abs=1e-9)


def test_main_prints_the_figure(capsys, cases):
    assert main([str(cases("moved.ext"))]) == 0
    figures = printed(capsys)
    assert figures["match_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dev_fa1_pct"] == pytest.approx(0.75, abs=1e-6)
    assert figures["dev_fb2_pct"] == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("name", ["truncated.ext", "garbled.ext", "unbalanced.ext",
                                  "plain_style.ext", "missing.ext"])
def test_unreadable_or_wrong_array_fails(name, capsys, cases):
    assert main([str(cases(name))]) != 0
    assert "match_pct" not in capsys.readouterr().out


def test_netlist_agrees(capsys, cases):
    args = [str(cases("centroid.ext")), "--cell", "pump", "--netlist"]
    assert main(args + [str(CASES / "pump_extracted.spice")]) == 0
    assert printed(capsys)["match_pct"] == pytest.approx(0, abs=1e-6)

    # a flying unit missing from the netlist
    assert main(args + [str(CASES / "pump_short.spice")]) != 0
    assert "match_pct" not in capsys.readouterr().out


def test_wrong_array_raises(cases):
    with pytest.raises(LayoutError, match="fa1 5, fb1 3"):
        figure(cases("unbalanced.ext"))


def test_unreadable_layout_fails(tmp_path, capsys):
    broken = tmp_path / "broken.mag"
    broken.write_text("magic\ntech sky130A\n<< metal3 >>\nrect 0 0\n")
    assert main([str(broken), "--run", str(tmp_path / "run")]) != 0
    assert "match_pct" not in capsys.readouterr().out
