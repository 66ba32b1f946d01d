import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dacnotch import loopmodel
from dacnotch import resonator as logic

ROOT = Path(__file__).resolve().parents[1]
WORDS_12MHZ = {"a1": 3058, "a2": 3897, "b0": 2883, "b1": -4867, "b2": -2189}
SOURCES = [*logic.RTL_SOURCES, "sim/resonator_cosim.sv", "sim/tb_cosim.sv"]


def pins(words=WORDS_12MHZ):
    return [words[n] for n in logic.COEFFICIENTS]


def clock(model, decisions, notch_en=True):
    """Overload and clear after each edge, one edge a decision."""
    flags = []
    clears = []
    for y in decisions:
        model.clock(logic.therm_of(y), notch_en, *pins())
        flags.append(model.overload)
        clears.append(model.cleared)
    return flags, clears


def running_model(seed=5, cycles=200):
    generator = np.random.default_rng(seed)
    model = logic.Resonator()
    clock(model, generator.integers(-7, 8, cycles))
    return model


def spread(count, sign):
    """count saturated decisions every third cycle; sign 0 alternates."""
    decisions = []
    for k in range(count):
        decisions += [sign * 8 if sign else (8 if k % 2 else -8), 3, -2]
    return decisions


# OVERLOAD WINDOW
@pytest.mark.parametrize("sign", [1, -1, 0])
def test_eight_in_a_window_stay_below_the_limit(sign):
    model = running_model()
    flags, _ = clock(model, spread(8, sign) + [0] * 40)
    assert not any(flags)


@pytest.mark.parametrize("sign", [1, -1, 0])
def test_nine_in_a_window_raise_overload_until_the_first_leaves(sign):
    model = running_model()
    flags, clears = clock(model, spread(9, sign) + [0] * 40)
    # saturated decisions at edges 0, 3, ... 24; the one of edge 0 leaves the window at edge 32
    assert flags.index(1) == 24
    assert flags[24:32] == [1] * 8
    assert not any(flags[32:])
    assert not any(clears)


def test_seven_is_not_saturated():
    model = running_model()
    flags, clears = clock(model, [7, -7] * 32)
    assert not any(flags) and not any(clears)
    assert model.run == 0 and sum(model.history) == 0


def test_window_counts_both_orders_of_signs():
    for first, second in ((8, -8), (-8, 8)):
        model = running_model()
        flags, _ = clock(model, [first] * 5 + [0] * 20 + [second] * 4)
        assert flags[-1] == 1 and flags[-2] == 0


# CLEAR
@pytest.mark.parametrize("levels", [[8], [-8], [8, -8], [-8, 8]])
def test_fifteen_in_a_row_leave_the_state(levels):
    model = running_model()
    _, clears = clock(model, (levels * 16)[:15])
    assert not any(clears)
    assert model.run == 15
    assert model.p != 0 and model.pattern != [logic.IDLE_PATTERN] * 17


@pytest.mark.parametrize("levels", [[8], [-8], [8, -8], [-8, 8]])
def test_sixteenth_in_a_row_clears_at_its_edge(levels):
    model = running_model()
    decisions = (levels * 16)[:16]
    _, clears = clock(model, decisions)
    assert clears == [False] * 15 + [True]
    assert model.p == 0 and model.u_previous == 0
    assert model.pattern == [logic.IDLE_PATTERN] * 17 and model.error == [0] * 17
    assert model.dout == decisions[-1] and model.run == 0


def test_a_long_run_clears_every_sixteen():
    model = running_model()
    _, clears = clock(model, [8] * 40)
    assert [n for n, clear in enumerate(clears) if clear] == [15, 31]


def test_a_level_inside_eight_breaks_the_run():
    model = running_model()
    _, clears = clock(model, [-8] * 15 + [7] + [-8] * 15)
    assert not any(clears)


def test_run_counts_with_the_notch_disabled():
    model = running_model()
    _, off = clock(model, [8] * 10, notch_en=False)
    _, on = clock(model, [8] * 6)
    assert not any(off) and on == [False] * 5 + [True]
    assert model.p == 0

    model = running_model()
    _, clears = clock(model, [-8] * 16, notch_en=False)
    assert clears[-1] and model.run == 0


def test_reset_restarts_run_and_window():
    model = running_model()
    clock(model, [8] * 15)
    model.reset()
    _, clears = clock(model, [8] * 15)
    assert not any(clears)

    model = running_model()
    flags, _ = clock(model, [8, 0] * 9)
    assert flags[-1] == 1
    model.reset()
    assert model.overload == 0 and sum(model.history) == 0 and model.run == 0


# NORMAL OPERATION IN THE LOOP MODEL
class Recording(logic.Resonator):
    def reset(self):
        super().reset()
        self.trace = []

    def clock(self, *arguments):
        super().clock(*arguments)
        self.trace.append((self.cleared, self.overload))


