import math

import numpy as np
import pytest

from wavefiles import run_post, sample_times, write_log, write_table

import p1db_post

FREQUENCY = 6e9
LOSS = 0.5
# output = LOSS * (u + CUBIC * u**3), u the matched differential input voltage
CUBIC = -0.23
SWEEP = [-20, -10] + list(range(-6, 16))


def expected_p1db(cubic=CUBIC):
    """Fundamental of u + c u^3 is U (1 + 3/4 c U^2): 1 dB down at U^2 = (1 - 10^-0.05) / (3/4 |c|)."""
    matched = (1 - 10 ** (-1 / 20)) / (0.75 * abs(cubic))
    emf_peak = 2 * math.sqrt(matched)
    return 10 * math.log10(emf_peak**2 / (8 * 100) / 1e-3)


def write_step(folder, name, power_dbm, cubic):
    time = sample_times(3e-9, FREQUENCY, points=80)
    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (power_dbm / 10))
    source = emf * np.sin(2 * np.pi * FREQUENCY * time)
    matched = source / 2
    output = LOSS * (matched + cubic * matched**3)
    write_table(folder / name, {"time": time, "v(srcp)": source / 2, "v(srcn)": -source / 2,
                                "v(loadp)": output / 2, "v(loadn)": -output / 2})


def write_sweep(folder, sweep=SWEEP, cubic=CUBIC):
    records = ["tone 6E+09"]
    for power in sweep:
        name = f"p1db_{power}.txt"
        write_step(folder, name, power, cubic)
        records.append(f"wave {name}")
    write_log(folder, records)


def test_known_compression_point(tmp_path):
    write_sweep(tmp_path)
    code, figures, _ = run_post("p1db_post.py", tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(expected_p1db(), abs=0.1)
    assert figures["gain_ss_db"] == pytest.approx(20 * math.log10(LOSS), abs=0.02)


def test_sweep_order_does_not_matter(tmp_path):
    write_sweep(tmp_path, sweep=list(reversed(SWEEP)))
    code, figures, _ = run_post("p1db_post.py", tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(expected_p1db(), abs=0.1)


def test_stronger_compression_comes_earlier(tmp_path):
    write_sweep(tmp_path, cubic=4 * CUBIC)
    code, figures, _ = run_post("p1db_post.py", tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(expected_p1db(4 * CUBIC), abs=0.1)
    assert figures["p1db_dbm"] == pytest.approx(expected_p1db() - 10 * math.log10(4), abs=0.1)


def expect_failure(folder):
    code, figures, result = run_post("p1db_post.py", folder)
    assert code != 0
    assert figures == {}
    return result.stderr


def test_no_compression_gives_no_value(tmp_path):
    write_sweep(tmp_path, cubic=0.0)
    message = expect_failure(tmp_path)
    assert "no 1 dB compression up to 15.0 dBm" in message


def test_short_sweep_gives_no_value(tmp_path):
    write_sweep(tmp_path, sweep=[10, 12, 15])
    expect_failure(tmp_path)


def test_missing_and_garbled_steps_fail(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "p1db_5.txt").unlink()
    expect_failure(tmp_path)
    write_sweep(tmp_path)
    (tmp_path / "p1db_5.txt").write_text("")
    expect_failure(tmp_path)
    write_sweep(tmp_path)
    (tmp_path / "p1db_5.txt").write_text("time v(srcp)\n0 0\n1e-12 zz\n")
    expect_failure(tmp_path)
    write_sweep(tmp_path)
    (tmp_path / "run.log").unlink()
    expect_failure(tmp_path)


def test_step_too_short_fails(tmp_path):
    write_sweep(tmp_path)
    lines = (tmp_path / "p1db_5.txt").read_text().splitlines()
    (tmp_path / "p1db_5.txt").write_text("\n".join(lines[:150]) + "\n")
    expect_failure(tmp_path)


def test_compression_point_interpolates():
    power = [-20, 0, 5, 10]
    gain = [-6.0, -6.1, -6.5, -7.5]
    assert p1db_post.compression_point(power, gain) == pytest.approx(7.5)
    assert p1db_post.compression_point(power[::-1], gain[::-1]) == pytest.approx(7.5)
    assert p1db_post.compression_point(power, [-6.0, -6.1, -6.2, -6.3]) is None
