import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import loopbench, measure  # noqa: E402

DECK = ROOT / "benches" / "stab.sp"
FIGURES = ("phase_margin_deg", "crossover_mhz", "dc_gain_db", "gbw_mhz")
# Left out of the start deck; the ladder ends, which only the flash loads, are left out of the nodesets.
DROPPED = ("xflash",)
UNDRIVEN = {"lad_top", "lad_bot"}
PIN_LOADS = [
    "xloadflash ib_flash ib_flash vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58",
]


def split_deck(text):
    """Circuit and control section of the stability deck, without its title and cell includes."""
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "+")):
        raise loopbench.BenchError("the stability deck has no title line")
    body = lines[1:]
    try:
        start = body.index(".control")
        stop = body.index(".endc")
    except ValueError as error:
        raise loopbench.BenchError("the stability deck has no control section") from error
    circuit = [line for line in body[:start] if not line.startswith(".include cells/")]
    return circuit, body[start:stop + 1]


def start_circuit(circuit):
    """The circuit less the flash, whose bias pin sees a diode as in its cell. It holds every node of the
    bias, the op-amp, the integrator and qref, and solves in well under a second."""
    kept, found = [], set()
    for group in loopbench.statements(circuit):
        words = group[0].split()
        name = words[0].lower() if words else ""
        if name in DROPPED:
            found.add(name)
        else:
            kept += group
    missing = [name for name in DROPPED if name not in found]
    if missing:
        raise loopbench.BenchError("the stability deck lacks " + ", ".join(missing))
    return kept + ["", "* PIN LOADS"] + PIN_LOADS


def held_section(control):
    """The control lines that set qref's held voltage, from their label to the next one."""
    try:
        start = control.index("* HELD VOLTAGE")
    except ValueError as error:
        raise loopbench.BenchError("the stability deck has no held-voltage section") from error
    stop = next((k for k in range(start + 1, len(control)) if control[k].startswith("* ")), None)
    if stop is None or not any(line.startswith("alter vhold") for line in control[start:stop]):
        raise loopbench.BenchError("the held-voltage section of the stability deck sets no held voltage")
    return control[start:stop]


def point_nodesets(vectors, left_out=UNDRIVEN):
    """Nodesets from an operating point: every node but the diode loads' own and those left out, by
    default the ladder ends, which the start deck does not load."""
    levels = []
    for name, values in sorted(vectors.items()):
        match = re.fullmatch(r"v\(([a-z0-9_.]+)\)", name) or re.fullmatch(r"([a-z0-9_.]+)", name)
        if not match:
            continue
        node = match.group(1)
        if node in left_out or node.startswith("xload") or node in ("0", "gnd"):
            continue
        levels.append(f".nodeset v({node})={float(values[-1]):.6g}")
    if not any(level.startswith(".nodeset v(xbias.") for level in levels):
        raise loopbench.BenchError("the start point holds no node of the bias")
    return levels


def node_level(vectors, node):
    """The last value of a node voltage in a raw file's vectors, whichever way the file names it."""
    for name in (f"v({node})", node):
        if name in vectors and len(vectors[name]):
            return float(vectors[name][-1])
    raise loopbench.BenchError(f"the operating point holds no voltage of {node}")


def latch_nodesets(inner):
    """The comparators in reset behind the clock buffer with its input low: latch and pair drains at the
    supply, the preamplifier loads one 10 uA drop below it, the decision outputs low and the SR latches
    set, q high and qb low."""
    levels = [".nodeset " + loopbench.clock_levels("{vdd}", "xflash.")]
    for j in range(1, 17):
        fields = loopbench.reset_levels(j, inner, "{vdd}", "{vdd - 0.21}", "xflash.")
        fields += [f"v(xflash.{inner(j, 'set')})={{vdd}}", f"v(xflash.{inner(j, 'rst')})=0"]
        fields += [f"v(code{j})={{vdd}}", f"v(codeb{j})=0"]
        levels.append(".nodeset " + " ".join(fields))
    return levels


def figures(log):
    """Every figure the deck prints, in order."""
    found = []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+) = (\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            found.append((match.group(1), float(match.group(2))))
    if not any(name == "phase_margin_deg" for name, _ in found):
        raise loopbench.BenchError("the stability deck printed no phase margin")
    return found


def header(env, title):
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", ""]


def main():
    env = loopbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    circuit, control = split_deck(DECK.read_text())

    # START POINT
    # The start deck holds qref at its held voltage, because without nodesets on qref's own nodes every
    # operating point of the whole circuit fell into gmin stepping (73 of the 112 s of the bench at tt).
    lines = header(env, "stability start point") + start_circuit(circuit)
    lines += [".options klu", ".control", "set num_threads=1", "set filetype=ascii"] + held_section(control)
    lines += ["op", "write start.raw", ".endc", ".end"]
    loopbench.run("\n".join(lines) + "\n", folder, "start.sp", "start.log", "start.raw")
    start = measure.read_raw(folder / "start.raw")
    nodesets = point_nodesets(start)

    # SETTLED POINT
    # The whole circuit solved once from the start point gives every node of the loop deck its level, so
    # that each of the loop deck's 12 operating points converges in about 7 iterations instead of 30.
    lines = header(env, "stability settled point") + circuit + ["", "* START POINT"] + nodesets
    # Without the comparators' reset levels the extracted array took every operating point into gmin
    # stepping, and without those of the clock buffer and the SR latch outputs every one at ff_cold did,
    # leaving the SR latches midway.
    lines += latch_nodesets(loopbench.comparator_nets(env["SIGNOFF_NETLIST"]))
    lines += [".options klu", ".control", "set num_threads=1", "set filetype=ascii",
              f"alter vhold dc = {node_level(start, 'hold'):.6g}", "op", "write settled.raw", ".endc", ".end"]
    logs = [loopbench.run("\n".join(lines) + "\n", folder, "settled.sp", "settled.log", "settled.raw")]
    nodesets = point_nodesets(measure.read_raw(folder / "settled.raw"), left_out=())

    # LOOPS
    # Every ac analysis solves the operating point again, and from a cold start each fell into gmin stepping.
    lines = header(env, "stability of the amplifier loops") + circuit + ["", "* SETTLED POINT"] + nodesets
    lines += [".options klu"] + control + [".end"]
    logs.append(loopbench.run("\n".join(lines) + "\n", folder, "loops.sp", "loops.log", "loops.log"))
    if any("gmin stepping" in log for log in logs):
        print("note: an operating point of the settled or the loop deck fell into gmin stepping",
              file=sys.stderr)
    for name, value in figures(logs[-1]):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    loopbench.main_guard(main)
