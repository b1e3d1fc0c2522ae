import numpy as np
import pytest

from wavefiles import run_post, sample_times, write_log, write_table

import func_post

FREQUENCY = 6e9
ORDER = ("code0", "code21", "code42", "code63", "pd21", "wake21")
IDEAL = {"code0": 0.0, "code21": 10.5, "code42": 21.0, "code63": 31.5, "pd21": 31.5, "wake21": 10.5}
SEGMENT = 10e-9


def make_run(folder, errors=None, drop=None, extra=()):
    """One segment a state, attenuated by its ideal value plus errors[state] dB."""
    errors = errors or {}
    time = sample_times(SEGMENT * len(ORDER), FREQUENCY)
    amplitude = np.zeros_like(time)
    records = ["tone 6E+09", "wave func.txt"]
    for index, state in enumerate(ORDER):
        start = index * SEGMENT
        inside = (time >= start) & (time < start + SEGMENT)
        amplitude[inside] = 0.02 * 10 ** (-(IDEAL[state] + errors.get(state, 0.0)) / 20)
        if state != drop:
            records.append(f"window {state} {start + 5e-9:.6E} {start + 8e-9:.6E}")
    signal = amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    write_table(folder / "func.txt", {"time": time, "v(loadp)": signal / 2 + 0.01, "v(loadn)": -signal / 2 + 0.01})
    write_log(folder, records + list(extra))


def test_exact_codes_give_zero(tmp_path):
    make_run(tmp_path)
    code, figures, _ = run_post("func_post.py", tmp_path)
    assert code == 0
    assert figures["code_err_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["atten_code63_db"] == pytest.approx(31.5, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_error_either_sign(tmp_path, sign):
    make_run(tmp_path, {"code42": sign * 0.7})
    code, figures, _ = run_post("func_post.py", tmp_path)
    assert code == 0
    assert figures["code_err_db"] == pytest.approx(0.7, abs=0.01)
    assert figures["atten_code42_db"] == pytest.approx(21.0 + sign * 0.7, abs=0.01)


@pytest.mark.parametrize("errors", [{"code21": 1.2, "wake21": -0.4}, {"code21": 0.4, "wake21": -1.2}])
def test_worst_in_both_orders(tmp_path, errors):
    make_run(tmp_path, errors)
    code, figures, _ = run_post("func_post.py", tmp_path)
    assert code == 0
    assert figures["code_err_db"] == pytest.approx(1.2, abs=0.01)


def test_pd_is_held_to_full_range(tmp_path):
    # a pd state stuck at the latched code 21 is 21 dB off
    make_run(tmp_path, {"pd21": -21.0})
    code, figures, _ = run_post("func_post.py", tmp_path)
    assert code == 0
    assert figures["code_err_db"] == pytest.approx(21.0, abs=0.02)


def test_reference_is_code0(tmp_path):
    # a reference 1 dB low shifts every attenuation by 1 dB
    make_run(tmp_path, {"code0": 1.0})
    code, figures, _ = run_post("func_post.py", tmp_path)
    assert code == 0
    assert figures["code_err_db"] == pytest.approx(1.0, abs=0.01)


def expect_failure(folder):
    code, figures, result = run_post("func_post.py", folder)
    assert code != 0
    assert figures == {}
    assert result.stderr


@pytest.mark.parametrize("state", ORDER)
def test_missing_window_fails(tmp_path, state):
    make_run(tmp_path, drop=state)
    expect_failure(tmp_path)


def test_repeated_window_fails(tmp_path):
    make_run(tmp_path, extra=["window code21 1E-08 1.3E-08"])
    expect_failure(tmp_path)


def test_window_past_the_data_fails(tmp_path):
    make_run(tmp_path, drop="wake21", extra=["window wake21 5.5E-08 6.5E-08"])
    expect_failure(tmp_path)


def test_missing_wave_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "func.txt").unlink()
    expect_failure(tmp_path)


def test_empty_wave_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "func.txt").write_text("")
    expect_failure(tmp_path)


def test_truncated_wave_fails(tmp_path):
    make_run(tmp_path)
    lines = (tmp_path / "func.txt").read_text().splitlines()
    (tmp_path / "func.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    expect_failure(tmp_path)


def test_garbled_wave_fails(tmp_path):
    make_run(tmp_path)
    lines = (tmp_path / "func.txt").read_text().splitlines()
    lines[100] = lines[100][:20] + "x" + lines[100][21:]
    (tmp_path / "func.txt").write_text("\n".join(lines) + "\n")
    expect_failure(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "run.log").unlink()
    expect_failure(tmp_path)


def test_missing_tone_fails(tmp_path):
    make_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("bench tone 6E+09\n", ""))
    expect_failure(tmp_path)


def test_dead_output_fails(tmp_path):
    make_run(tmp_path)
    table = (tmp_path / "func.txt").read_text().splitlines()
    flat = [table[0]] + [f"{line.split()[0]} 0 0" for line in table[1:]]
    (tmp_path / "func.txt").write_text("\n".join(flat) + "\n")
    expect_failure(tmp_path)


def test_ideal_values():
    assert func_post.ideal_db("code21") == 10.5
    assert func_post.ideal_db("wake21") == 10.5
    assert func_post.ideal_db("pd21") == 31.5
    assert func_post.ideal_db("code63") == 31.5
    with pytest.raises(Exception):
        func_post.ideal_db("codeX")
