import argparse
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
DECIDED = 4e-9
MAX_STEP = 3e-9
START = 0.1e-9  # the first round is planned from the taps of the operating point
SENTINEL = 1e9
SMALLEST_SLOPE = 1.0
LARGEST_SLOPE = 30.0
OVERSHOOT = 1.15
STEP_MARGIN = 1.0e-3
EXTRA_MARGIN = 1.5e-3  # an open bracket after round 2 steps out further
# y can flatten near the trip (1 mV of overdrive moved y by 0.45 mV at ff_cold), so the linear estimate
# alone may creep toward a distant trip; an open bracket steps out by at least the distance it has already
# moved since round 2, which doubles the search span each round.
LARGEST_STEP = 40e-3
INSIDE = 0.15
WIDEST_BRACKET = 30e-3
# After round 2 a comparator gets another edge if its bracket is open or wider than this, or if neither
# end lies within NEAREST of the interpolated trip; y is compressive, so the far end matters little then.
REFINED_BRACKET = 16e-3
NEAREST = 3e-3

COMPARATORS = 16
ROUNDS = 2  # fixed rounds; rounds 3 to 5 hold only the comparators still unbracketed or wide
EXTRA_ROUNDS = 3
MODES = ("dacnotch", "flash")

# decision outputs: 8 fF of wire and the select's NAND2 input (NMOS 1.0 um, PMOS 0.84 um at 0.15 um)
DECISION_LOAD = "11f"

# flash alone: sources that stand in for bias and qref
RESISTOR_UNIT = "sky130_fd_pr__res_high_po w=1.41 l=3.14"
REFERENCE_UNITS = 48  # R_ref of bias, so the preamplifier current is VREF / R_ref as in the array
LADDER_UNITS = 8  # R_v of qref, so the ladder current is the held voltage over R_v
MIRROR_OHMS = "1meg"  # output resistance of qref's L = 2 um ladder mirrors
CASCODE_OHMS = "10meg"  # output resistance of bias's cascoded preamplifier sink
VCM_OHMS = "3k"  # vcm buffer, a five-transistor follower with about 0.3 mS
VCM_DECOUPLING = "3.2p"

# Two edges on comparator 1 that measure the slope of y for the search step, after the first round,
# when the ladder has settled from its start; they take no part in the brackets.
CALIBRATION = [(1, 8e-3), (1, -8e-3)]
# Edges with no evaluation, since a comparator's trip at the first edges after the operating point is off
# by up to 2 mV; they end on comparator 1 as every round does.
WARM_UP = [(16, 0.0), (1, 0.0)]
STAGES = [-1, 1, 0, 2]  # rounds in time order, -1 being the warm-up and 0 the calibration


def taps(j):
    m = j - 8 if j >= 9 else 9 - j
    high = "lad_top" if m == 8 else f"xf.tap_p_{m}"
    low = "lad_bot" if m == 8 else f"xf.tap_n_{m}"
    return (high, low) if j >= 9 else (low, high)


def edge(n):
    return FIRST_EDGE + (n - 1) * PERIOD


def order(round_):
    # A comparator's trip moves by up to 1 mV with its previous decision and the recent input, so every
    # round runs the same sequence: each comparator follows the one below it, and comparator 1 follows
    # the top one.
    if round_ < 1:
        return [j for j, _ in (CALIBRATION if round_ == 0 else WARM_UP)]
    return list(range(2, COMPARATORS + 1)) + [1]


def schedule():
    """(round, comparator, edge number) of every fixed test, in time order."""
    tests = []
    for round_ in STAGES:
        for j in order(round_):
            tests.append((round_, j, len(tests) + 1))
    return tests


def first_edge(round_):
    """First edge of a round; the round after the fixed ones starts right after them."""
    if round_ in STAGES:
        return min(n for r, _, n in schedule() if r == round_)
    return len(schedule()) + 1


def last_edge():
    return first_edge(ROUNDS + 1) + EXTRA_ROUNDS * COMPARATORS - 1


def input_change(n):
    return max(edge(n - 1) + PERIOD / 2 + 0.5e-9, START + 0.4e-9)


