import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import wiring_inductance as wi  # noqa: E402

# tap1 as in the core's table, cut down: the pin, the switch a stub away, the bridge and arm beyond
SEGMENTS = {"tap1{s}": [("", "sw", 10.0, "stub"), ("sw", "br", 4.0, "bridge lead"), ("sw", "arm", 6.0, "arm lead")]}
DEVICES = {"tap1{s}": [("sw", "sg13_lv_nmos", "tap2{s}", None, 1), ("br", "rppd", "tap2{s}", None, 1),
                       ("arm", "rppd", "m{s}", None, 1), ("sw", "rppd", "vss", None, 1)]}
L_UM = 0.5e-12


def run(lines):
    return wi.insert(lines, L_UM, wi.expand(SEGMENTS, DEVICES, {}))


def devices(lines):
    return {d[0]: d[1] for d in map(wi.parse_device, lines) if d}


def test_l_lands_between_the_right_devices():
    lines, inductors = run(open(CASES / "wiring_core.spice").readlines())
    dev = devices(lines)
    assert dev["X23"] == ["tap2p", "g", "tap1p_wsw", "vss"]          # switch on the far side of the stub
    assert dev["X4"] == ["tap1n_wsw", "g", "tap2n", "vss"]
    assert dev["X180"] == ["tap1p_wbr", "tap2p", "vss"] and dev["X503"] == ["tap2n", "tap1n_wbr", "vss"]
    assert dev["X59"][0] == "tap1p_warm" and dev["X338"][1] == "tap1n_warm"
    assert dev["X452"][1] == "tap1p_wsw"
    ls = {ln.split()[0]: ln.split()[1:4] for ln in lines if ln.startswith("Lw_")}
    assert ls["Lw_tap1p_sw"][:2] == ["tap1p", "tap1p_wsw"] and float(ls["Lw_tap1p_sw"][2]) == pytest.approx(5e-12)
    assert ls["Lw_tap1n_br"][:2] == ["tap1n_wsw", "tap1n_wbr"] and float(ls["Lw_tap1n_br"][2]) == pytest.approx(2e-12)
    assert float(ls["Lw_tap1p_arm"][2]) == pytest.approx(3e-12)
    assert len(inductors) == 6
    # the pin keeps its name as a port, the capacitance moves to the switch node
    assert lines[1].split()[1:4] == ["core", "tap1p", "tap1n"]
    caps = {ln.split()[0]: ln.split()[1:] for ln in lines if ln.startswith("Cw")}
    assert caps == {"Cw1_00": ["tap1p_wsw", "vss", "2e-15"], "Cw2_00": ["tap1p_wsw", "tap1n_wsw", "1e-15"]}
    assert lines[-1].startswith(".ends")


def test_missing_device_fails():
    lines = [ln for ln in open(CASES / "wiring_core.spice") if not ln.startswith("X59 ")]
    with pytest.raises(wi.TableError, match="tap1p: entry arm"):
        run(lines)


def test_device_not_in_the_table_fails():
    lines = open(CASES / "wiring_core.spice").readlines()
    lines.insert(2, "X999 tap1p other vss rppd l=1u w=1u b=0\n")
    with pytest.raises(wi.TableError, match="X999"):
        run(lines)


def test_core_table_is_a_tree_for_every_net():
    table = wi.expand()
    assert len(table) == 18                                          # tap1..tap7, m4, out: p and n
    for net, (segs, devs, caps) in table.items():
        assert all(um > 0 for _, _, um, _ in segs)


def test_trial_config_lists_the_l_netlist_as_the_core_schematic():
    import tomllib
    import wiring_trial
    text = (ROOT / "signoff" / "giastep.toml").read_text()
    cfg = tomllib.loads(wiring_trial.scratch_config(text, "build/wiring/core_l.spice"))
    core = [c for c in cfg["cell"] if c["name"] == "core"]
    assert core == [{"name": "core", "schematic": ["build/wiring/core_l.spice"]}]
    assert cfg["bench"] == tomllib.loads(text)["bench"]
    out = "sparam ss_hot: il_ref_db=4.631, s22_db=-8.4418\nsteps ss_hot: step_min_db=0.4293\nrow s11, met\n"
    assert wiring_trial.figures(out) == {("sparam", "ss_hot"): {"il_ref_db": 4.631, "s22_db": -8.4418},
                                         ("steps", "ss_hot"): {"step_min_db": 0.4293}}
