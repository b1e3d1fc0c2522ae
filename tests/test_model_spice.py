import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, chain, report, spice  # noqa: E402
from rf import MeasurementError  # noqa: E402
import mixedmode  # noqa: E402


def write_block(path, s, frequency):
    """A wrdata file of a four-port: frequency, then each S_ij as real and imaginary columns."""
    names = spice.VECTORS
    columns = [frequency]
    for i in range(4):
        for j in range(4):
            columns += [s[:, i, j].real, s[:, i, j].imag]
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")


def write_state(path, frequency, gain_db):
    """A steps-bench state file: each line a matched through of the gain (one, or one a frequency)."""
    through = 10 ** (np.broadcast_to(np.asarray(gain_db, dtype=float), (len(frequency),)) / 20)
    header = "frequency " + " ".join(f"{name} {name}" for name in mixedmode.COLUMNS)
    rows = [f"{f:.6e} " + " ".join(f"{a if name in ('s_2_1', 's_4_3') else 0.0:.12e} 0" for name in mixedmode.COLUMNS)
            for f, a in zip(frequency, through)]
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")


def matched(db, frequency):
    a = 10 ** (-db / 20)
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    s[:, 0, 2] = s[:, 2, 0] = s[:, 1, 3] = s[:, 3, 1] = a
    return s


def write_run(folder, frequency, extra_db=0.0):
    """Files of a run of the bench: every block a matched pad; the bt8 sections 8 dB when on, the tail
    0.5 dB a step of its state, its 0.5 dB bit off by extra_db."""
    for section in chain.sections():
        for state, name in zip(section.states, spice.data_files(section)):
            db = 8.0 * state if section.name != "tail" else 0.5 * state + extra_db * (state & 1)
            write_block(folder / name, matched(db, frequency), frequency)
    for inductor in chain.inductors():
        write_block(folder / f"{inductor.name}.dat", matched(0.0, frequency), frequency)
    (folder / bench.CORNER_FILE).write_text(json.dumps({"corner": "tt", "temp": 16.85}))


def test_blocks_round_trip(tmp_path):
    frequency = np.array([1e9, 6e9, 10e9])
    write_run(tmp_path, frequency)
    blocks = spice.read_blocks(tmp_path)
    assert set(blocks) == {("x16a", 0), ("x16a", 1), ("x16b", 0), ("x16b", 1), ("x8", 0), ("x8", 1),
                           *(("tail", state) for state in range(16)), "l1", "l2", "l3", "l4", "l5"}
    assert np.allclose(blocks["tail", 9].s[:, 2, 0], 10 ** (-4.5 / 20))
    loss = chain.attenuation_db(chain.states(blocks))
    # two bt8 sections on the 16 dB bit and one on the 8 dB bit
    assert np.allclose(loss[32], 16.0) and np.allclose(loss[16], 8.0) and np.allclose(loss[63], 31.5)
    assert chain.rms_amp_db(chain.states(blocks), 6e9) == pytest.approx(0.0, abs=1e-9)


def test_missing_block_file_fails(tmp_path):
    write_run(tmp_path, np.array([1e9, 6e9]))
    (tmp_path / "tail_7.dat").unlink()
    with pytest.raises(MeasurementError):
        spice.read_blocks(tmp_path)


def test_garbled_block_file_fails():
    with pytest.raises(MeasurementError):
        spice.four_port(CASES / "model_garbled.dat", "garbled")


def test_blocks_on_other_grids_fail(tmp_path):
    write_run(tmp_path, np.array([1e9, 6e9]))
    write_block(tmp_path / "l3.dat", matched(0.0, np.array([1e9, 7e9])), np.array([1e9, 7e9]))
    with pytest.raises(MeasurementError):
        spice.read_blocks(tmp_path)


PINS = spice.CORE_PINS


def ports_of(deck):
    return [line.split()[1] for line in deck.splitlines() if "portnum" in line]


def test_section_deck_has_the_core_between_its_pins():
    deck = spice.block_deck("x16b", "h.spice", "n.spice", PINS)
    assert ports_of(deck) == ["tap3p", "tap3n", "tap4p", "tap4n"]
    assert "xcore tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n outp outn " \
           "b5 b4 b3 b2 b1 b0 vdd vgh 0 core" in deck
    ends = [line.split()[1] for line in deck.splitlines() if line.startswith("r") and line.endswith(" 0 50")]
    assert ends == ["tap1p", "tap1n", "tap2p", "tap2n", "tap5p", "tap5n", "tap6p", "tap6n", "tap7p", "tap7n",
                    "outp", "outn"]
    assert "wrdata x16b_0.dat" in deck and "wrdata x16b_1.dat" in deck and "x16b_2.dat" not in deck
    assert deck.count("alter vk5") == 2 and "alter vk4" not in deck
    assert "circuits" not in deck


