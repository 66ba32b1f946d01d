import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import linearity, loopbench, measure  # noqa: E402

PERIOD = loopbench.PERIOD
FIRST_EDGE = 4e-9
CYCLES = 16
VREF = 1.2
SUMMING_VOLTS = 0.9
NEAR_VOLTS = 0.003
CANDIDATES = 17
BITS = 11
SEED = 7
# candidate register clock to output at 4 fF, sky130_fd_sc_hd__dfxtp_1 cell_rise of each corner's Liberty
REGISTER_NS = {"tt": 0.29, "ss_hot": 0.62, "ff_cold": 0.18, "ss_cold": 0.67}
LOGIC_OHMS = 1000
SOURCE_OHMS = 200
# comparator j is wired to the taps (j - 8.5) ladder steps from the centre, as in the flash
TAPS = (["ladder_bottom"] + [f"tap_n_{k}" for k in range(7, 0, -1)] + [f"tap_p_{k}" for k in range(1, 8)]
        + ["ladder_top"])
NOMINAL_THRESHOLDS = (np.arange(1, 17) - 8.5) * 0.060


def stimulus(rng):
    """Decision code and candidate patterns of every period."""
    codes = rng.integers(-8, 9, CYCLES)
    patterns = rng.integers(0, 2, (CYCLES, CANDIDATES, BITS))
    return codes, patterns


def ladder_thresholds(text):
    """Differential threshold of each comparator from the tap voltages that the operating point printed."""
    try:
        values = linearity.read_values(text, TAPS)
    except linearity.LinearityError as error:
        raise loopbench.BenchError(f"ladder: {error}") from None
    volts = np.array([values[name] for name in TAPS])
    limits = volts - volts[::-1]
    if np.any(np.diff(limits) <= 0):
        raise loopbench.BenchError("the comparator thresholds do not rise from comparator 1 to 16")
    return limits


def input_levels(codes, limits):
    """Differential input of each period: the middle of its code's step, and in every fourth period
    3 mV above the threshold below it (code -8 takes comparator 1's), so the slowest decisions are in
    the record too."""
    codes = np.asarray(codes)
    limits = np.asarray(limits, dtype=float)
    if limits.shape != (16,) or not np.all(np.isfinite(limits)) or np.any(np.diff(limits) <= 0):
        raise loopbench.BenchError("sixteen rising thresholds are needed")
    if np.any((codes < -8) | (codes > 8)):
        raise loopbench.BenchError("a code lies outside -8..8")
    bounds = np.concatenate([[2 * limits[0] - limits[1]], limits, [2 * limits[-1] - limits[-2]]])
    levels = (bounds[codes + 8] + bounds[codes + 9]) / 2
    near = np.arange(codes.size) % 4 == 3
    levels[near] = limits[np.clip(codes[near], -7, 8) + 7] + NEAR_VOLTS
    return levels


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def deck(header, netlist, vdd, corner, levels, limits, patterns, control):
    register = REGISTER_NS[corner] * 1e-9
    edges = FIRST_EDGE + PERIOD * np.arange(CYCLES)
    stop = edges[-1] + PERIOD
    lines = ["cancellation path from the clock pin to the switch lines",
             f".include {header}", f".include {netlist}", ""]
    lines += ["* SUPPLIES AND REFERENCE", f"vdda vdda 0 {vdd}", "vssa vssa 0 0",
              f"vref vref_source 0 {VREF}", "rref vref_source vref 100",
              "xb vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias",
              "xq ib_qref ib_qref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58",
              "xo ib_opamp ib_opamp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58",
              "* ladder current as qref delivers it at dq = 60 mV",
              "itop 0 lad_top 30u", "ibottom lad_bot 0 30u", ""]
    lines += ["* CLOCK", f"vclk clk_source 0 pulse(0 {vdd} {FIRST_EDGE - 50e-12:.6e} 100p 100p "
              f"{PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})", "rclk clk_source clk 50", ""]

    # integrator output moves in mid-period, as in the loop. Its common mode follows vcm, as the op-amp's
    # common-mode loop holds it there; vcm settles over the first cycles and is sensed, not loaded.
    points = [(0, levels[0])]
    for n in range(1, CYCLES):
        change = edges[n] - PERIOD / 2
        points += [(change, levels[n - 1]), (change + 0.5e-9, levels[n])]
    lines += ["* INTEGRATOR OUTPUT", f"vlevel level 0 pwl({pwl(points)})",
              "bip inp_source 0 v = v(vcm) + v(level) / 2", "bin inn_source 0 v = v(vcm) - v(level) / 2",
              f"rip inp_source intp {SOURCE_OHMS}", f"rin inn_source intn {SOURCE_OHMS}", ""]

    thermometer = " ".join(f"q{j}" for j in range(1, 17))
    complement = " ".join(f"qb{j}" for j in range(1, 17))
    up = " ".join(f"up{j}" for j in range(1, 17))
    down = " ".join(f"dn{j}" for j in range(1, 17))
    lines += ["* BLOCKS", f"xf vdda vssa clk ib_flash intp intn vcm lad_top lad_bot {thermometer} {complement}",
              f"+ {up} {down} flash",
              f"xd vdda vssa ib_dac {thermometer} {complement} sumn sump dac"]
    switch = " ".join(f"s{i}_{b}" for i in range(CANDIDATES) for b in range(BITS))
    lines += [f"xc vdda vssa ib_cdac vcm {up} {down}", f"+ {switch}", "+ sumn sump cdac"]
    lines += ["* the integrator's summing nodes", f"vsump sump 0 {SUMMING_VOLTS}", f"vsumn sumn 0 {SUMMING_VOLTS}"]
    lines += ["* wire loads as in the top level"]
    lines += [f"cwu{j} up{j} 0 8f\ncwd{j} dn{j} 0 8f\ncwq{j} q{j} 0 30f\ncwqb{j} qb{j} 0 30f" for j in range(1, 17)]
    lines.append("")

    # candidates from the register, one driver a line
    lines.append("* CANDIDATES")
    for i in range(CANDIDATES):
        for b in range(BITS):
            value = patterns[0, i, b] * vdd
            points = [(0, value)]
            for n in range(1, CYCLES):
                new = patterns[n, i, b] * vdd
                if new != value:
                    at = edges[n] + register
                    points += [(at, value), (at + 50e-12, new)]
                    value = new
            lines.append(f"vs{i}_{b} sd{i}_{b} 0 pwl({pwl(points)})")
            lines.append(f"rs{i}_{b} sd{i}_{b} s{i}_{b} {LOGIC_OHMS}")
    lines.append("")

    lines.append("* START")
    inner = loopbench.comparator_nets(netlist)
    lines.append(".nodeset " + " ".join(f"v(xf.{inner(j, 'set')})={vdd if levels[0] > limits[j - 1] else 0} "
                                        f"v(xf.{inner(j, 'rst')})={0 if levels[0] > limits[j - 1] else vdd}"
                                        for j in range(1, 17)))
    lines += [".options klu", ".control", "set num_threads=1"] + control(stop) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_control(stop):
    nets = {"ladder_top": "lad_top", "ladder_bottom": "lad_bot"}
    nets |= {name: f"xf.{name}" for name in TAPS if name.startswith("tap")}
    return ["op"] + [f"let {name} = v({nets[name]})" for name in TAPS] + ["print " + " ".join(TAPS)]


