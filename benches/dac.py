import itertools
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import linearity, loopbench, resonator  # noqa: E402

VCM = 0.9
VREF = 1.2
UNITS = 16
CANDIDATES = 17
SEGMENT_WEIGHTS = [16] * 7 + [1, 2, 4, 8]  # in I_u, bit order of the switch pattern
SINK_UNITS = 63.5  # fixed sinks of the cancellation DAC a side
THERMOMETER_SEGMENTS = 7
SELECTED = 8  # candidate opened by the static decisions
SUM_OHMS = 100
LOGIC_OHMS = 1000
PIN_LOADS = [
    "xloadqref ib_qref ib_qref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58",
    "xloadopamp ib_opamp ib_opamp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58",
    "xloadflash ib_flash ib_flash vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58",
]


def partner(index, weights=SEGMENT_WEIGHTS, centre=SINK_UNITS):
    """Other segments to steer to the positive side while segment index is measured, so that the
    high-pass node sits as near its rest level with the segment on one side as on the other."""
    others = [bit for bit in range(len(weights)) if bit != index]
    best, chosen = None, 0
    for count in range(len(others) + 1):
        for subset in itertools.combinations(others, count):
            miss = abs(sum(weights[bit] for bit in subset) + weights[index] / 2 - centre)
            if best is None or miss < best - 1e-9:
                best, chosen = miss, sum(1 << bit for bit in subset)
    return chosen


def thermometer_inputs(code, vdd):
    """Switch input levels of the main DAC with units 1..code steered to the positive side."""
    return {f"vd{j}": vdd if j <= code else 0.0 for j in range(1, UNITS + 1)} | \
           {f"vdb{j}": 0.0 if j <= code else vdd for j in range(1, UNITS + 1)}


def pattern_inputs(pattern, vdd):
    return {f"vpat{bit}": vdd if pattern >> bit & 1 else 0.0 for bit in range(len(SEGMENT_WEIGHTS))}


def alter(levels):
    return [f"alter {name} dc = {level:g}" for name, level in levels.items()]


