import sys
from pathlib import Path

import numpy as np
import pytest

from wavefiles import run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
from rf import MeasurementError  # noqa: E402
import mixedmode  # noqa: E402

# the two tables that the reader is given: the sparam and steps benches' states, the model's blocks
NAMES = {"states": mixedmode.COLUMNS, "blocks": spice.VECTORS}


def write_wrdata(path, frequency, values, names):
    """A wrdata file as ngspice writes it: a padded header of each name twice, real and imaginary columns."""
    columns = [np.asarray(frequency, dtype=float)]
    for name in names:
        value = np.broadcast_to(np.asarray(values.get(name, 0.0), dtype=complex), columns[0].shape)
        columns += [value.real, value.imag]
    header = " " + " ".join(f"{word:<17}" for word in ["frequency"] + [name for name in names for _ in "ri"])
    rows = [" " + " ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join([header, *rows]) + "\n")


@pytest.mark.parametrize("table", NAMES)
def test_read_wrdata_round_trip(tmp_path, table):
    names = NAMES[table]
    frequency = np.array([1e9, 2e9, 3e9])
    write_wrdata(tmp_path / "a.dat", frequency, {"s_2_1": [0.3 - 0.4j, -0.2j, 0.1], "s_4_3": 0.5j}, names)
    read, columns = mixedmode.read_wrdata(tmp_path / "a.dat", names)
    assert list(read) == [1e9, 2e9, 3e9] and list(columns) == list(names)
    assert np.allclose(columns["s_2_1"], [0.3 - 0.4j, -0.2j, 0.1])
    assert np.allclose(columns["s_4_3"], 0.5j) and np.allclose(columns["s_1_1"], 0.0)


def test_read_wrdata_takes_a_real_steps_state():
    # code 20 of the steps bench at tt as ngspice wrote it: one frequency, padded columns, trailing blanks
    frequency, columns = mixedmode.read_wrdata(CASES / "steps_state.dat", mixedmode.COLUMNS)
    assert list(frequency) == [6e9]
    assert columns["s_1_1"][0] == pytest.approx(1.7690712468e-02 - 7.2360448766e-02j)


def test_read_wrdata_other_names_fail(tmp_path):
    write_wrdata(tmp_path / "a.dat", [1e9, 2e9], {}, mixedmode.COLUMNS)
    with pytest.raises(MeasurementError):
        mixedmode.read_wrdata(tmp_path / "a.dat", spice.VECTORS)


@pytest.mark.parametrize("table", NAMES)
@pytest.mark.parametrize("damage", ["missing", "empty", "blank", "header", "names", "imaginary", "no frequency",
                                    "short", "text", "nan", "no rows", "falling", "repeated"])
def test_read_wrdata_rejects(tmp_path, table, damage):
    names = NAMES[table]
    path = tmp_path / "a.dat"
    write_wrdata(path, [1e9, 2e9, 3e9], {"s_2_1": 0.5}, names)
    lines = path.read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "blank":
        lines = ["", "  "]
    elif damage == "header":
        lines = lines[1:]
    elif damage == "names":
        lines[0] = lines[0].replace("s_2_1", "s_1_2", 1)
    elif damage == "imaginary":
        lines[0] = lines[0].replace(" s_1_1", "", 1)
    elif damage == "no frequency":
        lines[0] = lines[0].replace("frequency", "time", 1)
    elif damage == "short":
        lines[2] = lines[2].rsplit(" ", 1)[0]
    elif damage == "text":
        lines[2] = lines[2].replace(lines[2].split()[3], "1.0x0e-01", 1)
    elif damage == "nan":
        lines[2] = lines[2].replace(lines[2].split()[3], "nan", 1)
    elif damage == "no rows":
        lines = lines[:1]
    elif damage == "falling":
        lines[1], lines[2] = lines[2], lines[1]
    elif damage == "repeated":
        lines[2] = lines[1]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    else:
        path.unlink()
    with pytest.raises(MeasurementError):
        mixedmode.read_wrdata(path, names)


def write_states(folder, frequency, loss_db, phase_deg, s11=0.1, s22=0.1):
    """Each state a line pair: loss_db[code] and phase_deg[code] over frequency on Sdd21, both lines matched
    to s11 at the input and s22 at the output, split over the lines' own and coupling terms."""
    for code in range(len(loss_db)):
        through = 10 ** (-np.asarray(loss_db[code]) / 20) * np.exp(1j * np.radians(phase_deg[code]))
        values = {"s_2_1": through, "s_4_3": through,
                  "s_1_1": s11, "s_3_3": s11,
                  "s_2_2": s22 / 2, "s_4_4": s22 / 2, "s_2_4": -s22 / 2, "s_4_2": -s22 / 2}
        write_wrdata(Path(folder) / f"sparam_{code}.dat", frequency, values, mixedmode.COLUMNS)


def test_sparam_post_figures(tmp_path):
    # at 1 and 10 GHz: reference 3.0 and 3.2 dB; code 5 0.3 dB long and code 9 8 degrees late:
    # RMS over 64 states 0.3 / 8 dB and 8 / 8 degrees. At 13 GHz alone the reference loses 5.0 dB,
    # code 20 is 0.8 dB long and code 30 16 degrees late, and both matches are worse: the locked band's
    # figures must not see it, the 0.1-13 GHz band's must
    frequency = [1e9, 10e9, 13e9]
    loss = np.array([[3.0, 3.2, 5.0]] * 64) + 0.5 * np.arange(64)[:, None]
    loss[5, :2] += 0.3
    loss[20, 2] += 0.8
    phase = np.array([[-10.0, -100.0, -130.0]] * 64)
    phase[9, :2] -= 8.0
    phase[30, 2] -= 16.0
    s11 = np.array([0.2, 0.2, 0.4])
    s22 = np.array([-0.05, -0.05, 0.3])
    write_states(tmp_path, frequency, loss, phase, s11=s11, s22=s22)
    status, figures, result = run_post("sparam_post.py", tmp_path)
    assert status == 0, result.stderr
    assert figures["il_ref_db"] == pytest.approx(3.2, abs=1e-4)
    assert figures["rms_amp_db"] == pytest.approx(0.0375, abs=1e-4)
    assert figures["rms_phase_deg"] == pytest.approx(1.0, abs=1e-4)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert figures["s22_db"] == pytest.approx(20 * np.log10(0.05), abs=1e-4)
    assert figures["il_ref_13g_db"] == pytest.approx(5.0, abs=1e-4)
    assert figures["rms_amp_13g_db"] == pytest.approx(0.1, abs=1e-4)
    assert figures["rms_phase_13g_deg"] == pytest.approx(2.0, abs=1e-4)
    assert figures["s11_13g_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-4)
    assert figures["s22_13g_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)


@pytest.mark.parametrize("frequency", [[1e9, 10e9], [1e9, 9e9, 13e9], [1e9, 10e9, 12.9e9]])
def test_sparam_post_needs_both_band_edges(tmp_path, frequency):
    # a sweep that stops at 10 GHz, or has no point at 10 GHz, or stops short of 13 GHz, fails
    write_states(tmp_path, frequency, 0.5 * np.arange(64)[:, None] + np.zeros(len(frequency)),
                 np.zeros((64, len(frequency))))
    status, figures, result = run_post("sparam_post.py", tmp_path)
    assert status == 1 and figures == {}


@pytest.mark.parametrize("worse", ["6 GHz", "12 GHz"])
def test_steps_post_figures(tmp_path, worse):
    # at one frequency code 5 is 0.3 dB long (steps 0.8 into it, 0.2 out); at the other code 40 is
    # 0.1 dB short (steps 0.4 and 0.6): each figure must come from its own frequency
    loss = 0.5 * np.arange(64)[:, None] + np.array([[4.0, 4.2, 4.5]])
    big, small = (0, 2) if worse == "6 GHz" else (2, 0)
    loss[33, 1] += 0.4     # 9 GHz is swept but no figure is taken there
    loss[5, big] += 0.3
    loss[40, small] -= 0.1
    write_states(tmp_path, [6e9, 9e9, 12e9], loss, np.zeros((64, 3)))
    status, figures, result = run_post("steps_post.py", tmp_path)
    assert status == 0, result.stderr
    at6 = (0.2, 0.8, 0.0375) if worse == "6 GHz" else (0.4, 0.6, 0.0125)
    at12 = (0.4, 0.6) if worse == "6 GHz" else (0.2, 0.8)
    assert figures == pytest.approx({"step_min_db": at6[0], "step_max_db": at6[1], "rms_amp_6g_db": at6[2],
                                     "step_min_12g_db": at12[0], "step_max_12g_db": at12[1]}, abs=1e-4)


@pytest.mark.parametrize("frequency", [[6e9], [12e9], [6e9, 12e9], [6e9, 9e9, 11e9], [5e9, 9e9, 12e9], [6e9, 9e9, 12e9, 13e9]])
def test_steps_post_needs_6_and_12_ghz(tmp_path, frequency):
    write_states(tmp_path, frequency, 0.5 * np.arange(64)[:, None] + np.zeros(len(frequency)),
                 np.zeros((64, len(frequency))))
    status, figures, result = run_post("steps_post.py", tmp_path)
    assert status == 1 and figures == {}


@pytest.mark.parametrize("script", ["sparam_post.py", "steps_post.py"])
def test_posts_fail_on_a_bad_state(tmp_path, script):
    frequency = [6e9, 9e9, 12e9] if script == "steps_post.py" else [1e9, 10e9, 13e9]
    write_states(tmp_path, frequency, 0.5 * np.arange(64)[:, None] + np.zeros(len(frequency)),
                 np.zeros((64, len(frequency))))
    (tmp_path / "sparam_17.dat").write_text("")
    status, figures, result = run_post(script, tmp_path)
    assert status == 1 and figures == {} and "sparam_17.dat: empty" in result.stderr