def loop_trace(tones, notch_en=True):
    words = loopmodel.read_table()[12.0]
    parameters = loopmodel.LoopParameters(d_m=0.042, d_c=0.079, tau=43.2e-9)
    state = loopmodel.LoopState(i_r=0.5, resonator=Recording())
    run = loopmodel.simulate(tones, 1200, parameters, words, notch_en, state=state)
    return run["y"], state.resonator.trace


def test_blocker_and_tone_neither_clear_nor_raise_overload():
    blocker = loopmodel.Tone(loopmodel.dbfs_to_codes(10.0), 12e6, 2 * math.pi * 4 / 16)
    tone = loopmodel.Tone(loopmodel.dbfs_to_codes(-3.0), 375e3)
    for tones in ([blocker], [blocker, tone]):
        y, trace = loop_trace(tones)
        assert not any(cleared for cleared, _ in trace)
        assert not any(flag for _, flag in trace[100:])
    # the tone does put isolated decisions at +/-8 after the start
    assert np.sum(np.abs(y[100:]) == 8) > 0

    # the blocker without its notch overloads the loop for good
    _, trace = loop_trace([blocker], notch_en=False)
    assert all(flag for _, flag in trace[100:])


# STATE AND GARBLED INPUT
def saturated_state():
    model = running_model()
    clock(model, [8, 2, -8, 1, 8, 0] + [8, -8] * 6)
    return model


def test_state_keeps_window_and_run(tmp_path):
    model = saturated_state()
    assert model.run == 12 and model.overload == 1 and sum(model.history) == 15
    path = tmp_path / "resonator.state"
    logic.write_state(path, model.state())
    registers = logic.read_state(path)
    assert registers == model.state()
    copy = logic.Resonator()
    copy.load(registers)
    _, clears = clock(copy, [8] * 4)
    assert clears == [False, False, False, True]


@pytest.mark.parametrize("name, value, error", [
    ("history", [0] * 31, ValueError),
    ("history", [0] * 31 + [2], ValueError),
    ("history", [0] * 31 + [True], ValueError),
    ("overload", 0, ValueError),
    ("run", 16, ValueError),
    ("run", -1, ValueError),
    ("run", 1.5, TypeError),
])
def test_garbled_monitor_state_fails(name, value, error):
    registers = saturated_state().state()
    registers[name] = value
    with pytest.raises(error):
        logic.Resonator().load(registers)


def test_garbled_state_file_and_word_fail(tmp_path):
    model = saturated_state()
    path = tmp_path / "resonator.state"
    logic.write_state(path, model.state())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("history")) + "\n")
    with pytest.raises(ValueError):
        logic.read_state(path)
    path.write_text("\n".join(lines).replace("run 12", "run twelve") + "\n")
    with pytest.raises(ValueError):
        logic.read_state(path)
    for therm in (-1, 1 << 16, 0.0):
        with pytest.raises(ValueError):
            model.clock(therm, True, *pins())


# CO-SIMULATION WRAPPER
def continuation(model, decisions):
    """model.txt rows for tb_cosim: the decision held after each edge and its selected code."""
    rows = []
    for n, y in enumerate(decisions):
        if n:
            model.clock(logic.therm_of(decisions[n - 1]), True, *pins())
        rows.append(f"{n} {y} {model.selected(logic.therm_of(y))} 0.0")
    return rows


def run_wrapper(folder, registers, decisions):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the wrapper check")
    binary = folder / "tb_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in SOURCES],
                   check=True)
    logic.write_coefficients(folder / "resonator.coef", True, WORDS_12MHZ)
    logic.write_state(folder / "resonator.state", registers)
    model = logic.Resonator()
    model.load(registers)
    rows = continuation(model, decisions)
    (folder / "model.txt").write_text("edge y cancel_code w_dq\n" + "\n".join(rows) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                            check=True)
    return result.stdout, rows


def test_wrapper_resumes_a_saturated_run(tmp_path):
    registers = saturated_state().state()
    generator = np.random.default_rng(8)
    decisions = [8, -8, 8, 8, 8] + list(generator.integers(-7, 8, 120))
    text, rows = run_wrapper(tmp_path, registers, decisions)
    assert "edges = 124" in text and "mismatches = 0" in text

    # the same decisions from a run count of zero give other codes, and the wrapper must show it
    registers["run"] = 0
    text, other = run_wrapper(tmp_path, registers, decisions)
    assert other != rows
    assert "mismatches = 0" in text
    (tmp_path / "model.txt").write_text("edge y cancel_code w_dq\n" + "\n".join(rows) + "\n")
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb_cosim.vvp")], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    assert "mismatches = 0" not in result.stdout
