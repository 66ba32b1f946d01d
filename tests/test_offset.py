import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dacnotch.offset import OffsetError, offsets, parse_evaluations, rms, trip_point, worst

ROOT = Path(__file__).resolve().parent.parent


def hierarchical(j, net):
    return f"x{j}.{net}"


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
    assert len(tests) == len(offset_bench.WARM_UP) + len(offset_bench.CALIBRATION) + 16 * offset_bench.ROUNDS
    assert [r for r, _, _ in tests] == [r for r in offset_bench.STAGES for _ in offset_bench.order(r)]
    assert [j for r, j, _ in tests if r == 0] == [j for j, _ in offset_bench.CALIBRATION]
    for round_ in range(1, offset_bench.ROUNDS + 1):
        assert sorted(j for r, j, _ in tests if r == round_) == list(range(1, 17))
        assert min(n for r, _, n in tests if r == round_) == offset_bench.first_edge(round_)
    edges = [n for _, _, n in tests]
    assert edges == list(range(1, len(tests) + 1))
    assert offset_bench.last_edge() == len(tests) + 16 * offset_bench.EXTRA_ROUNDS


def test_rounds_repeat_one_sequence():
    # each comparator follows the one below it, comparator 1 the top one, on the same qref capacitor
    offset_bench = bench()
    tests = offset_bench.schedule()
    rounds = [[(j, n) for r, j, n in tests if r == round_] for round_ in range(1, offset_bench.ROUNDS + 1)]
    sequence = [j for j, _ in rounds[0]]
    assert all(previous == (j - 1 if j > 1 else 16) for previous, j in zip(sequence, sequence[1:]))
    assert offset_bench.order(offset_bench.ROUNDS + 1) == sequence
    for before, after in zip(rounds, rounds[1:]):
        assert [j for j, _ in after] == sequence
        assert all((n_after - n_before) % 2 == 0 for (_, n_before), (_, n_after) in zip(before, after))
    assert offset_bench.CALIBRATION[-1][0] == sequence[0] - 1
    assert offset_bench.WARM_UP[-1][0] == sequence[0] - 1


def test_recent_edge_keeps_the_parity():
    offset_bench = bench()
    assert offset_bench.recent_edge(19, 19) == 17
    assert offset_bench.recent_edge(20, 19) == 18
    assert offset_bench.recent_edge(36, 35) == 34
    assert offset_bench.recent_edge(1, 1) is None
    assert offset_bench.recent_edge(2, 1) is None


def test_each_round_is_planned_before_its_input_changes():
    # a stop lands up to one maximum step late; the input must not have moved by then
    offset_bench = bench()
    for round_ in offset_bench.STAGES[1:] + [offset_bench.ROUNDS + 1]:
        n = offset_bench.first_edge(round_)
        assert n > 1
        assert offset_bench.pause(n) + offset_bench.MAX_STEP < offset_bench.input_change(n)
        assert offset_bench.pause(n) > offset_bench.edge(n - 1) + offset_bench.DECIDED
    assert offset_bench.pause(1) + 100e-12 < offset_bench.input_change(1) < offset_bench.edge(1)
    for n in range(1, offset_bench.last_edge() + 1):
        assert offset_bench.input_change(n) + 1e-9 < offset_bench.edge(n)


def test_calibration_sits_on_both_sides_of_one_comparator():
    offset_bench = bench()
    comparators = {j for j, _ in offset_bench.CALIBRATION}
    overdrives = [overdrive for _, overdrive in offset_bench.CALIBRATION]
    assert len(comparators) == 1
    assert min(overdrives) < -5e-3 and max(overdrives) > 5e-3


def test_calibration_edges_take_no_part_in_the_trip_points():
    trips = [0.0005 * (j - 8) for j in range(1, 17)]
    text = linear_log(trips)
    calibrated = text.replace("some ngspice chatter", "calibration 0 1 -0.4 -0.45 -0.2 0\ncalibration 0 1 -0.5 -0.45 0.2 1")
    assert offsets(parse_evaluations(calibrated)) == pytest.approx(offsets(parse_evaluations(text)), abs=1e-12)


def test_extra_rounds_cover_every_comparator_once():
    offset_bench = bench()
    script = offset_bench.control(1.8, hierarchical)
    assert script.count(f"if width le {offset_bench.REFINED_BRACKET}") == 16 * offset_bench.EXTRA_ROUNDS
    assert script.count(f"if nearest le {offset_bench.NEAREST}") == 16 * offset_bench.EXTRA_ROUNDS
    for round_ in range(offset_bench.ROUNDS + 1, offset_bench.ROUNDS + offset_bench.EXTRA_ROUNDS + 1):
        for j in range(1, 17):
            assert script.count(f"if $again{round_}_{j} > 0") == 1
    assert script.rstrip().endswith('echo "done"')


# BENCH CIRCUIT
def test_both_modes_load_the_decision_outputs():
    offset_bench = bench()
    for mode in offset_bench.MODES:
        deck = offset_bench.circuit("header.sp", "cells.sp", 1.8, 0.247, hierarchical, mode)
        instance = next(line for line in deck.splitlines() if line.startswith("xf "))
        assert len(instance.split()) == 1 + 9 + 64 + 1
        for j in range(1, 17):
            assert f"cup{j} up{j} 0 11f" in deck and f"cdn{j} dn{j} 0 11f" in deck


def test_dacnotch_mode_keeps_bias_and_qref():
    offset_bench = bench()
    deck = offset_bench.circuit("header.sp", "cells.sp", 1.8, 0.247, hierarchical, "dacnotch")
    assert "\nxb vdda vssa vref vcm" in deck and "\nxq vdda vssa clk ib_qref vcm lad_top lad_bot qref" in deck
    assert ".ic v(xq.hold)=0.247" in deck
    assert "fflash" not in deck and "ftop" not in deck
    assert ".nodeset v(xf.c1)=1.8 v(xf.c2)=0" in deck and "v(xf.x16.pa)=1.59" in deck and "v(qb3)=1.8" in deck


