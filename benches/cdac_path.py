import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import loopbench, measure  # noqa: E402

PERIOD = loopbench.PERIOD
FIRST_EDGE = 4e-9
CYCLES = 16
VCM = 0.9
VREF = 1.2
STEP_VOLTS = 0.060
CANDIDATES = 17
BITS = 11
SEED = 7
# candidate register clock to output at 4 fF, sky130_fd_sc_hd__dfxtp_1 cell_rise of each corner's Liberty
REGISTER_NS = {"tt": 0.29, "ss_hot": 0.62, "ff_cold": 0.18, "ss_cold": 0.67}
LOGIC_OHMS = 1000
SOURCE_OHMS = 200


def stimulus(rng):
    """Decision levels and candidate patterns of every period. Every fourth level sits 3 mV from a
    threshold, so the slowest decisions are in the record too."""
    codes = rng.integers(-8, 9, CYCLES)
    levels = codes * STEP_VOLTS
    near = np.arange(CYCLES) % 4 == 3
    thresholds = (np.clip(codes, -7, 8) - 0.5) * STEP_VOLTS
    levels[near] = thresholds[near] + 0.003
    patterns = rng.integers(0, 2, (CYCLES, CANDIDATES, BITS))
    return levels, patterns


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def deck(header, netlist, vdd, corner, levels, patterns):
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

    # integrator output moves in mid-period, as in the loop
    points_p, points_n = [(0, VCM + levels[0] / 2)], [(0, VCM - levels[0] / 2)]
    for n in range(1, CYCLES):
        change = edges[n] - PERIOD / 2
        points_p += [(change, VCM + levels[n - 1] / 2), (change + 0.5e-9, VCM + levels[n] / 2)]
        points_n += [(change, VCM - levels[n - 1] / 2), (change + 0.5e-9, VCM - levels[n] / 2)]
    lines += ["* INTEGRATOR OUTPUT", f"vip inp_source 0 pwl({pwl(points_p)})",
              f"vin inn_source 0 pwl({pwl(points_n)})",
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
    lines += ["* the integrator's summing nodes", f"vsump sump 0 {VCM}", f"vsumn sumn 0 {VCM}"]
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
    lines.append(".nodeset " + " ".join(f"v(xf.{inner(j, 'set')})={vdd if levels[0] > (j - 8.5) * STEP_VOLTS else 0} "
                                        f"v(xf.{inner(j, 'rst')})={0 if levels[0] > (j - 8.5) * STEP_VOLTS else vdd}"
                                        for j in range(1, 17)))
    saves = ["v(clk)"] + [f"v(q{j})" for j in range(1, 17)] + [f"v(xc.md{b})" for b in range(BITS)]
    saves += [f"v(xc.sel{i})" for i in range(CANDIDATES)]
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(saves), f"tran 20p {stop:.6e} 0 0.2n", "wrdata record.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves, edges


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        sys.exit(f"not run by signoff: {error}")
    if corner not in REGISTER_NS:
        sys.exit(f"no register delay for corner {corner}")
    levels, patterns = stimulus(np.random.default_rng(SEED))
    text, saves, edges = deck(header, netlist, vdd, corner, levels, patterns)
    (folder / "path.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "path.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "path.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "record.txt").exists():
        sys.exit(f"ngspice failed, see {folder / 'path.log'}")
    try:
        figures = path_figures(measure.read_table(folder / "record.txt", saves), vdd, patterns)
    except (loopbench.BenchError, measure.MeasureError) as error:
        sys.exit(f"path: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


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
    main()
