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
WORDS_12MHZ = {"a1": 3058, "a2": 3897, "b0": 5074, "b1": -7300, "b2": 578}


# LOOP EQUATIONS
def test_high_pass_blocks_dc_and_vanishes_for_long_tau():
    numerator, alpha = coefficients.hpf_numerator(LoopParameters())
    assert abs(numerator.sum()) < 1e-12
    assert 0.75 < alpha < 0.85

    # without the high-pass only the NRZ delay is left: (1 - d_c) + d_c z^-1
    numerator, alpha = coefficients.hpf_numerator(LoopParameters(d_c=0.3, tau=1.0))
    assert np.allclose(numerator, np.polymul([0.7, 0.3], [1.0, -alpha]), atol=1e-6)


def test_phase_margin_known_answers():
    ramp = np.linspace(2.5, 0.5, 401)
    assert coefficients.phase_margin(ramp * np.exp(-1j * math.radians(120))) == pytest.approx(60, abs=0.01)
    assert coefficients.phase_margin(ramp * np.exp(1j * math.radians(150))) == pytest.approx(30, abs=0.01)
    two_crossings = np.concatenate([ramp[::-1] * np.exp(-1j * math.radians(100)),
                                    ramp * np.exp(-1j * math.radians(160))])
    assert coefficients.phase_margin(two_crossings) == pytest.approx(20, abs=0.01)
    assert coefficients.phase_margin(0.5 * np.ones(10)) == 180.0


def test_worst_picks_in_either_order():
    low = {"attenuation_db": 30.6, "phase_margin_deg": 20.0, "inband_deviation_db": -0.4,
           "pole_radius": 0.93}
    high = {"attenuation_db": 35.0, "phase_margin_deg": 40.0, "inband_deviation_db": 0.3,
            "pole_radius": 0.80}
    for rows in ([low, high], [high, low]):
        summary = coefficients.worst(rows)
        assert summary == {"attenuation_db": 30.6, "phase_margin_deg": 20.0,
                           "inband_deviation_db": -0.4, "pole_radius": 0.93}


def test_typical_corner_must_lead():
    corners = coefficients.corner_set()
    with pytest.raises(ValueError):
        coefficients.assess(12e6, WORDS_12MHZ, corners[1:])


# DESIGNED SETTINGS
def test_table_settings_meet_the_constraints():
    table = loopmodel.read_table()
    for notch in (4.0, 8.0, 12.0):
        words = table[notch]
        radius = 1 - math.pi * notch / (64 * 24)
        assert words["a2"] == pytest.approx(radius ** 2 * 4096, abs=1)
        summary = coefficients.worst(coefficients.assess(notch * 1e6, words))
        assert summary["pole_radius"] <= coefficients.POLE_RADIUS_LIMIT
        assert summary["attenuation_db"] >= coefficients.ATTENUATION_TARGET - 1e-6
        assert abs(summary["inband_deviation_db"]) <= coefficients.DEVIATION_LIMIT + 1e-6


def test_loop_equations_agree_with_the_time_domain_loop():
    blocker = Tone(loopmodel.dbfs_to_codes(10), 12e6, 0.4)
    for corner in (coefficients.corner_set()[0], coefficients.corner_set()[3]):
        run = loopmodel.simulate([blocker], 2500, corner.parameters, WORDS_12MHZ)
        measured = loopmodel.attenuation_db(blocker, run["y"], 500)
        predicted = coefficients.assess(12e6, WORDS_12MHZ, [coefficients.TYPICAL, corner])[-1]
        assert measured == pytest.approx(predicted["attenuation_db"], abs=0.3)
        assert np.max(np.abs(run["y"][-100:])) < 8


def test_notch_off_passes_the_blocker():
    blocker = Tone(loopmodel.dbfs_to_codes(0), 12e6, 0.0)
    run = loopmodel.simulate([blocker], 2000, LoopParameters(d_m=0), WORDS_12MHZ, notch_en=False)
    attenuation = loopmodel.attenuation_db(blocker, run["y"], 200)
    # deadbeat loop: only the input averaging over a period, sinc(f T) = -0.51 dB
    expected = -20 * math.log10(math.sin(math.pi * 12 / 64) / (math.pi * 12 / 64))
    assert attenuation == pytest.approx(expected, abs=0.15)

    corner = coefficients.Corner("tt", LoopParameters())
    run = loopmodel.simulate([blocker], 2000, corner.parameters, WORDS_12MHZ, notch_en=False)
    predicted = coefficients.Evaluator(12e6, WORDS_12MHZ, [corner]).rows([0.0, 0.0, 0.0])[0]
    assert loopmodel.attenuation_db(blocker, run["y"], 200) == pytest.approx(
        predicted["attenuation_db"], abs=0.15)


def test_unstable_loop_is_reported():
    fast = replace(LoopParameters(), k=2.2)
    assert coefficients.assess(12e6, WORDS_12MHZ, [coefficients.TYPICAL,
                                                   coefficients.Corner("x", fast)])[-1]["pole_radius"] > 1


# MEASUREMENT
def test_fit_amplitude_known_answers():
    t = np.arange(4000) / loopmodel.SAMPLE_RATE
    record = 3.0 * np.cos(2 * np.pi * 11e6 * t + 0.7) + 0.25 + 0.1 * np.sin(2 * np.pi * 2e6 * t)
    assert loopmodel.fit_amplitude(record, 11e6) == pytest.approx(3.0, rel=2e-3)
    assert loopmodel.fit_amplitude(-2 * record, 11e6) == pytest.approx(6.0, rel=2e-3)
    assert loopmodel.attenuation_db(Tone(30.0, 11e6), record, 0) == pytest.approx(20.0, abs=0.02)


def test_measurement_rejects_garbled_records(tmp_path):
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


def test_corner_reader(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text("name,k,d_m,d_c,g_c,tau_ns\ntt,1.0,0.075,0.2,1.0,70\n"
                    "ff_cold,1.02,0.05,0.12,0.98,52.5\n")
    corners = coefficients.read_corners(path)
    assert [c.name for c in corners] == ["tt", "ff_cold"]
    assert corners[1].parameters.tau == pytest.approx(52.5e-9)
    path.write_text("name,k,d_m,d_c,g_c,tau_ns\nff_cold,1.02,0.05,0.12,0.98,52.5\n")
    with pytest.raises(ValueError):
        coefficients.read_corners(path)
    path.write_text("name,k,d_m,d_c,tau_ns\ntt,1.0,0.075,0.2,70\n")
    with pytest.raises(ValueError):
        coefficients.read_corners(path)
