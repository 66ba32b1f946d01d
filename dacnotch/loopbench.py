import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dacnotch import measure, resonator

RATE = 64e6
PERIOD = 1 / RATE
FIRST_EDGE = PERIOD / 2  # the model's settled state is taken half a period before an edge
VCM = 0.9
VREF = 1.2
CODE_VOLTS = 0.03125  # differential input volts per code: 2 * R_in * I_u
STEP_VOLTS = 0.060  # dq, differential
R_DAC = 10e3
UNIT_CURRENT = 1.5625e-6
CANDIDATES = 17
# settled qref hold by corner, from 80 periods of qref, bias and the ladder alone; from another corner's
# value the ladder moves up to 20 mV an edge for about 12 edges
HOLD_VOLTS = {"tt": 0.247, "ss_hot": 0.188, "ff_cold": 0.331, "ss_cold": 0.198}
BITS = 11

FAILURE_PATTERNS = [
    r"doAnalyses: .*abort",
    r"simulation\(s\) aborted",
    r"[Tt]imestep too small",
    r"[Ee]rror:",
    r"gmin stepping failed",
    r"source stepping failed",
    r"[Tt]ransient op started",
    r"UNKNOWN",
    r"FATAL",
    r"IC on non-existent node",
    r"could not find a valid modelname",
]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def node_list(prefix, names, width=10):
    rows = [names[k:k + width] for k in range(0, len(names), width)]
    return "\n".join(prefix + " ".join(row) for row in rows)


def latch_conditions(code, vdd):
    """Comparator outputs for a decision code, as node voltages of the top level."""
    ones = code + 8
    lines = []
    for j in range(1, 17):
        high = j <= ones
        lines.append(f"v(q{j})={vdd if high else 0} v(xdut.qb{j})={0 if high else vdd} "
                     f"v(xdut.xflash.x{j}.set)={vdd if high else 0} v(xdut.xflash.x{j}.rst)={0 if high else vdd}")
    return lines


def select_conditions(pattern, vdd):
    """The cancellation DAC's switch lines for the candidate selected at t = 0. The logic's outputs reach
    the bridges only after the operating point, so without these the DAC starts at its lowest code."""
    return [" ".join(f"v(xdut.xcdac.m{bit})={vdd if pattern >> bit & 1 else 0}" for bit in range(BITS))]


def qref_conditions(vdd, hold):
    """Rising edge half a period away: cap a integrating since the last edge, cap b in reset."""
    return [
        f"v(xdut.xqref.hold)={hold}",
        f"v(xdut.xqref.xcore.capa)={hold / 2}",
        "v(xdut.xqref.xcore.capb)=0",
        f"v(xdut.xqref.xcore.xff1.m)={vdd} v(xdut.xqref.xcore.xff1.s)={vdd}",
        "v(xdut.xqref.xcore.xff2.m)=0",
        f"v(xdut.xqref.xcore.xff2.s)={vdd}",
    ]


