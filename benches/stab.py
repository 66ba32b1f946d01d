import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import loopbench, measure  # noqa: E402

DECK = ROOT / "benches" / "stab.sp"
FIGURES = ("phase_margin_deg", "crossover_mhz", "dc_gain_db", "gbw_mhz")
# Left out of the start deck with qref and the flash; the nets only they drive are left out of the nodesets.
DROPPED = ("xflash", "xqref", "vhold", "vqreg", "iqreg")
UNDRIVEN = {"lad_top", "lad_bot"}
PIN_LOADS = [
    "xloadqref ib_qref ib_qref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58",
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
    """The circuit less qref and the flash, whose bias pins see a diode each as in their cells. It holds
    every node of the bias, the op-amp and the integrator, and solves in well under a second."""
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


def start_nodesets(vectors):
    """Nodesets from the start deck's operating point: every node but the diode loads' own and the
    ladder ends."""
    levels = []
    for name, values in sorted(vectors.items()):
        match = re.fullmatch(r"v\(([a-z0-9_.]+)\)", name) or re.fullmatch(r"([a-z0-9_.]+)", name)
        if not match:
            continue
        node = match.group(1)
        if node in UNDRIVEN or node.startswith("xload") or node in ("0", "gnd"):
            continue
        levels.append(f".nodeset v({node})={float(values[-1]):.6g}")
    if not any(level.startswith(".nodeset v(xbias.") for level in levels):
        raise loopbench.BenchError("the start point holds no node of the bias")
    return levels


def latch_nodesets(inner):
    """The comparators in reset: latch and pair drains at the supply, the preamplifier loads one 10 uA
    drop below it, the decision outputs low and the SR latches set."""
    levels = []
    for j in range(1, 17):
        high = ["on", "op", "xp", "xn", "set"]
        fields = [f"v(xflash.{inner(j, net)})={{vdd}}" for net in high]
        fields += [f"v(xflash.{inner(j, net)})={{vdd - 0.21}}" for net in ("pa", "pb")]
        fields += [f"v(xflash.{inner(j, 'rst')})=0", f"v(up{j})=0", f"v(dn{j})=0"]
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
    lines = header(env, "stability start point") + start_circuit(circuit)
    lines += [".options klu", ".control", "set num_threads=1", "set filetype=ascii", "op", "write start.raw",
              ".endc", ".end"]
    loopbench.run("\n".join(lines) + "\n", folder, "start.sp", "start.log", "start.raw")
    nodesets = start_nodesets(measure.read_raw(folder / "start.raw"))

    # LOOPS
    # Every ac analysis solves the operating point again, and from a cold start each fell into gmin stepping.
    lines = header(env, "stability of the amplifier loops") + circuit + ["", "* START POINT"] + nodesets
    # Without the comparators' reset levels the extracted array took every operating point into gmin
    # stepping (246 s against 75 s of CPU at tt).
    lines += latch_nodesets(loopbench.comparator_nets(env["SIGNOFF_NETLIST"]))
    lines += [".options klu"] + control + [".end"]
    log = loopbench.run("\n".join(lines) + "\n", folder, "loops.sp", "loops.log", "loops.log")
    if "gmin stepping" in log:
        print("note: an operating point of the loop deck fell into gmin stepping", file=sys.stderr)
    for name, value in figures(log):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    loopbench.main_guard(main)
