import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dacnotch.offset import OffsetError, offsets, parse_evaluations, rms, trip_point, worst

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line(round_, j, vin, ref, y, q):
    return f"eval {round_} {j} {vin} {ref} {y} {q}"


def linear_log(trips, slope=20.0):
    # three evaluations a comparator at -4, +1 and +6 mV from its reference, y linear in overdrive
    lines = []
    for j in range(1, 17):
        ref = (j - 8.5) * 0.06
        for round_, u in enumerate((-0.004, 0.001, 0.006), start=1):
            y = slope * (u - trips[j - 1])
            lines.append(line(round_, j, ref + u, ref, y, int(y > 0)))
    return "\n".join(["some ngspice chatter", *lines, "done"])


# KNOWN ANSWERS
def test_offsets_of_a_linear_response():
    trips = [0.0005 * (j - 8) for j in range(1, 17)]
    found = offsets(parse_evaluations(linear_log(trips)))
    assert found == pytest.approx(trips, abs=1e-9)


def test_offset_sign_follows_the_trip_point():
    above = trip_point([(-0.002, -0.04, 0), (0.004, 0.08, 1)])
    assert above == pytest.approx(0.0)
    shifted = trip_point([(0.001, -0.02, 0), (0.004, 0.04, 1)])
    assert shifted == pytest.approx(0.002)
    assert trip_point([(-0.004, -0.04, 0), (-0.001, 0.02, 1)]) == pytest.approx(-0.002)


def test_tightest_bracket_is_used():
    evaluations = [(-0.012, -0.2, 0), (0.0, 0.2, 1), (-0.004, -0.03, 0), (-0.001, 0.06, 1)]
    assert trip_point(evaluations) == pytest.approx(-0.003)
    assert trip_point(list(reversed(evaluations))) == pytest.approx(-0.003)


def test_rms_and_worst():
    assert rms([0.003, -0.004]) == pytest.approx(0.0035355339)
    assert worst([0.002, -0.005, 0.004]) == -0.005
    assert worst([-0.005, 0.006]) == 0.006
    assert worst([0.006, -0.005]) == 0.006


# BENCH SCHEDULE
def test_every_comparator_is_tested_each_round():
    offset_bench = bench()
    tests = offset_bench.schedule()
    assert len(tests) == offset_bench.WARM_UP + 16 * offset_bench.ROUNDS
    assert [j for r, j, _ in tests if r == 0] == [j for j, _ in offset_bench.CALIBRATION]
    for round_ in range(1, offset_bench.ROUNDS + 1):
        assert sorted(j for r, j, _ in tests if r == round_) == list(range(1, 17))
        assert min(n for r, _, n in tests if r == round_) == offset_bench.first_edge(round_)
    edges = [n for _, _, n in tests]
    assert edges == list(range(1, len(tests) + 1))


def test_rounds_step_one_threshold_at_a_time():
    offset_bench = bench()
    rounds = [[j for r, j, _ in offset_bench.schedule() if r == round_] for round_ in range(1, offset_bench.ROUNDS + 1)]
    for sequence in rounds:
        assert all(abs(b - a) == 1 for a, b in zip(sequence, sequence[1:]))
    for before, after in zip(rounds, rounds[1:]):
        assert before[-1] == after[0]


def test_each_round_is_planned_before_its_input_changes():
    # a stop lands up to one maximum step late; the input must not have moved by then
    offset_bench = bench()
    for round_ in range(1, offset_bench.ROUNDS + 1):
        n = offset_bench.first_edge(round_)
        assert offset_bench.pause(n) + offset_bench.MAX_STEP < offset_bench.input_change(n)
        assert offset_bench.pause(n) > offset_bench.edge(n - 1) + offset_bench.DECIDED
    for _, _, n in offset_bench.schedule():
        assert offset_bench.input_change(n) + 1e-9 < offset_bench.edge(n)


def test_calibration_input_sits_beside_the_nominal_taps():
    offset_bench = bench()
    input_p, input_n = offset_bench.calibration_input()
    values_p = [float(v) for v in input_p.split()[1::2]]
    values_n = [float(v) for v in input_n.split()[1::2]]
    differences = [p - n for p, n in zip(values_p, values_n)][2::2]
    assert differences == pytest.approx([-0.036, 0.036, -0.024, 0.024], abs=1e-6)
    assert all(p + n == pytest.approx(1.8) for p, n in zip(values_p, values_n))


def test_reference_sign_follows_the_comparator():
    offset_bench = bench()
    assert offset_bench.taps(16) == ("lad_top", "lad_bot")
    assert offset_bench.taps(1) == ("lad_bot", "lad_top")
    assert offset_bench.taps(9) == ("xf.tap_p_1", "xf.tap_n_1")
    assert offset_bench.taps(8) == ("xf.tap_n_1", "xf.tap_p_1")


# BAD INPUT
def test_unbracketed_comparator_fails():
    trips = [0.0] * 16
    trips[4] = 0.02
    with pytest.raises(OffsetError, match="comparator 5"):
        offsets(parse_evaluations(linear_log(trips)))


def test_missing_comparator_fails():
    text = "\n".join(l for l in linear_log([0.0] * 16).splitlines() if not l.startswith("eval 1 7 ")
                     and not l.startswith("eval 2 7 ") and not l.startswith("eval 3 7 "))
    with pytest.raises(OffsetError, match="comparator 7"):
        offsets(parse_evaluations(text))


def test_garbled_line_fails():
    text = linear_log([0.0] * 16).replace("eval 2 3 ", "eval 2 3 nan-ish ", 1)
    with pytest.raises(OffsetError):
        parse_evaluations(text)


def test_measurement_that_did_not_trigger_fails():
    text = "\n".join(l if not l.startswith("eval 2 3 ") else " ".join(l.split()[:4] + ["1e9"] + l.split()[5:])
                     for l in linear_log([0.0] * 16).splitlines())
    with pytest.raises(OffsetError, match="did not trigger"):
        parse_evaluations(text)


def test_wide_bracket_fails():
    evaluations = [(-0.020, -0.1, 0), (0.015, 0.08, 1)]
    assert trip_point(evaluations, widest=0.04) == pytest.approx(-0.020 + 0.1 / 0.18 * 0.035)
    with pytest.raises(OffsetError, match="35.0 mV wide"):
        trip_point(evaluations, widest=0.03)
    with pytest.raises(OffsetError, match="comparator 1"):
        offsets(parse_evaluations(linear_log([0.0] * 16)), widest=0.004)


def test_latched_decision_against_y_fails():
    with pytest.raises(OffsetError, match="disagrees"):
        trip_point([(-0.004, -0.08, 1), (0.004, 0.08, 1)])


def test_small_overlap_takes_its_middle():
    evaluations = [(0.00059, -0.0001, 0), (0.00056, 0.0011, 0), (0.002, 0.0035, 1), (-0.003, -0.01, 0)]
    assert trip_point(evaluations) == pytest.approx(0.000575)
    assert trip_point(list(reversed(evaluations))) == pytest.approx(0.000575)


def test_non_monotonic_y_fails():
    with pytest.raises(OffsetError, match="monotonic"):
        trip_point([(0.004, -0.01, 0), (0.001, 0.01, 1)])


def test_empty_log_fails():
    with pytest.raises(OffsetError):
        offsets(parse_evaluations(""))
    with pytest.raises(OffsetError):
        rms([])


def test_bench_without_environment_fails(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0


def test_bench_with_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    (tmp_path / "header.sp").write_text("* empty header\n.param vdd=1.8\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "offset_rms_mv" not in run.stdout
