import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import line_lr  # noqa: E402

# tests/cases/line_port-S.csv: a uniform lossy pair, loop L' 1.2 pH/um (0.6 a line), R' 20 mohm/um,
# C' 0.04 fF/um, 198 um, 100 ohm ports, 0.5-20 GHz, written as Palace writes port-S.csv
LOOP_L, LOOP_R, C, LENGTH = 1.2e-12, 0.02, 0.04e-15, 198.0


def synthetic(f, l=LOOP_L, r=LOOP_R, c=C, length=LENGTH, z0=100.0):
    zp, yp = r + 2j * np.pi * f * l, 2j * np.pi * f * c
    gl, zc = np.sqrt(zp * yp) * length, np.sqrt(zp / yp)
    a, b, cc = np.cosh(gl), zc * np.sinh(gl), np.sinh(gl) / zc
    den = a + b / z0 + cc * z0 + a
    s11 = (b / z0 - cc * z0) / den
    s21 = 2 / den
    return s11, s21


def write_case(path):
    f = np.arange(1, 41) * 0.5e9
    s11, s21 = synthetic(f)
    cols = ["f (GHz)"] + [f"{q}(S[{i}][{j}]){u}" for i, j in ((1, 1), (2, 1), (1, 2), (2, 2))
                          for q, u in (("|", "| (dB)"), ("arg", " (deg.)"))]
    cols = [c.replace("|(S", "|S").replace(")|", "|") for c in cols]
    rows = []
    for k in range(len(f)):
        v = [f[k] / 1e9]
        for s in (s11, s21, s21, s11):
            v += [20 * np.log10(abs(s[k])), np.degrees(np.angle(s[k]))]
        rows.append(", ".join(f"{x:+.12e}" for x in v))
    path.write_text(", ".join(f"{c:>22s}" for c in cols) + "\n" + "\n".join(rows) + "\n")


def test_case_is_the_stated_line(tmp_path):
    write_case(tmp_path / "port-S.csv")
    f0, s0 = line_lr.read_port_s(tmp_path / "port-S.csv")
    f1, s1 = line_lr.read_port_s(CASES / "line_port-S.csv")
    assert np.allclose(f0, f1) and np.allclose(s0, s1, atol=1e-9)


def test_line_gives_back_its_l_and_r():
    f, s = line_lr.read_port_s(CASES / "line_port-S.csv")
    l, r, c = line_lr.line_params(f, s, LENGTH, 100.0, lines=2)
    assert l == pytest.approx(np.full(len(f), LOOP_L / 2), rel=0.01)      # a factor of 2 is far outside
    assert r == pytest.approx(np.full(len(f), LOOP_R / 2), rel=0.01)
    assert c == pytest.approx(np.full(len(f), C), rel=0.01)
    lm, rm = line_lr.summary(f, l, r)
    assert lm == pytest.approx(0.6e-12, rel=0.01) and rm == pytest.approx(0.01, rel=0.01)


def test_command_prints_the_figure(capsys):
    assert line_lr.main([str(CASES / "line_port-S.csv"), "--length", str(LENGTH)]) == 0
    assert "l_per_um_ph = 0.6000" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["line_garbled_port-S.csv", "line_one_port-S.csv", "no_such_port-S.csv"])
def test_bad_csv_fails(name, capsys):
    assert line_lr.main([str(CASES / name), "--length", "198"]) == 1
    assert "line_lr:" in capsys.readouterr().err
    with pytest.raises(ValueError):
        line_lr.read_port_s(CASES / name)
