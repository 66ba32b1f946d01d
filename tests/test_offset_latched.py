import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dacnotch.latched import (ORDER, Reading, Search, bracket, estimate, late_zero, next_overdrive, offsets,
                              parse_evaluations, predecessor, trip_point, typical_shift)
from dacnotch.offset import OffsetError, rms, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WIDTH = 1e-3


def hierarchical(j, net):
    return f"x{j}.{net}"


def bench():
    spec = importlib.util.spec_from_file_location("offset_latched_bench", ROOT / "benches" / "offset_latched.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def early_bench():
    spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line(edge, j, vin, ref, early, late, q):
    return f"eval {edge} {j} {vin} {ref} {early} {late} {q}"


def bracketed_log(trips, below=0.0004, above=0.0005):
    """Four tests a comparator: far below, just below, just above and far above its trip."""
    lines, edge = ["some ngspice chatter"], 0
    for j, trip in enumerate(trips, start=1):
        ref = (j - 8.5) * 0.06
        for u, q in ((trip - 0.01, 0), (trip - below, 0), (trip + above, 1), (trip + 0.02, 1)):
            edge += 1
            late = 30 * (u - trip)
            lines.append(line(edge, j, ref + u, ref, late / 10, late, q))
    return "\n".join(lines + ["plan 65 1 test 0.0", "fill 66 1 0.1 0.1 0 0 1"])


class Comparator:
    """A comparator of known trip: the late read-out crosses zero shift above it, compressed as a tanh."""

    def __init__(self, trip, slope=30.0, shift=0.8e-3, swing=0.5):
        self.trip, self.slope, self.shift, self.swing = trip, slope, shift, swing

    def __call__(self, overdrive):
        late = self.swing * math.tanh(self.slope * (overdrive - self.trip + self.shift) / self.swing)
        return Reading(overdrive, late / 10, late, int(overdrive > self.trip))


def search(comparators, most_tests=8, most_edges=112):
    found = Search(WIDTH, 40.0, 0.4, 0.8, 30e-3, most_tests, most_edges)
    edge = 0
    while True:
        step = found.plan()
        if step is None:
            return found
        j, overdrive, _ = step
        edge += 1
        found.record(edge, comparators[j](overdrive))


TRIPS = [0.0123, -0.0171, -0.0054, -0.0012, -0.0051, -0.0096, -0.0055, -0.0190,
         -0.0160, 0.0128, -0.0136, 0.0020, -0.0054, -0.0101, -0.0104, -0.0254]


# KNOWN ANSWERS
def test_trip_is_the_middle_of_the_latched_bracket():
    tests = [Reading(-0.0100, -0.3, -0.3, 0), Reading(-0.0021, 0, -0.02, 0), Reading(-0.0013, 0, 0.01, 1),
             Reading(0.0030, 0, 0.1, 1)]
    assert bracket(tests, WIDTH) == pytest.approx((-0.0021, -0.0013))
    assert trip_point(tests, WIDTH) == pytest.approx(-0.0017)
    assert trip_point(list(reversed(tests)), WIDTH) == pytest.approx(-0.0017)


def test_the_read_outs_take_no_part_in_the_trip():
    tests = [Reading(-0.0021, 0.5, 0.5, 0), Reading(-0.0013, -0.5, -0.5, 1)]
    assert trip_point(tests, WIDTH) == pytest.approx(-0.0017)


def test_offsets_of_known_trips():
    trips = [0.0005 * (j - 8) - 0.003 for j in range(1, 17)]
    found = offsets(parse_evaluations(bracketed_log(trips)), WIDTH)
    assert found == pytest.approx([t + 0.00005 for t in trips], abs=1e-9)


def test_offset_sign_follows_the_trip():
    assert trip_point([Reading(0.0040, 0, 0, 0), Reading(0.0048, 0, 0, 1)], WIDTH) == pytest.approx(0.0044)
    assert trip_point([Reading(-0.0048, 0, 0, 0), Reading(-0.0040, 0, 0, 1)], WIDTH) == pytest.approx(-0.0044)


def test_rms_and_worst():
    assert rms([0.003, -0.004]) == pytest.approx(0.0035355339)
    assert worst([0.002, -0.005, 0.004]) == -0.005
    assert worst([-0.005, 0.006]) == 0.006
    assert worst([0.006, -0.005]) == 0.006


def test_search_gives_back_known_trips_within_their_brackets():
    comparators = {j: Comparator(trip, slope=25 + j) for j, trip in enumerate(TRIPS, start=1)}
    found = search(comparators)
    values = offsets(found.tests, WIDTH)
    for j, value in enumerate(values, start=1):
        below, above = bracket(found.tests[j], WIDTH)
        assert below < comparators[j].trip < above
        assert below <= value <= above
        assert value == pytest.approx(TRIPS[j - 1], abs=WIDTH / 2)
    assert rms(values) == pytest.approx(rms(TRIPS), abs=0.2e-3)


def test_search_finds_a_trip_past_the_first_step_either_way():
    for far in (0.028, -0.028):
        comparators = {j: Comparator(far if j == 7 else 0.0) for j in range(1, 17)}
        assert offsets(search(comparators).tests, WIDTH)[6] == pytest.approx(far, abs=WIDTH / 2)


# STEERING
def test_late_zero_between_the_nearest_tests_either_side():
    tests = [Reading(-0.010, 0, -0.3, 0), Reading(-0.002, 0, -0.01, 0), Reading(0.002, 0, 0.03, 1),
             Reading(0.01, 0, 0.2, 1)]
    assert late_zero(tests) == pytest.approx(-0.001)
    assert late_zero(list(reversed(tests))) == pytest.approx(-0.001)
    assert late_zero(tests[:2]) is None


def test_estimate_steps_along_the_slope_from_the_nearest_test():
    assert estimate([Reading(0.0, 0, 0.12, 1)], 30.0, 0.0, 0.03) == pytest.approx(-0.004)
    assert estimate([Reading(0.0, 0, -0.12, 0)], 30.0, 0.0, 0.03) == pytest.approx(0.004)
    assert estimate([Reading(0.0, 0, 0.12, 1)], 30.0, -0.0008, 0.03) == pytest.approx(-0.0048)
    assert estimate([Reading(0.0, 0, 3.0, 1)], 30.0, 0.0, 0.03) == pytest.approx(-0.03)
    # a secant of the comparator's own tests outweighs the typical slope
    assert estimate([Reading(0.0, 0, 0.12, 1), Reading(-0.002, 0, 0.08, 1)], 30.0, 0.0, 0.03) == pytest.approx(-0.006)


def test_shift_is_the_threshold_between_the_latched_outcomes():
    # late zero at 0 for both comparators, latched trips 0.8 mV below it
    tests = {1: [Reading(u, 0, 30 * u, int(u > -0.0008)) for u in (-0.003, -0.001, -0.0005, 0.002)],
             2: [Reading(u, 0, 30 * (u - 0.01), int(u > 0.0092)) for u in (0.0085, 0.0095, 0.012)]}
    assert typical_shift(tests, 0.004) == pytest.approx(-0.00075, abs=0.0001)
    assert typical_shift({1: list(reversed(tests[1])), 2: tests[2]}, 0.004) == pytest.approx(-0.00075, abs=0.0001)
    assert typical_shift({1: tests[1][:2]}, 0.004) == 0.0


def test_next_test_closes_across_a_near_end():
    above = [Reading(-0.0012, 0, 0.01, 1)]
    assert next_overdrive(above, WIDTH, -0.0015, 0.4, 0.8) == pytest.approx(-0.002)
    below = [Reading(-0.0012, 0, -0.01, 0)]
    assert next_overdrive(below, WIDTH, -0.0009, 0.4, 0.8) == pytest.approx(-0.0004)


def test_next_test_goes_to_the_target_away_from_the_ends():
    tests = [Reading(-0.002, 0, -0.03, 0), Reading(0.0, 0, 0.02, 1)]
    assert next_overdrive(tests, WIDTH, -0.0011, 0.4, 0.8) == pytest.approx(-0.0011)
    # a target outside the bracket is pulled inside it, and then lies near an end
    assert next_overdrive(tests, WIDTH, 0.003, 0.4, 0.8) == pytest.approx(-0.0008)


def test_a_wide_bracket_keeps_the_next_test_in_its_middle_half():
    tests = [Reading(-0.01, 0, -0.3, 0), Reading(0.0, 0, 0.2, 1)]
    assert next_overdrive(tests, WIDTH, -0.004, 0.4, 0.8) == pytest.approx(-0.004)
    assert next_overdrive(tests, WIDTH, 0.003, 0.4, 0.8) == pytest.approx(-0.0025)
    assert next_overdrive(tests, WIDTH, -0.0095, 0.4, 0.8) == pytest.approx(-0.0075)


def test_a_bracket_within_width_ends_the_search():
    tests = [Reading(-0.0021, 0, 0, 0), Reading(-0.0013, 0, 0, 1)]
    assert next_overdrive(tests, WIDTH, -0.0017, 0.4, 0.8) is None


# SCHEDULE
def test_every_test_follows_its_two_predecessors_on_its_first_parity():
    comparators = {j: Comparator(trip, slope=20 + 3 * j) for j, trip in enumerate(TRIPS, start=1)}
    found = search(comparators)
    assert [j for j, _ in found.edges[:16]] == ORDER
    parity = {j: (found.edges.index((j, "test")) + 1) % 2 for j in ORDER}
    for k, (j, kind) in enumerate(found.edges[2:], start=3):
        if kind == "test":
            assert found.edges[k - 2][0] == predecessor(j)
            assert found.edges[k - 3][0] == predecessor(predecessor(j))
            assert k % 2 == parity[j]
    assert predecessor(2) == 1 and predecessor(1) == 16 and predecessor(9) == 8
    assert any(kind == "fill" for _, kind in found.edges)


def test_fillers_take_no_part_in_the_brackets():
    comparators = {j: Comparator(trip) for j, trip in enumerate(TRIPS, start=1)}
    found = search(comparators)
    tests = sum(len(t) for t in found.tests.values())
    assert tests == sum(1 for _, kind in found.edges if kind == "test")


# BAD INPUT
def test_bracket_wider_than_allowed_fails():
    tests = [Reading(-0.0030, 0, 0, 0), Reading(-0.0018, 0, 0, 1)]
    assert trip_point(tests, 0.0015) == pytest.approx(-0.0024)
    with pytest.raises(OffsetError, match="1.20 mV wide"):
        trip_point(tests, WIDTH)
    with pytest.raises(OffsetError, match="comparator 1"):
        offsets(parse_evaluations(bracketed_log([0.0] * 16, below=0.0008)), WIDTH)


def test_latched_outcomes_out_of_order_fail():
    tests = [Reading(-0.0010, 0, 0, 1), Reading(-0.0004, 0, 0, 0)]
    for order in (tests, list(reversed(tests))):
        with pytest.raises(OffsetError, match="out of order"):
            trip_point(order, WIDTH)
        with pytest.raises(OffsetError, match="out of order"):
            next_overdrive(order, WIDTH, 0.0, 0.4, 0.8)


def test_unbracketed_comparator_fails():
    text = "\n".join(l for l in bracketed_log([0.0] * 16).splitlines()
                     if not (l.startswith("eval") and l.split()[2] == "5" and l.split()[-1] == "1"))
    with pytest.raises(OffsetError, match="comparator 5: trip not bracketed"):
        offsets(parse_evaluations(text), WIDTH)


def test_missing_comparator_fails():
    text = "\n".join(l for l in bracketed_log([0.0] * 16).splitlines()
                     if not (l.startswith("eval") and l.split()[2] == "7"))
    with pytest.raises(OffsetError, match="no test of comparator 7"):
        offsets(parse_evaluations(text), WIDTH)


def test_garbled_line_fails():
    text = bracketed_log([0.0] * 16)
    with pytest.raises(OffsetError, match="garbled"):
        parse_evaluations(text.replace("eval 9 3 ", "eval 9 3 nan-ish ", 1))
    with pytest.raises(OffsetError, match="garbled"):
        parse_evaluations(text.replace("eval 9 3 ", "eval 9 3 0.1 ", 1))
    with pytest.raises(OffsetError, match="garbled"):
        parse_evaluations(text + "\neval 99 3 0.1 0.1 0 0 0.5")
    with pytest.raises(OffsetError, match="no comparator 17"):
        parse_evaluations(text + "\neval 99 17 0.1 0.1 0 0 1")


def test_measurement_that_did_not_trigger_fails():
    text = bracketed_log([0.0] * 16) + "\neval 99 3 0.1 0.1 1e9 0 1"
    with pytest.raises(OffsetError, match="did not trigger"):
        parse_evaluations(text)


def test_empty_log_fails():
    with pytest.raises(OffsetError):
        offsets(parse_evaluations(""), WIDTH)
    with pytest.raises(OffsetError):
        rms([])


def test_a_comparator_out_of_order_fails_the_search():
    # a test that landed off its plan can put a 0 above a 1
    found = Search(WIDTH, 40.0, 0.4, 0.8, 30e-3, 8, 112)
    for j in ORDER:
        found.plan()
        found.record(len(found.edges), Comparator(TRIPS[j - 1])(0.0))
    assert found.tests[12][0].latched == 0
    found.tests[12].append(Reading(-0.0030, 0, -0.05, 1))
    with pytest.raises(OffsetError, match="out of order: 0 at \\+0.000 mV, 1 at -3.000 mV"):
        for _ in range(32):
            found.plan()


def test_a_comparator_beyond_reach_fails_the_search():
    comparators = {j: Comparator(trip) for j, trip in enumerate(TRIPS, start=1)}
    comparators[11] = lambda u: Reading(u, 0.05, 0.5, 1)  # latches 1 wherever it is tested
    with pytest.raises(OffsetError, match="comparator 11: no latched bracket of 1.00 mV in 6 tests"):
        search(comparators, most_tests=6)


def test_the_search_stops_at_its_edge_limit():
    comparators = {j: Comparator(trip) for j, trip in enumerate(TRIPS, start=1)}
    with pytest.raises(OffsetError, match="not bracketed within 40 edges"):
        search(comparators, most_edges=40)


# BENCH CIRCUIT
def deck(mode="dacnotch", levels=None, vdd=1.8, hold=0.247, tmp_path=None):
    module = bench()
    select = module.select_loads(tmp_path)
    return module.circuit("header.sp", "cells.sp", vdd, hold, hierarchical, select, module.decision_wiring(),
                          mode, levels)


def test_both_modes_load_the_decisions_with_the_select_and_its_wiring(tmp_path):
    written = (tmp_path / "cdac.spice")
    for mode in early_bench().MODES:
        text = deck(mode, tmp_path=tmp_path)
        instance = next(l for l in text.splitlines() if l.startswith("xf "))
        assert len(instance.split()) == 1 + 9 + 64 + 1
        assert "\nxdec0 vdda dn1 selb0 vdda vssa cdac_nand2" in text
        assert "\nxdec16 up16 vdda selb16 vdda vssa cdac_nand2" in text
        for j in range(1, 16):
            assert f"\nxdec{j} up{j} dn{j + 1} selb{j} vdda vssa cdac_nand2" in text
        for j in range(1, 17):
            assert f"\ncw_up{j} up{j} vssa 8f" in text and f"\ncw_dn{j} dn{j} vssa 8f" in text
            assert f"up{j} 0 11f" not in text
    # the gate is the writer's own, sizes and all
    gate = written.read_text().lower().split(".subckt cdac_nand2")[1].split(".ends")[0]
    assert gate in text and "w=2.0 l=0.15" in gate and "w=1.26 l=0.15" in gate


def test_select_missing_a_gate_fails(tmp_path):
    module = bench()
    module.select_loads(tmp_path)
    text = (tmp_path / "cdac.spice").read_text()
    with pytest.raises(OffsetError, match="no select gate xdec5 on up5"):
        module.select_from("\n".join(l for l in text.splitlines() if not l.startswith("xdec5 ")))
    with pytest.raises(OffsetError, match="no cdac_nand2"):
        module.select_from(text.replace(".subckt cdac_nand2", ".subckt other_nand2"))


def test_decision_wiring_comes_from_the_top_level(tmp_path):
    module = bench()
    wiring = module.decision_wiring()
    assert wiring.count("\n") == 31
    top = (ROOT / "cells" / "dacnotch.spice").read_text()
    (tmp_path / "top.spice").write_text("\n".join(l for l in top.splitlines() if not l.startswith("cw_dn9 ")))
    with pytest.raises(OffsetError, match="no wire load to dn9"):
        module.decision_wiring(tmp_path / "top.spice")


def test_dacnotch_mode_keeps_bias_and_qref(tmp_path):
    text = deck("dacnotch", tmp_path=tmp_path)
    assert "\nxb vdda vssa vref vcm" in text and "\nxq vdda vssa clk ib_qref vcm lad_top lad_bot qref" in text
    assert ".ic v(xq.hold)=0.247" in text
    assert "fflash" not in text and "ftop" not in text


def test_flash_mode_feeds_the_array_from_the_bench(tmp_path):
    early = early_bench()
    text = deck("flash", vdd=1.62, hold=0.188, tmp_path=tmp_path)
    assert "\nxb " not in text and "\nxq " not in text and "xq." not in text and "xb." not in text
    assert "vhold rv0 0 0.188" in text
    assert text.count("sky130_fd_pr__res_high_po") == early.REFERENCE_UNITS + early.LADDER_UNITS
    for source in ("fflash ib_flash vssa vrref 1", "ftop vdda lad_top vrv 1", "fbottom lad_bot vssa vrv 1"):
        assert source in text
    for resistor in ("rflash ib_flash vssa", "rtop vdda lad_top", "rbottom lad_bot vssa", "rvcm vcm_source vcm"):
        assert resistor in text


def test_comparators_start_in_reset(tmp_path):
    text = deck("flash", vdd=1.62, tmp_path=tmp_path)
    assert ".nodeset v(xf.x3.on)=1.62 v(xf.x3.op)=1.62 v(xf.x3.xp)=1.62 v(xf.x3.xn)=1.62 v(xf.x3.pa)=1.41" in text
    assert ".ic v(xf.x3.set)=0 v(xf.x3.rst)=1.62" in text


def test_start_levels_become_nodesets(tmp_path):
    module = bench()
    printed = (CASES / "offset_start_print.log").read_text()
    fixed = {"xq.hold", "xq.xcore.capa", "xq.xcore.capb"}
    levels = module.start_levels(printed, fixed)
    assert levels["xb.xcore.pg"] == pytest.approx(0.348701) and levels["vcm"] == pytest.approx(0.879262)
    assert levels["xq.xcore.tail"] == pytest.approx(1.619987) and levels["lad_top"] == pytest.approx(1.340907)
    assert not fixed & set(levels)
    assert not any(node.startswith(("m.", "xf", "ib_")) or "#" in node for node in levels)
    text = deck("dacnotch", levels, tmp_path=tmp_path)
    for node, value in levels.items():
        assert f"v({node})={value:.5f}" in text
    assert "v(xq.hold)=" not in text.split(".ic")[0]


def test_start_deck_holds_bias_qref_and_a_ladder():
    module = bench()
    text = module.start_deck("header.sp", "cells.sp")
    assert "\nxb vdda vssa vref vcm" in text and "\nxq vdda vssa clk ib_qref vcm lad_top lad_bot qref" in text
    assert text.count(module.LADDER_UNIT) == 2 * (module.LADDER_SEGMENTS + 2)
    assert "\nxrp0a tap_p_1 vcm " in text and "\nxrn0 lad_bot tap_n_7 " in text


def test_missing_or_garbled_start_level_fails():
    module = bench()
    printed = (CASES / "offset_start_print.log").read_text()
    with pytest.raises(OffsetError, match="lacks vcm"):
        module.start_levels("\n".join(l for l in printed.splitlines() if not l.startswith("vcm ")), set())
    with pytest.raises(OffsetError, match="lacks xq"):
        module.start_levels("\n".join(l for l in printed.splitlines() if not l.startswith("xq.")), set())
    with pytest.raises(OffsetError, match="garbled"):
        module.start_levels(printed.replace("xb.xcore.ng = 7.2", "xb.xcore.ng = abc", 1), set())
    with pytest.raises(OffsetError):
        module.start_levels("", set())


def test_reference_comes_from_an_edge_alike():
    module = bench()
    times = module.reference_times(40, 24)
    assert times == pytest.approx([module.edge(24), module.edge(23) + 4.5e-9, module.edge(39) + 4.5e-9])
    assert module.pause(24) < module.edge(24) < module.pause(40) < module.edge(40)
    # tap at edge 24, moved by the change between the same points after the predecessor's decision
    assert module.predicted_reference(24, [0.0305, 0.0301, 0.0303]) == pytest.approx(0.0307)
    assert module.reference_times(5, None) == pytest.approx([module.edge(3), module.edge(4)])
    assert module.predicted_reference(None, [0.0300, 0.0302]) == pytest.approx(0.0304)
    assert module.reference_times(1, None) == [0.0]
    assert module.predicted_reference(None, [0.0300]) == pytest.approx(0.0300)


def test_echoed_numbers_must_be_there_once():
    module = bench()
    assert module.echoed(["chatter", "@ plan 0.1 0.2 0.9"], "plan", 3) == [0.1, 0.2, 0.9]
    with pytest.raises(OffsetError, match="0 'plan' lines"):
        module.echoed(["chatter"], "plan", 3)
    with pytest.raises(OffsetError, match="2 'plan' lines"):
        module.echoed(["@ plan 1 2 3", "@ plan 1 2 3"], "plan", 3)
    with pytest.raises(OffsetError):
        module.echoed(["@ plan 1 2"], "plan", 3)
    with pytest.raises(OffsetError, match="garbled"):
        module.echoed(["@ plan 1 x 3"], "plan", 3)


# NGSPICE
def session(tmp_path):
    module = bench()
    (tmp_path / "rc.sp").write_text((CASES / "offset_rc.sp").read_text())
    return module, module.Session(tmp_path, tmp_path / "session.log")


def test_read_out_of_a_known_waveform(tmp_path):
    module, run = session(tmp_path)
    try:
        run.run(["source rc.sp", "tran 10p 10n"])
        # mean falls from 1.8 to 0 over 2 to 6 ns, difference rises from 0 to 0.4 V over the same time
        lines = ["let index = vector(length(time))"]
        lines += module.crossing("v(mean)", "v(difference)", 0.9, 1e-9, 8e-9, "found")
        lines += module.crossing("v(mean)", "v(difference)", -0.5, 1e-9, 8e-9, "missed")
        lines += module.crossing("v(mean)", "v(difference)", 0.9, 5e-9, 8e-9, "late")
        found, missed, late = (module.echoed(run.run(lines + [f"echo @ {n} $&{n}"]), n, 1)[0]
                               for n in ("found", "missed", "late"))
    finally:
        run.close()
    assert found == pytest.approx(0.2, abs=1e-3)
    assert missed == module.SENTINEL
    assert late == module.SENTINEL


def test_session_fails_on_an_error_in_the_log(tmp_path):
    module, run = session(tmp_path)
    try:
        with pytest.raises(OffsetError, match="Error"):
            run.run(["source rc.sp", "tran 10p 10n", "meas tran x when v(mean)=5 fall=1"])
    finally:
        run.close()
    assert "meas tran x" in (tmp_path / "session.log").read_text()


def test_session_fails_when_ngspice_ends(tmp_path):
    module, run = session(tmp_path)
    with pytest.raises(OffsetError, match="ended early"):
        run.run(["quit"])
    run.close()


# BENCH RUNS
def test_bench_without_environment_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_latched.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0


def test_bench_with_unknown_mode_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_latched.py"), "--mode", "opamp"], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "offset.sp").exists()


def test_bench_with_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_CORNER="tt",
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    (tmp_path / "header.sp").write_text("* empty header\n.param vdd=1.8\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_latched.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "offset_rms_mv" not in run.stdout


def test_bench_with_unknown_corner_fails(tmp_path):
    # qref's start is kept for the locked corners only; another corner must not borrow tt's
    (tmp_path / "header.sp").write_text("* empty header\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_CORNER="no_such_corner",
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_latched.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "no held-voltage start" in run.stderr
    assert not (tmp_path / "offset.sp").exists()
