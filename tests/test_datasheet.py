import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


def ideal_table(path, frequencies=(5e9, 7e9), slope_db_per_ghz=0.0):
    """Every code at its ideal 0.5 dB a step, plus a loss that rises with frequency."""
    lines = ["# a made-up model table", "code,frequency_hz,attenuation_db,phase_deg"]
    for f in frequencies:          # written frequency-major, the reader must sort
        for code in range(datasheet.CODES):
            lines.append(f"{code},{f:g},{3 + 0.5 * code + slope_db_per_ghz * f / 1e9},{-code}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_grid_and_steps_at_6ghz(tmp_path):
    table = datasheet.read_csv(ideal_table(tmp_path / "a.csv"), ["code", "frequency_hz", "attenuation_db", "phase_deg"])
    frequency, attenuation, phase = datasheet.states_grid(table)
    assert list(frequency) == [5e9, 7e9]
    assert attenuation.shape == (64, 2) and phase[10, 0] == -10
    steps = datasheet.steps_at(frequency, attenuation)
    assert len(steps) == 63 and steps == pytest.approx(np.full(63, 0.5))


def test_steps_interpolate_between_grid_points():
    frequency = np.array([5e9, 7e9])
    attenuation = np.zeros((64, 2))
    attenuation[1] = [0.2, 0.6]    # 0.4 dB at 6 GHz, halfway
    steps = datasheet.steps_at(frequency, attenuation)
    assert steps[0] == pytest.approx(0.4) and steps[1] == pytest.approx(-0.4)


def test_steps_outside_the_grid_fail():
    with pytest.raises(datasheet.DataError):
        datasheet.steps_at(np.array([7e9, 8e9]), np.zeros((64, 2)))


class Net:
    def __init__(self, s11, s22):
        self.s = np.zeros((2, 2, 2), complex)
        self.s[:, 0, 0], self.s[:, 1, 1] = s11, s22


@pytest.mark.parametrize("order", [1, -1])
def test_worst_match_in_both_orders(order):
    nets = [Net([0.1, 0.2], [0.05, 0.3]), Net([0.3, 0.1], [0.2, 0.1])][::order]
    s11, s22 = datasheet.worst_match_db(nets)
    assert s11 == pytest.approx(20 * np.log10([0.3, 0.2]))
    assert s22 == pytest.approx(20 * np.log10([0.2, 0.3]))


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.read_csv(tmp_path / "absent.csv", ["code"])
    bad = tmp_path / "bad.csv"
    bad.write_text("code,frequency_hz\n1,abc\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_csv(bad, ["code", "frequency_hz"])
    short = tmp_path / "short.csv"
    short.write_text("code,frequency_hz,attenuation_db,phase_deg\n0,1e9,3,0\n")
    table = datasheet.read_csv(short, ["code", "frequency_hz", "attenuation_db", "phase_deg"])
    with pytest.raises(datasheet.DataError):
        datasheet.states_grid(table)
    with pytest.raises(datasheet.DataError):
        datasheet.worst_match_db([])
    assert datasheet.main(["--model", str(tmp_path), "--signoff", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_one_signoff_value():
    values = [{"row": "wake", "where": "tt", "value": "22.5"}, {"row": "wake", "where": "ss_hot", "value": "23"}]
    assert datasheet.signoff_value(values, "wake", "tt") == 22.5
    with pytest.raises(datasheet.DataError):
        datasheet.signoff_value(values, "wake", "ff_cold")