def pause(n):
    """Time after which the run stops to plan the round that starts at edge n."""
    return START if n == 1 else edge(n - 1) + DECIDED + 0.5e-9


def recent_edge(n, first):
    """Latest edge before edge first with the parity of edge n. qref's two capacitors alternate, so the
    ladder current differs between odd and even edges."""
    latest = first - 1 - (first - 1 - n) % 2
    return latest if latest >= 1 else None


BIAS_LOADS = """xdac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xcdac ib_cdac ib_cdac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xopamp ib_opamp ib_opamp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
"""
BIAS_NODES = ["xb.x", "xb.xcore.pg", "xb.xcore.o1", "xb.xcore.cc", "xb.xcore.da", "xb.xcore.dva", "xb.xcore.ta",
              "xb.xcore.nbs", "xb.xcore.ng", "xb.xcore.vcas", "xb.xcore.tv", "vcm"]


def bias_deck(header, netlist):
    """bias alone with its loads, whose operating point starts the full deck."""
    return f"""operating point of bias for the offset bench
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
vssa vssa 0 0
vref vref_source 0 {VREF}
rref vref_source vref 100
xb vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias
{BIAS_LOADS}xqref ib_qref ib_qref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xflash ib_flash ib_flash vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
.options klu
.control
set num_threads=1
op
{chr(10).join(f'let level = v({node}){chr(10)}echo "level {node} $&level"' for node in BIAS_NODES)}
.endc
.end
"""


def bias_levels(text):
    """Node voltages from the bias deck's log; every node must be there."""
    levels = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "level":
            try:
                levels[parts[1]] = float(parts[2])
            except ValueError:
                raise OffsetError(f"garbled bias level: {line!r}") from None
    missing = [node for node in BIAS_NODES if node not in levels]
    if missing:
        raise OffsetError("bias operating point lacks " + ", ".join(missing))
    return levels


def bias_nodesets(levels):
    # From a cold start bias takes about 900 gmin-stepping iterations of the whole deck, 10 s at tt; its
    # own operating point, found apart in well under a second, brings that under 100 there.
    return ".nodeset " + " ".join(f"v({node})={levels[node]:.4f}" for node in BIAS_NODES)


def references(mode, hold):
    if mode == "dacnotch":
        return f"""* BIAS AND LADDER CURRENT
vref vref_source 0 {VREF}
rref vref_source vref 100
xb vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias
xq vdda vssa clk ib_qref vcm lad_top lad_bot qref
{BIAS_LOADS}"""
    reference = "\n".join(f"xrref{k} rref{k - 1} rref{k} vssa {RESISTOR_UNIT}" for k in range(1, REFERENCE_UNITS + 1))
    ladder = "\n".join(f"xrv{k} rv{k - 1} rv{k} vssa {RESISTOR_UNIT}" for k in range(1, LADDER_UNITS + 1))
    return f"""* PREAMPLIFIER CURRENT
* VREF across R_ref, copied into ib by a sink with the output resistance of the cascoded copy
vref rref0 0 {VREF}
{reference}
vrref rref{REFERENCE_UNITS} 0 0
fflash ib_flash vssa vrref 1
rflash ib_flash vssa {CASCODE_OHMS}

* LADDER CURRENT
* the held voltage across R_v, copied to the top and bottom of the ladder as by qref
vhold rv0 0 {hold}
{ladder}
vrv rv{LADDER_UNITS} 0 0
ftop vdda lad_top vrv 1
rtop vdda lad_top {MIRROR_OHMS}
fbottom lad_bot vssa vrv 1
rbottom lad_bot vssa {MIRROR_OHMS}

* COMMON MODE
vvcm vcm_source 0 {0.75 * VREF}
rvcm vcm_source vcm {VCM_OHMS}
cvcm vcm 0 {VCM_DECOUPLING}
"""