def test_tail_deck_steps_its_four_bits():
    deck = spice.block_deck("tail", "h", "n", PINS)
    assert ports_of(deck) == ["tap7p", "tap7n", "outp", "outn"]
    assert deck.count("sp lin") == 16 and "wrdata tail_15.dat" in deck
    # state 5 is 0101: b3 and b1 low, b2 and b0 high
    block = deck.split("wrdata tail_4.dat")[1].split("wrdata tail_5.dat")[0]
    assert [line for line in block.splitlines() if line.startswith("alter")] == [
        "alter vk3 dc = $&low", "alter vk2 dc = $&high", "alter vk1 dc = $&low", "alter vk0 dc = $&high"]


def test_section_deck_follows_the_netlist_port_order():
    order = PINS[::-1]
    deck = spice.block_deck("x8", "h", "n", order)
    assert "xcore 0 vgh vdd b0 b1 b2 b3 b4 b5 outn outp tap7n" in deck


def test_core_pins_from_a_netlist():
    text = "* netlist\n.subckt CORE tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n\n" \
           "+ tap6p tap6n tap7p tap7n outp outn b5 b4 b3 b2 b1 b0 vdd vgh vss\nr1 a b 1\n.ends core\n"
    assert spice.core_pins(text) == PINS


@pytest.mark.parametrize("text", ["* no core\n.subckt bt8 a b\n.ends\n",
                                  ".subckt core tap1p tap1n outp outn b5 vdd vss\n.ends\n",
                                  ".subckt core " + " ".join(PINS[:-1]) + " vbb\n.ends\n"])
