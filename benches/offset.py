import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dacnotch import loopbench  # noqa: E402
from dacnotch.offset import OffsetError, offsets, parse_evaluations, rms, worst  # noqa: E402

PERIOD = loopbench.PERIOD
FIRST_EDGE = PERIOD / 2  # qref's start state is the loop bench's, half a period before an edge
VREF = 1.2
SOURCE_OHMS = 200
ROUNDS = 3
DECIDED = 4e-9
MAX_STEP = 2e-9
SENTINEL = 1e9
SMALLEST_SLOPE = 1.0
LARGEST_SLOPE = 30.0
OVERSHOOT = 1.5
STEP_MARGIN = 1.5e-3
LARGEST_STEP = 40e-3
INSIDE = 0.15
WIDEST_BRACKET = 30e-3


# warm-up edges that measure the y slope of the middle comparators, placed on the nominal taps
CALIBRATION = [(8, -6e-3), (9, 6e-3), (8, 6e-3), (9, -6e-3)]
WARM_UP = len(CALIBRATION)

COMPARATORS = 16


def taps(j):
    m = j - 8 if j >= 9 else 9 - j
    high = "lad_top" if m == 8 else f"xf.tap_p_{m}"
    low = "lad_bot" if m == 8 else f"xf.tap_n_{m}"
    return (high, low) if j >= 9 else (low, high)


def edge(n):
    return FIRST_EDGE + (n - 1) * PERIOD


def order(round_):
    # one threshold step between edges, as in the loop, where the input moves a step or two a sample
    ascending = list(range(1, COMPARATORS + 1))
    return ascending if round_ % 2 else ascending[::-1]


def schedule():
    """(round, comparator, edge number) of every test, in time order; round 0 is the calibration."""
    tests = [(0, j, n) for n, (j, _) in enumerate(CALIBRATION, start=1)]
    for round_ in range(1, ROUNDS + 1):
        for position, j in enumerate(order(round_)):
            tests.append((round_, j, first_edge(round_) + position))
    return tests


def first_edge(round_):
    return WARM_UP + (round_ - 1) * COMPARATORS + 1


def input_change(n):
    return edge(n - 1) + PERIOD / 2 + 0.5e-9


def pause(n):
    """Time after which the run stops to plan the round that starts at edge n."""
    return edge(n - 1) + DECIDED + 0.5e-9


def nominal_tap(j):
    return (j - 8.5) * loopbench.STEP_VOLTS


def calibration_input():
    """PWL corners of the inputs for the calibration edges, taken from the nominal taps."""
    points_p = [(0.0, loopbench.VCM)]
    points_n = [(0.0, loopbench.VCM)]
    for n, (j, overdrive) in enumerate(CALIBRATION, start=1):
        level = nominal_tap(j) + overdrive
        change = max(input_change(n), 0.2e-9)
        points_p += [(change, points_p[-1][1]), (change + 1e-10, loopbench.VCM + level / 2)]
        points_n += [(change, points_n[-1][1]), (change + 1e-10, loopbench.VCM - level / 2)]
    return [" ".join(f"{t:.6e} {v:.6f}" for t, v in points) for points in (points_p, points_n)]


def circuit(header, netlist, vdd, hold):
    outputs = " ".join(f"q{j}" for j in range(1, 17)) + " " + " ".join(f"qb{j}" for j in range(1, 17))
    loads = "\n".join(f"cq{j} q{j} 0 30f\ncqb{j} qb{j} 0 30f" for j in range(1, 17))
    conditions = [c.replace("xdut.xqref.", "xq.") for c in loopbench.qref_conditions(vdd, hold)]
    conditions += [f"v(xf.x{j}.set)=0 v(xf.x{j}.rst)={vdd}" for j in range(1, 17)]
    ic = "\n".join(".ic " + condition for condition in conditions)
    input_p, input_n = calibration_input()
    return f"""offset of the flash comparators
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCE
vdda vdda 0 {{vdd}}
vssa vssa 0 0
vref vref_source 0 {VREF}
rref vref_source vref 100

* BIAS AND LADDER CURRENT
xb vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias
xq vdda vssa clk ib_qref vcm lad_top lad_bot qref
xdac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xcdac ib_cdac ib_cdac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xopamp ib_opamp ib_opamp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58

* CLOCK AND INPUT
vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
rclk clk_source clk 50
vp inp_source 0 pwl({input_p})
vn inn_source 0 pwl({input_n})
rp inp_source inp {SOURCE_OHMS}
rn inn_source inn {SOURCE_OHMS}

* ARRAY
xf vdda vssa clk ib_flash inp inn vcm lad_top lad_bot {outputs} flash
{loads}

* START
* qref's hold starts near its settled value at this corner
{ic}
.options klu
"""


