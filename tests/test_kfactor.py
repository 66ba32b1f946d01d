import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dacnotch import integrator, loopbench
from dacnotch.integrator import IntegratorError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("kfactor_bench", ROOT / "benches" / "kfactor.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = integrator.PERIOD
NOMINAL = dict(unit_current=1.5625e-6, integrated_current=6.25e-6, hold_volts=0.2404, ladder_current=30.0e-6,
               ladder_volts=0.45, follower_current=30.05e-6, follower_volts=0.2404 * 30.05 / 30.0 * 1.0,
               c_q=0.406e-12, c_int=0.812e-12)


def responses(codes, taps, drift=0.002):
    return np.array([drift + sum(taps[m] * codes[n - m] for m in range(len(taps)) if n - m >= 0)
                     for n in range(len(codes))])


# STEP RESPONSE
def test_impulse_response_recovers_known_taps():
    codes = np.array(bench.CODES[bench.JUDGED_FROM:], dtype=float)
    taps = np.array([-0.055, -0.003, 0.001, 0.0005, 0.0002, 0.0001, 0.0, 0.0])
    response, drift, residual = integrator.impulse_response(responses(codes, taps), codes, bench.TAPS)
    assert response == pytest.approx(taps, abs=1e-12)
    assert drift == pytest.approx(0.002)
    assert residual == pytest.approx(0, abs=1e-12)


def test_step_gain_of_one_step():
    k, settled = integrator.step_gain([-0.057, -0.003, 0.0006], 0.060)
    assert k == pytest.approx(1.0)
    assert settled == pytest.approx(0.99)
    k, _ = integrator.step_gain([-0.0285, -0.0015], 0.060)
    assert k == pytest.approx(0.5)


def test_swapped_sign_fails():
    with pytest.raises(IntegratorError, match="does not lower"):
        integrator.step_gain([0.057, 0.003], 0.060)


@pytest.mark.parametrize("dq", [0.0, -0.06, float("nan")])
def test_bad_step_fails(dq):
    with pytest.raises(IntegratorError):
        integrator.step_gain([-0.057, -0.003], dq)


def test_codes_that_do_not_separate_the_taps_fail():
    with pytest.raises(IntegratorError):
        integrator.impulse_response(np.zeros(30), np.zeros(30), 4)
    with pytest.raises(IntegratorError):
        integrator.impulse_response(np.zeros(5), np.ones(5), 4)
    with pytest.raises(IntegratorError):
        integrator.impulse_response([0.0] * 12 + [np.nan], [1.0] + [0.0] * 12, 2)


# TERMS
def test_terms_multiply_to_k():
    terms = integrator.k_terms(0.97, **NOMINAL)
    product = terms["capacitors"] * terms["currents"] * terms["resistors"] * terms["integrator"]
    assert product / (terms["hold"] * terms["v_to_i"]) == pytest.approx(0.97)
    assert terms["qref"] * terms["integrator"] == pytest.approx(0.97)
    assert terms["dq"] == pytest.approx(0.060)
    assert terms["r_segment"] == pytest.approx(1000)


def test_terms_of_a_nominal_design_are_one():
    terms = integrator.k_terms(1.0, **(NOMINAL | {"hold_volts": 6.25e-6 * PERIOD / 0.406e-12,
                                                  "follower_volts": 6.25e-6 * PERIOD / 0.406e-12,
                                                  "follower_current": 6.25e-6 * PERIOD / 0.406e-12 / 8000,
                                                  "ladder_current": 6.25e-6 * PERIOD / 0.406e-12 / 8000,
                                                  "ladder_volts": 7.5 * 2 * 1000 * 6.25e-6 * PERIOD / 0.406e-12
                                                  / 8000}))
    for name in ("capacitors", "currents", "resistors", "hold", "v_to_i", "integrator", "qref"):
        assert terms[name] == pytest.approx(1.0), name


def test_capacitor_term_follows_c_int_alone():
    wide = integrator.k_terms(1.0, **(NOMINAL | {"c_int": 2 * NOMINAL["c_int"]}))
    assert wide["capacitors"] == pytest.approx(0.5)
    assert wide["qref"] == pytest.approx(integrator.k_terms(1.0, **NOMINAL)["qref"] / 2)


@pytest.mark.parametrize("name", ["c_q", "unit_current", "ladder_volts"])
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan")])
def test_missing_or_garbled_term_fails(name, value):
    with pytest.raises(IntegratorError):
        integrator.k_terms(1.0, **(NOMINAL | {name: value}))


# BENCH
def test_figures_from_a_record():
    periods = len(bench.CODES)
    edges = loopbench.FIRST_EDGE + np.arange(periods + 1) * PERIOD
    taps = np.array([-0.0550, -0.0020, 0.0004, 0.0002, 0.0001, 0, 0, 0])
    steps = responses(np.array(bench.CODES, dtype=float), taps, drift=0.0005)
    output = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.union1d(np.linspace(0, edges[-1] + PERIOD / 4, 4000), edges)
    table = {"time": time}
    table["v(xdut.intp)"] = 0.9 + np.interp(time, edges, output) / 2
    table["v(xdut.intn)"] = 0.9 - np.interp(time, edges, output) / 2
    table["v(xdut.lad_top)"] = np.full_like(time, 0.9 + 0.225)
    table["v(xdut.lad_bot)"] = np.full_like(time, 0.9 - 0.225)
    table["v(xdut.xqref.hold)"] = np.full_like(time, 0.2404)
    table["v(xdut.xqref.vi)"] = np.full_like(time, 0.2404)
    for j in range(1, 17):
        table[bench.UNIT_DEVICE.format(j=j)] = np.full_like(time, -1.5625e-6)
    for name, current in (("integrated", -6.25e-6), ("top", -30e-6), ("bottom", 30e-6), ("follower", 30.05e-6)):
        table[bench.QREF_DEVICES[name]] = np.full_like(time, current)
    capacitors = {"c_q": 0.406e-12, "c_int_p": 0.812e-12, "c_int_n": 0.812e-12}
    figures = bench.figures(table, capacitors)
    assert figures["k"] == pytest.approx(0.057 / 0.060, rel=1e-3)
    assert figures["k_dev_pct"] == pytest.approx((0.057 / 0.060 - 1) * 100, abs=0.1)
    assert figures["k_settled"] == pytest.approx(0.0563 / 0.060, rel=1e-3)
    assert figures["dq_mv"] == pytest.approx(60.0)
    assert figures["k_capacitors"] == pytest.approx(1.0)
    assert figures["k_qref"] * figures["k_integrator"] == pytest.approx(figures["k"])


def test_integrator_cell_rewires_the_flash_clock_and_the_dac():
    cell, rest = bench.integrator_cell(bench.TOP.read_text())
    groups = {group[0].split()[0]: " ".join(group).split() for group in loopbench.statements(cell.splitlines())
              if group[0].strip()}
    assert groups["xflash"][3] == "flash_clk"
    assert "clk" not in groups["xflash"]
    assert {"d1", "d16", "db1", "db16"} <= set(groups["xdac"])
    assert not {"q1", "qb16"} & set(groups["xdac"])
    assert "flash_clk" in groups[".subckt"] and "q1" not in groups[".subckt"]
    assert len(rest) == 17 * 11


def test_integrator_cell_without_a_flash_fails():
    text = "\n".join(line for line in bench.TOP.read_text().splitlines() if not line.startswith("xflash"))
    with pytest.raises(loopbench.BenchError):
        bench.integrator_cell(text)
