import math

import numpy as np
import pytest

from wavefiles import edge, run_post, sample_times, write_log, write_table

import wake_post

FREQUENCY = 6e9
PERIOD = 1 / FREQUENCY
LEVEL = 0.02
PD_RISE = 20e-9
PD_FALL = 40e-9
LOW_DB = 31.5


def recovery(time, delay, tau, low_db=LOW_DB, final=1.0):
    """Amplitude: code 0, then low from the pd rise, then an exponential back from pd fall + delay."""
    low = LEVEL * 10 ** (-low_db / 20)
    start = PD_FALL + 50e-12 + delay
    rising = LEVEL * final - (LEVEL * final - low) * np.exp(-np.clip(time - start, 0, None) / tau)
    amplitude = np.where(time < PD_RISE, LEVEL, np.where(time < start, low, rising))
    return amplitude


def expected_wake(delay, tau, low_db=LOW_DB):
    """Closed form: a one-period mean of the exponential, stamped at the period's end."""
    low = LEVEL * 10 ** (-low_db / 20)
    band = LEVEL * (1 - 10 ** (-wake_post.BAND_DB / 20))
    spread = tau / PERIOD * (math.exp(PERIOD / tau) - 1)
    return delay + tau * math.log((LEVEL - low) * spread / band)


def write_run(folder, name, amplitude_of, stop=PD_FALL + 120e-9):
    time = sample_times(stop, FREQUENCY, points=80)
    signal = amplitude_of(time) * np.sin(2 * np.pi * FREQUENCY * time + 1.1)
    pd = edge(time, PD_RISE - 50e-12, 0.0, 1.2) - edge(time, PD_FALL, 0.0, 1.2)
    write_table(folder / name, {"time": time, "v(loadp)": signal / 2, "v(loadn)": -signal / 2, "v(pd)": pd})


def write_case(folder, runs):
    records = ["tone 6E+09"]
    for name, amplitude_of in runs:
        write_run(folder, name, amplitude_of)
        records.append(f"wave {name}")
    write_log(folder, records)


def test_known_exponential(tmp_path):
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9))])
    code, figures, _ = run_post("wake_post.py", tmp_path)
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(expected_wake(20e-9, 3e-9) * 1e9, abs=0.03)
    assert figures["wake_removal_ns"] == figures["wake_ns"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_run_in_both_orders(tmp_path, order):
    runs = [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9)),
            ("wake_recovery.txt", lambda t: recovery(t, 10e-9, 2e-9))]
    write_case(tmp_path, [runs[index] for index in order])
    code, figures, _ = run_post("wake_post.py", tmp_path)
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(expected_wake(20e-9, 3e-9) * 1e9, abs=0.03)
    assert figures["wake_recovery_ns"] == pytest.approx(expected_wake(10e-9, 2e-9) * 1e9, abs=0.03)


def test_overshoot_counts_until_back_in_band(tmp_path):
    # settles 0.5 dB high for 30 ns after the recovery, then returns to the reference
    def amplitude(time):
        base = recovery(time, 5e-9, 1e-9)
        high = (time > PD_FALL + 20e-9) & (time < PD_FALL + 60e-9)
        return np.where(high, base * 10 ** (0.5 / 20), base)

    write_case(tmp_path, [("wake_removal.txt", amplitude)])
    code, figures, _ = run_post("wake_post.py", tmp_path)
    assert code == 0
    assert 60 < figures["wake_ns"] < 60 + PERIOD * 1e9


def expect_failure(folder):
    code, figures, result = run_post("wake_post.py", folder)
    assert code != 0
    assert figures == {}
    assert result.stderr
    return result.stderr


def test_pd_doing_nothing_gives_no_value(tmp_path):
    write_case(tmp_path, [("wake_removal.txt", lambda t: np.full_like(t, LEVEL))])
    assert "down when pd falls" in expect_failure(tmp_path)


def test_shallow_pd_gives_no_value(tmp_path):
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9, low_db=20))])
    expect_failure(tmp_path)


def test_crossing_before_the_edge_gives_no_value(tmp_path):
    # back at code 0 ten nanoseconds before pd falls
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, -10e-9, 0.5e-9))])
    assert "down when pd falls" in expect_failure(tmp_path)


def test_one_bad_run_voids_the_figure(tmp_path):
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9)),
                          ("wake_recovery.txt", lambda t: np.full_like(t, LEVEL))])
    expect_failure(tmp_path)


def test_stuck_output_gives_no_value(tmp_path):
    # wakes to a level 1 dB off the reference, as a wrong code would
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9, final=10 ** (-1 / 20)))])
    assert "band" in expect_failure(tmp_path)


def test_short_run_gives_no_value(tmp_path):
    write_run(tmp_path, "wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9), stop=PD_FALL + 90e-9)
    write_log(tmp_path, ["tone 6E+09", "wave wake_removal.txt"])
    assert "after pd falls" in expect_failure(tmp_path)


def test_no_pd_pulse_gives_no_value(tmp_path):
    time = sample_times(160e-9, FREQUENCY)
    signal = LEVEL * np.sin(2 * np.pi * FREQUENCY * time)
    write_table(tmp_path / "wake_removal.txt",
                {"time": time, "v(loadp)": signal / 2, "v(loadn)": -signal / 2, "v(pd)": 0 * time})
    write_log(tmp_path, ["tone 6E+09", "wave wake_removal.txt"])
    expect_failure(tmp_path)


def test_missing_wave_fails(tmp_path):
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9))])
    write_log(tmp_path, ["tone 6E+09", "wave wake_removal.txt", "wave wake_recovery.txt"])
    expect_failure(tmp_path)


def test_no_wave_record_fails(tmp_path):
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9))])
    write_log(tmp_path, ["tone 6E+09"])
    expect_failure(tmp_path)


def test_empty_and_garbled_waves_fail(tmp_path):
    write_case(tmp_path, [("wake_removal.txt", lambda t: recovery(t, 20e-9, 3e-9))])
    path = tmp_path / "wake_removal.txt"
    text = path.read_text()
    path.write_text("")
    expect_failure(tmp_path)
    path.write_text(text.replace("e-", "e_", 1))
    expect_failure(tmp_path)


def test_settle_time_interpolates():
    stamps = np.array([0.0, 1.0, 2.0, 3.0])
    assert wake_post.settle_time(stamps, np.array([-3.0, -0.6, -0.1, 0.0]), 0.2) == pytest.approx(1.8)
    assert wake_post.settle_time(stamps, np.array([-3.0, 0.1, 0.5, 0.1]), 0.2) == pytest.approx(2.75)
    assert wake_post.settle_time(stamps, np.array([-3.0, 0.1, 0.1, 0.5]), 0.2) is None
