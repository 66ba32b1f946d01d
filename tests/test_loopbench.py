import re

import numpy as np
import pytest

from dacnotch import loopbench, measure, resonator

PERIOD = loopbench.PERIOD
VDD = 1.8


def line(time, moves):
    """A switch line starting low that steps to each (time, level) in turn, with 50 ps edges."""
    signal = np.zeros_like(time)
    level = 0.0
    for at, target in moves:
        ramp = np.clip((time - at) / 50e-12 + 0.5, 0, 1)
        signal = signal + (target - level) * ramp
        level = target
    return signal


def grid(periods):
    return np.linspace(0, (periods + 1) * PERIOD, (periods + 1) * 2000 + 1)


# SWITCH MOVES

def test_crossing_late_in_the_period_is_found():
    time = grid(2)
    edges = np.array([0.0, PERIOD])
    signal = line(time, [(0.7 * PERIOD, VDD)])
    delays, directions, counts = measure.switch_moves(time, edges, signal, VDD / 2, PERIOD)
    assert delays[0] == pytest.approx(0.7 * PERIOD, abs=5e-12)
    assert list(directions) == [1, 0]
    assert list(counts) == [1, 0]
    assert measure.unreached(time, edges, signal, [1, 1], PERIOD, 0.18, 1.62).size == 0


def test_line_that_never_moves_fails_its_command():
    time = grid(2)
    edges = np.array([0.0, PERIOD])
    signal = np.full_like(time, 0.75)  # stalled below mid-supply
    delays, directions, counts = measure.switch_moves(time, edges, signal, VDD / 2, PERIOD)
    assert np.all(np.isnan(delays)) and not directions.any() and not counts.any()
    assert list(measure.unreached(time, edges, signal, [1, 0], PERIOD, 0.18, 1.62)) == [0, 1]
    table = {"time": time}
    table.update({f"v(xdut.xcdac.md{bit})": signal for bit in range(loopbench.BITS)})
    with pytest.raises(loopbench.BenchError):
        loopbench.cancellation_timing(table, VDD, edges, np.ones((2, loopbench.BITS), dtype=int))


def test_double_move_counted_and_last_crossing_taken():
    time = grid(1)
    signal = line(time, [(1e-9, VDD), (2e-9, 0.0), (3e-9, VDD)])
    delays, directions, counts = measure.switch_moves(time, [0.0], signal, VDD / 2, PERIOD)
    assert counts[0] == 3
    assert directions[0] == 1
    assert delays[0] == pytest.approx(3e-9, abs=5e-12)


def timing_table(rise, fall):
    """Bit 0 rises after the first edge and falls after the second; bit 1 the reverse."""
    time = grid(2)
    table = {"time": time}
    table["v(xdut.xcdac.md0)"] = line(time, [(rise, VDD), (PERIOD + fall, 0.0)])
    table["v(xdut.xcdac.md1)"] = VDD - line(time, [(fall, VDD), (PERIOD + rise, 0.0)])
    for bit in range(2, loopbench.BITS):
        table[f"v(xdut.xcdac.md{bit})"] = np.zeros_like(time)
    commanded = np.zeros((2, loopbench.BITS), dtype=int)
    commanded[0, 0] = 1
    commanded[1, 1] = 1
    return table, np.array([0.0, PERIOD]), commanded


@pytest.mark.parametrize("rise, fall", [(1.3e-9, 0.6e-9), (0.6e-9, 1.3e-9)])
def test_each_direction_has_its_own_worst(rise, fall):
    table, edges, commanded = timing_table(rise, fall)
    worst_rise, worst_fall, multiple = loopbench.cancellation_timing(table, VDD, edges, commanded)
    assert worst_rise == pytest.approx(rise, abs=5e-12)
    assert worst_fall == pytest.approx(fall, abs=5e-12)
    assert multiple == 0


def test_timing_fails_without_a_move_of_one_direction():
    time = grid(2)
    table = {"time": time}
    for bit in range(loopbench.BITS):
        table[f"v(xdut.xcdac.md{bit})"] = np.zeros_like(time)
    with pytest.raises(loopbench.BenchError):
        loopbench.cancellation_timing(table, VDD, np.array([0.0, PERIOD]), np.zeros((2, loopbench.BITS), dtype=int))


def test_switch_moves_rejects_a_period_past_the_record():
    time = grid(1)
    with pytest.raises(measure.MeasureError):
        measure.switch_moves(time, [PERIOD * 1.5], np.zeros_like(time), VDD / 2, PERIOD)


