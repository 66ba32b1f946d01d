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


def test_point_nodesets_skip_ladder_and_loads():
    vectors = {"v(xbias.pg)": np.array([0.627]), "v(lad_top)": np.array([0.0]),
               "v(xloadqref.d)": np.array([1.0]), "i(vdd)": np.array([1e-3]), "v(outp)": np.array([0.904])}
    assert stab.point_nodesets(vectors) == [".nodeset v(outp)=0.904", ".nodeset v(xbias.pg)=0.627"]


def test_point_nodesets_keep_the_ladder_ends_when_told():
    vectors = {"v(xbias.pg)": np.array([0.627]), "v(lad_top)": np.array([1.114]),
               "v(xloadflash.d)": np.array([1.0])}
    levels = stab.point_nodesets(vectors, left_out=())
    assert levels == [".nodeset v(lad_top)=1.114", ".nodeset v(xbias.pg)=0.627"]


def test_point_nodesets_without_bias_fail():
    with pytest.raises(loopbench.BenchError):
        stab.point_nodesets({"v(outp)": np.array([0.9])})


def test_start_circuit_drops_the_flash_and_keeps_qref():
    circuit, control = stab.split_deck(stab.DECK.read_text())
    assert control[0] == ".control" and control[-1] == ".endc"
    start = stab.start_circuit(circuit)
    names = {line.split()[0] for line in start if line.strip() and not line.startswith(("+", "*"))}
    assert not names & set(stab.DROPPED)
    assert {"xbias", "xopamp", "xqref", "vhold", "vqreg", "iqreg", "xloadflash"} <= names
    assert not any("xflash." in line for line in start)


def test_start_circuit_missing_instance_fails():
    with pytest.raises(loopbench.BenchError):
        stab.start_circuit(["xbias a b bias_core", "xopamp c d opamp_core"])


def test_held_section_runs_from_its_label_to_the_next():
    control = [".control", "set num_threads=1", "* HELD VOLTAGE", "op", "let held = 0.2",
               "alter vhold dc = $&held", "", "* OPERATING POINT", "op", ".endc"]
    assert stab.held_section(control) == ["* HELD VOLTAGE", "op", "let held = 0.2", "alter vhold dc = $&held",
                                          ""]


def test_held_section_of_the_deck_sets_the_held_voltage():
    circuit, control = stab.split_deck(stab.DECK.read_text())
    section = stab.held_section(control)
    assert section[0] == "* HELD VOLTAGE"
    assert any(line.startswith("alter vhold") for line in section)
    assert not any(line.startswith(("ac ", "meas ")) for line in section)


@pytest.mark.parametrize("control", [
    [".control", "op", "alter vhold dc = 0.2", ".endc"],
    [".control", "* HELD VOLTAGE", "op", "let held = 0.2", "* OPERATING POINT", "op", ".endc"],
    [".control", "* HELD VOLTAGE", "op", "alter vhold dc = 0.2", ".endc"],
])
def test_held_section_missing_or_garbled_fails(control):
    with pytest.raises(loopbench.BenchError):
        stab.held_section(control)


@pytest.mark.parametrize("name", ["v(hold)", "hold"])
def test_node_level_takes_the_last_value_by_either_name(name):
    assert stab.node_level({name: np.array([0.24, 0.2308]), "v(vi)": np.array([0.9])}, "hold") == 0.2308


@pytest.mark.parametrize("vectors", [{}, {"v(hold)": np.array([])}, {"v(holder)": np.array([0.23])}])
def test_node_level_missing_fails(vectors):
    with pytest.raises(loopbench.BenchError):
        stab.node_level(vectors, "hold")


def test_latch_nodesets_reach_every_comparator_by_its_own_names():
    levels = stab.latch_nodesets(lambda j, net: f"x{j}_{net}")
    assert len(levels) == 17
    clock, comparators = levels[0], levels[1:]
    assert clock == ".nodeset v(xflash.c1)={vdd} v(xflash.c2)=0 v(xflash.c3)={vdd} v(xflash.ck)=0"
    assert "v(xflash.x16_set)={vdd}" in comparators[15] and "v(xflash.x16_rst)=0" in comparators[15]
    assert "v(xflash.x3_pa)={vdd - 0.21}" in comparators[2] and "v(up3)=0" in comparators[2]
    assert "v(code3)={vdd}" in comparators[2] and "v(codeb3)=0" in comparators[2]
    assert sum(level.count("v(code") for level in comparators) == 32
    assert not any("x1_" in level for level in comparators[1:])
