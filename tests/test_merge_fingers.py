import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] in "xX"}


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def test_fingers_of_one_switch_become_one_device():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert set(merged) == {"X0", "X3", "X4"}
    p = params(merged["X0"])
    assert merge_fingers.value(p["w"]) == pytest.approx(15e-6)
    assert p["ng"] == "3"
    assert merge_fingers.value(p["l"]) == pytest.approx(0.13e-6)


def test_a_turned_finger_adds_its_areas_to_the_right_terminal():
    # X0 and X2 have ad 1p at a, X1 has its 1p at a too, as its source: drain a gets 3p, source b 6p
    p = params(devices(merge_fingers.merge(CASE.read_text().splitlines()))["X0"])
    assert merge_fingers.value(p["ad"]) == pytest.approx(3e-12)
    assert merge_fingers.value(p["as"]) == pytest.approx(6e-12)
    assert merge_fingers.value(p["pd"]) == pytest.approx(12e-6)
    assert merge_fingers.value(p["ps"]) == pytest.approx(18e-6)


def test_other_gates_and_devices_are_kept():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    lone = devices(merged)["X3"]
    assert lone[2] == "h" and params(lone)["ng"] == "1"
    assert "X4 a vss vss rppd l=1u w=4u b=0" in merged
    assert "C0 a vss 1.5e-15" in merged and "C1 b g 2e-16" in merged


def test_values_read_with_their_prefixes():
    assert merge_fingers.value("0.95p") == pytest.approx(0.95e-12)
    assert merge_fingers.value("5u") == pytest.approx(5e-6)
    assert merge_fingers.value("1e-3") == pytest.approx(1e-3)


def test_garbled_and_missing_input_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt c a b\nX0 a g b vss sg13_lv_nmos w=five l=0.13u\n.ends c\n")
    assert merge_fingers.main([str(garbled), "-o", str(tmp_path / "out.spice")]) == 1
    nosub = tmp_path / "nosub.spice"
    nosub.write_text("C0 a b 1e-15\n")
    assert merge_fingers.main([str(nosub), "-o", str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_device_without_length_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt c a b", "X0 a g b vss sg13_lv_nmos w=5u", ".ends c"])