SAVES = (["v(clk)"] + [f"v(q{j})" for j in range(1, 17)] + [f"v(xc.md{b})" for b in range(BITS)]
         + [f"v(xc.sel{i})" for i in range(CANDIDATES)])


def transient_control(stop):
    return ["set wr_singlescale", "save " + " ".join(SAVES), f"tran 20p {stop:.6e} 0 0.2n",
            "wrdata record.txt " + " ".join(SAVES)]


def main():
    env = loopbench.environment()
    corner, folder, vdd = env["SIGNOFF_CORNER"], Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"])
    if corner not in REGISTER_NS:
        raise loopbench.BenchError(f"no register delay for corner {corner}")
    codes, patterns = stimulus(np.random.default_rng(SEED))
    args = (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, corner)

    # LADDER AT THE CORNER
    # The taps move with the resistor corner, so the levels are placed on this corner's thresholds.
    start = deck(*args, np.zeros(CYCLES), NOMINAL_THRESHOLDS, patterns, ladder_control)
    limits = ladder_thresholds(loopbench.run(start, folder, "ladder.sp", "ladder.log", "ladder.log"))
    levels = input_levels(codes, limits)

    # PATH
    text = deck(*args, levels, limits, patterns, transient_control)
    loopbench.run(text, folder, "path.sp", "path.log")
    figures = path_figures(measure.read_table(folder / "record.txt", SAVES), vdd, patterns)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"path_threshold_step_mv = {np.mean(np.diff(limits)) * 1e3:.4g}")


def path_figures(table, vdd, patterns):
    """Worst delay from the clock pin to a switch line in each direction, the earliest select opening,
    and the lines that moved more than once in a period. A line left off its commanded level fails."""
    time = table["time"]
    edges = measure.rising_edges(time, table["v(clk)"], vdd / 2)[:CYCLES - 1]
    levels = np.column_stack([measure.sample(time, table[f"v(q{j})"], edges + PERIOD - 0.3e-9)
                              for j in range(1, 17)])
    if measure.thermometer_bubbles(levels, vdd / 2):
        raise measure.MeasureError("a decision is not a thermometer code")
    selected = measure.thermometer_codes(levels, vdd / 2) + 8
    commanded = patterns[np.arange(edges.size), selected, :]
    rise, fall, multiple = loopbench.cancellation_timing(table, vdd, edges, commanded, "xc")
    opening = []
    for index in range(CANDIDATES):
        delays, directions, _ = measure.switch_moves(time, edges, table[f"v(xc.sel{index})"], vdd / 2, PERIOD / 2)
        opening += list(delays[directions > 0])
    return {"path_rise_ns": rise * 1e9, "path_fall_ns": fall * 1e9,
            "select_open_min_ns": min(opening) * 1e9, "multiple_moves": multiple}


if __name__ == "__main__":
    loopbench.main_guard(main)
