from pathlib import Path

import numpy as np
import pytest

from titrate.matching import (FLYING, LayoutError, capacitances, check_array, main,
                              mismatch_pct, read_units)

CASES = Path(__file__).parent / "cases"
GRADIENT = 1e-4
PITCH = 50.0


def figure(name, gradient=(GRADIENT, GRADIENT)):
    centres, sizes, owners = read_units(CASES / name)
    check_array(sizes, owners)
    return mismatch_pct(capacitances(centres, owners, gradient=gradient))


def printed(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


def test_units_read_from_extraction():
    centres, sizes, owners = read_units(CASES / "centroid.ext")
    assert len(owners) == 16
    assert np.allclose(sizes, 20.0)
    # lower-left corner at 40 units of 5 nm, plus half of the 20 um unit
    assert centres[0] == pytest.approx([10.2, 10.2])
    assert owners[:4] == FLYING


@pytest.mark.parametrize("gradient", [(GRADIENT, GRADIENT), (GRADIENT, 0), (0, -GRADIENT),
                                      (-3e-4, 7e-5), (1e-2, 1e-2)])
def test_common_centroid_is_exact_under_any_gradient(gradient):
    assert figure("centroid.ext", gradient) == pytest.approx(0, abs=1e-9)


def test_side_by_side_columns():
    # one column a capacitor, columns 50 um apart: about the array's centre the
    # columns sit at -75, -25, 25 and 75 um, so C = 4 C0 (1 + g x) and the y
    # gradient adds the same to all four.
    # largest difference 4 C0 g (75 + 75) over a mean of 4 C0 is 150 g = 1.5%
    assert figure("side_by_side.ext") == pytest.approx(1.5, rel=1e-9)

    centres, _, owners = read_units(CASES / "side_by_side.ext")
    values = capacitances(centres, owners, gradient=(GRADIENT, GRADIENT))
    assert values == pytest.approx(4 * (1 + GRADIENT * np.array([-75, -25, 25, 75])), rel=1e-12)


def test_moved_unit():
    # one fa1 unit moved from the corner (0, 0) to (4, 4) pitches: the array's
    # centre moves a sixteenth of that, so about it fa1's units sum to 3 pitches
    # in x and in y and every other capacitor's to -1.
    # fa1 = C0 (4 + 6 g p), the others C0 (4 - 2 g p): 8 g p C0 over 4 C0 is 2 g p = 1.0%
    assert figure("moved.ext") == pytest.approx(100 * 2 * GRADIENT * PITCH, rel=1e-9)
    assert figure("moved.ext") == pytest.approx(1.0, rel=1e-9)

    # the x and y shifts cancel when the gradients are opposed
    assert figure("moved.ext", (GRADIENT, -GRADIENT)) == pytest.approx(0, abs=1e-9)


def test_main_prints_the_figure(capsys):
    assert main([str(CASES / "moved.ext")]) == 0
    figures = printed(capsys)
    assert figures["match_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dev_fa1_pct"] == pytest.approx(0.75, abs=1e-6)
    assert figures["dev_fb2_pct"] == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("name", ["truncated.ext", "garbled.ext", "unbalanced.ext",
                                  "plain_style.ext", "missing.ext"])
def test_unreadable_or_wrong_array_fails(name, capsys):
    assert main([str(CASES / name)]) != 0
    assert "match_pct" not in capsys.readouterr().out


def test_netlist_agrees(capsys):
    args = [str(CASES / "centroid.ext"), "--cell", "pump", "--netlist"]
    assert main(args + [str(CASES / "pump_extracted.spice")]) == 0
    assert printed(capsys)["match_pct"] == pytest.approx(0, abs=1e-6)

    # a flying unit missing from the netlist
    assert main(args + [str(CASES / "pump_short.spice")]) != 0
    assert "match_pct" not in capsys.readouterr().out


def test_wrong_array_raises():
    with pytest.raises(LayoutError, match="fa1 5, fb1 3"):
        figure("unbalanced.ext")


# drawn with the kit's generator: 10 um units at a 15 um pitch, extracted by Magic

def test_drawn_common_centroid(tmp_path, capsys):
    assert main([str(CASES / "mim_centroid.mag"), "--run", str(tmp_path)]) == 0
    assert printed(capsys)["match_pct"] == pytest.approx(0, abs=1e-6)


def test_drawn_moved_unit(tmp_path, capsys):
    # as test_moved_unit with a 15 um pitch: 2 g p = 0.3%
    assert main([str(CASES / "mim_moved.mag"), "--run", str(tmp_path)]) == 0
    assert printed(capsys)["match_pct"] == pytest.approx(0.3, abs=1e-6)


def test_unreadable_layout_fails(tmp_path, capsys):
    broken = tmp_path / "broken.mag"
    broken.write_text((CASES / "mim_centroid.mag").read_text()[:2000])
    assert main([str(broken), "--run", str(tmp_path / "run")]) != 0
    assert "match_pct" not in capsys.readouterr().out
