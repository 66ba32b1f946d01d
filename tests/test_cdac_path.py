import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dacnotch.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("cdac_path", Path(__file__).resolve().parents[1] / "benches" / "cdac_path.py")
path = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(path)

VDD = 1.8
STEP = 10e-12


def record(rise_ns, fall_ns, twice=None, stuck=None, bubble=None):
    """A clean record: code alternates so that bit 0 of the selected candidate toggles each period."""
    period = path.PERIOD
    time = np.arange(0, path.FIRST_EDGE + path.CYCLES * period + STEP, STEP)
    since = (time - path.FIRST_EDGE) % period
    index = np.floor((time - path.FIRST_EDGE) / period).astype(int)
    table = {"time": time, "v(clk)": np.where((time >= path.FIRST_EDGE) & (since < period / 2), VDD, 0.0)}

    codes = np.where(np.arange(path.CYCLES) % 2, 3, -2)
    patterns = np.zeros((path.CYCLES, path.CANDIDATES, path.BITS), dtype=int)
    for n in range(path.CYCLES):
        patterns[n, codes[n] + 8, 0] = n % 2
    decided = np.clip(index, 0, path.CYCLES - 1)
    for j in range(1, 17):
        high = (codes[decided] + 8 >= j) & (time >= path.FIRST_EDGE)
        if bubble is not None and j == 12:
            high = high | (decided == bubble)
        table[f"v(q{j})"] = np.where(high, VDD, 0.0)

    level = np.zeros_like(time)
    for n in range(1, path.CYCLES):
        edge = path.FIRST_EDGE + n * period
        delay = (rise_ns if n % 2 else fall_ns) * 1e-9
        value = VDD * (n % 2)
        if stuck == n:
            value = VDD * ((n + 1) % 2)
        level[time >= edge + delay] = value
        if twice == n:
            level[(time >= edge + delay + 1e-9) & (time < edge + delay + 2e-9)] = VDD * ((n + 1) % 2)
    for bit in range(path.BITS):
        table[f"v(xc.md{bit})"] = level if bit == 0 else np.zeros_like(time)
    opened = (time >= path.FIRST_EDGE) & (since > 0.6e-9) & (since < period / 2 + 0.3e-9)
    for candidate in range(path.CANDIDATES):
        table[f"v(xc.sel{candidate})"] = np.where(opened, VDD, 0.0)
    return table, patterns


def judge(made):
    table, patterns = made
    return path.path_figures(table, VDD, patterns)


