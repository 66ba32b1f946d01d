import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dacnotch import loopbench  # noqa: E402
from dacnotch.latched import Reading, Search, offsets, parse_evaluations, predecessor, widest_bracket  # noqa: E402
from dacnotch.offset import OffsetError, rms, worst  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from offset import (BIAS_LOADS, COMPARATORS, DECIDED, MAX_STEP, PERIOD, SENTINEL, START, VREF,  # noqa: E402
                    array_deck, edge, setup, taps)

INPUT_DELAY = 0.5e-9  # input change after the falling clock edge, with the comparators in reset
INPUT_RAMP = 0.1e-9

# READ-OUTS AND SEARCH
# Output difference when the output common mode has fallen by these fractions of the supply: early,
# before the latch's PMOS pair conducts, and late, with the whole latch regenerating. Both only steer.
EARLY_FALL = 0.11
LATE_FALL = 0.45
WIDTH = 1.0e-3  # widest latched bracket; its middle is the trip, so the RMS moves by under 0.01 mV
# an end of the bracket within (1 - MARGIN) * WIDTH of the estimate closes it from CLOSING * WIDTH away,
# which leaves 0.2 mV for the input's landing error
MARGIN = 0.4
CLOSING = 0.8
SLOPE = 40.0  # late read-out per overdrive until two tests of one comparator give a secant
LARGEST_STEP = 30e-3
MOST_TESTS = 10
MOST_EDGES = 8 * COMPARATORS
# At the default reltol of 1e-3 the latched trip at the ss corners differed by 3 to 7 mV between odd and
# even edges; 1e-4 removes that at about 2.5 times the CPU. At tt both give the same figure within 0.2 mV.
RELTOL = "1e-4"

SELECT_CELLS = ("cdac_nand2", "cdac_inv_strong")
SELECT_INSTANCE = re.compile(r"^(xdec\d+|xsel\d+|cwselb?\d+)\s")
OUTPUT_LOAD = "30f"  # q and qb


def input_change(n):
    """Time at which the input moves to its level for edge n."""
    return START + 0.4e-9 if n == 1 else edge(n - 1) + PERIOD / 2 + INPUT_DELAY


def pause(n):
    """Time after which the run stops to plan edge n."""
    return START if n == 1 else edge(n - 1) + DECIDED + 0.5e-9


def reference_times(n, alike):
    """Times whose tap differential plans edge n: with an edge alike, its own edge and the pauses before
    it and before n; else the two edges before n."""
    if alike is not None:
        return [edge(alike), pause(alike), pause(n)]
    return [edge(k) for k in (n - 2, n - 1) if k >= 1] or [0.0]


def predicted_reference(alike, values):
    """Tap differential at the coming edge from those at reference_times. The ladder still carries the kick
    of the previous edge's decisions, by up to 1 mV at the outer taps, so the reference comes from the
    last edge alike, one that ran the same comparator after the same predecessor, moved by the change
    seen since at the same point after the predecessor's decision."""
    if alike is not None:
        at_alike, after_predecessor_then, after_predecessor_now = values
        return at_alike + after_predecessor_now - after_predecessor_then
    if len(values) == 1:
        return values[0]
    return 2 * values[-1] - values[-2]


# START
LADDER_SEGMENTS = 7  # whole segments a side, then a half one of two units in parallel, as in the array
LADDER_UNIT = "sky130_fd_pr__res_high_po w=1.41 l=3.13"


def start_deck(header, netlist):
    """bias and qref with the clock low, a ladder like the array's and the array's bias pin as a diode,
    whose operating point gives the full deck its nodesets. Without them bias took the full deck about
    900 gmin-stepping iterations, and without qref's at ss_cold its .ic state still took 878."""
    ladder = []
    for side, end in (("p", "lad_top"), ("n", "lad_bot")):
        chain = [end] + [f"tap_{side}_{k}" for k in range(LADDER_SEGMENTS, 0, -1)]
        ladder += [f"xr{side}{k} {chain[k]} {chain[k + 1]} vssa {LADDER_UNIT}" for k in range(LADDER_SEGMENTS)]
        ladder += [f"xr{side}0{half} {chain[-1]} vcm vssa {LADDER_UNIT}" for half in "ab"]
    newline = "\n"
    return f"""operating point of bias and qref for the offset bench
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
vssa vssa 0 0
vclk clk 0 0
vref vref_source 0 {VREF}
rref vref_source vref 100
xb vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias
xq vdda vssa clk ib_qref vcm lad_top lad_bot qref
{BIAS_LOADS}xflash ib_flash ib_flash vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
{newline.join(ladder)}
.options klu
.end
"""


