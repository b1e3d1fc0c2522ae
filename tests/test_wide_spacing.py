"""scripts/wide_spacing.py on small layouts written here, each with a known answer."""
import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wide_spacing  # noqa: E402

TM2, M1, IND = (134, 0), (8, 0), (27, 0)


def gds(path, boxes, top="top"):
    """boxes: [(layer, x1, y1, x2, y2)] in um, in one cell"""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for layer, *box in boxes:
        cell.shapes(ly.layer(*layer)).insert(db.DBox(*box))
    ly.write(str(path))
    return str(path)


def found(result):
    return {name: where for name, where in result if where}


def pair(gap, run=60.0, width=10.0, layer=TM2):
    """two lines side by side, the lower one's top edge at y 0"""
    return [(layer, 0, -width, run, 0), (layer, 0, gap, run, gap + width)]


@pytest.mark.parametrize("gap, n", [(2.1, 1), (4.9, 1), (5.0, 0), (6.0, 0)])
def test_topmetal2_pair_by_its_gap(tmp_path, gap, n):
    got = found(wide_spacing.check(gds(tmp_path / "a.gds", pair(gap))))
    assert list(got) == (["TM2.bR"] if n else [])
    if n:
        assert got["TM2.bR"] == [pytest.approx((30.0, gap / 2))]


@pytest.mark.parametrize("run, width, n", [(60, 10, 1), (45, 10, 0), (60, 5.0, 0), (60, 5.2, 1)])
def test_topmetal2_run_and_width(tmp_path, run, width, n):
    got = found(wide_spacing.check(gds(tmp_path / "a.gds", pair(2.1, run, width))))
    assert len(got.get("TM2.bR", [])) == n


def test_one_wide_line_is_enough_in_either_order(tmp_path):
    narrow_above = [(TM2, 0, -10, 60, 0), (TM2, 0, 2.1, 60, 4.1)]
    narrow_below = [(TM2, 0, -2, 60, 0), (TM2, 0, 2.1, 60, 12.1)]
    for name, boxes in (("a", narrow_above), ("b", narrow_below)):
        assert len(found(wide_spacing.check(gds(tmp_path / f"{name}.gds", boxes)))["TM2.bR"]) == 1


def test_inductor_marker_leaves_topmetal2_out(tmp_path):
    boxes = pair(2.1) + [(IND, -5, -20, 65, 20)]
    assert found(wide_spacing.check(gds(tmp_path / "a.gds", boxes))) == {}


def test_metal1_wide_line(tmp_path):
    # a 0.4 um strip 0.20 um from a 2 um column along 60 um, as the macro's vgh strip was: M1.e once
    boxes = [(M1, 0, 0, 0.4, 60), (M1, 0.6, 0, 2.6, 60)]
    got = found(wide_spacing.check(gds(tmp_path / "a.gds", boxes)))
    assert list(got) == ["M1.e"] and got["M1.e"] == [pytest.approx((0.5, 30.0))]
    boxes = [(M1, 0, 0, 0.4, 60), (M1, 0.65, 0, 2.65, 60)]
    assert found(wide_spacing.check(gds(tmp_path / "b.gds", boxes))) == {}


def test_metal3_uses_the_metal_n_rule(tmp_path):
    boxes = [((30, 0), 0, 0, 0.5, 20), ((30, 0), 0.72, 0, 1.22, 20)]
    assert list(found(wide_spacing.check(gds(tmp_path / "a.gds", boxes)))) == ["M3.e"]


def test_values_come_from_the_rule_file(tmp_path):
    values = wide_spacing.rule_values()
    assert values["TM2_bR"] == 5.0 and values["M1_e"] == 0.22
    values = dict(values, TM2_bR=2.0)
    assert found(wide_spacing.check(gds(tmp_path / "a.gds", pair(2.1)), values=values)) == {}


def test_main_exit_codes(tmp_path, capsys):
    assert wide_spacing.main([gds(tmp_path / "a.gds", pair(2.1))]) == 1
    assert "TM2.bR: 1 at (30, 1.05)" in capsys.readouterr().out
    assert wide_spacing.main([gds(tmp_path / "b.gds", pair(5.0))]) == 0


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(wide_spacing.CheckError):
        wide_spacing.check(str(tmp_path / "none.gds"))
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout at all")
    assert wide_spacing.main([str(bad)]) == 2
    path = gds(tmp_path / "a.gds", pair(2.1))
    with pytest.raises(wide_spacing.CheckError, match="no cell"):
        wide_spacing.check(path, top="nocell")
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps({"drc_rules": {"M1_e": 0.22}}))
    with pytest.raises(wide_spacing.CheckError, match="no positive value"):
        wide_spacing.rule_values(str(rules))
    rules.write_text("{")
    with pytest.raises(wide_spacing.CheckError):
        wide_spacing.rule_values(str(rules))
