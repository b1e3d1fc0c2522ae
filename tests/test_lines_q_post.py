import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lines_q_post  # noqa: E402
import rf  # noqa: E402


def log(values):
    """run.log as ngspice writes .meas results, with other lines around them."""
    lines = ["Circuit: giastep lines_q", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name:<20}=  {value:e}" for name, value in values.items()]
    return "\n".join(lines + ["ngspice done"]) + "\n"


def impedances(re=1.0, im=20.0, **changes):
    values = {}
    for name in lines_q_post.INSTANCES:
        values[f"z_{name}_re"], values[f"z_{name}_im"] = changes.get(name, (re, im))
    return values


def measure(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return dict(lines_q_post.measure(tmp_path))


def test_known_quality(tmp_path):
    # 0.5 ohm and 5 ohm: Q 10 exactly, not 0.1 (swapped) nor -10 (a sign lost)
    got = measure(tmp_path, log(impedances(re=0.5, im=5.0)))
    assert got["q_l1p"] == pytest.approx(10.0)
    assert got["q_min"] == pytest.approx(10.0)


@pytest.mark.parametrize("worst,other", [("l2n", "l4p"), ("l4p", "l2n")])
def test_the_worst_inductor_sets_the_row_in_either_order(tmp_path, worst, other):
    got = measure(tmp_path, log(impedances(**{worst: (1.0, 8.0), other: (1.0, 12.0)})))
    assert got["q_min"] == pytest.approx(8.0)
    assert got[f"q_{worst}"] == pytest.approx(8.0)
    assert got[f"q_{other}"] == pytest.approx(12.0)


def test_past_resonance_reads_negative(tmp_path):
    got = measure(tmp_path, log(impedances(l5p=(2.0, -4.0))))
    assert got["q_min"] == pytest.approx(-2.0)


def test_a_missing_instance_fails(tmp_path):
    values = impedances()
    del values["z_l3n_im"]
    with pytest.raises(rf.MeasurementError, match="0 values of z_l3n_im"):
        measure(tmp_path, log(values))


def test_a_repeated_value_fails(tmp_path):
    text = log(impedances()) + "z_l1p_re            =  2.0e+00\n"
    with pytest.raises(rf.MeasurementError, match="2 values"):
        measure(tmp_path, text)


def test_a_garbled_value_fails(tmp_path):
    text = log(impedances()).replace("z_l2p_im            =  2.000000e+01", "z_l2p_im            =  2.0x0e+01")
    with pytest.raises(rf.MeasurementError, match="not a number"):
        measure(tmp_path, text)


def test_no_resistance_fails(tmp_path):
    with pytest.raises(rf.MeasurementError, match="not positive"):
        measure(tmp_path, log(impedances(l1n=(0.0, 5.0))))


def test_no_log_fails(tmp_path):
    with pytest.raises(rf.MeasurementError, match="missing"):
        lines_q_post.measure(tmp_path)