def test_core_pins_missing_or_other_fail(text):
    with pytest.raises(MeasurementError):
        spice.core_pins(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spice.read_pins(tmp_path / "none.spice")


def test_a_netlist_without_lines_fails(tmp_path):
    (tmp_path / "n.spice").write_text(".subckt core " + " ".join(PINS) + "\n.ends\n")
    with pytest.raises(MeasurementError, match="lines"):
        spice.read_pins(tmp_path / "n.spice")


def test_lines_pins_from_a_netlist():
    text = ".subckt lines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p\n" \
           "+ tap6n tap7p tap7n outp outn rfout_p rfout_n vss\nXL1P a b vss inductor2 d=100u\n.ends lines\n"
    assert spice.lines_pins(text) == spice.LINES_PINS


def test_inductor_deck_has_the_netlist_lines_between_its_pins():
    deck = spice.block_deck("l2", "h.spice", "n.spice", PINS, spice.LINES_PINS)
    assert ports_of(deck) == ["tap2p", "tap2n", "tap3p", "tap3n"]
    assert ".include h.spice" in deck and ".include n.spice" in deck
    assert "xlines rfin_p rfin_n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n " \
           "tap7p tap7n outp outn rfout_p rfout_n 0 lines" in deck
    ends = [line.split()[1] for line in deck.splitlines() if line.startswith("r") and line.endswith(" 0 50")]
    assert ends == ["rfin_p", "rfin_n", "tap1p", "tap1n", "tap4p", "tap4n", "tap5p", "tap5n", "tap6p", "tap6n",
                    "tap7p", "tap7n", "outp", "outn", "rfout_p", "rfout_n"]
    assert "wrdata l2.dat" in deck and "circuits" not in deck


def test_inductor_deck_follows_the_netlist_port_order():
    deck = spice.block_deck("l5", "h", "n", PINS, spice.LINES_PINS[::-1])
    assert ports_of(deck) == ["outp", "outn", "rfout_p", "rfout_n"]
    assert "xlines 0 rfout_n rfout_p outn outp" in deck


def test_unknown_block_fails():
    with pytest.raises(MeasurementError):
        spice.block_deck("bt4", "h", "n", PINS)


def test_inline_drops_the_netlist_cells():
    defined = spice.read_subckts(CASES / "model_netlist.spice")
    assert defined == {"core", "bt8", "pi4", "ronref"}
    text = "\n".join(spice.inline(CASES / "model_deck.sp", defined))
    assert ".subckt top" in text and "xcore in out core" in text
    assert ".subckt core" not in text and "r1 a b 1" not in text and ".include" not in text


def test_inline_missing_include_fails(tmp_path):
    (tmp_path / "a.sp").write_text("title\n.include nowhere.inc\n")
    with pytest.raises(MeasurementError):
        spice.inline(tmp_path / "a.sp", set())


def test_chain_deck_is_the_steps_deck_on_the_corner_netlist():
    deck = spice.chain_deck("/h/header.spice", "/h/cells.spice", {"core", "ronref", "sg13g2_buf_1"})
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert sum(line.startswith(".include") for line in lines) == 2
    assert not any(line.lower().startswith(".param vdd") for line in lines)
    assert ".subckt chain rfin_p rfin_n rfout_p rfout_n b5 b4 b3 b2 b1 b0 vdd vss" in deck
    assert ".subckt core" not in deck and ".subckt ronref" not in deck
    assert "sp lin 3 6e9 12e9" in deck and "portnum 4" in deck


def test_failing_simulation_fails(tmp_path):
    (tmp_path / "a.sp").write_text("broken\nr1 a 0 1k\nx1 a 0 nothing\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        spice.run("a.sp", tmp_path, "a.log")


def test_transistor_chain_figure(tmp_path):
    # every state 0.5 dB a code; at 6 GHz code 5 is 0.3 dB too much (rms = 0.3 / 8), at 12 GHz code 9 is
    # 0.6 dB too much (rms 0.6 / 8), which the model's figure at 6 GHz must not see
    for code in range(64):
        at6 = -(0.5 * code + (0.3 if code == 5 else 0.0))
        at12 = -(0.5 * code + (0.6 if code == 9 else 0.0))
        write_state(tmp_path / f"sparam_{code}.dat", [6e9, 12e9], [at6, at12])
    assert bench.transistor_rms_amp_db(tmp_path) == pytest.approx(0.3 / 8, abs=1e-6)


def test_transistor_chain_at_another_frequency_fails(tmp_path):
    for code in range(64):
        write_state(tmp_path / f"sparam_{code}.dat", [5e9], -0.5 * code)
    with pytest.raises(MeasurementError):
        bench.transistor_rms_amp_db(tmp_path)


def test_bench_without_its_environment_prints_nothing(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""


def test_products(tmp_path):
    frequency = np.array([1e9, 6e9, 10e9])
    write_run(tmp_path, frequency)
    out = tmp_path / "out"
    assert report.main(["products", str(tmp_path), str(out)]) == 0
    assert len(list(out.glob("state_*.s2p"))) == 64
    text = (out / "state_63.s2p").read_text()
    assert "model figure" in text
    table = [line.split(",") for line in (out / "attenuation_phase.csv").read_text().splitlines()[2:]]
    assert len(table) == 64 * 3
    assert [float(v) for v in table[-1][2:]] == pytest.approx([31.5, 0.0], abs=1e-4)
    figure = [line.split(",") for line in (out / "noise_figure.csv").read_text().splitlines()[2:]]
    # matched pads at 290 K: the noise figure is the loss
    assert float(figure[-1][2]) == pytest.approx(31.5, abs=1e-4)


def test_products_without_corner_fail(tmp_path):
    write_run(tmp_path, np.array([1e9, 6e9]))
    (tmp_path / bench.CORNER_FILE).unlink()
    assert report.main(["products", str(tmp_path), str(tmp_path / "out")]) == 1


def test_records(tmp_path, capsys):
    frequency = np.array([1e9, 6e9, 10e9])
    write_run(tmp_path, frequency, extra_db=0.2)
    out = tmp_path / "out"
    assert report.main(["records", str(tmp_path), str(out)]) == 0
    rows = [line.split(",") for line in (out / "linearity.csv").read_text().splitlines()[2:]]
    assert float(rows[1][1]) == pytest.approx(0.2 * np.sqrt(0.5), abs=1e-4)
    steps = [line.split(",") for line in (out / "step_error.csv").read_text().splitlines()[2:]]
    assert steps[0][0] == "0-1" and float(steps[0][2]) == pytest.approx(0.2, abs=1e-4)
    assert float(steps[3][2]) == pytest.approx(-0.2, abs=1e-4)
    assert "step_max_db = 0.7000" in capsys.readouterr().out


@pytest.mark.parametrize("values", [[0.1, 0.3, 0.2], [0.3, 0.1, 0.2], [0.2, 0.1, 0.3]])
def test_worst_picks_the_extreme_in_any_order(values):
    rows = [(f, v) for f, v in zip([1e9, 2e9, 3e9], values)]
    assert report.worst(rows, 1)[1] == 0.3
    assert report.worst(rows, 1, largest=False)[1] == 0.1
