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
