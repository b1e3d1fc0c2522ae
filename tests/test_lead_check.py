import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lead_check  # noqa: E402

TABLE = "instance,terminal,end,length_um,l_ph\nxl2p,p,tap2,308.1,95.6\nxl2p,m,tap3,351.4,136.3\n"


def test_inductance_of_a_known_series_rl():
    f = np.array([1e9, 5e9])
    z = 0.5 + 2j * math.pi * f * 400e-12
    s11 = (z - 100) / (z + 100)
    assert lead_check.inductance(f, s11) == pytest.approx([400e-12, 400e-12], rel=1e-9)


def test_leads_from_the_table(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text(TABLE + "xl4p,p,tap6,410.4,123.4\nxl4p,m,tap7,359.5,75.6\n")
    assert lead_check.leads(path) == pytest.approx((95.6e-12, 136.3e-12))
    assert lead_check.leads(path, "xl4p") == pytest.approx((123.4e-12, 75.6e-12))


@pytest.mark.parametrize("text", [TABLE.replace("95.6", "x"), TABLE.replace("xl2p,m", "xl3p,m"),
                                  "instance,terminal\nxl2p,p\n"])
def test_a_garbled_or_short_table_fails(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        lead_check.leads(path)


def test_estimate_adds_the_leads_to_the_spiral():
    c = {"kl": 0.75, "te": 1.9e-6, "kc": 0.86}
    size = (10.0, 2.1, 105.0, 1)
    bare = lead_check.estimate([1e9], size, c, (0.0, 0.0))[0]
    assert 150e-12 < bare < 300e-12
    assert lead_check.estimate([1e9], size, c, (95.6e-12, 136.3e-12))[0] == pytest.approx(bare + 231.9e-12)


def test_a_frequency_off_the_grid_fails():
    with pytest.raises(ValueError):
        lead_check.at(np.array([1e9, 2e9]), np.array([1.0, 2.0]), 5e9)


def test_missing_or_garbled_run_fails(tmp_path):
    (tmp_path / "t.csv").write_text(TABLE)
    (tmp_path / "bad.csv").write_text("f (GHz), |S[1][1]| (dB)\n1.0, x\n")
    for port_s in (tmp_path / "none.csv", tmp_path / "bad.csv"):
        assert lead_check.main([str(port_s), "--table", str(tmp_path / "t.csv")]) == 1
