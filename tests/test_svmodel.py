import math

import numpy as np
import pytest

from dacnotch import loopmodel, svmodel

WORDS = loopmodel.read_table()[12.0]
BLOCKER = loopmodel.Tone(loopmodel.dbfs_to_codes(10.0), 12e6)
TONE = loopmodel.Tone(loopmodel.dbfs_to_codes(-3.0), 375e3)
OFFSETS = [0.12, -0.08, 0.05, -0.15, 0.02, 0.09, -0.11, 0.04,
           -0.03, 0.13, -0.06, 0.07, -0.10, 0.01, 0.08, -0.05]
DC = loopmodel.Tone(0.3, 0.0, math.pi / 2)   # 0.3 codes
ONLY_B0 = {"a1": 0, "a2": 0, "b0": 4096, "b1": 0, "b2": 0}   # cancel code equals y


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("svmodel_build")
    svmodel.build(folder)
    return folder


def assert_same_run(python, icarus):
    assert np.array_equal(python["y"], icarus["y"]), np.flatnonzero(python["y"] != icarus["y"])[:5]
    assert np.array_equal(python["c"], icarus["c"])
    assert np.max(np.abs(python["w"] - icarus["w"])) < 1e-9


# AGREEMENT WITH THE LOOP MODEL
def test_tone_alone_default_parameters(build):
    python = loopmodel.simulate([TONE], 400)
    icarus = svmodel.simulate([TONE], 400, build_folder=build)
    assert_same_run(python, icarus)
    assert np.ptp(icarus["y"]) >= 8


def test_blocker_on_the_12mhz_notch(build):
    python = loopmodel.simulate([BLOCKER], 400, words=WORDS)
    icarus = svmodel.simulate([BLOCKER], 400, words=WORDS, build_folder=build)
    assert_same_run(python, icarus)
    assert np.max(np.abs(icarus["c"])) > 20


def test_saturated_runs_clear_the_resonator(build):
    # 4 MHz coefficients against a 12 MHz blocker hold the quantizer at +/-8 until the logic clears
    words = loopmodel.read_table()[4.0]
    python = loopmodel.simulate([BLOCKER], 600, words=words)
    icarus = svmodel.simulate([BLOCKER], 600, words=words, build_folder=build)
    assert_same_run(python, icarus)
    saturated = np.abs(icarus["y"]) == 8
    assert any(saturated[n:n + 16].all() for n in range(600 - 16))


# the later of the select and the candidate register sets the cancellation delay
@pytest.mark.parametrize("select, register", [(0.05, 0.12), (0.12, 0.05)])
def test_slow_corner_delays_and_offsets(build, select, register):
    python = loopmodel.simulate([BLOCKER, TONE], 400, loopmodel.LoopParameters(k=0.95, d_m=0.05, d_c=0.12),
                                WORDS, offsets=OFFSETS)
    icarus = svmodel.simulate([BLOCKER, TONE], 400, loopmodel.LoopParameters(k=0.95, d_m=0.05, d_c=select),
                              WORDS, offsets=OFFSETS, register_delay=register, build_folder=build)
    assert_same_run(python, icarus)