def test_known_delays_each_direction():
    figures = judge(record(1.2, 0.8))
    assert figures["path_rise_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["path_fall_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["select_open_min_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["multiple_moves"] == 0


def test_directions_not_swapped():
    figures = judge(record(0.8, 1.2))
    assert figures["path_rise_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["path_fall_ns"] == pytest.approx(1.2, abs=0.02)


def test_line_moving_twice_is_counted():
    figures = judge(record(1.0, 1.0, twice=5))
    assert figures["multiple_moves"] == 1


def test_line_left_at_the_wrong_level_fails():
    with pytest.raises(path.loopbench.BenchError):
        judge(record(1.0, 1.0, stuck=6))


def test_bubble_fails():
    with pytest.raises(MeasureError):
        judge(record(1.0, 1.0, bubble=4))


def test_missing_vector_fails():
    table, patterns = record(1.0, 1.0)
    del table["v(xc.md3)"]
    with pytest.raises(KeyError):
        path.path_figures(table, VDD, patterns)


# LEVELS ON THE LADDER
CASES = Path(__file__).resolve().parent / "cases"
LADDER_LOG = (CASES / "path_ladder_ss_lowrc.log").read_text()
UNIFORM = (np.arange(1, 17) - 8.5) * 0.060


def test_thresholds_from_the_printed_taps():
    limits = path.ladder_thresholds(LADDER_LOG)
    assert limits[8] == pytest.approx(0.80713677980 - 0.78220618539)
    assert limits[0] == pytest.approx(0.60769202455 - 0.98165094064)
    assert limits == pytest.approx(-limits[::-1])
    assert np.diff(limits) == pytest.approx(np.full(15, 0.04986), abs=1e-4)


@pytest.mark.parametrize("edit", [lambda text: text.replace("tap_p_4 = 8.8192856302e-01\n", ""),
                                  lambda text: text.replace("8.8192856302e-01", "8.81.92e-01"),
                                  lambda text: text.replace("8.8192856302e-01", "nan"),
                                  lambda text: text + "tap_n_2 = 7.5727559099e-01\n",
                                  lambda text: ""])
def test_missing_or_garbled_taps_fail(edit):
    with pytest.raises(path.loopbench.BenchError):
        path.ladder_thresholds(edit(LADDER_LOG))


def test_swapped_taps_fail():
    text = LADDER_LOG.replace("tap_p_", "tap_x_").replace("tap_n_", "tap_p_").replace("tap_x_", "tap_n_")
    with pytest.raises(path.loopbench.BenchError, match="do not rise"):
        path.ladder_thresholds(text)


def test_levels_in_mid_step_and_near_a_threshold():
    codes = np.array([0, 3, -8, 7, 8, -2, 5, -8, 1, 2, 4, 8])
    levels = path.input_levels(codes, UNIFORM)
    assert levels[[0, 1, 2, 4, 5, 6, 8, 9, 10]] == pytest.approx(codes[[0, 1, 2, 4, 5, 6, 8, 9, 10]] * 0.060)
    assert levels[3] == pytest.approx(0.390 + 0.003)  # code 7: comparator 15 at 6.5 steps
    assert levels[7] == pytest.approx(-0.450 + 0.003)  # code -8 takes comparator 1
    assert levels[11] == pytest.approx(0.450 + 0.003)  # code 8: comparator 16


def test_levels_follow_an_uneven_ladder():
    limits = UNIFORM * 0.83
    limits[9] += 0.010  # comparator 10 sits 10 mV high
    codes = np.array([1, 2, 0, 2])
    levels = path.input_levels(codes, limits)
    assert levels[0] == pytest.approx((limits[8] + limits[9]) / 2)
    assert levels[1] == pytest.approx((limits[9] + limits[10]) / 2)
    assert levels[3] == pytest.approx(limits[9] + 0.003)
    assert levels[3] > limits[9] and levels[3] < limits[10]


@pytest.mark.parametrize("codes, limits", [([0, 9], UNIFORM), ([-9, 0], UNIFORM), ([0, 1], UNIFORM[:15]),
                                           ([0, 1], UNIFORM[::-1]), ([0, 1], np.where(UNIFORM > 0.2, np.nan, UNIFORM))])
def test_levels_refuse_bad_codes_or_thresholds(codes, limits):
    with pytest.raises(path.loopbench.BenchError):
        path.input_levels(np.array(codes), limits)


def test_common_mode_follows_vcm(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt flash_comparator vdda vssa ck nb inp inn ref_a ref_b q qb up dn\n.ends\n")
    codes, patterns = path.stimulus(np.random.default_rng(path.SEED))
    levels = path.input_levels(codes, UNIFORM)
    text = path.deck("header.spice", str(netlist), 1.8, "tt", levels, UNIFORM, patterns, path.transient_control)
    assert "bip inp_source 0 v = v(vcm) + v(level) / 2" in text
    assert "bin inn_source 0 v = v(vcm) - v(level) / 2" in text
    source = next(line for line in text.splitlines() if line.startswith("vlevel "))
    values = np.array(source[source.index("(") + 1:-1].split(), dtype=float)[1::2]
    assert values[0] == pytest.approx(levels[0], abs=1e-6)
    assert values[-1] == pytest.approx(levels[-1], abs=1e-6)
