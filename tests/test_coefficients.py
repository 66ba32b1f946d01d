import csv
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dacnotch import coefficients
from dacnotch import loopmodel
from dacnotch.loopmodel import LoopParameters, Tone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
WORDS_12MHZ = {"a1": 3058, "a2": 3897, "b0": 2838, "b1": -4864, "b2": -2139}
UNITS = 6


def single(name, parameters):
    return [(name, parameters)]


def typical():
    return coefficients.corner_set()[0].centre(UNITS)


# LOOP EQUATIONS
def test_high_pass_blocks_dc_and_vanishes_for_long_tau():
    numerator, alpha = coefficients.hpf_numerator(LoopParameters())
    assert abs(numerator.sum()) < 1e-12
    assert 0.75 < alpha < 0.85

    # without the high-pass only the NRZ delay is left: (1 - d_c) + d_c z^-1
    numerator, alpha = coefficients.hpf_numerator(LoopParameters(d_c=0.3, tau=1.0))
    assert np.allclose(numerator, np.polymul([0.7, 0.3], [1.0, -alpha]), atol=1e-6)


def test_corner_high_pass_scales():
    scales = {c.name: c.tau_scale for c in coefficients.corner_set()}
    assert scales["tt"] == 1.0
    assert scales["ss_hot"] == pytest.approx(1.14 * (1 + 0.514e-3 * 78 + 1.22e-6 * 78 ** 2) * 1.115)
    assert scales["ff_cold"] == pytest.approx(0.86 * (1 - 0.514e-3 * 67 + 1.22e-6 * 67 ** 2) * 0.885)
    assert coefficients.corner_set()[0].tau(UNITS) == pytest.approx(43.2e-9)


# MEASUREMENTS
def test_phase_margin_known_answers():
    ramp = np.linspace(2.5, 0.5, 401)
    assert coefficients.phase_margin(ramp * np.exp(-1j * math.radians(120))) == pytest.approx(60, abs=0.01)
    assert coefficients.phase_margin(ramp * np.exp(1j * math.radians(150))) == pytest.approx(30, abs=0.01)
    two_crossings = np.concatenate([ramp[::-1] * np.exp(-1j * math.radians(100)),
                                    ramp * np.exp(-1j * math.radians(160))])
    assert coefficients.phase_margin(two_crossings) == pytest.approx(20, abs=0.01)
    assert coefficients.phase_margin(two_crossings[::-1]) == pytest.approx(20, abs=0.01)
    assert coefficients.phase_margin(0.5 * np.ones(10)) == 180.0

    rows = np.vstack([ramp * np.exp(-1j * math.radians(120)), 0.5 * np.ones(401), two_crossings[:401]])
    assert coefficients.phase_margins(rows) == pytest.approx([60, 180, 80], abs=0.01)


def test_gain_margin_of_gain_and_delay():
    # L = g z^-1 / (1 - 0.5 z^-1) is -g/1.5 at fs/2, so the margin is 20 log10(1.5/g)
    for g, expected in ((0.75, 20 * math.log10(2)), (0.3, 20 * math.log10(5)), (1.5, 0.0)):
        margin = coefficients.nyquist_gain_margins([0.0, g], [1.0, -0.5])[0]
        assert margin == pytest.approx(expected, abs=1e-9)

    # a pure delay of two periods is +g at fs/2, never -1
    assert coefficients.nyquist_gain_margins([0.0, 0.0, 0.5], [1.0])[0] == np.inf

    # the same loop on the frequency axis
    z_inverse = np.exp(-1j * np.pi * np.linspace(0.9, 1.0, 11))
    response = 0.75 * z_inverse / (1 - 0.5 * z_inverse)
    assert -20 * math.log10(abs(response[-1])) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert response[-1].real < 0


def test_pole_radius_known_answers():
    # 1 + L = 1 + (g - 0.5) z^-1 has its pole at z = 0.5 - g
    assert coefficients.pole_radii([[1.0, 0.75 - 0.5]])[0] == pytest.approx(0.25)
    assert coefficients.pole_radii([[1.0, 1.6 - 0.5]])[0] == pytest.approx(1.1)
    radii = coefficients.pole_radii([[1.0, 0.0, 0.81, 0.0], [2.0, 0.0, -0.5 * 2, 0.0]])
    assert radii == pytest.approx([0.9, math.sqrt(0.5)])
    with pytest.raises(ValueError):
        coefficients.pole_radii([[0.0, 1.0]])
    with pytest.raises(ValueError):
        coefficients.pole_radii([[1.0, float("nan")]])


