import numpy as np
import pytest

from wavefiles import sample_times, write_log, write_table

import rf

FREQUENCY = 6e9


def test_read_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "a.txt", {"time": time, "v(loadp)": 2 * time, "V(LOADN)": -time})
    table = rf.read_table(tmp_path / "a.txt")
    assert set(table) == {"time", "v(loadp)", "v(loadn)"}
    assert np.allclose(rf.column(table, "v(loadp)"), 2 * time)
    assert np.allclose(rf.column(table, "V(loadn)"), -time)
    with pytest.raises(rf.MeasurementError):
        rf.column(table, "v(pd)")


def test_read_table_drops_repeated_time(tmp_path):
    write_table(tmp_path / "a.txt", {"time": np.array([0.0, 1.0, 1.0, 2.0]),
                                     "v(x)": np.array([0.0, 1.0, 5.0, 2.0])})
    table = rf.read_table(tmp_path / "a.txt")
    assert list(table["time"]) == [0.0, 1.0, 2.0]
    assert list(table["v(x)"]) == [0.0, 5.0, 2.0]


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(x)\n",
    "time v(x)\n0 1\n",
    "0 1\n1 2\n2 3\n",
    "time v(x)\n0 1\n1 abc\n",
    "time v(x)\n0 1\n1 2 3\n",
    "time v(x)\n0 1\n1\n",
    "time v(x)\n0 1\n1 nan\n",
    "time v(x)\n0 1\n2 2\n1 3\n",
    "time time\n0 1\n1 2\n",
    "\x00\x01\x02 garbage\n\x03 \x04\n",
])
def test_read_table_rejects_bad_files(tmp_path, text):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(rf.MeasurementError):
        rf.read_table(tmp_path / "a.txt")


def test_read_table_missing(tmp_path):
    with pytest.raises(rf.MeasurementError):
        rf.read_table(tmp_path / "none.txt")


def test_tone_amplitude_and_phase():
    time = sample_times(5e-9, FREQUENCY, points=80)
    signal = 0.3 * np.cos(2 * np.pi * FREQUENCY * time + 0.7) + 0.05 + 0.1 * np.cos(4 * np.pi * FREQUENCY * time)
    value = rf.tone(time, signal, FREQUENCY, 1e-9, 4e-9)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=5e-3)


def test_tone_uses_whole_cycles_only():
    # 2.5 periods of a ramp-free sine: a partial cycle would leak the dc offset in
    time = sample_times(2e-9, FREQUENCY, points=80)
    signal = 0.2 * np.sin(2 * np.pi * FREQUENCY * time) + 1.0
    value = rf.tone(time, signal, FREQUENCY, 0.0, 2.5 / FREQUENCY)
    assert abs(value) == pytest.approx(0.2, rel=2e-3)


def test_tone_rejects_bad_windows():
    time = sample_times(2e-9, FREQUENCY)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(rf.MeasurementError):
        rf.tone(time, signal, FREQUENCY, 0.0, 0.5 / FREQUENCY)
    with pytest.raises(rf.MeasurementError):
        rf.tone(time, signal, FREQUENCY, 1e-9, 3e-9)
    coarse = np.linspace(0, 2e-9, 30)
    with pytest.raises(rf.MeasurementError):
        rf.tone(coarse, np.sin(2 * np.pi * FREQUENCY * coarse), FREQUENCY, 0.0, 2e-9)


def test_envelope_follows_a_step_one_period_late():
    period = 1 / FREQUENCY
    time = sample_times(4e-9, FREQUENCY, points=80)
    step_at = 12 * period
    amplitude = np.where(time < step_at, 0.1, 0.4)
    signal = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    stamps, magnitude = rf.envelope(time, signal, FREQUENCY, 2 * period, 20 * period)
    assert stamps[0] == pytest.approx(2 * period)
    assert stamps[-1] == pytest.approx(20 * period)
    assert magnitude[stamps <= step_at].max() == pytest.approx(0.1, rel=1e-2)
    assert magnitude[stamps >= step_at + period].min() == pytest.approx(0.4, rel=1e-2)
    middle = np.argmin(np.abs(stamps - (step_at + period / 2)))
    assert magnitude[middle] == pytest.approx(0.25, rel=2e-2)


def test_envelope_needs_a_period_of_history():
    time = sample_times(2e-9, FREQUENCY)
    with pytest.raises(rf.MeasurementError):
        rf.envelope(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 0.0, 1e-9)


def test_crossings_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(rf.crossings(time, signal, 0.25, rising=True)) == [0.25]
    assert list(rf.crossings(time, signal, 0.25, rising=False)) == [2.75]


def test_log_records(tmp_path):
    write_log(tmp_path, ["tone 6E+09", "window code0 3E-08 3.3E-08", "window code21 5E-08 5.3E-08"])
    log = tmp_path / "run.log"
    assert rf.log_number(log, "tone") == 6e9
    assert rf.log_records(log, "window") == [["code0", "3E-08", "3.3E-08"], ["code21", "5E-08", "5.3E-08"]]
    assert rf.log_records(log, "wave") == []


@pytest.mark.parametrize("records", [[], ["tone 6e9", "tone 6e9"], ["tone"], ["tone six"], ["tone inf"]])
def test_log_number_rejects(tmp_path, records):
    write_log(tmp_path, records)
    with pytest.raises(rf.MeasurementError):
        rf.log_number(tmp_path / "run.log", "tone")


def test_log_missing(tmp_path):
    with pytest.raises(rf.MeasurementError):
        rf.log_records(tmp_path / "run.log", "tone")


def test_db20():
    assert rf.db20(10.0) == pytest.approx(20.0)
    assert rf.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(rf.MeasurementError):
        rf.db20(0.0)