def reset_nodesets(inner, vdd):
    """The comparators in reset behind the idle clock, each SR latch cleared as its .ic holds it."""
    lines = [".nodeset " + loopbench.clock_levels(f"{vdd:g}", "xf.")]
    for j in range(1, COMPARATORS + 1):
        fields = loopbench.reset_levels(j, inner, f"{vdd:g}", f"{vdd - 0.21:g}", "xf.")
        lines.append(".nodeset " + " ".join(fields + [f"v(q{j})=0", f"v(qb{j})={vdd:g}"]))
    return lines


def circuit(header, netlist, vdd, hold, inner, mode="dacnotch", levels=None):
    loads = "\n".join(f"cq{j} q{j} 0 30f\ncqb{j} qb{j} 0 30f\ncup{j} up{j} 0 {DECISION_LOAD}\ncdn{j} dn{j} 0 {DECISION_LOAD}"
                      for j in range(1, 17))
    start = []
    if mode == "dacnotch":
        start = ["* qref's hold starts near its settled value at this corner"]
        if levels is not None:
            start.append(bias_nodesets(levels))
    return array_deck(header, netlist, vdd, hold, inner, mode, loads, start, "klu")


def array_deck(header, netlist, vdd, hold, inner, mode, loads, start, options):
    """The array with its references, clock and input sources, its output loads and its start: start
    lines first, then the comparators in reset and the .ic lines that hold qref's state and the SR
    latches cleared."""
    outputs = " ".join(f"{name}{j}" for name in ("q", "qb", "up", "dn") for j in range(1, 17))
    conditions = [f"v(xf.{inner(j, 'set')})=0 v(xf.{inner(j, 'rst')})={vdd}" for j in range(1, 17)]
    if mode == "dacnotch":
        conditions = [c.replace("xdut.xqref.", "xq.") for c in loopbench.qref_conditions(vdd, hold)] + conditions
    start = start + reset_nodesets(inner, vdd) + [".ic " + condition for condition in conditions]
    newline = "\n"
    return f"""offset of the flash comparators
.include {header}
.include {netlist}

* SUPPLIES
vdda vdda 0 {{vdd}}
vssa vssa 0 0

{references(mode, hold)}
* CLOCK AND INPUT
vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
rclk clk_source clk 50
vp inp_source 0 pwl(0 {loopbench.VCM} 1 {loopbench.VCM})
vn inn_source 0 pwl(0 {loopbench.VCM} 1 {loopbench.VCM})
rp inp_source inp {SOURCE_OHMS}
rn inn_source inn {SOURCE_OHMS}

* ARRAY
xf vdda vssa clk ib_flash inp inn vcm lad_top lad_bot {outputs} flash
{loads}

* START
{newline.join(start)}
.options {options}
"""


