import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dacnotch import linearity, resonator
from dacnotch.linearity import LinearityError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("dac_bench", ROOT / "benches" / "dac.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 
.temp 27
"""


# KNOWN ANSWERS
def test_end_point_inl_of_a_bow():
    levels = np.arange(9, dtype=float) * 2.0
    levels[4] += 0.5  # a quarter LSB up in the middle
    inl = linearity.inl_end_point(levels)
    assert inl[4] == pytest.approx(0.25)
    assert np.delete(inl, 4) == pytest.approx(np.zeros(8), abs=1e-12)
    assert linearity.worst(inl) == pytest.approx(0.25)


def test_end_point_ignores_gain_and_offset():
    levels = 3e-6 * np.arange(17) - 7e-6
    assert linearity.worst(linearity.inl_end_point(levels)) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(linearity.dnl(levels)) == pytest.approx(0, abs=1e-9)


def test_dnl_of_one_wide_step():
    levels = np.array([0.0, 1.0, 2.0, 3.4, 4.0])  # end-point LSB is 1
    assert linearity.dnl(levels) == pytest.approx([0, 0, 0.4, -0.4])


def test_unit_sigma():
    units = np.array([0.98, 1.02, 0.98, 1.02])
    assert linearity.unit_sigma_pct(units) == pytest.approx(np.std(units, ddof=1) * 100)
    assert linearity.unit_sigma_pct(2 * units) == pytest.approx(np.std(units, ddof=1) * 100)
    assert linearity.unit_sigma_pct(np.array([1.0, 3.0])) == pytest.approx(np.sqrt(2) / 2 * 100)


def test_segment_transfer_by_superposition():
    signals = [1.0, 2.0, 4.5]
    assert linearity.segment_transfer(signals, [0, 1, 2, 3, 4, 7]) == pytest.approx([0, 1, 2, 3, 4.5, 7.5])


def test_cancellation_codes_rise_through_the_segment_carry():
    signals = np.array([16.0] * 7 + [1.0, 2.0, 4.0, 8.0])
    codes = range(-64, 64)
    levels = linearity.segment_transfer(signals, [resonator.encode(code) for code in codes])
    assert levels == pytest.approx(np.arange(128))
    signals[7:] *= 1.1  # binary segments 10 % strong: 1.5 LSB short at each carry
    levels = linearity.segment_transfer(signals, [resonator.encode(code) for code in codes])
    assert linearity.dnl(levels).min() < -0.5


# WORST IN BOTH ORDERS
def test_worst_picks_the_larger_magnitude_in_both_orders():
    assert linearity.worst([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert linearity.worst([0.2, 0.3, -0.1]) == pytest.approx(0.3)
    assert linearity.worst([-0.3, 0.2]) == linearity.worst([0.2, -0.3])


def test_bow_found_wherever_it_sits():
    for position in (1, 7):
        levels = np.arange(9, dtype=float)
        levels[position] -= 0.2
        levels[8 - position] += 0.1
        assert linearity.worst(linearity.inl_end_point(levels)) == pytest.approx(0.2)


# SWAPPED SIGN AND GARBLED INPUT
def test_falling_transfer_fails():
    with pytest.raises(LinearityError):
        linearity.inl_end_point(-np.arange(17.0))


def test_segment_moving_the_wrong_way_fails():
    with pytest.raises(LinearityError, match="segment 1"):
        linearity.segment_signals([0.16, -0.14], [-0.14, 0.16])


@pytest.mark.parametrize("levels", [[0.0, 1.0], [0.0, np.nan, 2.0], [[0.0, 1.0, 2.0]]])
def test_garbled_transfer_fails(levels):
    with pytest.raises(LinearityError):
        linearity.inl_end_point(levels)


@pytest.mark.parametrize("units", [[1.0], [1.0, np.inf], [-1.0, -1.1]])
def test_garbled_units_fail(units):
    with pytest.raises(LinearityError):
        linearity.unit_sigma_pct(units)


def test_read_values():
    log = "No. of Data Rows : 1\ndac_0 = -1.2500000000e-05\ndac_1 = 1.0e-05\nother = 3\n"
    assert linearity.read_values(log, ["dac_0", "dac_1"]) == {"dac_0": -1.25e-05, "dac_1": 1e-05}


@pytest.mark.parametrize("log", ["dac_0 = 1.0\n", "dac_0 = 1.0\ndac_1 = nan\n", "dac_0 = 1\ndac_1 = x\n",
                                 "dac_0 = 1\ndac_1 = 2\ndac_1 = 2\n"])
def test_missing_or_garbled_values_fail(log):
    with pytest.raises(LinearityError):
        linearity.read_values(log, ["dac_0", "dac_1"])


def test_mismatch_header():
    text, seed = linearity.mismatch_header(HEADER)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert seed == 1
    text, seed = linearity.mismatch_header(HEADER, 4)
    assert seed == 4 and ".option seed=4 " in text


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_header_without_switch_or_seed_fails(header):
    with pytest.raises(LinearityError):
        linearity.mismatch_header(header)


# BENCH
def test_bench_figures_of_an_ideal_dac():
    values = {f"dac_{code}": 2 * (code - 8) * 1.5625e-6 for code in range(17)}
    for bit, weight in enumerate(bench.SEGMENT_WEIGHTS):
        values[f"cdac_off_{bit}"] = -0.07
        values[f"cdac_on_{bit}"] = -0.07 + weight * 0.01875
    figures = bench.figures(values)
    assert figures["dac_unit_ua"] == pytest.approx(1.5625)
    assert figures["dac_unit_sigma_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dac_inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["cdac_inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_bench_figures_of_one_strong_unit():
    values = {f"dac_{code}": 2 * (code - 8) * 1.0 for code in range(17)}
    for code in range(5, 17):
        values[f"dac_{code}"] += 2 * 0.016  # unit 5 is 1.6 % strong
    for bit, weight in enumerate(bench.SEGMENT_WEIGHTS):
        values[f"cdac_off_{bit}"] = 0.0
        values[f"cdac_on_{bit}"] = weight * (1.02 if bit == 0 else 1.0)
    figures = bench.figures(values)
    assert figures["dac_unit_sigma_pct"] == pytest.approx(np.std([1.0] * 4 + [1.016] + [1.0] * 11, ddof=1)
                                                          / np.mean([1.0] * 15 + [1.016]) * 100)
    assert figures["dac_dnl_lsb"] == pytest.approx(0.015, rel=0.01)
    seven = np.array([1.02] + [1.0] * 6)
    assert figures["cdac_unit_sigma_pct"] == pytest.approx(np.std(seven, ddof=1) / np.mean(seven) * 100)


def test_partner_centres_the_high_pass_node():
    for bit, weight in enumerate(bench.SEGMENT_WEIGHTS):
        chosen = bench.partner(bit)
        assert not chosen >> bit & 1
        others = sum(w for b, w in enumerate(bench.SEGMENT_WEIGHTS) if chosen >> b & 1)
        assert abs(others + weight / 2 - bench.SINK_UNITS) <= (0.5 if weight == 16 else weight / 2 + 0.5)