def deck(env, root, cycles, tones, start, saves, title):
    """The transistor loop with the co-simulated resonator; tones are (differential volts, hertz, phase at
    t = 0 in radians, sine)."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = FIRST_EDGE + cycles * PERIOD + 2e-9
    candidates = [f"s{i}_{b}" for i in range(CANDIDATES) for b in range(BITS)]
    ports = ["vinp", "vinn", "vref", "clk", "vdda", "vssa"] + [f"q{j}" for j in range(1, 17)] + candidates
    thermometer = [f"q{j}" for j in range(1, 17)]

    lines = [title]
    lines.append(f".include {env['SIGNOFF_HEADER']}")
    lines.append(f".include {env['SIGNOFF_NETLIST']}")
    lines.append(f".include {root}/cells/dacnotch.spice")
    lines.append("")
    lines.append("* SUPPLIES")
    lines.append("vdda vdda 0 {vdd}")
    lines.append("vssa vssa 0 0")
    lines.append(f"vref vrefsrc 0 {VREF}")
    lines.append("rref vrefsrc vref 100")
    lines.append("")
    lines.append("* CLOCK")
    high = PERIOD / 2 - 100e-12
    lines.append(f"vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:.6e} 100p 100p {high:.6e} {PERIOD:.6e})")
    lines.append("rclk clksrc clk 50")
    lines.append("")
    lines.append("* INPUT")
    for side, sign in (("p", 1), ("n", -1)):
        node = "0"
        for index, (amplitude, frequency, phase) in enumerate(tones):
            degrees = np.degrees(phase)
            offset = VCM if index == 0 else 0
            lines.append(f"vin{side}{index} in{side}{index} {node} "
                         f"sin({offset} {sign * amplitude / 2:.6e} {frequency:.6e} 0 0 {degrees:.6f})")
            node = f"in{side}{index}"
        lines.append(f"rin{side} {node} vin{side} 50")
    lines.append("")
    lines.append("xdut")
    lines.append(node_list("+ ", ports))
    lines.append("+ dacnotch")
    lines.append("")
    lines.append("* RESONATOR")
    lines.append("* the latches hold a resolved decision from t = 0, so reset ends at once and the wrapper")
    lines.append("* loads the settled state before the cancellation DAC has moved")
    lines.append("vrst rstsrc 0 pwl(0 0 10p 0 30p {vdd})")
    analog_in = ["clk", "rstsrc"] + thermometer
    digital_in = ["dclk", "drst"] + [f"d{name}" for name in thermometer]
    lines.append("abridge_in [" + " ".join(analog_in) + "] [" + " ".join(digital_in) + "] logic_in")
    lines.append("* one threshold: a band between in_low and in_high reads as unknown, and 0 -> x -> 1 is two")
    lines.append("* rising edges to the logic")
    lines.append(f".model logic_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p")
    digital_out = [f"d{name}" for name in candidates] + [f"ddout{k}" for k in range(5)]
    lines.append("aresonator [" + " ".join(digital_in) + "]")
    lines.append(node_list("+ ", ["["] + digital_out + ["]"]) + " resonator")
    lines.append(f'.model resonator d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/resonator_cosim.vvp"] '
                 'delay=100p')
    lines.append("abridge_out [" + " ".join(digital_out) + "]")
    lines.append(node_list("+ ", ["["] + candidates + [f"dout{k}" for k in range(5)] + ["]"]) + " logic_out")
    lines.append(f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p")
    lines.append("")
    lines.append("* START")
    hold = HOLD_VOLTS.get(env["SIGNOFF_CORNER"], HOLD_VOLTS["tt"])
    conditions = [
        f"v(xdut.intp)={VCM + start['w_dq'] * STEP_VOLTS / 2:.6f}",
        f"v(xdut.intn)={VCM - start['w_dq'] * STEP_VOLTS / 2:.6f}",
        f"v(xdut.sump)={VCM} v(xdut.sumn)={VCM}",
        f"v(xdut.xcdac.xp)={VCM + start['i_r_codes'] * UNIT_CURRENT * R_DAC:.6f}",
        f"v(xdut.xcdac.xn)={VCM - start['i_r_codes'] * UNIT_CURRENT * R_DAC:.6f}",
    ]
    conditions += latch_conditions(int(start["y_last"]), vdd)
    conditions += select_conditions(start["pattern"], vdd)
    conditions += qref_conditions(vdd, hold)
    for condition in conditions:
        lines.append(".ic " + condition)
    lines.append("")
    lines.append("* ngspice drops trtol to 1 once XSPICE devices are present, which doubles the time points;")
    lines.append("* the bridges switch on clean edges, so the usual 7 is kept")
    lines.append(".options klu xtrtol=7")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("rusage all")
    lines.append(f"tran 0.1n {stop:.6e} 0 0.4n")
    lines.append("rusage all")
    lines.append("wrdata record.txt " + " ".join(saves))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def selected_pattern(state_path, code, cancel_code):
    """Switch pattern of the candidate for the decision held at t = 0, checked against the model's code."""
    registers = resonator.read_state(state_path)
    pattern = registers["pattern"][code + 8]
    if resonator.decode(pattern) != cancel_code:
        raise BenchError(f"state file selects code {resonator.decode(pattern)}, the model says {cancel_code}")
    return pattern


