import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import integrator, loopbench, measure, resonator  # noqa: E402

TOP = ROOT / "cells" / "dacnotch.spice"
PERIOD = loopbench.PERIOD
VCM = loopbench.VCM
UNITS = 16
CANDIDATES = 17
BITS = 11
LOGIC_OHMS = 1000
LEAD_PERIODS = 8
PULSE_SPACING = 8
TAPS = 8
# one unit up and one down, twice, each pulse settled into the drift before the next
CODES = [0] * LEAD_PERIODS + ([1] + [0] * (PULSE_SPACING - 1) + [-1] + [0] * (PULSE_SPACING - 1)) * 2
JUDGED_FROM = 4  # the op-amp settles from the initial conditions in about three periods
UNIT_DEVICE = "@m.xdut.xdac.x{j}.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id]"
QREF_DEVICES = {
    "integrated": "@m.xdut.xqref.xcore.xmcopy.msky130_fd_pr__pfet_01v8_lvt[id]",
    "top": "@m.xdut.xqref.xcore.xmtop.msky130_fd_pr__pfet_01v8_lvt[id]",
    "bottom": "@m.xdut.xqref.xcore.xmbot.msky130_fd_pr__nfet_01v8[id]",
    "follower": "@m.xdut.xqref.xcore.xmvi.msky130_fd_pr__nfet_01v8_lvt[id]",
}
CAPACITORS = {"c_q": ["xqref.xcore.xca"], "c_int_p": ["xcip1", "xcip2"], "c_int_n": ["xcin1", "xcin2"]}


def integrator_cell(text):
    """The top level with the flash on its own clock, held in reset, and the main DAC's switch inputs
    brought out as d1..d16 and db1..db16 in place of the flash's decisions."""
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if re.match(r"\.subckt\s+dacnotch\b", line))
        stop = next(k for k, line in enumerate(lines) if re.match(r"\.ends\s+dacnotch\b", line))
    except StopIteration:
        raise loopbench.BenchError("no dacnotch subcircuit in the top level") from None
    groups = loopbench.statements(lines[start:stop])
    ports = " ".join(" ".join(line.lstrip("+").split()) for line in groups[0]).split()[2:]
    expected = ["vinp", "vinn", "vref", "clk", "vdda", "vssa"] + [f"q{j}" for j in range(1, UNITS + 1)]
    if ports[:len(expected)] != expected:
        raise loopbench.BenchError("the top level's ports are not vinp vinn vref clk vdda vssa q1..q16 ...")
    rest = ports[len(expected):]
    thermometer = {f"q{j}": f"d{j}" for j in range(1, UNITS + 1)} | {f"qb{j}": f"db{j}" for j in range(1, UNITS + 1)}

    body, changed = [], set()
    for group in groups[1:]:
        words = group[0].split()
        name = words[0].lower() if words else ""
        if name == "xflash":
            if " ".join(group).split().count("clk") != 1:
                raise loopbench.BenchError("the flash instance does not take clk exactly once")
            group = [" ".join("flash_clk" if word == "clk" else word for word in group[0].split())] + group[1:]
            changed.add(name)
        elif name == "xdac":
            group = [" ".join(thermometer.get(word, word) for word in line.split()) for line in group]
            found = set(" ".join(group).split()) & set(thermometer.values())
            if len(found) != 2 * UNITS:
                raise loopbench.BenchError("the main DAC instance does not take q1..q16 and qb1..qb16")
            changed.add(name)
        body += group
    missing = {"xflash", "xdac"} - changed
    if missing:
        raise loopbench.BenchError("the top level lacks " + ", ".join(sorted(missing)))
    new_ports = ["vinp", "vinn", "vref", "clk", "flash_clk", "vdda", "vssa"]
    new_ports += [f"d{j}" for j in range(1, UNITS + 1)] + [f"db{j}" for j in range(1, UNITS + 1)] + rest
    header = [".subckt dacnotch_integrator"] + ["+ " + " ".join(new_ports[k:k + 12])
                                                for k in range(0, len(new_ports), 12)]
    return "\n".join(header + body + [".ends dacnotch_integrator"]) + "\n", rest


