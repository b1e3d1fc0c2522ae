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
    assert len(table) == 24                                          # tap1..tap7, three t-arm midpoints, m4, out: p and n
    for net, (segs, devs, caps) in table.items():
        assert all(um > 0 for _, _, um, _ in segs)


# the core's own table on a cut of the redrawn core: the shared bus m4, the output pin, x8's midpoint
TAIL = ("m4{s}", "out{s}", "x8_m{s}")


def run_tail(lines):
    table = wi.expand({k: wi.SEGMENTS[k] for k in TAIL}, {k: wi.DEVICES[k] for k in TAIL}, wi.CAPS)
    return wi.insert(lines, wi.L_PER_UM, table)


def path_l(inductors, net, node):
    """series L from the net's pin or root to one of its nodes"""
    up = {b: (a, val) for n, a, b, _, val in inductors if n == net}
    total = 0.0
    while node:
        node, val = up[node]
        total += val
    return total


def test_redrawn_output_half_lands_between_the_right_devices():
    lines, inductors = run_tail(open(CASES / "wiring_tail.spice").readlines())
    dev = devices(lines)
    assert dev["X5"] == ["outp_wsw", "x2_gsep", "m4p", "vss"]        # pi2's series switch: the shared bus is m4's root
    assert dev["X69"] == ["m4p", "x4_gsep", "tap7p", "vss"]          # pi4's meets it there, no L between the two
    assert dev["X392"] == ["m4p_wrs2", "outp_wr", "vss"]             # pi2's series resistor, a pad row each side
    assert dev["X76"] == ["tap7p", "m4p_wrs4", "vss"]
    assert dev["X64"][0] == "m4p_wa4" and dev["X275"][0] == "m4p_wa2" and dev["X485"][0] == "m4p_wcm"
    assert dev["X239"] == ["outn_wf", "x1_gs", "outp_wf", "vss"]     # the fine bits across the pair at the column's foot
    assert dev["X9"] == ["outp_wf", "x05_gs", "outn_wf", "vss"]
    assert dev["X20"][0] == "outp_wft" and dev["X323"][1] == dev["X337"][1] == "outp_wft"
    assert dev["X427"][0] == "m4p_wa4" and dev["X100"][0] == "m4p_wa2"   # the pi arms' caps beside their arms
    assert dev["X190"] == ["outp_wc", "x2_aop"] and dev["X276"] == ["outn_wc", "x2_aon"]
    assert dev["X89"] == ["x8_mp_wc", "x8_sp"] and dev["X437"] == ["x8_mn_wc", "x8_sn"]
    assert dev["X496"][1] == dev["X519"][0] == "x8_mp"               # the t arms and shunt resistor on the bar
    um = wi.L_PER_UM
    assert path_l(inductors, "outp", "f") == pytest.approx((6.37 + 15.53 + 10.5 + 8.4) * um)
    assert path_l(inductors, "outn", "sw") == pytest.approx(12.74 / 12 * um)
    assert path_l(inductors, "m4p", "a4") == pytest.approx((5.27 + 11.38 + 4.12 + 4.15 + 2.23 + 5.47) * um)
    assert path_l(inductors, "m4n", "rs2") == pytest.approx((5.27 + 11.38 + 5.70) * um)
    assert path_l(inductors, "x8_mp", "c") == pytest.approx((3.38 + 17.64 / 3) * um)
    assert len(inductors) == 2 * (8 + 6 + 1)
    caps = {ln.split()[0]: ln.split()[1:] for ln in lines if ln.startswith("Cw")}
    assert len([c for c in caps if c.startswith("Cw405_")]) == 16     # m4 to out: four nodes by four
    assert caps["Cw965_01"] == ["vss", "x8_mp_wc", "4.96054e-15"]


def test_redrawn_output_half_missing_fine_bit_fails():
    lines = [ln for ln in open(CASES / "wiring_tail.spice") if not ln.startswith("X9 ")]
    with pytest.raises(wi.TableError, match="outp: entry f .*found 0 of 1"):
        run_tail(lines)
    lines = [ln.replace("w=1.8e-06", "w=2e-06") for ln in open(CASES / "wiring_tail.spice")]
    with pytest.raises(wi.TableError, match="X9 "):                  # sh05 is told from sh1 by its width
        run_tail(lines)


def test_trial_config_lists_the_l_netlist_as_the_core_schematic():
    import tomllib
    import wiring_trial
    text = (ROOT / "signoff" / "giastep.toml").read_text()
    cfg = tomllib.loads(wiring_trial.scratch_config(text, "build/wiring/core_l.spice"))
    core = [c for c in cfg["cell"] if c["name"] == "core"]
    assert core == [{"name": "core", "schematic": ["build/wiring/core_l.spice"]}]
    assert cfg["bench"] == tomllib.loads(text)["bench"]
    out = ("sparam ss_hot: il_ref_db=4.631, s22_db=-8.4418\nsteps ss_hot: step_min_db=0.4293\n"
           "func ss_hot: code_err_db=1.48\nrow s11, met\n")
    assert wiring_trial.figures(out) == {("sparam", "ss_hot"): {"il_ref_db": 4.631, "s22_db": -8.4418},
                                         ("steps", "ss_hot"): {"step_min_db": 0.4293},
                                         ("func", "ss_hot"): {"code_err_db": 1.48}}