def read_initial(path):
    """The model's analog state at t = 0 of the transistor run, as name = value lines."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        name, equals, value = line.partition("=")
        if not equals:
            raise BenchError(f"{path}:{number}: not a name = value line")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {value.strip()!r} is not a number") from error
    for name in ("w_dq", "i_r_codes", "y_last", "cancel_code", "blocker_phase_rad", "blocker_amplitude_codes"):
        if name not in values:
            raise BenchError(f"{path}: {name} missing")
    return values


def settled_start(folder, root, arguments):
    """Runs the loop model to its settled state in the bench's folder and returns the analog start."""
    folder = Path(folder)
    settle = subprocess.run([sys.executable, "-m", "dacnotch.loopmodel", "settle", "--out", str(folder)]
                            + [str(argument) for argument in arguments],
                            cwd=root, capture_output=True, text=True)
    (folder / "model.log").write_text(settle.stdout + settle.stderr)
    if settle.returncode != 0:
        raise BenchError(f"loop model failed: {settle.stderr.strip()}")
    start = read_initial(folder / "initial.txt")
    start["pattern"] = selected_pattern(folder / "resonator.state", int(start["y_last"]), int(start["cancel_code"]))
    return start


def main_guard(main):
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))


def run(deck_text, folder, log_name="ngspice.log"):
    folder = Path(folder)
    (folder / "loop.sp").write_text(deck_text)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {folder / log_name}")
    for pattern in FAILURE_PATTERNS:
        found = re.search(pattern, text)
        if found:
            raise BenchError(f"ngspice log says '{found.group(0)}'; see {folder / log_name}")
    if not (folder / "record.txt").exists():
        raise BenchError("ngspice wrote no record")
    return text


def codes_from_record(table, vdd, cycles):
    edges = measure.rising_edges(table["time"], table["v(clk)"], vdd / 2)
    if edges.size < cycles:
        raise BenchError(f"{edges.size} clock edges, expected {cycles}")
    edges = edges[:cycles]
    levels = np.column_stack([measure.sample(table["time"], table[f"v(q{j})"], edges + PERIOD - 0.5e-9)
                              for j in range(1, 17)])
    if measure.thermometer_bubbles(levels, vdd / 2):
        raise BenchError("a decision is not a thermometer code")
    return edges, measure.thermometer_codes(levels, vdd / 2)


def main_figures(table, vdd, edges, codes, judged):
    start = edges[-judged]
    stop = edges[-1] + PERIOD - 1e-9
    window = (table["time"] >= start) & (table["time"] <= stop)
    swing = np.max(np.abs(np.column_stack([table["v(xdut.intp)"][window], table["v(xdut.intn)"][window]]) - VCM))
    differential = np.max(np.abs(table["v(xdut.intp)"][window] - table["v(xdut.intn)"][window]))
    power = measure.average_power(table["time"], -table["i(vdda)"], vdd, start, stop)
    power += measure.average_power(table["time"], -table["i(vref)"], VREF, start, stop)
    delays = []
    for bit in range(BITS):
        try:
            delays.append(measure.crossing_delays(table["time"], edges[-judged:], table[f"v(xdut.xcdac.md{bit})"],
                                                  vdd / 2, start, last=True, window=PERIOD / 2).max())
        except measure.MeasureError:
            continue
    if not delays:
        raise BenchError("the cancellation DAC never switched")
    span = np.mean(table["v(xdut.lad_top)"][window] - table["v(xdut.lad_bot)"][window])
    return {"swing_peak_v": swing, "swing_diff_v": differential, "power_mw": power * 1e3, "dq_mv": span / 7.5 * 1e3,
            "cdac_delay_ns": max(delays) * 1e9}


SAVES = (["v(clk)"] + [f"v(q{j})" for j in range(1, 17)] + ["v(xdut.intp)", "v(xdut.intn)", "i(vdda)", "i(vref)"]
         + [f"v(xdut.xcdac.md{bit})" for bit in range(BITS)]
         + ["v(xdut.lad_top)", "v(xdut.lad_bot)", "v(xdut.xqref.hold)"])


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)
