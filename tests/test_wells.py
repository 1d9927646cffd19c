import importlib.util
from pathlib import Path

import pytest

from titrate.matching import LayoutError

SPEC = importlib.util.spec_from_file_location("wells", Path(__file__).parent.parent / "layout" / "wells.py")
wells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wells)

CLASSES = "4400000 2200000 950000 3050000 120000 197000"


def node(name, pwell=(0, 0), dnwell=(0, 0), nwell=(0, 0)):
    pairs = [*pwell, *dnwell, *nwell, 0, 0, 0, 0, 0, 0]
    return f'node "{name}" 10 100.5 0 0 pw ' + " ".join(str(value) for value in pairs)


def extraction(nodes, style="ngspice(si)", scale="1000 1 0.5", classes=CLASSES):
    # Magic's .ext lines in units of 5 nm, written by the tests themselves
    lines = ["timestamp 0", "version 8.3", "tech sky130A", f"style {style}", f"scale {scale}",
             f"resistclasses {classes}"]
    return "\n".join(lines + nodes) + "\n"


def test_known_wells(tmp_path):
    # a 20 x 40 um p-well and a 30 x 60 um deep n-well with a 2 um wide n-well ring
    text = extraction([node("mid", pwell=(4000 * 8000, 2 * (4000 + 8000))),
                       node("VDD", dnwell=(6000 * 12000, 2 * (6000 + 12000)), nwell=(1000, 200)),
                       node("fa1")])
    path = tmp_path / "pump_flat.ext"
    path.write_text(text)
    found = wells.read_wells(path)
    assert set(found) == {("pwell", "mid"), ("dnwell", "VDD")}
    assert found[("pwell", "mid")] == pytest.approx((800.0, 120.0))
    assert found[("dnwell", "VDD")] == pytest.approx((1800.0, 180.0))


def test_printed_figures(tmp_path, capsys):
    path = tmp_path / "pump_flat.ext"
    path.write_text(extraction([node("vout", pwell=(400 * 400, 1600))]))
    assert wells.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "pwell_vout_area_um2 = 4.00" in out
    assert "pwell_vout_perim_um = 8.00" in out


def test_plain_style_fails(tmp_path):
    path = tmp_path / "pump_flat.ext"
    path.write_text(extraction([node("mid", pwell=(100, 40))], style="ngspice()"))
    with pytest.raises(LayoutError):
        wells.read_wells(path)


def test_other_classes_fail(tmp_path):
    path = tmp_path / "pump_flat.ext"
    path.write_text(extraction([node("mid", pwell=(100, 40))], classes="950000 4400000 2200000"))
    with pytest.raises(LayoutError):
        wells.read_wells(path)


def test_no_pwell_fails(tmp_path):
    path = tmp_path / "pump_flat.ext"
    path.write_text(extraction([node("VDD", dnwell=(100, 40))]))
    assert wells.main([str(path)]) == 1
