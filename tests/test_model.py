import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import chain  # noqa: E402
from rf import MeasurementError  # noqa: E402

FREQUENCY = np.array([1e9, 6e9, 10e9])


def pair(s_p, s_n=None):
    """A two-line four-port (in p, in n, out p, out n) from each line's 2x2 S-matrix."""
    s_n = s_p if s_n is None else s_n
    s = np.zeros((len(FREQUENCY), 4, 4), dtype=complex)
    for line, block in ((0, s_p), (1, s_n)):
        block = np.broadcast_to(np.asarray(block, dtype=complex), (len(FREQUENCY), 2, 2))
        for i, port_i in enumerate((line, line + 2)):
            for j, port_j in enumerate((line, line + 2)):
                s[:, port_i, port_j] = block[:, i, j]
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50)


def pad(db):
    """A matched attenuator in each line."""
    a = 10 ** (-db / 20)
    return pair([[0, a], [a, 0]])


def through():
    return pad(0.0)


def line(degrees):
    """A matched lossless line in each line, turning the phase by degrees at every frequency."""
    t = np.exp(-1j * math.radians(degrees))
    return pair([[0, t], [t, 0]])


def cascade_loss(blocks, stages, codes):
    return [chain.attenuation_db([chain.differential(chain.single_ended(blocks, code, stages))])[0] for code in codes]


def test_pads_add_in_db_and_bits_select_sections():
    stages = (chain.Section("a", "t1", "t2", (0,)), chain.Section("b", "t3", "t4", (1,)))
    blocks = {("a", 0): through(), ("a", 1): pad(3.0), ("b", 0): through(), ("b", 1): pad(5.0)}
    for code, expected in enumerate((0.0, 3.0, 5.0, 8.0)):
        assert np.allclose(cascade_loss(blocks, stages, [code])[0], expected, atol=1e-9)


def test_a_section_of_two_bits_reads_them_most_significant_first():
    # state = 2 b1 + b0; its pads 0, 1, 2.5 and 4 dB, then a 10 dB section on bit 2
    section = chain.Section("tail", "t7", "out", (1, 0))
    assert [section.state(code) for code in range(4)] == [0, 1, 2, 3]
    assert section.levels(2) == [(1, 1), (0, 0)] and section.levels(1) == [(1, 0), (0, 1)]
    stages = (chain.Section("big", "t1", "t2", (2,)), section)
    blocks = {("big", 0): through(), ("big", 1): pad(10.0), ("tail", 0): through(), ("tail", 1): pad(1.0),
              ("tail", 2): pad(2.5), ("tail", 3): pad(4.0)}
    expected = np.array([0, 1, 2.5, 4, 10, 11, 12.5, 14])
    assert np.allclose(cascade_loss(blocks, stages, range(8)), expected[:, None], atol=1e-9)


def test_lossless_line_only_turns_phase():
    blocks = {"l1": line(30.0), "l2": line(45.0)}
    stages = (chain.Inductor("l1", "a", "b"), chain.Inductor("l2", "b", "c"))
    network = chain.differential(chain.single_ended(blocks, 0, stages))
    assert np.allclose(chain.attenuation_db([network])[0], 0.0, atol=1e-9)
    assert np.allclose(chain.phase_deg([network])[0], -75.0, atol=1e-9)
    assert np.allclose(np.abs(network.s[:, 0, 0]), 0.0, atol=1e-12)
    assert np.allclose(network.z0, 100.0)


def test_differential_keeps_input_and_output_apart():
    network = chain.differential(pair([[0.5, 0.6], [0.6, -0.2]]))
    assert np.allclose(network.s[:, 0, 0], 0.5)
    assert np.allclose(network.s[:, 1, 1], -0.2)
    assert np.allclose(network.s[:, 1, 0], 0.6)


def test_differential_averages_the_two_lines():
    network = chain.differential(pair([[0, 0.8], [0.8, 0]], [[0, 0.4], [0.4, 0]]))
    assert np.allclose(network.s[:, 1, 0], 0.6)


def test_cascade_order_matters_for_a_mismatch():
    # a reflecting block then a pad: the pad sits at the output, so S11 keeps the reflection whole
    mismatch = pair([[0.5, math.sqrt(0.75)], [math.sqrt(0.75), -0.5]])
    stages = (chain.Inductor("m", "a", "b"), chain.Inductor("p", "b", "c"))
    forward = chain.differential(chain.single_ended({"m": mismatch, "p": pad(6.0)}, 0, stages))
    backward = chain.differential(chain.single_ended({"m": pad(6.0), "p": mismatch}, 0, stages))
    assert np.allclose(forward.s[:, 0, 0], 0.5)
    assert np.allclose(np.abs(backward.s[:, 0, 0]), 0.5 * 10 ** (-12 / 20))