def test_loop_at_zero_gain_margin_has_a_pole_on_the_unit_circle():
    corner = coefficients.corner_set()[2]
    point = LoopParameters(k=1.05, d_m=0.025, d_c=0.025, tau=corner.tau(UNITS))
    evaluator = coefficients.Evaluator(12e6, WORDS_12MHZ, single("ff_cold", point), typical())
    taps = np.array([WORDS_12MHZ[n] for n in ("b0", "b1", "b2")]) / 4096
    row = evaluator.rows(taps)[0]
    assert 0 < row["gain_margin_db"] < 20
    assert row["pole_radius"] < 1

    # the margin agrees with the loop gain read on the frequency axis at fs/2
    gain = evaluator.plant[1, -1] * evaluator.polynomial(taps)[-1]
    assert abs(evaluator.frequencies[-1] - loopmodel.SAMPLE_RATE / 2) < 0.01 * loopmodel.SAMPLE_RATE
    assert -20 * math.log10(abs(gain)) == pytest.approx(row["gain_margin_db"], abs=0.05)

    # scaled by the margin, the closed loop has a pole at z = -1
    scaled = taps * 10 ** (row["gain_margin_db"] / 20)
    assert evaluator.rows(scaled)[0]["gain_margin_db"] == pytest.approx(0, abs=1e-6)
    assert evaluator.rows(scaled)[0]["pole_radius"] > 1
    characteristic = np.polyadd(evaluator.open_part[1][::-1], np.convolve(evaluator.feedback[1], scaled)[::-1])
    assert np.min(np.abs(np.roots(characteristic[::-1]) + 1)) < 1e-6


def test_worst_picks_in_either_order():
    low = {"corner": "ss_hot", "attenuation_db": 30.6, "phase_margin_deg": 20.0, "gain_margin_db": 5.0,
           "inband_deviation_db": -0.4, "pole_radius": 0.93, "cancel_amplitude_codes": 40.0}
    high = {"corner": "ff_cold", "attenuation_db": 35.0, "phase_margin_deg": 40.0, "gain_margin_db": 9.0,
            "inband_deviation_db": 0.3, "pole_radius": 0.80, "cancel_amplitude_codes": 20.0}
    for rows in ([low, high], [high, low]):
        summary = coefficients.worst(rows)
        assert {name: summary[name] for name in coefficients.MEASURES} == {
            "attenuation_db": 30.6, "phase_margin_deg": 20.0, "gain_margin_db": 5.0,
            "inband_deviation_db": -0.4, "pole_radius": 0.93, "cancel_amplitude_codes": 40.0}
        assert summary["gain_margin_db_corner"] == "ss_hot"
        assert coefficients.worst_corner(summary) == "ss_hot"
        assert coefficients.unmet(summary) == ["gain margin at fs/2 5.00 dB under 6.0"]
    with pytest.raises(ValueError):
        coefficients.worst([])


def test_worst_pick_with_mixed_corners():
    rows = [{"corner": "a", "attenuation_db": 31.0, "phase_margin_deg": 30.0, "gain_margin_db": 8.0,
             "inband_deviation_db": 0.2, "pole_radius": 0.97, "cancel_amplitude_codes": 30.0},
            {"corner": "b", "attenuation_db": 30.0, "phase_margin_deg": 50.0, "gain_margin_db": 7.0,
             "inband_deviation_db": -0.5, "pole_radius": 0.90, "cancel_amplitude_codes": 30.0}]
    for order in (rows, rows[::-1]):
        summary = coefficients.worst(order)
        assert summary["pole_radius_corner"] == "a"
        assert summary["attenuation_db_corner"] == "b"
        assert summary["inband_deviation_db"] == -0.5
        assert coefficients.worst_corner(summary) == "a"
        assert len(coefficients.unmet(summary)) == 3
        assert set(coefficients.by_corner(order)) == {"a", "b"}


# CORNER TABLE
def test_corner_reader():
    corners = coefficients.read_corners(CASES / "corners_measured.csv")
    assert [c.name for c in corners] == ["tt", "ss_hot", "ff_cold", "ss_cold"]
    assert corners[2].d_c == (0.045, 0.05)
    assert corners[2].centre(UNITS).tau == pytest.approx(0.739 * 43.2e-9)
    points = corners[1].points(UNITS, (3, 2, 2))
    assert len(points) == 12
    assert {p.k for p in points} == {0.97, 0.98, 0.99}