def deck(netlist, vdd):
    bits = len(SEGMENT_WEIGHTS)
    rest = resonator.encode(0)
    lines = ["main and cancellation DAC units at DC", ".include header_mismatch.spice", f".include {netlist}", ""]
    lines += ["* SUPPLIES AND REFERENCE", f"vdda vdda 0 {vdd}", "vssa vssa 0 0",
              f"vref vref_source 0 {VREF}", "rref vref_source vref 100",
              "xbias vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias",
              "* the other bias pins see a diode, as in their cells"] + PIN_LOADS + [""]
    lines += ["* SUMMING NODES", "* held at the input common mode through 100 Ohm, as the integrator holds them",
              f"vsump cm_p 0 {VCM}", f"rsump cm_p sump {SUM_OHMS}",
              f"vsumn cm_n 0 {VCM}", f"rsumn cm_n sumn {SUM_OHMS}", ""]

    lines.append("* MAIN DAC")
    for name, level in thermometer_inputs(UNITS // 2, vdd).items():
        net = name[1:]
        lines += [f"{name} {net}_source 0 {level:g}", f"r{net} {net}_source {net} {LOGIC_OHMS}"]
    lines.append("xdac vdda vssa ib_dac " + " ".join(f"d{j}" for j in range(1, UNITS + 1)))
    lines.append("+ " + " ".join(f"db{j}" for j in range(1, UNITS + 1)) + " sumn sump dac")
    lines.append("")

    lines.append("* CANCELLATION DAC")
    lines.append(f"* static decisions open candidate {SELECTED}, and every candidate carries the same pattern")
    for j in range(1, UNITS + 1):
        lines += [f"vup{j} up{j}_source 0 {vdd if j <= SELECTED else 0}", f"rup{j} up{j}_source up{j} {LOGIC_OHMS}",
                  f"vdn{j} dn{j}_source 0 {vdd if j > SELECTED else 0}", f"rdn{j} dn{j}_source dn{j} {LOGIC_OHMS}"]
    for name, level in pattern_inputs(rest, vdd).items():
        net = name[1:]
        lines += [f"{name} {net}_source 0 {level:g}", f"r{net} {net}_source {net} {LOGIC_OHMS}"]
    switch = [f"pat{bit}" for _ in range(CANDIDATES) for bit in range(bits)]
    lines.append("xcdac vdda vssa ib_cdac vcm " + " ".join(f"up{j}" for j in range(1, UNITS + 1)))
    lines.append("+ " + " ".join(f"dn{j}" for j in range(1, UNITS + 1)))
    lines += ["+ " + " ".join(switch[k:k + 11]) for k in range(0, len(switch), 11)]
    lines.append("+ sumn sump cdac")
    lines.append("")

    lines += ["* START", ".nodeset " + loopbench.bias_nodesets(vdd), ".options klu", ".control",
              "set num_threads=1"]
    names = []

    # MAIN DAC TRANSFER
    lines.append("* main DAC: differential current into the summing nodes at every code")
    for code in range(UNITS + 1):
        lines += alter(thermometer_inputs(code, vdd)) + ["op", f"let dac_{code} = i(vsumn) - i(vsump)",
                                                         f"print dac_{code}"]
        names.append(f"dac_{code}")
    lines += alter(thermometer_inputs(UNITS // 2, vdd))

    # CANCELLATION DAC SEGMENTS
    lines.append("* cancellation DAC: each segment steered across with the others near balance")
    for bit in range(bits):
        base = partner(bit)
        for side, pattern in (("on", base | 1 << bit), ("off", base)):
            name = f"cdac_{side}_{bit}"
            lines += alter(pattern_inputs(pattern, vdd)) + ["op", f"let {name} = v(xcdac.xp) - v(xcdac.xn)",
                                                            f"print {name}"]
            names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def figures(values):
    main = np.array([values[f"dac_{code}"] for code in range(UNITS + 1)])
    units = np.diff(main) / 2
    inl = linearity.inl_end_point(main)

    bits = len(SEGMENT_WEIGHTS)
    signals = linearity.segment_signals([values[f"cdac_on_{bit}"] for bit in range(bits)],
                                        [values[f"cdac_off_{bit}"] for bit in range(bits)])
    codes = range(resonator.CODE_MIN, resonator.CODE_MIN + sum(SEGMENT_WEIGHTS) + 1)
    levels = linearity.segment_transfer(signals, [resonator.encode(code) for code in codes])
    return {
        "dac_unit_ua": float(np.mean(units)) * 1e6,
        "dac_unit_sigma_pct": linearity.unit_sigma_pct(units),
        "dac_inl_lsb": linearity.worst(inl),
        "dac_dnl_lsb": linearity.worst(linearity.dnl(main)),
        "cdac_unit_sigma_pct": linearity.unit_sigma_pct(signals[:THERMOMETER_SEGMENTS]),
        "cdac_inl_lsb": linearity.worst(linearity.inl_end_point(levels)),
        "cdac_dnl_lsb": linearity.worst(linearity.dnl(levels)),
    }


def main():
    env = loopbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    header, drawn = linearity.mismatch_header(Path(env["SIGNOFF_HEADER"]).read_text())
    if seed and int(seed) != drawn:
        raise loopbench.BenchError(f"the header draws seed {drawn}, the run's seed is {seed}")
    (folder / "header_mismatch.spice").write_text(header)

    text, names = deck(env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]))
    log = loopbench.run(text, folder, "dac.sp", "dac.log", "dac.log")
    for name, value in figures(linearity.read_values(log, names)).items():
        print(f"{name} = {value:.5g}")
    print(f"dac_seed = {drawn}")


if __name__ == "__main__":
    try:
        loopbench.main_guard(main)
    except linearity.LinearityError as error:
        loopbench.fail(str(error))
