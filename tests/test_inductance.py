import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import inductance  # noqa: E402


def test_elliptic_integral_known_values():
    assert inductance.ellip_k(0.0) == pytest.approx(math.pi / 2)
    assert inductance.ellip_k(1 / math.sqrt(2)) == pytest.approx(1.8540747, rel=1e-6)


def test_strips_where_k_equals_its_complement_give_mu0():
    # k = s / (s + 2w) = 1/sqrt(2) makes K(k) = K(k'): the loop is mu0 an um, 1.2566 pH/um
    w = 1.0
    s = 2 * w / (math.sqrt(2) - 1)
    assert inductance.strips_loop(w, s) == pytest.approx(4e-7 * math.pi * 1e6, rel=1e-9)


def test_the_lead_pair_figure_and_its_trend():
    # the drawn pair, 10 um strips 2.1 um apart: 0.53 pH/um; wider gaps hold more flux, in either order
    assert inductance.strips_loop(10, 2.1) == pytest.approx(0.528, abs=0.002)
    assert inductance.strips_loop(10, 5) > inductance.strips_loop(10, 2.1)
    assert inductance.strips_loop(20, 2.1) < inductance.strips_loop(10, 2.1)


def test_thick_strips_add_their_walls():
    # k = 1/sqrt(2) gives K(k') / K(k) = 1; walls t = s add one more: half of mu0, 0.6283 pH/um
    w = 1.0
    s = 2 * w / (math.sqrt(2) - 1)
    assert inductance.thick_strips_loop(w, s, s) == pytest.approx(0.6283, abs=1e-4)
    # the drawn pair, 3 um of TopMetal2 2.1 um apart: 0.33 pH/um, below the thin strips' 0.53
    assert inductance.thick_strips_loop(10, 2.1, 3.0) == pytest.approx(0.330, abs=0.002)
    assert inductance.thick_strips_loop(10, 2.1, 1.0) > inductance.thick_strips_loop(10, 2.1, 3.0)


@pytest.mark.parametrize("args", [(10, 2.1, 0), (10, 2.1, -3), (0, 2.1, 3)])
def test_garbled_thick_strips_fail(args):
    with pytest.raises(ValueError):
        inductance.thick_strips_loop(*args)


def test_octagon_against_a_round_loop():
    # one turn, 160 um mean diameter, 10 um wide: a round loop of that mean radius, mu0 R (ln(8R/a) - 2)
    # with a = w/4 (a thin strip's equivalent radius), gives 356 pH; the octagon's flats add area
    r, a = 80.0, 10.0 / 4
    loop = 4e-7 * math.pi * 1e6 * r * (math.log(8 * r / a) - 2)
    octagon = inductance.mohan_octagon(150, 10)
    assert octagon == pytest.approx(387.4, abs=0.5)
    assert 1.0 < octagon / loop < 1.15


def test_octagon_grows_with_its_diameter():
    assert inductance.mohan_octagon(60, 10) < inductance.mohan_octagon(120, 10) < inductance.mohan_octagon(180, 10)


@pytest.mark.parametrize("args", [(0, 10), (100, 0), (-5, 10)])
def test_garbled_spiral_fails(args):
    with pytest.raises(ValueError):
        inductance.mohan_octagon(*args)


@pytest.mark.parametrize("args", [(0, 2.1), (10, 0), (10, -1)])
def test_garbled_strips_fail(args):
    with pytest.raises(ValueError):
        inductance.strips_loop(*args)