# EVENTS

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! ds8_0 $end
$var wire 1 " ds8_1 $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#100000
1!
1"
#2000000
0!
"""


def test_vcd_levels(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    events = measure.read_vcd(path, ["ds8_0", "ds8_1"])
    assert measure.level_at(events["ds8_0"], [50e-12, 1e-9, 3e-9]) == ["0", "1", "0"]
    assert measure.level_at(events["ds8_1"], [50e-12, 1e-9]) == ["x", "1"]


def test_vcd_garbled_or_missing(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD.replace("#2000000", "#2e6"))
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(path, ["ds8_0"])
    path.write_text(VCD)
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(path, ["ds9_0"])
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(tmp_path / "absent.vcd", ["ds8_0"])


def test_commanded_pattern_follows_the_decision_and_rejects_unknown(tmp_path):
    names = [f"ds{index}_{bit}" for index in range(loopbench.CANDIDATES) for bit in range(loopbench.BITS)]
    events = {name: (np.array([0.0]), ["0"]) for name in names}
    events["ds10_3"] = (np.array([0.0, 5e-9]), ["0", "1"])
    commanded = loopbench.commanded_patterns(events, np.array([0.0, PERIOD]), np.array([2, 2]))
    assert commanded[:, 3].tolist() == [1, 1]
    assert commanded.sum() == 2
    events["ds0_0"] = (np.array([0.0]), ["x"])
    with pytest.raises(loopbench.BenchError):
        loopbench.commanded_patterns(events, np.array([0.0]), np.array([-8]))


# REFERENCE RUN

def reference_vectors(drift=0.0, span=0.45):
    time = np.linspace(0, 2 * PERIOD + 1e-9, 400)
    hold = 0.2368 + drift * (time / time[-1])
    return {"time": time, "v(xqref.hold)": hold, "v(lad_top)": np.full_like(time, 0.9 + span / 2),
            "v(lad_bot)": np.full_like(time, 0.9 - span / 2), "v(xbias.xcore.pg)": np.full_like(time, 0.62)}


def test_reference_levels_known_values():
    levels = loopbench.reference_levels(reference_vectors(), VDD)
    assert levels["hold"] == pytest.approx(0.2368)
    assert levels["dq"] == pytest.approx(0.06)
    assert levels["nodes"]["xbias.xcore.pg"] == pytest.approx(0.62)


def test_reference_levels_fail_unsettled_or_missing():
    with pytest.raises(loopbench.BenchError):
        loopbench.reference_levels(reference_vectors(drift=2e-3), VDD)
    vectors = reference_vectors()
    del vectors["v(lad_bot)"]
    with pytest.raises(loopbench.BenchError):
        loopbench.reference_levels(vectors, VDD)
    with pytest.raises(loopbench.BenchError):
        loopbench.reference_levels(reference_vectors(span=-0.1), VDD)


def test_unknown_corner_fails():
    with pytest.raises(loopbench.BenchError):
        loopbench.hold_start("typical")
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt_hot"}
    with pytest.raises(loopbench.BenchError):
        loopbench.reference_deck(env, 12)
    with pytest.raises(loopbench.BenchError):
        loopbench.reference_deck(dict(env, SIGNOFF_CORNER="tt"), 11)


def test_reference_nodesets_leave_comparators_and_fixed_nodes():
    nodes = {"xbias.xcore.pg": 0.62, "xflash.x3.on": 1.8, "xflash.x12_op": 0.1, "xflash.nb": 0.78,
             "xqref.hold": 0.23, "vcm": 0.9, "ib_dac": 1.0, "clk": 0.0}
    levels = loopbench.reference_nodesets(nodes, {"xdut.xqref.hold"})
    assert levels == ["v(xdut.vcm)=0.9", "v(xdut.xbias.xcore.pg)=0.62", "v(xdut.xflash.nb)=0.78"]


# MODEL START

INITIAL = """w_dq = 1.5
i_r_codes = -3.25
y_last = 2
cancel_code = 5
blocker_phase_rad = 0.5
blocker_amplitude_codes = 25.3
"""


def test_read_initial_known_values(tmp_path):
    path = tmp_path / "initial.txt"
    path.write_text(INITIAL)
    values = loopbench.read_initial(path)
    assert values["w_dq"] == 1.5 and values["i_r_codes"] == -3.25 and values["y_last"] == 2


def test_read_initial_garbled_or_missing(tmp_path):
    path = tmp_path / "initial.txt"
    path.write_text(INITIAL.replace("-3.25", "-3.2.5"))
    with pytest.raises(loopbench.BenchError):
        loopbench.read_initial(path)
    path.write_text(INITIAL.replace("y_last = 2\n", ""))
    with pytest.raises(loopbench.BenchError):
        loopbench.read_initial(path)
    path.write_text(INITIAL + "cancel_code 5\n")
    with pytest.raises(loopbench.BenchError):
        loopbench.read_initial(path)
    path.write_text(INITIAL.replace("0.5", "nan"))
    with pytest.raises(loopbench.BenchError):
        loopbench.read_initial(path)
    with pytest.raises(loopbench.BenchError):
        loopbench.read_initial(tmp_path / "absent.txt")


def state_file(path, pattern):
    registers = resonator.Resonator().state()
    registers["pattern"] = [pattern] * loopbench.CANDIDATES
    resonator.write_state(path, registers)


def test_selected_pattern_checks_the_code(tmp_path):
    path = tmp_path / "resonator.state"
    state_file(path, resonator.encode(5))
    assert resonator.decode(loopbench.selected_pattern(path, 2, 5)) == 5
    with pytest.raises(loopbench.BenchError):
        loopbench.selected_pattern(path, 2, 6)


def test_selected_pattern_garbled_or_missing(tmp_path):
    path = tmp_path / "resonator.state"
    state_file(path, resonator.encode(5))
    with pytest.raises(loopbench.BenchError):
        loopbench.selected_pattern(path, 9, 5)
    path.write_text(path.read_text().replace("pattern", "patern"))
    with pytest.raises(loopbench.BenchError):
        loopbench.selected_pattern(path, 2, 5)
    state_file(path, 0x05)  # broken thermometer
    with pytest.raises(loopbench.BenchError):
        loopbench.selected_pattern(path, 2, 5)
    with pytest.raises(loopbench.BenchError):
        loopbench.selected_pattern(tmp_path / "absent.state", 2, 5)


def test_comparator_nets_follow_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt flash_comparator vdda vssa ck\n.ends\n.subckt flash vdda vssa\n"
                         "x1 vdda vssa ck flash_comparator\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt flash vdda vssa\nxm1 x1_set x1_rst vssa vssa sky130_fd_pr__nfet_01v8\n.ends\n")
    assert loopbench.comparator_nets(schematic)(3, "set") == "x3.set"
    assert loopbench.comparator_nets(extracted)(12, "rst") == "x12_rst"
    assert loopbench.latch_conditions(-8, 1.8, loopbench.comparator_nets(extracted))[0].endswith(
        "v(xdut.xflash.x1_set)=0 v(xdut.xflash.x1_rst)=1.8")


def test_comparator_nets_fail_without_the_flash(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt dac vdda vssa\n.ends\n")
    with pytest.raises(loopbench.BenchError):
        loopbench.comparator_nets(garbled)
    with pytest.raises(FileNotFoundError):
        loopbench.comparator_nets(tmp_path / "missing.spice")


def test_reset_levels_name_one_comparator_and_its_decision_outputs():
    fields = loopbench.reset_levels(3, lambda j, net: f"x{j}_{net}", "1.8", "1.59", "xdut.xflash.", "xdut.")
    assert "v(xdut.xflash.x3_on)=1.8" in fields and "v(xdut.xflash.x3_xn)=1.8" in fields
    assert "v(xdut.xflash.x3_pa)=1.59" in fields and "v(xdut.xflash.x3_pb)=1.59" in fields
    assert "v(xdut.up3)=0" in fields and "v(xdut.dn3)=0" in fields
    assert len(fields) == 8 and not any("x1_" in field or "up1" in field for field in fields)


def test_a_co_simulation_that_did_not_load_fails_the_run():
    # ngspice only warns when Icarus cannot open the logic, and the loop then runs with no resonator
    log = ("/tmp/run/resonator_cosim.vvp: Unable to open input file.\n"
           "Instance: aresonator   Message: Warning: mismatched XSPICE/co-simulator input counts: 18/0.\n")
    found = [pattern for pattern in loopbench.FAILURE_PATTERNS if re.search(pattern, log)]
    assert len(found) == 2


def test_stage_logic_copies_the_resonator_into_the_run_folder(tmp_path):
    root = tmp_path / "Project"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "resonator_cosim.vvp").write_text("#! vvp\n")
    folder = tmp_path / "run"
    folder.mkdir()
    loopbench.stage_logic(root, folder)
    assert (folder / "resonator_cosim.vvp").read_text() == "#! vvp\n"


def test_stage_logic_without_a_build_fails(tmp_path):
    with pytest.raises(loopbench.BenchError):
        loopbench.stage_logic(tmp_path, tmp_path)


def test_the_loop_deck_loads_the_logic_by_a_lowercase_name_in_its_folder():
    assert loopbench.LOGIC == loopbench.LOGIC.lower() and "/" not in loopbench.LOGIC