def test_flash_mode_feeds_the_array_from_the_bench():
    offset_bench = bench()
    deck = offset_bench.circuit("header.sp", "cells.sp", 1.62, 0.188, hierarchical, "flash")
    assert "\nxb " not in deck and "\nxq " not in deck and "xq." not in deck and "v(xb." not in deck
    assert "vhold rv0 0 0.188" in deck
    assert deck.count("sky130_fd_pr__res_high_po") == offset_bench.REFERENCE_UNITS + offset_bench.LADDER_UNITS
    for source in ("fflash ib_flash vssa vrref 1", "ftop vdda lad_top vrv 1", "fbottom lad_bot vssa vrv 1"):
        assert source in deck
    for resistor in ("rflash ib_flash vssa", "rtop vdda lad_top", "rbottom lad_bot vssa", "rvcm vcm_source vcm"):
        assert resistor in deck


def test_bias_levels_become_nodesets():
    offset_bench = bench()
    text = "\n".join(f"level {node} {0.1 * k:.4f}" for k, node in enumerate(offset_bench.BIAS_NODES))
    levels = offset_bench.bias_levels("chatter\n" + text + "\nmore chatter")
    line = offset_bench.bias_nodesets(levels)
    assert line.startswith(".nodeset ")
    assert "v(xb.xcore.pg)=0.1000" in line and "v(vcm)=1.1000" in line
    deck = offset_bench.circuit("header.sp", "cells.sp", 1.8, 0.247, hierarchical, "dacnotch", levels)
    assert line in deck
    for node in offset_bench.BIAS_NODES:
        assert f"let level = v({node})" in offset_bench.bias_deck("header.sp", "cells.sp")


def test_missing_or_garbled_bias_level_fails():
    offset_bench = bench()
    nodes = offset_bench.BIAS_NODES
    with pytest.raises(OffsetError, match="lacks xb.xcore.ng"):
        offset_bench.bias_levels("\n".join(f"level {node} 0.5" for node in nodes if node != "xb.xcore.ng"))
    with pytest.raises(OffsetError, match="garbled"):
        offset_bench.bias_levels("\n".join(f"level {node} {'abc' if node == 'vcm' else 0.5}" for node in nodes))
    with pytest.raises(OffsetError):
        offset_bench.bias_levels("")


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


def test_bench_with_unknown_mode_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py"), "--mode", "opamp"], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "offset.sp").exists()


def test_bench_with_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    (tmp_path / "header.sp").write_text("* empty header\n.param vdd=1.8\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "offset_rms_mv" not in run.stdout


def refined_guess(tmp_path, below, above, below_difference, above_difference, second, slope=3.3955):
    """Guess that the bench's refine step plans for comparator 16, run in ngspice's control language."""
    module = bench()
    lines = [f"set slope = {slope}", f"set below16 = {below}", f"set above16 = {above}",
             f"set below_difference16 = {below_difference}", f"set above_difference16 = {above_difference}",
             f"set second_overdrive16 = {second}"] + module.refine(16) + ["echo \"guess $guess16\""]
    deck = tmp_path / "refine.sp"
    deck.write_text("* refine step\nv1 a 0 1\nr1 a 0 1k\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = [l.split()[1] for l in run.stdout.splitlines() if l.startswith("guess ")]
    assert len(found) == 1, run.stdout + run.stderr
    return float(found[0])


def test_open_bracket_steps_by_the_linear_estimate_first(tmp_path):
    # y 17.3 mV at +4.75 mV, slope 3.3955: 1.15 * 0.0173 / 3.3955 + 1.5 mV = 7.36 mV below
    guess = refined_guess(tmp_path, -2, 0.00475, 0, 0.0173, second=0.00475)
    assert guess == pytest.approx(0.00475 - 0.0073592, abs=2e-6)


def test_open_bracket_steps_by_the_distance_already_moved(tmp_path):
    # the log of ff_cold sample 8: still above the trip 7.33 mV below round 2, with y down to 4.2 mV
    guess = refined_guess(tmp_path, -2, -0.00258, 0, 0.00423, second=0.00475)
    assert guess == pytest.approx(-0.00258 - 0.00733, abs=2e-6)


def test_open_bracket_above_steps_up(tmp_path):
    guess = refined_guess(tmp_path, 0.00258, 2, -0.00423, 0, second=-0.00475)
    assert guess == pytest.approx(0.00258 + 0.00733, abs=2e-6)


def test_open_bracket_step_is_capped(tmp_path):
    guess = refined_guess(tmp_path, -2, -0.05, 0, 0.001, second=0.01)
    assert guess == pytest.approx(-0.05 - 0.04, abs=2e-6)


def test_closed_bracket_takes_the_secant(tmp_path):
    # y -10 mV at -2 mV and +20 mV at +4 mV: zero at 0 V
    assert refined_guess(tmp_path, -0.002, 0.004, -0.01, 0.02, second=0.004) == pytest.approx(0.0, abs=2e-6)
    # a secant at the bracket's end is pulled 15 % of the width inside
    assert refined_guess(tmp_path, -0.002, 0.004, -0.0001, 0.02, second=0.004) == pytest.approx(-0.0011, abs=2e-6)


def test_bench_with_unknown_corner_fails(tmp_path):
    # qref's start is kept for the locked corners only; another corner must not borrow tt's
    (tmp_path / "header.sp").write_text("* empty header\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_CORNER="no_such_corner",
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "no held-voltage start" in run.stderr
    assert not (tmp_path / "offset.sp").exists()
