import numpy as np
import pytest

from wavefiles import LOG_NOISE, run_post, write_table

import idle_post

T0 = 10e-9
TSTATE = 20e-9
VDD = 1.2
STATES = idle_post.STATES + 1  # the 64 codes, then power-down


def gate_levels(code, bit_of=lambda bit: bit, sep="."):
    """Each cell's gsh high when its bit is set, gse the opposite; bit_of maps a cell's wire;
    sep "." names the schematic core's nets, "_" the extracted core's flat ones."""
    levels = {}
    for cell, bit, series in idle_post.CELLS:
        on = (code >> bit_of(bit)) & 1
        levels[f"v(xcore.{cell}{sep}gsh)"] = VDD * on
        if series:
            levels[f"v(xcore.{cell}{sep}gse)"] = VDD * (1 - on)
    return levels


def write_case(folder, currents, bit_of=lambda bit: bit, stop=None, log=True, sep="."):
    """A run of 65 states, each holding its supply current (A) and gate levels for its period."""
    stop = T0 + STATES * TSTATE if stop is None else stop
    time = np.linspace(0.0, stop, 40001)
    state = np.clip(((time - T0) // TSTATE).astype(int), 0, STATES - 1)
    columns = {"time": time, "i(vsup)": -np.asarray(currents)[state]}
    per_state = [gate_levels(idle_post.expected(s), bit_of, sep) for s in range(STATES)]
    for name in per_state[0]:
        columns[name] = np.array([per_state[s][name] for s in state])
    write_table(folder / "idle.dat", columns)
    if log:
        write_measures(folder, idle_t0=T0, idle_tstate=TSTATE, idle_vdd=VDD)


def write_measures(folder, **values):
    """run.log as ngspice leaves it, with the deck's .meas lines."""
    lines = "".join(f"{name:<20}=  {value:e}\n" for name, value in values.items())
    (folder / "run.log").write_text(LOG_NOISE + lines)


def flat(value, **changes):
    currents = np.full(STATES, value)
    for state, current in changes.items():
        currents[int(state[1:])] = current
    return currents


def test_known_current(tmp_path):
    write_case(tmp_path, flat(1e-6, s37=4e-6))
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code == 0
    assert figures["idd_max_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["gate_mismatches"] == 0


def test_power_down_state_counts(tmp_path):
    write_case(tmp_path, flat(1e-6, s64=2.5e-6))
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code == 0
    assert figures["idd_max_ua"] == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_worst_state_in_both_orders(tmp_path, first, second):
    write_case(tmp_path, flat(1e-6, s10=first, s50=second))
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code == 0
    assert figures["idd_max_ua"] == pytest.approx(5.0, abs=0.01)


def test_swapped_bits_give_no_current(tmp_path):
    swap = {4: 2, 2: 4}
    write_case(tmp_path, flat(1e-6), bit_of=lambda bit: swap.get(bit, bit))
    code, figures, result = run_post("idle_post.py", tmp_path)
    assert code == 0
    # b4 differs from b2 in 32 of the 64 codes; each sets x8's two gates and x2's two gates wrong
    assert figures == {"gate_mismatches": 128}
    assert "state 4: x8.gsh is high" in result.stderr


def test_missing_table_fails(tmp_path):
    write_case(tmp_path, flat(1e-6))
    (tmp_path / "idle.dat").unlink()
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_garbled_table_fails(tmp_path):
    write_case(tmp_path, flat(1e-6))
    path = tmp_path / "idle.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_missing_log_value_fails(tmp_path):
    write_case(tmp_path, flat(1e-6), log=False)
    write_measures(tmp_path, idle_t0=T0, idle_vdd=VDD)
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_short_run_fails(tmp_path):
    write_case(tmp_path, flat(1e-6), stop=T0 + 40 * TSTATE)
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_extracted_net_names(tmp_path):
    write_case(tmp_path, flat(2e-6, s5=3e-6), sep="_")
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code == 0
    assert figures["idd_max_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["gate_mismatches"] == 0


def test_extracted_swapped_bits_are_counted(tmp_path):
    write_case(tmp_path, flat(1e-6), bit_of=lambda bit: {4: 2, 2: 4}.get(bit, bit), sep="_")
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert figures["gate_mismatches"] > 0
    assert "idd_max_ua" not in figures
