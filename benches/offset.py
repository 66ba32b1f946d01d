import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dacnotch.offset import OffsetError, offsets, parse_evaluations, rms, worst  # noqa: E402

PERIOD = 15.625e-9
FIRST_EDGE = 2e-9
VCM = 0.9
LADDER_CURRENT = 30e-6
COMPARATORS = 16
FIRST_STEP = 12e-3
SEARCH_STEP = 24e-3
ROUNDS = 4


def taps(j):
    m = j - 8 if j >= 9 else 9 - j
    high = "lad_top" if m == 8 else f"xf.tap_p_{m}"
    low = "lad_bot" if m == 8 else f"xf.tap_n_{m}"
    return (high, low) if j >= 9 else (low, high)


def edge(j):
    return FIRST_EDGE + (j - 1) * PERIOD


def input_change(j):
    return edge(j - 1) + PERIOD / 2 + 0.5e-9


def circuit(header, netlist):
    outputs = " ".join(f"q{j}" for j in range(1, 17)) + " " + " ".join(f"qb{j}" for j in range(1, 17))
    loads = "\n".join(f"cq{j} q{j} 0 30f\ncqb{j} qb{j} 0 30f" for j in range(1, 17))
    nodeset = " ".join(f"v(xf.x{j}.set)=0 v(xf.x{j}.rst)=1.6" for j in range(1, 17))
    return f"""offset of the flash comparators
.include {header}
.include {netlist}

* SUPPLIES AND LADDER
vdda vdda 0 {{vdd}}
vssa vssa 0 0
vcm vcm_source 0 {VCM}
rcm vcm_source vcm 10
itop 0 lad_top {LADDER_CURRENT}
ibottom lad_bot 0 {LADDER_CURRENT}

* CLOCK AND INPUT
vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclk clk_source clk 50
vp inp_source 0 pwl(0 {VCM} 1n {VCM})
vn inn_source 0 pwl(0 {VCM} 1n {VCM})
rp inp_source inp 50
rn inn_source inn 50

* ARRAY
xf vdda vssa clk inp inn vcm lad_top lad_bot {outputs} flash
{loads}
.nodeset {nodeset}
"""


def control():
    lines = ["set num_threads=1", "op"]
    saves = ["v(inp)", "v(inn)", "v(vdda)", "v(lad_top)", "v(lad_bot)"]
    saves += [f"v(xf.tap_p_{m})" for m in range(1, 8)] + [f"v(xf.tap_n_{m})" for m in range(1, 8)]
    for j in range(1, 17):
        saves += [f"v(xf.x{j}.op)", f"v(xf.x{j}.on)", f"v(q{j})"]

    # nominal references from the operating point
    for j in range(1, 17):
        high, low = taps(j)
        lines += [f"let reference = v({high}) - v({low})", f"set reference{j} = \"$&reference\"",
                  f"set guess{j} = 0", f"set below{j} = -2", f"set above{j} = 2",
                  f"set below_difference{j} = 0", f"set above_difference{j} = 0"]
    lines.append("save " + " ".join(saves))

    stop = edge(COMPARATORS) + PERIOD / 2
    for round_ in range(1, ROUNDS + 1):
        lines.append(f"* ROUND {round_}")
        points_p = []
        points_n = []
        for j in range(1, 17):
            lines += [f"let level = {VCM} + ($reference{j} + $guess{j}) / 2", f"set p{j} = \"$&level\"",
                      f"let level = {VCM} - ($reference{j} + $guess{j}) / 2", f"set n{j} = \"$&level\""]
            if j == 1:
                points_p.append(f"0 $p1")
                points_n.append(f"0 $n1")
            else:
                t = input_change(j)
                points_p.append(f"{t:.6e} $p{j - 1} {t + 1e-10:.6e} $p{j}")
                points_n.append(f"{t:.6e} $n{j - 1} {t + 1e-10:.6e} $n{j}")
        lines += ["alter @vp[pwl] = [ " + " ".join(points_p) + " ]",
                  "alter @vn[pwl] = [ " + " ".join(points_n) + " ]",
                  f"tran 100p {stop:.6e} 0 2n",
                  "let level = mean(v(vdda)) - 0.2",
                  "set level = \"$&level\"",
                  "let half = mean(v(vdda)) / 2",
                  "let input_difference = v(inp) - v(inn)"]
        for j in range(1, 17):
            high, low = taps(j)
            te = edge(j)
            lines += [
                f"let output_mean = (v(xf.x{j}.op) + v(xf.x{j}.on)) / 2",
                f"let output_difference = v(xf.x{j}.op) - v(xf.x{j}.on)",
                "let crossing = -1",
                f"meas tran crossing when output_mean=$level fall=1 from={te:.6e} to={te + 6e-9:.6e}",
                "let difference = 1e9",
                "let input = 1e9",
                "let reference = 1e9",
                "let latched = -1",
                "if crossing gt 0",
                "meas tran difference find output_difference at=$&crossing",
                "end",
                f"meas tran input find input_difference at={te:.6e}",
                f"let tap_difference = v({high}) - v({low})",
                f"meas tran reference find tap_difference at={te:.6e}",
                f"meas tran latched find v(q{j}) at={te + 6e-9:.6e}",
                "let decision = latched gt half",
                f"echo \"eval {round_} {j} $&input $&reference $&difference $&decision\"",
                f"set input{round_}_{j} = \"$&input\"",
                f"set difference{round_}_{j} = \"$&difference\"",
                f"set decision{round_}_{j} = \"$&decision\"",
            ]
        if round_ < ROUNDS:
            for j in range(1, 17):
                lines += search_step(round_, j)
        lines.append("destroy all")
    lines.append("echo \"done\"")
    return "\n".join(lines)


def search_step(round_, j):
    # keep the tightest bracket of y signs; step out until bracketed, then secant inside it
    step = FIRST_STEP if round_ == 1 else SEARCH_STEP
    u, y = f"$input{round_}_{j}", f"$difference{round_}_{j}"
    return [
        f"let overdrive = {u}",
        f"let difference = {y}",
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
        f"let target = high - {step}",
        "else",
        "if high gt 1",
        f"let target = low + {step}",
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


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        sys.exit(f"missing environment variable {error}")
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "offset.sp"
    deck.write_text(circuit(header, netlist) + ".control\n" + control() + "\n.endc\n.end\n")
    log = directory / "offset.log"
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    log.write_text(run.stdout + run.stderr)
    text = run.stdout
    if run.returncode != 0 or "done" not in text.splitlines():
        sys.exit(f"ngspice failed, see {log}")
    for failure in ("singular matrix", "Timestep too small", "iteration limit reached", "simulation(s) aborted"):
        if failure.lower() in (run.stdout + run.stderr).lower():
            sys.exit(f"ngspice: {failure}, see {log}")
    try:
        values = offsets(parse_evaluations(text))
    except OffsetError as error:
        sys.exit(f"offset: {error}")
    print(f"offset_rms_mv = {1e3 * rms(values):.4f}")
    print(f"offset_max_mv = {1e3 * abs(worst(values)):.4f}")


if __name__ == "__main__":
    main()
