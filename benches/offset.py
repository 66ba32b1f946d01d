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
WARM_UP = 3
ROUNDS = 3
DECIDED = 4e-9
MAX_STEP = 2e-9
ASSUMED_SLOPE = 2.0
STEP_MARGIN = 1e-3
LARGEST_STEP = 30e-3

# middle out, so the outer taps are tested after the ladder has settled further
ORDER = [8, 9, 7, 10, 6, 11, 5, 12, 4, 13, 3, 14, 2, 15, 1, 16]


def taps(j):
    m = j - 8 if j >= 9 else 9 - j
    high = "lad_top" if m == 8 else f"xf.tap_p_{m}"
    low = "lad_bot" if m == 8 else f"xf.tap_n_{m}"
    return (high, low) if j >= 9 else (low, high)


def edge(n):
    return FIRST_EDGE + (n - 1) * PERIOD


def schedule():
    """(round, comparator, edge number) of every test, in time order."""
    tests = []
    for round_ in range(1, ROUNDS + 1):
        for position, j in enumerate(ORDER):
            tests.append((round_, j, WARM_UP + (round_ - 1) * len(ORDER) + position + 1))
    return tests


def input_change(n):
    return edge(n - 1) + PERIOD / 2 + 0.5e-9


def pause(n):
    """Time after which the run stops to plan the input of edge n."""
    return edge(n - 1) + DECIDED + 0.5e-9


def circuit(header, netlist, vdd):
    outputs = " ".join(f"q{j}" for j in range(1, 17)) + " " + " ".join(f"qb{j}" for j in range(1, 17))
    loads = "\n".join(f"cq{j} q{j} 0 30f\ncqb{j} qb{j} 0 30f" for j in range(1, 17))
    conditions = [c.replace("xdut.xqref.", "xq.") for c in loopbench.qref_conditions(vdd, loopbench.HOLD_VOLTS)]
    conditions += [f"v(xf.x{j}.set)=0 v(xf.x{j}.rst)={vdd}" for j in range(1, 17)]
    ic = "\n".join(".ic " + condition for condition in conditions)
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
vp inp_source 0 pwl(0 {loopbench.VCM} 1n {loopbench.VCM})
vn inn_source 0 pwl(0 {loopbench.VCM} 1n {loopbench.VCM})
rp inp_source inp {SOURCE_OHMS}
rn inn_source inn {SOURCE_OHMS}

* ARRAY
xf vdda vssa clk ib_flash inp inn vcm lad_top lad_bot {outputs} flash
{loads}

* START
* qref's hold starts at its typical value; the warm-up edges and the ordering carry it to this corner's
{ic}
.options klu
"""


def control():
    saves = ["v(inp)", "v(inn)", "v(vdda)", "v(vcm)", "v(lad_top)", "v(lad_bot)"]
    saves += [f"v(xf.tap_p_{m})" for m in range(1, 8)] + [f"v(xf.tap_n_{m})" for m in range(1, 8)]
    for j in range(1, 17):
        saves += [f"v(xf.x{j}.op)", f"v(xf.x{j}.on)", f"v(q{j})"]
    lines = ["set num_threads=1", "save " + " ".join(saves), f"set last_p = {loopbench.VCM}",
             f"set last_n = {loopbench.VCM}"]
    for j in range(1, 17):
        lines += [f"set guess{j} = 0", f"set shift{j} = 0", f"set below{j} = -2", f"set above{j} = 2",
                  f"set below_difference{j} = 0", f"set above_difference{j} = 0"]

    tests = schedule()
    stop = edge(tests[-1][2]) + DECIDED + 1e-9
    for index, (round_, j, n) in enumerate(tests):
        lines.append(f"* ROUND {round_} COMPARATOR {j}")
        lines += ["delete all", f"stop when time > {pause(n):.6e}"]
        lines.append(f"tran 100p {stop:.6e} 0 {MAX_STEP:.0e}" if index == 0 else "resume")
        lines += ["let now = time[length(time) - 1]",
                  f"if now ge {input_change(n):.6e}",
                  f"echo \"stopped at $&now, past the input change for edge {n}\"",
                  "quit 1",
                  "end"]
        if index > 0:
            lines += evaluation(*tests[index - 1])
        high, low = taps(j)
        lines += [f"let reference = v({high})[length(time) - 1] - v({low})[length(time) - 1]",
                  "let common = v(vcm)[length(time) - 1]",
                  f"let level = common + (reference + $guess{j}) / 2", "set p = \"$&level\"",
                  f"let level = common - (reference + $guess{j}) / 2", "set n = \"$&level\"",
                  f"alter @vp[pwl] = [ {input_change(n):.6e} $last_p {input_change(n) + 1e-10:.6e} $p ]",
                  f"alter @vn[pwl] = [ {input_change(n):.6e} $last_n {input_change(n) + 1e-10:.6e} $n ]",
                  "set last_p = $p", "set last_n = $n"]
    lines += ["delete all", "resume"]
    lines += evaluation(*tests[-1])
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
        "let difference = 1e9",
        "let input = 1e9",
        "let reference = 1e9",
        "let latched = -1",
        "if crossing gt 0",
        "meas tran difference find output_difference at=$&crossing",
        "end",
        f"meas tran input find input_difference at={te:.6e}",
        f"meas tran reference find tap_difference at={te:.6e}",
        f"meas tran latched find v(q{j}) at={te + DECIDED:.6e}",
        "let decision = latched gt half",
        f"echo \"eval {round_} {j} $&input $&reference $&difference $&decision\"",
    ]
    if round_ < ROUNDS:
        lines += search_step(j)
    return lines


def search_step(j):
    # keep the tightest bracket of y signs; step out by the y seen until bracketed, then secant inside it
    return [
        "let overdrive = input - reference",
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
        f"let shift = $guess{j} - overdrive",
        f"let low = $below{j}",
        f"let high = $above{j}",
        "if low lt -1",
        f"let step = $above_difference{j} / {ASSUMED_SLOPE} + {STEP_MARGIN}",
        f"if step gt {LARGEST_STEP}",
        f"let step = {LARGEST_STEP}",
        "end",
        "let target = high - step",
        "else",
        "if high gt 1",
        f"let step = -$below_difference{j} / {ASSUMED_SLOPE} + {STEP_MARGIN}",
        f"if step gt {LARGEST_STEP}",
        f"let step = {LARGEST_STEP}",
        "end",
        "let target = low + step",
        "else",
        f"let target = low - $below_difference{j} * (high - low) / ($above_difference{j} - $below_difference{j})",
        "let margin = 0.1 * (high - low)",
        "if target lt low + margin",
        "let target = low + margin",
        "end",
        "if target gt high - margin",
        "let target = high - margin",
        "end",
        "end",
        "end",
        "let next = target + shift",
        f"set guess{j} = \"$&next\"",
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
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "offset.sp"
    deck.write_text(circuit(header, netlist, vdd) + ".control\n" + control() + "\n.endc\n.end\n")
    log = directory / "offset.log"
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice exited {run.returncode}, see {log}")
    try:
        check(run.stdout + run.stderr, log)
        values = offsets(parse_evaluations(run.stdout))
    except OffsetError as error:
        sys.exit(f"offset: {error}")
    print(f"offset_rms_mv = {1e3 * rms(values):.4f}")
    print(f"offset_max_mv = {1e3 * abs(worst(values)):.4f}")


if __name__ == "__main__":
    main()