def control(vdd, inner):
    saves = ["v(inp)", "v(inn)", "v(vcm)", "v(lad_top)", "v(lad_bot)"]
    saves += [f"v(xf.tap_p_{m})" for m in range(1, 8)] + [f"v(xf.tap_n_{m})" for m in range(1, 8)]
    for j in range(1, 17):
        saves += [f"v(xf.{inner(j, 'op')})", f"v(xf.{inner(j, 'on')})", f"v(q{j})"]
    lines = ["set num_threads=1", "save " + " ".join(saves),
             f"set last_p = {loopbench.VCM}", f"set last_n = {loopbench.VCM}"]
    for j in range(1, 17):
        lines += [f"set guess{j} = 0", f"set below{j} = -2", f"set above{j} = 2",
                  f"set below_difference{j} = 0", f"set above_difference{j} = 0"]
        lines += [f"set again{round_}_{j} = 0" for round_ in range(ROUNDS + 1, ROUNDS + EXTRA_ROUNDS + 1)]

    stop = edge(last_edge()) + DECIDED + 1e-9
    tests = schedule()
    for stage, round_ in enumerate(STAGES):
        first = first_edge(round_)
        lines.append(f"* ROUND {round_}")
        lines += pause_before(first, f"tran 100p {stop:.6e} 0 {MAX_STEP:.0e}" if stage == 0 else "resume")
        if stage > 0 and STAGES[stage - 1] >= 0:
            for test in tests:
                if test[0] == STAGES[stage - 1]:
                    lines += evaluation(vdd, inner, *test)
        if round_ == 2:
            lines += calibration_slope()
            for j in order(1):
                lines += step_out(j)
        previous_p, previous_n = "$last_p", "$last_n"
        corners_p = [f"{pause(first):.6e} {previous_p}"]
        corners_n = [f"{pause(first):.6e} {previous_n}"]
        for position, j in enumerate(order(round_)):
            n = first + position
            if round_ == 0:
                lines.append(f"set guess{j} = {CALIBRATION[position][1]}")
            # the ladder can move by a few percent over the first round as qref settles, so the taps are
            # read at the latest edge before the pause rather than at the comparator's own last edge
            past = 0 if stage == 0 else edge(recent_edge(n, first))
            lines += input_level(j, f"{past:.6e}", f"_{n}")
            corners_p += [f"{input_change(n):.6e} {previous_p}", f"{input_change(n) + 1e-10:.6e} $p_{n}"]
            corners_n += [f"{input_change(n):.6e} {previous_n}", f"{input_change(n) + 1e-10:.6e} $n_{n}"]
            previous_p, previous_n = f"$p_{n}", f"$n_{n}"
        lines += [f"alter @vp[pwl] = [ {' '.join(corners_p)} ]",
                  f"alter @vn[pwl] = [ {' '.join(corners_n)} ]",
                  f"set last_p = {previous_p}", f"set last_n = {previous_n}"]
        if round_ == 0:
            lines += [f"set guess{j} = 0" for j, _ in CALIBRATION]

    lines += [f"* ROUND {ROUNDS + 1}"] + pause_before(first_edge(ROUNDS + 1))
    for test in tests:
        if test[0] == STAGES[-1]:
            lines += evaluation(vdd, inner, *test)
    lines += [f"let next_edge = {first_edge(ROUNDS + 1)}"]
    for round_ in range(ROUNDS + 1, ROUNDS + EXTRA_ROUNDS + 1):
        if round_ > ROUNDS + 1:
            for j in range(1, COMPARATORS + 1):
                lines += [f"if $again{round_ - 1}_{j} > 0"] + evaluation(vdd, inner, round_ - 1, j, f"$again{round_ - 1}_{j}")
                lines += ["end"]
        lines += extra_round(round_)
    for j in range(1, COMPARATORS + 1):
        lines += [f"if $again{round_}_{j} > 0"] + evaluation(vdd, inner, round_, j, f"$again{round_}_{j}") + ["end"]
    lines.append("echo \"done\"")
    return "\n".join(lines)


def pause_before(n, start="resume"):
    return ["delete all", f"stop when time > {pause(n):.6e}", start,
            "let now = time[length(time) - 1]",
            f"if now ge {input_change(n):.6e}",
            f"echo \"stopped at $&now, past the input change for edge {n}\"",
            "quit 1",
            "end"]


def input_level(j, past=None, name=None):
    """Input source levels that put comparator j at its guessed overdrive, with its reference taken from
    the taps at a past time or else from its own last evaluation."""
    high, low = taps(j)
    if past is None:
        known = [f"let reference = $reference{j}", f"let common = $common{j}"]
    else:
        known = [f"let tap_difference = v({high}) - v({low})",
                 f"meas tran reference find tap_difference at={past}",
                 f"meas tran common find v(vcm) at={past}"]
    return known + [
        f"let level = common + (reference + $guess{j}) / 2", f"set p{name or j} = \"$&level\"",
        f"let level = common - (reference + $guess{j}) / 2", f"set n{name or j} = \"$&level\""]