def switch_times(codes, delay):
    """Each period's code takes effect the main DAC's delay after the period's rising edge."""
    return loopbench.FIRST_EDGE + np.arange(len(codes)) * PERIOD + delay


def unit_sources(codes, delay, vdd):
    """PWL levels of d1..d16 and db1..db16 for a code sequence around code 0."""
    times = switch_times(codes, delay)
    lines = []
    for j in range(1, UNITS + 1):
        for name, invert in ((f"d{j}", False), (f"db{j}", True)):
            high = [(UNITS // 2 + code >= j) != invert for code in [0] + list(codes)]
            points = [(0.0, vdd * high[0])]
            for n, time in enumerate(times):
                if high[n + 1] != high[n]:
                    points += [(time, vdd * high[n]), (time + 50e-12, vdd * high[n + 1])]
            text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
            lines += [f"v{name} {name}_source 0 pwl({text})", f"r{name} {name}_source {name} {LOGIC_OHMS}"]
    return lines


def deck(env, cell, rest, references, delay):
    vdd = float(env["SIGNOFF_VDD"])
    periods = len(CODES)
    stop = loopbench.FIRST_EDGE + periods * PERIOD + 0.25 * PERIOD
    pattern = resonator.encode(0)
    lines = ["integrator step against the quantizer step", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", "", cell]
    lines += ["* SUPPLIES AND REFERENCE", f"vdda vdda 0 {vdd}", "vssa vssa 0 0",
              f"vref vrefsrc 0 {loopbench.VREF}", "rref vrefsrc vref 100", ""]
    lines += ["* CLOCKS", "* qref runs on the clock and the flash stays in reset, so the keepers hold the"
              " cancellation DAC at code 0"]
    lines += loopbench.clock_source(vdd) + ["vidle idlesrc 0 0", "ridle idlesrc flash_clk 50", ""]
    lines += ["* INPUT AT THE COMMON MODE", f"vinp inpsrc 0 {VCM}", "rinp inpsrc vinp 50",
              f"vinn innsrc 0 {VCM}", "rinn innsrc vinn 50", ""]
    lines += ["* MAIN DAC SWITCH INPUTS"] + unit_sources(CODES, delay, vdd) + [""]
    lines.append("* CANDIDATES AT CODE 0")
    for bit in range(BITS):
        lines += [f"vpat{bit} pat{bit}_source 0 {vdd if pattern >> bit & 1 else 0}",
                  f"rpat{bit} pat{bit}_source pat{bit} {LOGIC_OHMS}"]
    candidates = {f"s{i}_{b}": f"pat{b}" for i in range(CANDIDATES) for b in range(BITS)}
    if set(rest) != set(candidates):
        raise loopbench.BenchError("the top level's remaining ports are not the candidate lines")
    nets = ["vinp", "vinn", "vref", "clk", "flash_clk", "vdda", "vssa"]
    nets += [f"d{j}" for j in range(1, UNITS + 1)] + [f"db{j}" for j in range(1, UNITS + 1)]
    nets += [candidates[port] for port in rest]
    lines += ["", "xdut", loopbench.node_list("+ ", nets, 12), "+ dacnotch_integrator", ""]

    lines.append("* START")
    conditions = [f"v(xdut.intp)={VCM} v(xdut.intn)={VCM}", f"v(xdut.sump)={VCM} v(xdut.sumn)={VCM}"]
    conditions += loopbench.select_conditions(pattern, vdd)
    conditions += loopbench.qref_conditions(vdd, references["hold"])
    lines += [".ic " + condition for condition in conditions]
    # comparator latches at code 0, so none sits at its symmetric point
    latches = []
    for j in range(1, UNITS + 1):
        high = j <= UNITS // 2
        latches.append(f"v(xdut.xflash.x{j}.set)={vdd if high else 0} v(xdut.xflash.x{j}.rst)={0 if high else vdd}")
    lines += [".nodeset " + latch for latch in latches]
    fixed = set(re.findall(r"v\(([^)]+)\)", " ".join(conditions)))
    lines += [".nodeset " + level for level in loopbench.reference_nodesets(references["nodes"], fixed)]
    saves = saved_vectors()
    lines += [".save " + " ".join(saves), "", ".options klu", ".control", "set num_threads=1",
              "set wr_singlescale", f"tran 0.1n {stop:.6e} 0 0.4n",
              "wrdata record.txt " + " ".join(saves)]
    for name, instances in CAPACITORS.items():
        lines.append(f"let {name} = " + " + ".join(f"@c.xdut.{instance}.c1[capacitance]" for instance in instances))
        lines.append(f"print {name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def saved_vectors():
    return (["v(xdut.intp)", "v(xdut.intn)", "v(xdut.lad_top)", "v(xdut.lad_bot)", "v(xdut.xqref.hold)",
             "v(xdut.xqref.vi)"] + [UNIT_DEVICE.format(j=j) for j in range(1, UNITS + 1)]
            + list(QREF_DEVICES.values()))


def figures(table, capacitors):
    edges = loopbench.FIRST_EDGE + np.arange(len(CODES) + 1) * PERIOD
    output = measure.sample(table["time"], table["v(xdut.intp)"] - table["v(xdut.intn)"], edges)
    deltas = np.diff(output)[JUDGED_FROM:]
    codes = np.array(CODES[JUDGED_FROM:], dtype=float)
    response, drift, residual = integrator.impulse_response(deltas, codes, TAPS)

    window = (table["time"] >= edges[JUDGED_FROM]) & (table["time"] <= edges[-1])
    time = table["time"][window]

    def mean(name):
        values = table[name][window]
        return float(np.trapezoid(values, time) / (time[-1] - time[0]))

    span = mean("v(xdut.lad_top)") - mean("v(xdut.lad_bot)")
    k, settled = integrator.step_gain(response, span / integrator.LADDER_STEPS)
    units = [abs(mean(UNIT_DEVICE.format(j=j))) for j in range(1, UNITS + 1)]
    currents = {name: abs(mean(device)) for name, device in QREF_DEVICES.items()}
    c_int = (capacitors["c_int_p"] + capacitors["c_int_n"]) / 2
    terms = integrator.k_terms(k, float(np.mean(units)), currents["integrated"], mean("v(xdut.xqref.hold)"),
                               (currents["top"] + currents["bottom"]) / 2, span, currents["follower"],
                               mean("v(xdut.xqref.vi)"), capacitors["c_q"], c_int)
    return {
        "k": k,
        "k_dev_pct": (k / integrator.NOMINAL_K - 1) * 100,
        "k_settled": settled,
        "k_qref": terms["qref"],
        "k_integrator": terms["integrator"],
        "k_capacitors": terms["capacitors"],
        "k_currents": terms["currents"],
        "k_resistors": terms["resistors"],
        "k_hold": terms["hold"],
        "k_v_to_i": terms["v_to_i"],
        "dq_mv": terms["dq"] * 1e3,
        "unit_ua": float(np.mean(units)) * 1e6,
        "c_int_pf": c_int * 1e12,
        "r_segment_kohm": terms["r_segment"] * 1e-3,
        "k_fit_residual_pct": residual / (k * terms["dq"]) * 100,
        "drift_steps": drift / terms["dq"],
    }


def main():
    env = loopbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    if corner not in loopbench.START_DELAYS:
        raise loopbench.BenchError(f"no main DAC delay for corner {corner!r}")
    delay = loopbench.START_DELAYS[corner][0] * PERIOD
    cell, rest = integrator_cell(TOP.read_text())
    references = loopbench.settle_references(env, folder)

    text, saves = deck(env, cell, rest, references, delay)
    log = loopbench.run(text, folder, "kfactor.sp", "kfactor.log", "record.txt")
    capacitors = {}
    for name in CAPACITORS:
        match = re.search(rf"^{name} = (\S+)", log, re.M)
        if not match:
            raise loopbench.BenchError(f"{name} not printed")
        capacitors[name] = float(match.group(1))
    table = measure.read_table(folder / "record.txt", saves)
    for name, value in figures(table, capacitors).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        loopbench.main_guard(main)
    except integrator.IntegratorError as error:
        loopbench.fail(str(error))