def start_levels(text, fixed):
    """Every node of bias and qref, vcm and the ladder ends, from ngspice's 'print all' after the start
    deck's operating point, less the nodes that .ic fixes."""
    levels = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_.]+)\s*=\s*(\S+)\s*", line.lower())
        if not match:
            continue
        node = match.group(1)
        if not node.startswith(("xb.", "xq.")) and node not in ("vcm", "lad_top", "lad_bot"):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise OffsetError(f"garbled start level: {line!r}") from None
        if node not in fixed:
            levels[node] = value
    for needed in ("vcm", "lad_top", "xb.", "xq."):
        if not any(node == needed or (needed.endswith(".") and node.startswith(needed)) for node in levels):
            raise OffsetError(f"the start point lacks {needed.rstrip('.')}")
    return levels


def start_nodesets(levels):
    fields = [f"v({node})={value:.5f}" for node, value in sorted(levels.items())]
    return [".nodeset " + " ".join(fields[k:k + 8]) for k in range(0, len(fields), 8)]


# DECISION LOADS
def select_loads(directory):
    """The select's NAND2 gates as cells/cdac.py writes them, each with its inverter and wiring: up_j is
    input a of xdec_j and dn_j input b of xdec_(j-1)."""
    spec = importlib.util.spec_from_file_location("cdac_writer", ROOT / "cells" / "cdac.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    path = Path(directory) / "cdac.spice"
    writer.main(str(path))
    return select_from(path.read_text())


def select_from(text):
    lines = text.lower().splitlines()
    cells = []
    for name in SELECT_CELLS:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text.lower(), re.M | re.S)
        if not match:
            raise OffsetError(f"the cancellation DAC's netlist holds no {name}")
        cells.append(match.group(0))
    instances = [line for line in lines if SELECT_INSTANCE.match(line)]
    gates = [line for line in instances if line.startswith("xdec")]
    for j in range(1, COMPARATORS + 1):
        for net, index in ((f"up{j}", j), (f"dn{j}", j - 1)):
            gate = next((line for line in gates if line.split()[0] == f"xdec{index}"), None)
            if gate is None or net not in gate.split()[1:3]:
                raise OffsetError(f"no select gate xdec{index} on {net}")
    return "\n".join(["* SELECT", *instances, *cells])


def decision_wiring(path=ROOT / "cells" / "dacnotch.spice"):
    """The top level's wire capacitors on up_j and dn_j."""
    text = Path(path).read_text().lower()
    body = re.search(r"^\.subckt\s+dacnotch\s.*?^\.ends\b", text, re.M | re.S)
    if not body:
        raise OffsetError(f"{path} holds no dacnotch")
    wires = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].startswith("c") and words[2] in ("vssa", "0"):
            wires.setdefault(words[1], []).append(line.strip())
    missing = [net for j in range(1, COMPARATORS + 1) for net in (f"up{j}", f"dn{j}") if net not in wires]
    if missing:
        raise OffsetError(f"{path} gives no wire load to " + ", ".join(missing))
    return "\n".join(line for j in range(1, COMPARATORS + 1) for net in (f"up{j}", f"dn{j}") for line in wires[net])


# DECK


def qref_conditions(vdd, hold):
    return [c.replace("xdut.xqref.", "xq.") for c in loopbench.qref_conditions(vdd, hold)]


def circuit(header, netlist, vdd, hold, inner, select, wiring, mode="dacnotch", levels=None):
    loads = "\n".join(f"cq{j} q{j} 0 {OUTPUT_LOAD}\ncqb{j} qb{j} 0 {OUTPUT_LOAD}" for j in range(1, COMPARATORS + 1))
    loads += f"\n\n* DECISION LOADS\n{wiring}\n{select}"
    start = []
    if mode == "dacnotch":
        start.append("* qref's hold starts near its settled value at this corner")
        if levels is not None:
            start += start_nodesets(levels)
    return array_deck(header, netlist, vdd, hold, inner, mode, loads, start, f"klu reltol={RELTOL}") + ".end\n"