def extra_round(round_):
    """One more edge for each comparator whose bracket is still open or wide, placed back to back from
    the edge held in next_edge."""
    lines = ["let now = time[length(time) - 1]",
             f"if now ge {FIRST_EDGE:.6e} + (next_edge - 1.5) * {PERIOD:.6e} + 0.5e-9",
             f"echo \"stopped at $&now, past the input change for round {round_}\"",
             "quit 1",
             "end",
             "let extra = 0",
             "set pwl_p = \"$&now $last_p\"",
             "set pwl_n = \"$&now $last_n\""]
    for j in order(round_):
        lines += [f"let width = $above{j} - ($below{j})", "let again = 1",
                  f"if width le {REFINED_BRACKET}",
                  f"let estimate = $below{j} - ($below_difference{j}) * width / "
                  f"(($above_difference{j}) - ($below_difference{j}))",
                  f"let nearest = estimate - ($below{j})",
                  f"if $above{j} - estimate lt nearest",
                  f"let nearest = $above{j} - estimate",
                  "end",
                  f"if nearest le {NEAREST}",
                  "let again = 0",
                  "end",
                  "end",
                  "if again gt 0"] + refine(j)
        lines += input_level(j) + [
            f"let test_edge = {FIRST_EDGE:.6e} + (next_edge - 1 + extra) * {PERIOD:.6e}",
            f"let change = test_edge - {PERIOD / 2 - 0.5e-9:.6e}",
            "let changed = change + 1e-10",
            f"set again{round_}_{j} = \"$&test_edge\"",
            f"set pwl_p = \"$pwl_p $&change $last_p $&changed $p{j}\"",
            f"set pwl_n = \"$pwl_n $&change $last_n $&changed $n{j}\"",
            f"set last_p = $p{j}", f"set last_n = $n{j}",
            "let extra = extra + 1",
            "end"]
    lines += [f"echo \"extra {round_} $&extra\"",
              "if extra gt 0",
              "alter @vp[pwl] = [ $pwl_p ]",
              "alter @vn[pwl] = [ $pwl_n ]",
              "delete all",
              f"let finish = {FIRST_EDGE:.6e} + (next_edge + extra - 2) * {PERIOD:.6e} + {DECIDED + 0.5e-9:.6e}",
              "set finish = \"$&finish\"",
              "stop when time > $finish",
              "resume",
              "let next_edge = next_edge + extra",
              "end"]
    return lines


def evaluation(vdd, inner, round_, j, n):
    """Input, reference, early regeneration y and latched decision of comparator j at edge n, or at the
    edge time held in a control variable."""
    high, low = taps(j)
    te = f"{edge(n):.6e}" if isinstance(n, int) else n
    lines = [
        f"let te = {te}",
        f"let window = te + {DECIDED:.6e}",
        f"let output_mean = (v(xf.{inner(j, 'op')}) + v(xf.{inner(j, 'on')})) / 2",
        f"let output_difference = v(xf.{inner(j, 'op')}) - v(xf.{inner(j, 'on')})",
        "let input_difference = v(inp) - v(inn)",
        f"let tap_difference = v({high}) - v({low})",
        "let crossing = -1",
        f"meas tran crossing when output_mean={vdd - 0.2:.4f} fall=1 from=$&te to=$&window",
        f"let difference = {SENTINEL:.0e}",
        f"let input = {SENTINEL:.0e}",
        f"let reference = {SENTINEL:.0e}",
        "let latched = -1",
        "if crossing gt 0",
        "meas tran difference find output_difference at=$&crossing",
        "end",
        "meas tran input find input_difference at=$&te",
        "meas tran reference find tap_difference at=$&te",
        "meas tran common find v(vcm) at=$&te",
        f"meas tran latched find v(q{j}) at=$&window",
        f"let decision = latched gt {vdd / 2:.4f}",
        f"echo \"{'calibration' if round_ == 0 else 'eval'} {round_} {j} $&input $&reference $&difference $&decision\"",
        "let overdrive = input - reference",
        f"set reference{j} = \"$&reference\"",
        f"set common{j} = \"$&common\"",
    ]
    if round_ > 0:
        lines += bracket(j)
    if round_ == 0:
        lines += [f"set calibration_overdrive{n} = \"$&overdrive\"",
                  f"set calibration_difference{n} = \"$&difference\""]
    if round_ == 1:
        lines += [f"set first_difference{j} = \"$&difference\"", f"set first_overdrive{j} = \"$&overdrive\""]
    if round_ == 2:
        lines += [f"set second_overdrive{j} = \"$&overdrive\""]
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
    """Mean secant slope of y over the calibrated pairs, kept within a plausible range."""
    pairs = {}
    for _, j, n in (test for test in schedule() if test[0] == 0):
        pairs.setdefault(j, []).append(n)
    terms = [f"($calibration_difference{a} - $calibration_difference{b}) / "
             f"($calibration_overdrive{a} - $calibration_overdrive{b})" for a, b in pairs.values()]
    return [f"let slope = ({' + '.join(terms)}) / {len(terms)}",
            f"if slope lt {SMALLEST_SLOPE}", f"let slope = {SMALLEST_SLOPE}", "end",
            f"if slope gt {LARGEST_SLOPE}", f"let slope = {LARGEST_SLOPE}", "end",
            "echo \"slope $&slope\"",
            "set slope = \"$&slope\""]


