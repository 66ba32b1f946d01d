import numpy as np
import pytest

from dacnotch import measure

RATE = 64e6


def tone(count, frequency, amplitude, phase=0.0, offset=0.0):
    n = np.arange(count)
    return offset + amplitude * np.cos(2 * np.pi * frequency / RATE * n + phase)


# SINE FIT

def test_sine_fit_known_amplitude_and_phase():
    amplitude, phase, offset = measure.sine_fit(tone(100, 12e6, 0.8, 0.3, 0.25), 12e6, RATE)
    assert amplitude == pytest.approx(0.8, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(0.25, abs=1e-9)


def test_sine_fit_phase_sign():
    _, plus, _ = measure.sine_fit(tone(100, 12e6, 1.0, +0.5), 12e6, RATE)
    _, minus, _ = measure.sine_fit(tone(100, 12e6, 1.0, -0.5), 12e6, RATE)
    assert plus == pytest.approx(0.5, abs=1e-9)
    assert minus == pytest.approx(-0.5, abs=1e-9)


def test_sine_fit_ignores_other_tone():
    record = tone(128, 12e6, 0.5) + tone(128, 1e6, 8.0)
    amplitude, _, _ = measure.sine_fit(record, 12e6, RATE)
    assert amplitude == pytest.approx(0.5, rel=1e-6)


def test_sine_fit_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.sine_fit([1.0, np.nan, 2.0, 3.0, 4.0], 12e6, RATE)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit([], 12e6, RATE)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(tone(100, 12e6, 1.0), 40e6, RATE)


# ATTENUATION

def test_attenuation_known_ratio_and_direction():
    assert measure.attenuation_db(25.3, 0.8) == pytest.approx(20 * np.log10(25.3 / 0.8))
    assert measure.attenuation_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.attenuation_db(1.0, 0.0)


# SNDR

def test_sndr_known_noise():
    count = 512
    rng = np.random.default_rng(1)
    signal = tone(count, 3 * RATE / count, 5.0)
    noise = rng.normal(0.0, 0.05, count)
    value = measure.sndr_db(signal + noise, RATE, 3 * RATE / count, 1e6)
    in_band = np.abs(np.fft.rfft(noise))[1:9] ** 2
    expected = 10 * np.log10((5.0 * count / 2) ** 2 / (in_band.sum() - in_band[2]))
    assert value == pytest.approx(expected, abs=0.5)


def test_sndr_counts_in_band_harmonic_only():
    count = 512
    fundamental = tone(count, 3 * RATE / count, 1.0)
    in_band = fundamental + tone(count, 6 * RATE / count, 0.01)
    out_of_band = fundamental + tone(count, 9 * RATE / count, 0.01) + tone(count, 7 * RATE / count, 0.001)
    assert measure.sndr_db(in_band, RATE, 3 * RATE / count, 1e6) == pytest.approx(40.0, abs=0.01)
    assert measure.sndr_db(out_of_band, RATE, 3 * RATE / count, 1e6) == pytest.approx(60.0, abs=0.01)


def test_sndr_rejects_off_bin_tone_and_clean_record():
    count = 512
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(tone(count, 3.5 * RATE / count, 1.0), RATE, 3.5 * RATE / count, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(tone(count, 3 * RATE / count, 1.0), RATE, 3 * RATE / count, 1e6)


# CODES

def test_thermometer_codes_and_bubbles():
    levels = np.zeros((3, 16))
    levels[1, :8] = 1.8
    levels[2, :] = 1.8
    assert list(measure.thermometer_codes(levels, 0.9)) == [-8, 0, 8]
    assert measure.thermometer_bubbles(levels, 0.9) == 0
    levels[1, 10] = 1.8
    assert measure.thermometer_bubbles(levels, 0.9) == 1
    with pytest.raises(measure.MeasureError):
        measure.thermometer_codes(np.zeros((3, 15)), 0.9)


def test_overload_counts_both_rails_in_the_last_window():
    codes = np.array([8] * 50 + [0] * 98 + [8, -8])
    assert measure.overload_cycles(codes) == 2
    assert measure.overload_cycles(np.array([-8, 0] + [7] * 98)) == 1
    with pytest.raises(measure.MeasureError):
        measure.overload_cycles(np.zeros(99))


# EDGES AND DELAYS

def test_rising_edges_interpolated():
    time = np.linspace(0, 40e-9, 4001)
    clock = np.where((time % 10e-9) < 5e-9, 0.0, 1.8)
    edges = measure.rising_edges(time, clock, 0.9)
    assert edges == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9], abs=2e-11)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(time, np.zeros_like(time), 0.9)


# POWER

def test_average_power_known_value_and_sign():
    time = np.linspace(0, 1e-6, 1001)
    drawn = np.full_like(time, 2e-3)
    assert measure.average_power(time, drawn, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(3.6e-3)
    assert measure.average_power(time, -drawn, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(-3.6e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, drawn, 1.8, 0.5e-6, 2e-6)


# RECORDS

def test_read_table_both_layouts(tmp_path):
    single = tmp_path / "single.txt"
    single.write_text("0 1 2\n1e-9 3 4\n")
    table = measure.read_table(single, ["a", "b"])
    assert list(table["b"]) == [2, 4]
    paired = tmp_path / "paired.txt"
    paired.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    assert list(measure.read_table(paired, ["a", "b"])["a"]) == [1, 3]


def test_read_table_garbled_or_missing(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-9 x 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, ["a", "b"])