def saves(inner):
    names = ["v(inp)", "v(inn)", "v(vcm)", "v(lad_top)", "v(lad_bot)"]
    names += [f"v(xf.tap_p_{m})" for m in range(1, 8)] + [f"v(xf.tap_n_{m})" for m in range(1, 8)]
    for j in range(1, COMPARATORS + 1):
        names += [f"v(xf.{inner(j, 'op')})", f"v(xf.{inner(j, 'on')})", f"v(q{j})"]
    return names


# READ-OUT
def crossing(mean, difference, level, start, stop, name):
    """Control lines that set name to the output difference where mean falls through level between
    start and stop, SENTINEL if it does not. Vector arithmetic rather than meas, since a meas that
    misses leaves an error in the log."""
    return [
        f"let inside = (time gt {start:.6e}) * (time le {stop:.6e}) * ({mean} lt {level:.6f})",
        f"let first = vecmin(index + (1 - inside) * {SENTINEL:.0e})",
        f"let {name} = {SENTINEL:.0e}",
        f"if first lt {SENTINEL / 10:.0e}",
        "let before = first - 1",
        f"if {mean}[before] ge {level:.6f}",
        f"let share = ({level:.6f} - {mean}[before]) / ({mean}[first] - {mean}[before])",
        f"let {name} = {difference}[before] + share * ({difference}[first] - {difference}[before])",
        "end",
        "end",
    ]


def readout(j, n, vdd, inner):
    """Control lines that echo input and tap differentials at edge n, both output differences of
    comparator j and its latched decision."""
    high, low = taps(j)
    te = edge(n)
    op, on = f"v(xf.{inner(j, 'op')})", f"v(xf.{inner(j, 'on')})"
    lines = ["let index = vector(length(time))",
             "let input = v(inp) - v(inn)",
             f"let reference = v({high}) - v({low})",
             f"let mean = ({op} + {on}) / 2",
             f"let difference = {op} - {on}",
             f"meas tran vin find input at={te:.6e}",
             f"meas tran ref find reference at={te:.6e}",
             f"meas tran latched find v(q{j}) at={te + DECIDED:.6e}"]
    lines += crossing("mean", "difference", vdd * (1 - EARLY_FALL), te, te + DECIDED, "early")
    lines += crossing("mean", "difference", vdd * (1 - LATE_FALL), te, te + DECIDED, "late")
    lines.append("echo @ readout $&vin $&ref $&early $&late $&latched")
    return lines


def plan_readout(j, times):
    """Control lines that echo comparator j's tap differential at the given times and vcm at the last
    of them."""
    high, low = taps(j)
    lines = [f"let reference = v({high}) - v({low})"]
    for k, time in enumerate(times):
        lines.append(f"meas tran tap{k} find reference at={time:.6e}")
    lines.append(f"meas tran common find v(vcm) at={times[-1]:.6e}")
    lines.append("echo @ plan " + " ".join(f"$&tap{k}" for k in range(len(times))) + " $&common")
    return lines


def echoed(lines, tag, count):
    """The numbers of the one '@ tag' line."""
    found = [line.split()[2:] for line in lines if line.startswith(f"@ {tag} ")]
    if len(found) != 1 or len(found[0]) != count:
        raise OffsetError(f"ngspice echoed {len(found)} '{tag}' lines, expected one of {count} numbers")
    try:
        return [float(x) for x in found[0]]
    except ValueError:
        raise OffsetError(f"garbled '{tag}' line: {found[0]}") from None


