import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dacnotch import loopbench

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stab", ROOT / "benches" / "stab.py")
stab = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stab)


def test_figures_in_order():
    log = "crossover = 5e8\nphase_margin_deg = 76.0557\ncrossover_mhz = 523.148\nphase_margin_deg = -12.5\n"
    assert stab.figures(log) == [("phase_margin_deg", 76.0557), ("crossover_mhz", 523.148),
                                 ("phase_margin_deg", -12.5)]


def test_figures_missing_margin_fails():
    with pytest.raises(loopbench.BenchError):
        stab.figures("crossover_mhz = 523.148\n")


def test_start_nodesets_skip_ladder_and_loads():
    vectors = {"v(xbias.pg)": np.array([0.627]), "v(lad_top)": np.array([0.0]),
               "v(xloadqref.d)": np.array([1.0]), "i(vdd)": np.array([1e-3]), "v(outp)": np.array([0.904])}
    assert stab.start_nodesets(vectors) == [".nodeset v(outp)=0.904", ".nodeset v(xbias.pg)=0.627"]


def test_start_nodesets_without_bias_fail():
    with pytest.raises(loopbench.BenchError):
        stab.start_nodesets({"v(outp)": np.array([0.9])})


def test_start_circuit_drops_qref_and_flash():
    circuit, control = stab.split_deck(stab.DECK.read_text())
    assert control[0] == ".control" and control[-1] == ".endc"
    start = stab.start_circuit(circuit)
    names = {line.split()[0] for line in start if line.strip() and not line.startswith(("+", "*"))}
    assert not names & set(stab.DROPPED)
    assert "xbias" in names and "xopamp" in names and "xloadflash" in names
    assert not any("xflash." in line for line in start)


def test_start_circuit_missing_instance_fails():
    with pytest.raises(loopbench.BenchError):
        stab.start_circuit(["xbias a b bias_core", "xopamp c d opamp_core"])


def test_latch_nodesets_reach_every_comparator_by_its_own_names():
    levels = stab.latch_nodesets(lambda j, net: f"x{j}_{net}")
    assert len(levels) == 16
    assert "v(xflash.x16_set)={vdd}" in levels[15] and "v(xflash.x16_rst)=0" in levels[15]
    assert "v(xflash.x3_pa)={vdd - 0.21}" in levels[2] and "v(up3)=0" in levels[2]
    assert not any("x1_" in level for level in levels[1:])
