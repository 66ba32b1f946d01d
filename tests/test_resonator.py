import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from dacnotch import loopmodel
from dacnotch import resonator as logic

ROOT = Path(__file__).resolve().parents[1]
WORDS_8MHZ = {"a1": 5698, "a2": 3963, "b0": 4489, "b1": -6515, "b2": 1338}


def pins(words):
    return [words[n] for n in logic.COEFFICIENTS]


def run(model, decisions, words, notch_en=True):
    """Clock a decision sequence through; returns u[n] and the selected code for each y[n].

    The edge that takes y[n] in loads u[n] into u_previous.
    """
    u = []
    codes = []
    for y in decisions:
        codes.append(model.selected(logic.therm_of(y)))
        model.clock(logic.therm_of(y), notch_en, *pins(words))
        u.append(model.u_previous / 4096)
    return np.array(u), np.array(codes)


def settled_model(words):
    model = logic.Resonator()
    for _ in range(3):
        model.clock(logic.therm_of(0), True, *pins(words))
    return model


# CODES
def test_pattern_encoding_known_words():
    assert logic.encode(0) == 0x00F
    assert logic.encode(-64) == 0
    assert logic.encode(63) == 0x7FF
    assert logic.encode(-63) == 1 << 7
    for code in range(-64, 64):
        assert logic.decode(logic.encode(code)) == code


def test_level_counts_ones():
    assert logic.level(0) == -8
    assert logic.level(0xFFFF) == 8
    assert logic.level(0x00FF) == 0
    assert logic.level(0x0F0F) == 0   # a bubble still counts
    assert logic.level(logic.therm_of(-3)) == -3


# RESONATOR
def test_impulse_response_matches_lfilter():
    model = settled_model(WORDS_8MHZ)
    decisions = [8] + [0] * 199
    u, _ = run(model, decisions, WORDS_8MHZ)
    numerator = np.array(pins(WORDS_8MHZ)[2:]) / 4096
    denominator = np.array([1, -WORDS_8MHZ["a1"] / 4096, WORDS_8MHZ["a2"] / 4096])
    expected = signal.lfilter(numerator, denominator, np.array(decisions, dtype=float))
    assert np.max(np.abs(u - expected)) < 0.01
    assert np.max(np.abs(expected)) > 5


def test_requantizer_error_is_first_order_shaped():
    model = settled_model(WORDS_8MHZ)
    generator = np.random.default_rng(3)
    decisions = generator.integers(-3, 4, 400)
    u, codes = run(model, decisions, WORDS_8MHZ)
    # c[n] = u[n] + e[n] - e[n-1], so the running sum of c - u stays within half a code
    assert np.max(np.abs(u)) < 60
    drift = np.cumsum(codes - u)
    assert np.max(np.abs(drift)) <= 0.5 + 1e-9
    assert np.max(np.abs(codes - u)) > 0.2


def test_rails_saturate_and_error_clamps():
    words = {"a1": 3058, "a2": 3897, "b0": 3000, "b1": -1500, "b2": 700}
    model = settled_model(words)
    decisions = [round(8 * math.sin(2 * math.pi * 12 / 64 * n)) for n in range(300)]
    _, codes = run(model, decisions, words)
    assert codes.min() == -64 and codes.max() == 63
    assert all(abs(e) <= 2048 for e in model.error)


def test_notch_disable_clears():
    model = settled_model(WORDS_8MHZ)
    run(model, [5, -3, 7, 2], WORDS_8MHZ)
    assert model.p != 0
    model.clock(logic.therm_of(4), False, *pins(WORDS_8MHZ))
    assert model.p == 0 and model.u_previous == 0
    assert model.pattern == [logic.IDLE_PATTERN] * 17
    assert model.dout == 4


# GARBLED INPUT
def test_garbled_inputs_fail(tmp_path):
    model = logic.Resonator()
    with pytest.raises(ValueError):
        model.clock(1 << 16, True, *pins(WORDS_8MHZ))
    with pytest.raises(ValueError):
        model.clock(0, True, 8192, 0, 0, 0, 0)
    with pytest.raises(TypeError):
        model.clock(0, True, 1.5, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        logic.decode(0b0000_0000_101)
    with pytest.raises(ValueError):
        logic.quantize_coefficient(2.5)

    path = tmp_path / "resonator.state"
    logic.write_state(path, model.state())
    assert logic.read_state(path) == model.state()
    path.write_text(path.read_text().replace("p 0", "p x"))
    with pytest.raises(ValueError):
        logic.read_state(path)
    with pytest.raises(FileNotFoundError):
        logic.read_state(tmp_path / "absent.state")


# CO-SIMULATION WRAPPER
def compile_cosim(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the wrapper check")
    binary = tmp_path / "tb_cosim.vvp"
    sources = [*logic.RTL_SOURCES, "sim/resonator_cosim.sv", "sim/tb_cosim.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in sources],
                   check=True)
    return binary


def test_wrapper_resumes_the_settled_model(tmp_path):
    words = {"a1": 3058, "a2": 3897, "b0": 5074, "b1": -7300, "b2": 578}
    registers, analog, continuation = loopmodel.settle(words, cycles=400, following=120)
    loopmodel.write_settled(tmp_path, words, registers, analog, continuation)
    binary = compile_cosim(tmp_path)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True,
                            text=True, check=True)
    assert "edges = 120" in result.stdout
    assert "mismatches = 0" in result.stdout

    # one register off must show
    state = (tmp_path / "resonator.state").read_text().splitlines()
    state[6] = f"p {registers['p'] + 4096}"
    (tmp_path / "resonator.state").write_text("\n".join(state) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True,
                            text=True, check=True)
    assert "mismatches = 0" not in result.stdout

    # a garbled state stops the run
    state[6] = "p twelve"
    (tmp_path / "resonator.state").write_text("\n".join(state) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