# NGSPICE
class Session:
    """ngspice in pipe mode: each batch of control lines ends with an echoed marker, and its output is
    checked for the failure patterns before anything in it is read."""

    PATTERNS = loopbench.FAILURE_PATTERNS + [r"iteration limit reached", r"singular matrix"]

    def __init__(self, directory, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=directory, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, commands):
        self.count += 1
        marker = f"@@ batch {self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise OffsetError("ngspice ended early") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise OffsetError("ngspice ended early")
        check("\n".join(lines), self.PATTERNS)
        return lines

    def close(self, last=()):
        try:
            self.process.stdin.write("\n".join([*last, "quit"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        rest, _ = self.process.communicate()
        self.log.write(rest)
        self.log.close()


def check(text, patterns):
    for pattern in patterns:
        found = re.search(pattern, text)
        if found:
            raise OffsetError(f"ngspice log says '{found.group(0)}'")


def measure(session, search, vdd, inner, tests):
    """Runs edges one at a time until every comparator is bracketed, appending a line to tests for each
    plan and each result."""
    last_p = last_n = loopbench.VCM
    alike = {}  # comparator: last edge that ran it right after its predecessor
    n = 0
    while True:
        if n > 0:
            j, kind = search.edges[n - 1]
            vin, ref, early, late, latched = echoed(session.run(readout(j, n, vdd, inner)), "readout", 5)
            decision = int(latched > vdd / 2)
            tests.append(f"{'eval' if kind == 'test' else 'fill'} {n} {j} {vin:.6e} {ref:.6e} {early:.6e} "
                         f"{late:.6e} {decision}")
            if max(abs(early), abs(late)) >= SENTINEL / 10:
                raise OffsetError(f"comparator {j} at edge {n}: its outputs never fell to the read-out levels")
            search.record(n, Reading(vin - ref, early, late, decision))
            if n > 1 and search.edges[n - 2][0] == predecessor(j):
                alike[j] = n
        step = search.plan()
        if step is None:
            return
        j, overdrive, kind = step
        n += 1
        times = reference_times(n, alike.get(j))
        *values, common = echoed(session.run(plan_readout(j, times)), "plan", len(times) + 1)
        level = predicted_reference(alike.get(j), values) + overdrive
        p, m = common + level / 2, common - level / 2
        change = input_change(n)
        now, points = echoed(session.run(["let now = time[length(time) - 1]", "let points = length(time)",
                                          "echo @ now $&now $&points"]), "now", 2)
        tests.append(f"plan {n} {j} {kind} {overdrive:.6e} {points:.0f}")
        if now >= change:
            raise OffsetError(f"stopped at {now:.4e} s, past the input change for edge {n}")
        session.run([f"alter @vp[pwl] = [ {now:.6e} {last_p:.6f} {change:.6e} {last_p:.6f} "
                     f"{change + INPUT_RAMP:.6e} {p:.6f} ]",
                     f"alter @vn[pwl] = [ {now:.6e} {last_n:.6f} {change:.6e} {last_n:.6f} "
                     f"{change + INPUT_RAMP:.6e} {m:.6f} ]",
                     "delete all", f"stop when time > {pause(n + 1):.6e}", "resume"])
        last_p, last_n = p, m


def main():
    mode, header, netlist, vdd, directory, hold = setup()
    log = directory / "offset.log"
    tests = []
    try:
        inner = loopbench.comparator_nets(netlist)
        select = select_loads(directory)
        wiring = decision_wiring()
        session = Session(directory, log)
        try:
            session.run(["set num_threads=1"])
            levels = None
            if mode == "dacnotch":
                (directory / "start.sp").write_text(start_deck(header, netlist))
                fixed = set(re.findall(r"v\(([^)]+)\)", " ".join(qref_conditions(vdd, hold))))
                levels = start_levels("\n".join(session.run(["source start.sp", "op", "print all"])), fixed)
            (directory / "offset.sp").write_text(circuit(header, netlist, vdd, hold, inner, select, wiring,
                                                         mode, levels))
            search = Search(WIDTH, SLOPE, MARGIN, CLOSING, LARGEST_STEP, MOST_TESTS, MOST_EDGES)
            started = session.run(["source offset.sp", "save " + " ".join(saves(inner)), "delete all",
                                   f"stop when time > {pause(1):.6e}",
                                   f"tran 100p {edge(MOST_EDGES) + PERIOD:.6e} 0 {MAX_STEP:.0e}"])
            if any("gmin stepping" in line for line in started):
                print("note: the operating point fell into gmin stepping", file=sys.stderr)
            measure(session, search, vdd, inner, tests)
        finally:
            (directory / "offset.tests").write_text("\n".join(tests) + "\n")
            session.close(["rusage all"])
        values = offsets(parse_evaluations("\n".join(tests)), WIDTH)
        widest = widest_bracket(parse_evaluations("\n".join(tests)), WIDTH)
    except (OffsetError, loopbench.BenchError, OSError) as error:
        sys.exit(f"offset: {error}, see {log}")
    print(f"offset_rms_mv = {1e3 * rms(values):.4f}")
    print(f"offset_max_mv = {1e3 * abs(worst(values)):.4f}")
    print(f"bracket_mv = {1e3 * widest:.4f}")
    print(f"edges = {len(search.edges)}")


if __name__ == "__main__":
    loopbench.main_guard(main)