def binary_blocks(extra_db=0.0, extra_bit=5):
    blocks, stages = {}, []
    for position in range(chain.BITS):
        name = f"bit{position}"
        blocks[name, 0] = through()
        blocks[name, 1] = pad(0.5 * 2**position + (extra_db if position == extra_bit else 0.0))
        stages.append(chain.Section(name, f"t{position}", f"t{position + 1}", (position,)))
    return blocks, tuple(reversed(stages))


def test_rms_amp_of_an_ideal_chain_is_zero():
    blocks, stages = binary_blocks()
    states = chain.states(blocks, stages)
    assert len(states) == chain.CODES
    assert chain.rms_amp_db(states, 6e9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bit", [5, 0])
def test_rms_amp_of_one_bit_in_error(bit):
    # the bit is set in half the codes: rms = sqrt(0.5) x its error
    blocks, stages = binary_blocks(0.1, bit)
    assert chain.rms_amp_db(chain.states(blocks, stages), 6e9) == pytest.approx(0.1 * math.sqrt(0.5), abs=1e-9)


def test_frequency_off_the_grid_fails():
    blocks, stages = binary_blocks()
    with pytest.raises(MeasurementError):
        chain.rms_amp_db(chain.states(blocks, stages), 5e9)


def test_missing_block_fails():
    blocks, stages = binary_blocks()
    del blocks["bit3", 1]
    with pytest.raises(MeasurementError):
        chain.states(blocks, stages)


def test_noise_figure_of_a_pad_is_its_loss_at_290_k():
    network = chain.differential(pad(6.0))
    assert np.allclose(chain.noise_figure_db(network, 290.0), 6.0, atol=1e-9)


def test_noise_figure_scales_with_temperature():
    network = chain.differential(pad(3.0))
    loss = 10 ** (3.0 / 10)
    expected = 10 * math.log10(1 + (loss - 1) * 2)
    assert np.allclose(chain.noise_figure_db(network, 580.0), expected, atol=1e-9)


def test_noise_figure_counts_output_mismatch():
    # available gain: |S21|^2 / (1 - |S22|^2) = 0.25 / 0.75
    network = chain.differential(pair([[0, 0.5], [0.5, 0.5]]))
    assert np.allclose(chain.noise_figure_db(network, 290.0), 10 * math.log10(3.0), atol=1e-9)


def test_noise_figure_refuses_gain():
    with pytest.raises(MeasurementError):
        chain.noise_figure_db(chain.differential(pad(-1.0)), 290.0)


def test_model_topology():
    sections = chain.sections()
    assert [section.name for section in sections] == ["x16a", "x16b", "x8", "tail"]
    assert [section.bits for section in sections] == [(5,), (5,), (4,), (3, 2, 1, 0)]
    assert [(section.start, section.end) for section in sections] == [
        ("tap1", "tap2"), ("tap3", "tap4"), ("tap5", "tap6"), ("tap7", "out")]
    assert sorted(position for section in sections for position in section.bits) == [0, 1, 2, 3, 4, 5, 5]
    # each inductor before a section: l1 at the input, l2..l4 between the sections, l5 at the output
    assert [type(stage).__name__ for stage in chain.STAGES] == ["Inductor", "Section"] * 4 + ["Inductor"]
    assert [inductor.name for inductor in chain.inductors()] == ["l1", "l2", "l3", "l4", "l5"]
    # each block starts where the one before it ends
    ends = [(stage.start, stage.end) for stage in chain.STAGES]
    assert all(a[1].rstrip("_") == b[0].rstrip("_") for a, b in zip(ends, ends[1:]))
    assert ends[0][0] == "rfin_" and ends[-1][1] == "rfout_"


def test_model_inductors_follow_the_chain():
    """The model writes its own inductors' ends; they must be the ends of lines.sp's p instances."""
    text = (Path(__file__).parent.parent / "circuits" / "lines.sp").read_text()
    nets = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 4 and words[4].lower() == "inductor2" and words[0].lower().endswith("p"):
            nets[words[0].lower()[1:-1]] = (words[1].lower(), words[2].lower())
    assert sorted(nets) == ["l1", "l2", "l3", "l4", "l5"]
    for inductor in chain.inductors():
        assert nets[inductor.name] == (inductor.start + "p", inductor.end + "p")