def step_out(j):
    # y is compressive away from the trip, so step a little past the linear estimate to bracket it
    return [
        f"let step = {OVERSHOOT} * abs($first_difference{j}) / $slope + {STEP_MARGIN}",
        f"if step gt {LARGEST_STEP}",
        f"let step = {LARGEST_STEP}",
        "end",
        f"if $first_difference{j} lt 0",
        f"let target = $first_overdrive{j} + step",
        "else",
        f"let target = $first_overdrive{j} - step",
        "end",
        f"set guess{j} = \"$&target\"",
    ]


def open_step(j, end, side):
    """Step from the nearer end of an open bracket: the linear estimate or the distance moved since
    round 2, whichever is larger, up to LARGEST_STEP."""
    return [
        f"let step = {OVERSHOOT} * abs(${side}_difference{j}) / $slope + {EXTRA_MARGIN}",
        f"let covered = abs($second_overdrive{j} - {end})",
        "if covered gt step",
        "let step = covered",
        "end",
        f"if step gt {LARGEST_STEP}",
        f"let step = {LARGEST_STEP}",
        "end",
    ]


def refine(j):
    # secant inside the bracket, kept off its ends; an unbracketed trip steps out again from the nearer side
    return [
        f"let low = $below{j}",
        f"let high = $above{j}",
        "if low lt -1",
        *open_step(j, "high", "above"),
        "let target = high - step",
        "else",
        "if high gt 1",
        *open_step(j, "low", "below"),
        "let target = low + step",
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


def setup():
    """Mode, header, netlist, supply, run folder and qref's start from the command line and signoff's
    environment; any that is missing ends the run."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=MODES, default="dacnotch",
                        help="dacnotch: bias and qref from the netlist; flash: the array alone, fed by the bench")
    mode = parser.parse_args().mode
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        sys.exit(f"missing environment variable {error}")
    except ValueError as error:
        sys.exit(f"SIGNOFF_VDD: {error}")
    try:
        hold = loopbench.hold_start(os.environ.get("SIGNOFF_CORNER", ""))
    except loopbench.BenchError as error:
        sys.exit(f"offset: {error}")
    directory.mkdir(parents=True, exist_ok=True)
    return mode, header, netlist, vdd, directory, hold


def main():
    mode, header, netlist, vdd, directory, hold = setup()
    levels = None
    if mode == "dacnotch":
        start = directory / "bias.sp"
        start.write_text(bias_deck(header, netlist))
        run = subprocess.run(["ngspice", "-b", str(start)], capture_output=True, text=True, cwd=directory)
        (directory / "bias.log").write_text(run.stdout + run.stderr)
        try:
            if run.returncode != 0:
                raise OffsetError(f"ngspice exited {run.returncode}")
            levels = bias_levels(run.stdout)
        except OffsetError as error:
            sys.exit(f"offset: bias operating point: {error}, see {directory / 'bias.log'}")
    deck = directory / "offset.sp"
    inner = loopbench.comparator_nets(netlist)
    deck.write_text(circuit(header, netlist, vdd, hold, inner, mode, levels) + ".control\n" + control(vdd, inner)
                    + "\n.endc\n.end\n")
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
    try:
        main()
    finally:
        loopbench.report_cpu()