def control():
    saves = ["v(inp)", "v(inn)", "v(vdda)", "v(vcm)", "v(lad_top)", "v(lad_bot)"]
    saves += [f"v(xf.tap_p_{m})" for m in range(1, 8)] + [f"v(xf.tap_n_{m})" for m in range(1, 8)]
    for j in range(1, 17):
        saves += [f"v(xf.x{j}.op)", f"v(xf.x{j}.on)", f"v(q{j})"]
    last_p, last_n = (line.split()[-1] for line in calibration_input())
    lines = ["set num_threads=1", "save " + " ".join(saves), f"set last_p = {last_p}", f"set last_n = {last_n}"]
    for j in range(1, 17):
        lines += [f"set guess{j} = 0", f"set below{j} = -2", f"set above{j} = 2",
                  f"set below_difference{j} = 0", f"set above_difference{j} = 0"]

    tests = schedule()
    stop = edge(tests[-1][2]) + DECIDED + 1e-9
    for round_ in range(1, ROUNDS + 1):
        first = first_edge(round_)
        lines.append(f"* ROUND {round_}")
        lines += ["delete all", f"stop when time > {pause(first):.6e}"]
        lines.append(f"tran 100p {stop:.6e} 0 {MAX_STEP:.0e}" if round_ == 1 else "resume")
        lines += ["let now = time[length(time) - 1]",
                  f"if now ge {input_change(first):.6e}",
                  f"echo \"stopped at $&now, past the input change for edge {first}\"",
                  "quit 1",
                  "end"]
        for test in tests:
            if test[0] == round_ - 1:
                lines += evaluation(*test)
        if round_ == 1:
            lines += calibration_slope()
        corners_p = [f"{pause(first):.6e} $last_p"]
        corners_n = [f"{pause(first):.6e} $last_n"]
        sequence = order(round_)
        for position, j in enumerate(sequence):
            n = first + position
            high, low = taps(j)
            lines += [f"let reference = v({high})[length(time) - 1] - v({low})[length(time) - 1]",
                      "let common = v(vcm)[length(time) - 1]",
                      f"let level = common + (reference + $guess{j}) / 2", f"set p{j} = \"$&level\"",
                      f"let level = common - (reference + $guess{j}) / 2", f"set n{j} = \"$&level\""]
            corners_p += [f"{input_change(n):.6e} {'$last_p' if position == 0 else f'$p{sequence[position - 1]}'}",
                          f"{input_change(n) + 1e-10:.6e} $p{j}"]
            corners_n += [f"{input_change(n):.6e} {'$last_n' if position == 0 else f'$n{sequence[position - 1]}'}",
                          f"{input_change(n) + 1e-10:.6e} $n{j}"]
        lines += [f"alter @vp[pwl] = [ {' '.join(corners_p)} ]",
                  f"alter @vn[pwl] = [ {' '.join(corners_n)} ]",
                  f"set last_p = $p{sequence[-1]}", f"set last_n = $n{sequence[-1]}"]
    lines += ["delete all", "resume"]
    for test in tests:
        if test[0] == ROUNDS:
            lines += evaluation(*test)
    lines.append("echo \"done\"")
    return "\n".join(lines)


def evaluation(round_, j, n):
    """Input, reference, early regeneration y and latched decision of comparator j at edge n."""
    high, low = taps(j)
    te = edge(n)
    lines = [
        "let level = mean(v(vdda)) - 0.2",
        "let half = mean(v(vdda)) / 2",
        f"let output_mean = (v(xf.x{j}.op) + v(xf.x{j}.on)) / 2",
        f"let output_difference = v(xf.x{j}.op) - v(xf.x{j}.on)",
        "let input_difference = v(inp) - v(inn)",
        f"let tap_difference = v({high}) - v({low})",
        "let crossing = -1",
        f"meas tran crossing when output_mean=$&level fall=1 from={te:.6e} to={te + DECIDED:.6e}",
        f"let difference = {SENTINEL:.0e}",
        f"let input = {SENTINEL:.0e}",
        f"let reference = {SENTINEL:.0e}",
        "let latched = -1",
        "if crossing gt 0",
        "meas tran difference find output_difference at=$&crossing",
        "end",
        f"meas tran input find input_difference at={te:.6e}",
        f"meas tran reference find tap_difference at={te:.6e}",
        f"meas tran latched find v(q{j}) at={te + DECIDED:.6e}",
        "let decision = latched gt half",
        f"echo \"eval {round_} {j} $&input $&reference $&difference $&decision\"",
        "let overdrive = input - reference",
    ]
    if round_ < ROUNDS:
        lines += bracket(j)
    if round_ == 0:
        position = [test[2] for test in schedule() if test[0] == 0].index(n)
        lines += [f"set calibration_overdrive{position} = \"$&overdrive\"",
                  f"set calibration_difference{position} = \"$&difference\""]
    elif round_ == 1:
        lines += step_out(j)
    elif round_ < ROUNDS:
        lines += refine(j)
    return lines


