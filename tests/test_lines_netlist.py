import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lines_netlist  # noqa: E402

LINES = """* two inductors
.subckt lines a b c
+ vss
XL1p a b vss inductor2 w=10u s=2.1u d=80u nr_r=1   $ a comment
XL1n b c vss inductor2 w=10u s=2.1u d=90u nr_r=1 lxp=7p lxm=9p
.ends lines
"""
LEADS = """* lines_leads, extracted by Magic
.subckt lines_leads a b c vss
Cw0 a vss 1.5e-14
Cw1 a b 2e-15
.ends
"""
ROWS = [dict(instance="xl1p", terminal="p", end="a", length_um="100", l_ph="30"),
        dict(instance="xl1p", terminal="m", end="b", length_um="250", l_ph="120"),
        dict(instance="xl1n", terminal="p", end="b", length_um="50", l_ph="12.5"),
        dict(instance="xl1n", terminal="m", end="c", length_um="10", l_ph="0")]


def body(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*."]


def test_each_terminal_through_its_lead():
    out = body(lines_netlist.build(LINES, LEADS, ROWS))
    r = {f[0]: f for f in out if f[0][0] == "R"}
    # 100 um of 10 um TopMetal2 at 11 mohm a square: 0.11 ohm; 250 um: 0.275 ohm, not the other way round
    assert r["Rxl1p_p"][1:3] == ["a", "xl1p_p"] and float(r["Rxl1p_p"][3]) == pytest.approx(0.11)
    assert r["Rxl1p_m"][1:3] == ["b", "xl1p_m"] and float(r["Rxl1p_m"][3]) == pytest.approx(0.275)
    x = {f[0]: f for f in out if f[0][0] == "X"}
    assert x["XL1P"][1:5] == ["xl1p_p", "xl1p_m", "vss", "inductor2"]
    # each end's lead inductance from the layout's table, in place of the schematic's own lxp and lxm
    assert x["XL1P"][5:] == ["w=10u", "s=2.1u", "d=80u", "nr_r=1", "lxp=30p", "lxm=120p"]
    assert x["XL1N"][5:] == ["w=10u", "s=2.1u", "d=90u", "nr_r=1", "lxp=12.5p", "lxm=0p"]


def test_magic_capacitance_is_kept_and_ports_follow_the_block():
    text = lines_netlist.build(LINES, LEADS, ROWS)
    assert ".subckt lines a b c vss" in text
    assert "Cw0 a vss 1.5e-14" in text and "Cw1 a b 2e-15" in text


def test_a_missing_lead_fails():
    with pytest.raises(lines_netlist.NetlistError, match="missing"):
        lines_netlist.build(LINES, LEADS, ROWS[:3])


def test_an_unknown_instance_fails():
    rows = ROWS + [dict(instance="xl9p", terminal="p", end="a", length_um="5", l_ph="2")]
    with pytest.raises(lines_netlist.NetlistError, match="unknown"):
        lines_netlist.build(LINES, LEADS, rows)


@pytest.mark.parametrize("length", ["", "1x0", "-3", "0"])
def test_a_garbled_length_fails(length):
    rows = [dict(r) for r in ROWS]
    rows[1]["length_um"] = length
    with pytest.raises(lines_netlist.NetlistError):
        lines_netlist.build(LINES, LEADS, rows)


@pytest.mark.parametrize("lph", ["", "x", "-1", "500"])
def test_a_garbled_inductance_fails(lph):
    rows = [dict(r) for r in ROWS]
    rows[0]["l_ph"] = lph
    with pytest.raises(lines_netlist.NetlistError):
        lines_netlist.build(LINES, LEADS, rows)


def test_leads_with_a_device_fail():
    leads = LEADS.replace("Cw1 a b 2e-15", "X0 a b vss sg13_lv_nmos w=1u l=0.13u")
    with pytest.raises(lines_netlist.NetlistError, match="more than capacitors"):
        lines_netlist.build(LINES, leads, ROWS)


def test_leads_with_other_ports_fail():
    with pytest.raises(lines_netlist.NetlistError, match="ports"):
        lines_netlist.build(LINES, LEADS.replace("a b c vss", "a b vss c"), ROWS)


def test_a_garbled_capacitance_fails():
    with pytest.raises(lines_netlist.NetlistError, match="capacitance"):
        lines_netlist.build(LINES, LEADS.replace("1.5e-14", "1.5x-14"), ROWS)


def test_an_other_device_in_lines_fails():
    with pytest.raises(lines_netlist.NetlistError, match="inductor2"):
        lines_netlist.build(LINES.replace("inductor2 w=10u s=2.1u d=90u", "ind2 w=10u s=2.1u d=90u"), LEADS, ROWS)


def test_missing_files_fail(tmp_path):
    code = lines_netlist.main(["--lines", str(tmp_path / "no.sp"), "--leads", str(tmp_path / "no.spice"),
                               "--table", str(tmp_path / "no.csv"), "-o", str(tmp_path / "out.spice")])
    assert code == 1 and not (tmp_path / "out.spice").exists()