@pytest.mark.parametrize("text", [
    "",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c\ntt,1,1,0.04,0.04,0.09,0.09,1\n",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c,tau_scale\n"
    "ff_cold,1,1,0.04,0.04,0.09,0.09,1,0.74\n",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c,tau_scale\n"
    "tt,1,1,0.04,0.04,0.09,0.09,1,1\ntt,1,1,0.04,0.04,0.09,0.09,1,1\n",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c,tau_scale\ntt,1.05,0.92,0.04,0.04,0.09,0.09,1,1\n",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c,tau_scale\ntt,1,1,0.04,0.04,0.09,1.2,1,1\n",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c,tau_scale\ntt,1,1,0.04,0.04,0.09,0.09,1,\n",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c,tau_scale\ntt,1,1,0.04,0.04,0.09,nan,1,1\n",
    "name,k_low,k_high,d_m_low,d_m_high,d_c_low,d_c_high,g_c,tau_scale\ntt,1,1,0.04,0.04,0.09,0.09,0,1\n",
])
def test_corner_reader_rejects_garbled_tables(tmp_path, text):
    path = tmp_path / "corners.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        coefficients.read_corners(path)


def test_corner_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        coefficients.read_corners(tmp_path / "absent.csv")


# DESIGNED SETTINGS
def test_table_is_whole_and_meets_the_constraints():
    with open(loopmodel.COEFFICIENT_TABLE, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert tuple(rows[0]) == coefficients.COLUMNS
    assert [float(r["notch_mhz"]) for r in rows] == list(coefficients.NOTCH_SETTINGS_MHZ)
    units = {int(r["r_dac_units"]) for r in rows}
    assert len(units) == 1
    units = units.pop()
    assert float(rows[0]["tau_ns"]) == pytest.approx(units * 7.2, abs=0.05)
    table = loopmodel.read_table()
    for notch in (4.0, 8.0, 12.0):
        words = table[notch]
        radius = 1 - math.pi * notch / (64 * 24)
        assert words["a2"] == pytest.approx(radius ** 2 * 4096, abs=1)
        summary = coefficients.worst(coefficients.assess(notch * 1e6, words, r_dac_units=units))
        assert summary["pole_radius"] <= coefficients.POLE_RADIUS_LIMIT
        assert summary["gain_margin_db"] >= coefficients.GAIN_MARGIN_LIMIT
        assert summary["attenuation_db"] >= coefficients.ATTENUATION_TARGET - 1e-6
        assert abs(summary["inband_deviation_db"]) <= coefficients.DEVIATION_LIMIT + 1e-6


def test_loop_equations_agree_with_the_time_domain_loop():
    blocker = Tone(loopmodel.dbfs_to_codes(10), 12e6, 0.4)
    corners = coefficients.corner_set()
    for corner, k, d_m, d_c in ((corners[0], 1.0, 0.045, 0.075), (corners[2], 1.05, 0.025, 0.025),
                                (corners[1], 0.92, 0.065, 0.13)):
        point = LoopParameters(k=k, d_m=d_m, d_c=d_c, tau=corner.tau(UNITS))
        run = loopmodel.simulate([blocker], 2500, point, WORDS_12MHZ)
        measured = loopmodel.attenuation_db(blocker, run["y"], 500)
        predicted = coefficients.Evaluator(12e6, WORDS_12MHZ, single(corner.name, point), typical())
        row = predicted.rows(np.array([WORDS_12MHZ[n] for n in ("b0", "b1", "b2")]) / 4096)[0]
        assert measured == pytest.approx(row["attenuation_db"], abs=0.3)
        assert np.max(np.abs(run["y"][-100:])) < 8
        assert np.max(np.abs(run["c"][-500:])) == pytest.approx(row["cancel_amplitude_codes"], rel=0.15)


def test_notch_off_passes_the_blocker():
    blocker = Tone(loopmodel.dbfs_to_codes(0), 12e6, 0.0)
    run = loopmodel.simulate([blocker], 2000, LoopParameters(d_m=0), WORDS_12MHZ, notch_en=False)
    attenuation = loopmodel.attenuation_db(blocker, run["y"], 200)
    # deadbeat loop: only the input averaging over a period, sinc(f T) = -0.51 dB
    expected = -20 * math.log10(math.sin(math.pi * 12 / 64) / (math.pi * 12 / 64))
    assert attenuation == pytest.approx(expected, abs=0.15)

    point = LoopParameters()
    run = loopmodel.simulate([blocker], 2000, point, WORDS_12MHZ, notch_en=False)
    predicted = coefficients.Evaluator(12e6, WORDS_12MHZ, single("tt", point), point).rows([0.0, 0.0, 0.0])[0]
    assert loopmodel.attenuation_db(blocker, run["y"], 200) == pytest.approx(
        predicted["attenuation_db"], abs=0.15)


def test_unstable_loop_is_reported():
    fast = replace(typical(), k=2.2)
    row = coefficients.assess(12e6, WORDS_12MHZ, [coefficients.Corner("x", (2.2, 2.2), (0.05, 0.05),
                                                                      (0.05, 0.05))], UNITS)[0]
    assert row["pole_radius"] > 1
    point = coefficients.Evaluator(12e6, WORDS_12MHZ, single("x", fast), typical())
    assert point.rows(np.array([WORDS_12MHZ[n] for n in ("b0", "b1", "b2")]) / 4096)[0]["pole_radius"] > 1


def test_main_fails_on_an_unstable_setting(tmp_path, monkeypatch, capsys):
    def unstable(frequency, corners, units):
        rows = coefficients.assess(frequency, WORDS_12MHZ, corners, units)
        rows[0] = dict(rows[0], pole_radius=0.97)
        return WORDS_12MHZ, rows

    monkeypatch.setattr(coefficients, "design", unstable)
    table = tmp_path / "table.csv"
    with pytest.raises(SystemExit) as stop:
        coefficients.main(["12", "--r-dac-units", "6", "--table", str(table)])
    assert stop.value.code == 1
    assert "pole radius 0.9700 above 0.95" in capsys.readouterr().out
    assert loopmodel.read_table(table)[12.0] == WORDS_12MHZ

    def shallow(frequency, corners, units):
        rows = coefficients.assess(frequency, WORDS_12MHZ, corners, units)
        rows[-1] = dict(rows[-1], gain_margin_db=5.5)
        return WORDS_12MHZ, rows

    monkeypatch.setattr(coefficients, "design", shallow)
    with pytest.raises(SystemExit) as stop:
        coefficients.main(["12", "--r-dac-units", "6"])
    assert stop.value.code == 1


def test_table_reader_rejects_garbled_tables(tmp_path):
    with pytest.raises(FileNotFoundError):
        loopmodel.read_table(tmp_path / "absent.csv")
    path = tmp_path / "table.csv"
    path.write_text("notch_mhz,a1,a2,b0,b1\n12,1,2,3,4\n")
    with pytest.raises(ValueError):
        loopmodel.read_table(path)
    path.write_text("notch_mhz,a1,a2,b0,b1,b2\n12,1,2,3,4,9000\n")
    with pytest.raises(ValueError):
        loopmodel.read_table(path)
    result = subprocess.run([sys.executable, "-m", "dacnotch.loopmodel", "settle", "--out",
                             str(tmp_path / "out"), "--table", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


# MEASUREMENT
def test_fit_amplitude_known_answers():
    t = np.arange(4000) / loopmodel.SAMPLE_RATE
    record = 3.0 * np.cos(2 * np.pi * 11e6 * t + 0.7) + 0.25 + 0.1 * np.sin(2 * np.pi * 2e6 * t)
    assert loopmodel.fit_amplitude(record, 11e6) == pytest.approx(3.0, rel=2e-3)
    assert loopmodel.fit_amplitude(-2 * record, 11e6) == pytest.approx(6.0, rel=2e-3)
    assert loopmodel.attenuation_db(Tone(30.0, 11e6), record, 0) == pytest.approx(20.0, abs=0.02)


def test_measurement_rejects_garbled_records():
    with pytest.raises(ValueError):
        loopmodel.fit_amplitude([1.0, float("nan")] * 20, 1e6)
    with pytest.raises(ValueError):
        loopmodel.fit_amplitude([1.0] * 4, 1e6)
    with pytest.raises(ValueError):
        loopmodel.fit_amplitude(np.ones((10, 10)), 1e6)
    with pytest.raises(ValueError):
        loopmodel.fit_amplitude(np.ones(100), 40e6)
    with pytest.raises(ValueError):
        loopmodel.attenuation_db(Tone(1.0, 1e6), np.zeros(200), 0)
    with pytest.raises(ValueError):
        LoopParameters(d_c=1.2)