def bracket(j):
    """Tightest overdrives below and above the trip seen so far, with their y."""
    return [
        "if difference lt 0",
        f"if overdrive gt $below{j}",
        f"set below{j} = \"$&overdrive\"",
        f"set below_difference{j} = \"$&difference\"",
        "end",
        "else",
        f"if overdrive lt $above{j}",
        f"set above{j} = \"$&overdrive\"",
        f"set above_difference{j} = \"$&difference\"",
        "end",
        "end",
    ]


def calibration_slope():
    """Mean secant slope of y over the two calibrated comparators, kept within a plausible range."""
    pairs = {}
    for position, (j, _) in enumerate(CALIBRATION):
        pairs.setdefault(j, []).append(position)
    terms = [f"($calibration_difference{a} - $calibration_difference{b}) / "
             f"($calibration_overdrive{a} - $calibration_overdrive{b})" for a, b in pairs.values()]
    return [f"let slope = ({' + '.join(terms)}) / {len(terms)}",
            f"if slope lt {SMALLEST_SLOPE}", f"let slope = {SMALLEST_SLOPE}", "end",
            f"if slope gt {LARGEST_SLOPE}", f"let slope = {LARGEST_SLOPE}", "end",
            "echo \"slope $&slope\"",
            "set slope = \"$&slope\""]


def step_out(j):
    # y is compressive away from the trip, so step past the linear estimate to bracket it
    return [
        f"let step = {OVERSHOOT} * abs(difference) / $slope + {STEP_MARGIN}",
        f"if step gt {LARGEST_STEP}",
        f"let step = {LARGEST_STEP}",
        "end",
        "if difference lt 0",
        "let target = overdrive + step",
        "else",
        "let target = overdrive - step",
        "end",
        f"set guess{j} = \"$&target\"",
    ]


def refine(j):
    # secant inside the bracket, kept off its ends; an unbracketed trip steps out again from the nearer side
    return [
        f"let low = $below{j}",
        f"let high = $above{j}",
        "if low lt -1",
        f"let target = high - ({OVERSHOOT} * abs($above_difference{j}) / $slope + {STEP_MARGIN})",
        "else",
        "if high gt 1",
        f"let target = low + ({OVERSHOOT} * abs($below_difference{j}) / $slope + {STEP_MARGIN})",
        "else",
        f"let target = low - ($below_difference{j}) * (high - low) / (($above_difference{j}) - ($below_difference{j}))",
        f"let margin = {INSIDE} * (high - low)",
        "if target lt low + margin",
        "let target = low + margin",
        "end",
        "if target gt high - margin",
        "let target = high - margin",
        "end",
        "end",
        "end",
        f"set guess{j} = \"$&target\"",
    ]


def check(text, log):
    if "done" not in text.splitlines():
        raise OffsetError(f"ngspice did not finish, see {log}")
    for pattern in loopbench.FAILURE_PATTERNS + [r"iteration limit reached", r"singular matrix"]:
        found = re.search(pattern, text)
        if found:
            raise OffsetError(f"ngspice log says '{found.group(0)}', see {log}")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        sys.exit(f"missing environment variable {error}")
    except ValueError as error:
        sys.exit(f"SIGNOFF_VDD: {error}")
    hold = loopbench.HOLD_VOLTS.get(os.environ.get("SIGNOFF_CORNER", ""), loopbench.HOLD_VOLTS["tt"])
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "offset.sp"
    deck.write_text(circuit(header, netlist, vdd, hold) + ".control\n" + control() + "\n.endc\n.end\n")
    log = directory / "offset.log"
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice exited {run.returncode}, see {log}")
    try:
        check(run.stdout + run.stderr, log)
        values = offsets(parse_evaluations(run.stdout), widest=WIDEST_BRACKET)
    except OffsetError as error:
        sys.exit(f"offset: {error}")
    print(f"offset_rms_mv = {1e3 * rms(values):.4f}")
    print(f"offset_max_mv = {1e3 * abs(worst(values)):.4f}")


if __name__ == "__main__":
    main()