def test_figures_repeat_the_loop_model(build, capsys):
    svmodel.main(["--build", str(build), "--cycles", "1100", "--record", "1024", "--compare"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(float(printed["loop_model_sndr_db"]), abs=0.01)
    assert float(printed["notch_atten_db"]) == pytest.approx(float(printed["loop_model_notch_atten_db"]), abs=0.01)
    assert printed["differing_y"] == "0"

    # the same figures from the codes
    python = loopmodel.simulate([BLOCKER, TONE], 1100, words=WORDS)
    expected = svmodel.figures(python["y"], TONE, BLOCKER, 1024)
    assert float(printed["sndr_db"]) == pytest.approx(expected["sndr_db"], abs=0.01)
    assert float(printed["notch_atten_db"]) == pytest.approx(expected["notch_atten_db"], abs=0.01)
    assert expected["notch_atten_db"] > 25 and expected["sndr_db"] > 40


# DAC ERRORS
def test_unit_error_shifts_the_dc_level(build):
    # unit 9 is on for y = 1 only, so 0.3 = 1.1 mean(y) - 0.05 and mean(y) = 0.318
    errors = np.zeros(16)
    errors[8] = 0.1
    plain = svmodel.simulate([DC], 1000, build_folder=build)
    tilted = svmodel.simulate([DC], 1000, unit_errors=errors, build_folder=build)
    assert set(tilted["y"]) == {0, 1}
    assert np.mean(plain["y"]) == pytest.approx(0.3, abs=0.002)
    assert np.mean(tilted["y"]) == pytest.approx(0.35 / 1.1, abs=0.002)


def test_segment_error_scales_the_cancel_step(build):
    # y and the cancel code step from 0 to 1 at edge 2; code 1 adds segment 7 (one unit), whose
    # error reaches w at edge 3 through the high-pass
    parameters = loopmodel.LoopParameters()
    errors = np.zeros(11)
    plain = svmodel.simulate([DC], 4, parameters, ONLY_B0, build_folder=build)
    assert list(plain["y"][:3]) == [0, 0, 1] and list(plain["c"][:3]) == [0, 0, 1]

    errors[7] = 0.5
    larger = svmodel.simulate([DC], 4, parameters, ONLY_B0, segment_errors=errors, build_folder=build)
    rest = (1 - parameters.d_c) * loopmodel.PERIOD
    expected = -parameters.k / loopmodel.PERIOD * 0.5 * parameters.tau * (1 - math.exp(-rest / parameters.tau))
    assert larger["w"][3] - plain["w"][3] == pytest.approx(expected, rel=1e-9)

    errors[7], errors[8] = 0.0, 0.5
    untouched = svmodel.simulate([DC], 4, parameters, ONLY_B0, segment_errors=errors, build_folder=build)
    assert untouched["w"][3] == plain["w"][3]


# BAD INPUT
def run_lines(build, tmp_path, lines):
    parameters = tmp_path / "parameters.txt"
    svmodel.write_parameters(parameters, lines)
    svmodel.run(build / svmodel.IMAGE, parameters, 10, tmp_path / "codes.txt")
    return svmodel.read_codes(tmp_path / "codes.txt", 10)


def test_written_parameters_run(build, tmp_path):
    y, c, w = run_lines(build, tmp_path, svmodel.parameter_lines([TONE]))
    assert y.size == 10


def test_missing_parameter_fails(build, tmp_path):
    lines = [line for line in svmodel.parameter_lines([TONE]) if not line.startswith("tau ")]
    with pytest.raises(svmodel.ModelError, match="tau missing"):
        run_lines(build, tmp_path, lines)


@pytest.mark.parametrize("extra, message", [
    (["tau seventy"], "one finite number"),
    (["tau 7e-08 s"], "one finite number"),
    (["tau"], "one finite number"),
    (["tau 7e-08", "k 1.0"], "k given twice"),
    (["tau 7e-08", "tone2_phase 0.0"], "tone2_phase given for 1 tones"),
    (["tau 7e-08", "offset17 0.1"], "unknown parameter offset17"),
])
def test_garbled_parameter_file_fails(build, tmp_path, extra, message):
    lines = [line for line in svmodel.parameter_lines([TONE]) if not line.startswith("tau ")]
    with pytest.raises(svmodel.ModelError, match=message):
        run_lines(build, tmp_path, lines + extra)


def test_short_or_garbled_codes_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("y cancel_code w\n0 0 0\n1 2 0.5\n")
    with pytest.raises(svmodel.ModelError, match="2 cycles for 3"):
        svmodel.read_codes(path, 3)
    path.write_text("y cancel_code w\n0 0 0\n1 two 0.5\n")
    with pytest.raises(svmodel.ModelError):
        svmodel.read_codes(path, 2)
    path.write_text("y cancel_code w\n0 0 0\n9 0 0.5\n")
    with pytest.raises(svmodel.ModelError, match="out of range"):
        svmodel.read_codes(path, 2)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tb_model;\n  initial $display(\n")
    with pytest.raises(svmodel.ModelError, match="iverilog failed"):
        svmodel.build(tmp_path / "build", [broken])
    with pytest.raises(svmodel.ModelError, match="no such source"):
        svmodel.build(tmp_path / "build", [tmp_path / "absent.sv"])
