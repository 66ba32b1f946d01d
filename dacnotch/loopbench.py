import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from dacnotch import coefficients, loopmodel, measure, resonator

RATE = 64e6
PERIOD = 1 / RATE
FIRST_EDGE = PERIOD / 2  # the model's settled state is taken half a period before an edge
VCM = 0.9
VREF = 1.2
CODE_VOLTS = 0.03125  # differential input volts per code: 2 * R_in * I_u
STEP_VOLTS = 0.060  # dq, differential, as planned
R_DAC = coefficients.R_DAC_UNITS * coefficients.R_UNIT
UNIT_CURRENT = 1.5625e-6
CANDIDATES = 17
LOGIC = "resonator_cosim.vvp"
# qref hold by corner in the loop's starting phase: settled values from 30 periods of bias, qref and the
# flash alone with C_q of one C_int unit, scaled by C_q's present area; the loop's own reference run starts
# from it and measures the held voltage again
HOLD_VOLTS = {"tt": 0.2277, "ss_hot": 0.1733, "ff_cold": 0.3045, "ss_cold": 0.1806}
BITS = 11
LADDER_STEPS = 7.5  # lad_top - lad_bot over dq
REFERENCE_PERIODS = 12
SETTLED_HOLD_VOLTS = 0.5e-3  # largest change of the held voltage over the last two periods of the reference run
EVENT_GROUP = 88
LINE_REACHED = 0.1  # a switch line is at its level within this fraction of the supply from the rail
# main and cancellation DAC delays in periods for the model that settles the start: the cancellation
# DAC's from the path bench on the extracted array, the main DAC's from the earliest select opening
# there less the select's own gates; start state only
START_DELAYS = {"tt": (0.042, 0.079), "ss_hot": (0.059, 0.122), "ff_cold": (0.030, 0.059), "ss_cold": (0.063, 0.129)}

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
    r"Unable to open input file",
    r"mismatched XSPICE/co-simulator",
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


def statements(lines):
    """Lines grouped into statements, each with its continuation lines."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def comparator_nets(netlist):
    """Namer of a net inside comparator j of the flash: x1.set in the schematic's hierarchy, x1_set in an
    extracted array, which is flat."""
    text = Path(netlist).read_text().lower()
    if re.search(r"^\.subckt\s+flash_comparator\s", text, re.M):
        separator = "."
    elif re.search(r"^\.subckt\s+flash\s", text, re.M) and re.search(r"\bx1_set\b", text):
        separator = "_"
    else:
        raise BenchError(f"{netlist} holds neither the flash's comparators nor its extracted array")
    return lambda j, net: f"x{j}{separator}{net}"


def latch_conditions(code, vdd, inner):
    """Comparator outputs for a decision code, as node voltages of the top level; inner names a net
    inside a comparator."""
    ones = code + 8
    lines = []
    for j in range(1, 17):
        high = j <= ones
        lines.append(f"v(q{j})={vdd if high else 0} v(xdut.qb{j})={0 if high else vdd} "
                     f"v(xdut.xflash.{inner(j, 'set')})={vdd if high else 0} "
                     f"v(xdut.xflash.{inner(j, 'rst')})={0 if high else vdd}")
    return lines


def reset_levels(j, inner, supply, preamplifier, flash, top=""):
    """Nodesets of comparator j in reset: latch and pair drains at the supply, the preamplifier loads one
    10 uA drop below it and the decision outputs low. The levels are strings, so that a deck can give them
    as parameters."""
    fields = [f"v({flash}{inner(j, net)})={supply}" for net in ("on", "op", "xp", "xn")]
    fields += [f"v({flash}{inner(j, net)})={preamplifier}" for net in ("pa", "pb")]
    return fields + [f"v({top}up{j})=0", f"v({top}dn{j})=0"]


def clock_levels(supply, flash):
    """Nodesets of the flash's clock buffer with its input low."""
    return f"v({flash}c1)={supply} v({flash}c2)=0 v({flash}c3)={supply} v({flash}ck)=0"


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


def hold_start(corner):
    if corner not in HOLD_VOLTS:
        raise BenchError(f"no held-voltage start for corner {corner!r}")
    return HOLD_VOLTS[corner]


def clock_source(vdd):
    high = PERIOD / 2 - 100e-12
    return [f"vclk clksrc 0 pulse(0 {vdd} {FIRST_EDGE - 50e-12:.6e} 100p 100p {high:.6e} {PERIOD:.6e})",
            "rclk clksrc clk 50"]


def reference_deck(env, periods):
    """Bias, qref and the flash with its comparators held in reset. It stops in the low half of the
    clock, as the loop starts, but a quarter period before an edge, since the held voltage steps at
    both clock edges. qref's two capacitors take turns, so the held voltage repeats every two periods
    and the run keeps the last two."""
    if periods % 2:
        raise BenchError("the reference run needs an even count of periods to end in the loop's qref phase")
    vdd = float(env["SIGNOFF_VDD"])
    stop = periods * PERIOD + PERIOD / 4
    outputs = [f"{name}{j}" for name in ("q", "qb", "up", "dn") for j in range(1, 17)]
    lines = ["dacnotch references alone"]
    lines.append(f".include {env['SIGNOFF_HEADER']}")
    lines.append(f".include {env['SIGNOFF_NETLIST']}")
    lines.append("")
    lines.append("* SUPPLIES AND CLOCK")
    lines.append(f"vdda vdda 0 {vdd}")
    lines.append("vssa vssa 0 0")
    lines.append(f"vref vrefsrc 0 {VREF}")
    lines.append("rref vrefsrc vref 100")
    lines += clock_source(vdd)
    lines.append("vidle idlesrc 0 0")
    lines.append("ridle idlesrc idle 50")
    lines.append("")
    lines.append("* REFERENCES")
    lines.append("xbias vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias")
    lines.append("xqref vdda vssa clk ib_qref vcm lad_top lad_bot qref")
    lines.append("xflash vdda vssa idle ib_flash vcm vcm vcm lad_top lad_bot")
    lines.append(node_list("+ ", outputs, 16) + "\n+ flash")
    lines.append("* the DAC and op-amp bias pins see a diode, as in their cells")
    for name, width in (("dac", 12), ("cdac", 12), ("opamp", 24)):
        lines.append(f"xload{name} ib_{name} ib_{name} vdda vdda sky130_fd_pr__pfet_01v8 w={width} l=0.25 "
                     f"as={width * 0.29:.2f} ad={width * 0.29:.2f} ps={2 * width + 0.58:.2f} pd={2 * width + 0.58:.2f}")
    lines.append("")
    lines.append("* START")
    for condition in qref_conditions(vdd, hold_start(env["SIGNOFF_CORNER"])):
        lines.append(".ic " + condition.replace("xdut.", ""))
    lines.append(".nodeset " + bias_nodesets(vdd))
    lines.append("* the comparators in reset behind the idle clock, each SR latch set")
    lines.append(".nodeset " + clock_levels(f"{vdd:g}", "xflash."))
    inner = comparator_nets(env["SIGNOFF_NETLIST"])
    for j in range(1, 17):
        fields = reset_levels(j, inner, f"{vdd:g}", f"{vdd - 0.21:g}", "xflash.")
        fields += [f"v(xflash.{inner(j, 'set')})={vdd:g}", f"v(xflash.{inner(j, 'rst')})=0",
                   f"v(q{j})={vdd:g}", f"v(qb{j})=0"]
        lines.append(".nodeset " + " ".join(fields))
    lines.append(".options klu")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=ascii")
    lines.append(f"tran 0.1n {stop:.6e} {stop - 2 * PERIOD - 1e-9:.6e} 0.4n")
    lines.append("write reference.raw")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def bias_nodesets(vdd):
    # without these the bias core takes some 900 gmin-stepping iterations from a cold start
    below_supply = {"pg": 1.174, "o1": 0.632, "cc": 0.632, "da": 0.645, "dva": 0.84}
    above_ground = {"ta": 0.60, "nbs": 0.71, "ng": 0.676, "vcas": 1.03, "tv": 0.31}
    levels = [f"v(xbias.x)={VREF}", f"v(vcm)={0.75 * VREF:.3f}"]
    levels += [f"v(xbias.xcore.{node})={vdd - drop:.3f}" for node, drop in below_supply.items()]
    levels += [f"v(xbias.xcore.{node})={level:.3f}" for node, level in above_ground.items()]
    return " ".join(levels)


def reference_levels(vectors, vdd):
    """Held voltage, dq and the node voltages at the end of the reference run."""
    needed = ["time", "v(xqref.hold)", "v(lad_top)", "v(lad_bot)"]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise BenchError("reference run lacks " + ", ".join(missing))
    time = vectors["time"]
    hold = vectors["v(xqref.hold)"]
    if time.size < 10:
        raise BenchError("reference run holds too few points")
    if time[-1] - time[0] < 2 * PERIOD:
        raise BenchError("reference run keeps less than two periods")
    change = abs(hold[-1] - np.interp(time[-1] - 2 * PERIOD, time, hold))
    if change > SETTLED_HOLD_VOLTS:
        raise BenchError(f"held voltage still moves {change * 1e3:.2f} mV in two periods at the end of the "
                         "reference run")
    last = time >= time[-1] - 2 * PERIOD
    span = vectors["v(lad_top)"][last] - vectors["v(lad_bot)"][last]
    dq = float(np.trapezoid(span, time[last]) / (time[-1] - time[last][0])) / LADDER_STEPS
    if not 0 < dq < vdd:
        raise BenchError(f"ladder span gives dq = {dq * 1e3:.1f} mV")
    nodes = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\(([a-z0-9_.]+)\)", name)
        if match:
            nodes[match.group(1)] = float(values[-1])
    return {"hold": float(hold[-1]), "dq": dq, "nodes": nodes}


def settle_references(env, folder):
    folder = Path(folder)
    text = run(reference_deck(env, REFERENCE_PERIODS), folder, "reference.sp", "reference.log", "reference.raw")
    vectors = measure.read_raw(folder / "reference.raw")
    references = reference_levels(vectors, float(env["SIGNOFF_VDD"]))
    references["log"] = text
    return references


def reference_nodesets(nodes, fixed):
    """The loop's nodesets from the reference run: every node of bias, qref and the flash outside its
    comparators (x1.op in the schematic, x1_op extracted), and the nets between them, less those the loop
    fixes by .ic."""
    top = {"vcm", "lad_top", "lad_bot", "ib_qref", "ib_flash"}
    levels = []
    for name, value in sorted(nodes.items()):
        if name in top:
            pass
        elif not re.match(r"(xbias|xqref|xflash)\.", name) or re.match(r"xflash\.x\d+[._]", name):
            continue
        node = f"xdut.{name}"
        if node not in fixed:
            levels.append(f"v({node})={value:.6g}")
    return levels


def deck(env, root, cycles, tones, start, saves, title, references, events=()):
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
    lines += clock_source(vdd)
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
    lines.append("* ngspice lowercases this line, so the logic sits in the run folder under a lowercase name")
    lines.append(f'.model resonator d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay=100p')
    lines.append("abridge_out [" + " ".join(digital_out) + "]")
    lines.append(node_list("+ ", ["["] + candidates + [f"dout{k}" for k in range(5)] + ["]"]) + " logic_out")
    lines.append(f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p")
    lines.append("")
    lines.append("* START")
    hold_start(env["SIGNOFF_CORNER"])
    dq = references["dq"]
    conditions = [
        f"v(xdut.intp)={VCM + start['w_dq'] * dq / 2:.6f}",
        f"v(xdut.intn)={VCM - start['w_dq'] * dq / 2:.6f}",
        f"v(xdut.sump)={VCM} v(xdut.sumn)={VCM}",
        f"v(xdut.xcdac.xp)={VCM + start['i_r_codes'] * UNIT_CURRENT * R_DAC:.6f}",
        f"v(xdut.xcdac.xn)={VCM - start['i_r_codes'] * UNIT_CURRENT * R_DAC:.6f}",
    ]
    conditions += latch_conditions(int(start["y_last"]), vdd, comparator_nets(env["SIGNOFF_NETLIST"]))
    conditions += select_conditions(start["pattern"], vdd)
    conditions += qref_conditions(vdd, references["hold"])
    for condition in conditions:
        lines.append(".ic " + condition)
    fixed = set(re.findall(r"v\(([^)]+)\)", " ".join(conditions)))
    lines.append("* the bias loop and the flash's clock and bias settle from a cold guess only by gmin stepping")
    for level in reference_nodesets(references["nodes"], fixed):
        lines.append(".nodeset " + level)
    lines.append("* without the comparators' reset levels the extracted array's operating point fell into gmin")
    lines.append("* stepping, about 1,000 iterations and 40 s at tt")
    inner = comparator_nets(env["SIGNOFF_NETLIST"])
    for j in range(1, 17):
        lines.append(".nodeset " + " ".join(reset_levels(j, inner, f"{vdd:g}", f"{vdd - 0.21:g}", "xdut.xflash.",
                                                         "xdut.")))
    lines.append(".save " + " ".join(saves))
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
    for index, group in enumerate(event_groups(events)):
        lines.append("eprvcd " + " ".join(group) + f" > events{index}.vcd")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def stage_logic(root, folder):
    """Copies the compiled resonator into the run folder, where the loop deck loads it."""
    source = Path(root) / "build" / "rtl" / LOGIC
    try:
        shutil.copyfile(source, Path(folder) / LOGIC)
    except OSError as error:
        raise BenchError(f"cannot stage the logic: {error}") from error


def selected_pattern(state_path, code, cancel_code):
    """Switch pattern of the candidate for the decision held at t = 0, checked against the model's code."""
    if not -8 <= code <= 8:
        raise BenchError(f"decision {code} outside -8..+8")
    try:
        registers = resonator.read_state(state_path)
        pattern = registers["pattern"][code + 8]
        selected = resonator.decode(pattern)
    except (OSError, ValueError, KeyError, IndexError) as error:
        raise BenchError(f"{state_path}: {error}") from error
    if selected != cancel_code:
        raise BenchError(f"state file selects code {selected}, the model says {cancel_code}")
    return pattern


def read_initial(path):
    """The model's analog state at t = 0 of the transistor run, as name = value lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition("=")
        if not equals:
            raise BenchError(f"{path}:{number}: not a name = value line")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {value.strip()!r} is not a number") from error
        if not np.isfinite(values[name.strip()]):
            raise BenchError(f"{path}:{number}: {value.strip()!r} is not finite")
    for name in ("w_dq", "i_r_codes", "y_last", "cancel_code", "blocker_phase_rad", "blocker_amplitude_codes"):
        if name not in values:
            raise BenchError(f"{path}: {name} missing")
    return values


def start_parameters(corner):
    """Loop model parameters for the settled start at a corner, with the high-pass at its corner value."""
    if corner not in START_DELAYS:
        raise BenchError(f"no start parameters for corner {corner!r}")
    spreads = {entry.name: entry for entry in coefficients.corner_set()}
    main, cancel = START_DELAYS[corner]
    return loopmodel.LoopParameters(k=1.0, d_m=main, d_c=cancel, tau=spreads[corner].tau(coefficients.R_DAC_UNITS))


def settled_start(folder, root, arguments, parameters):
    """Runs the loop model to its settled state in the bench's folder and returns the analog start."""
    folder = Path(folder)
    model = ["--k", parameters.k, "--d-m", parameters.d_m, "--d-c", parameters.d_c, "--g-c", parameters.g_c,
             "--tau-ns", parameters.tau * 1e9]
    settle = subprocess.run([sys.executable, "-m", "dacnotch.loopmodel", "settle", "--out", str(folder)]
                            + [str(argument) for argument in model + list(arguments)],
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
    finally:
        report_cpu()


def report_cpu():
    """CPU seconds of the bench and its simulations, on stderr, where signoff reads no figure."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench cpu: {seconds:.1f} s", file=sys.stderr)


def run(deck_text, folder, deck_name="loop.sp", log_name="ngspice.log", output="record.txt"):
    folder = Path(folder)
    (folder / deck_name).write_text(deck_text)
    (folder / output).unlink(missing_ok=True)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {folder / log_name}")
    for pattern in FAILURE_PATTERNS:
        found = re.search(pattern, text)
        if found:
            raise BenchError(f"ngspice log says '{found.group(0)}'; see {folder / log_name}")
    if not (folder / output).exists():
        raise BenchError(f"ngspice wrote no {output}")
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


def event_groups(events):
    # eprvcd takes at most 93 arguments
    return [events[k:k + EVENT_GROUP] for k in range(0, len(events), EVENT_GROUP)]


def read_events(folder, events):
    signals = {}
    for index, group in enumerate(event_groups(events)):
        signals.update(measure.read_vcd(Path(folder) / f"events{index}.vcd", group))
    return signals


def commanded_patterns(events, edges, codes):
    """Switch pattern that each decision selects: the candidate at index code + 8, as the logic holds
    it at the end of the period."""
    at = edges + PERIOD - 0.5e-9
    commanded = np.zeros((edges.size, BITS), dtype=int)
    for n, (time, code) in enumerate(zip(at, codes)):
        for bit in range(BITS):
            level = measure.level_at(events[f"ds{int(code) + 8}_{bit}"], [time])[0]
            if level not in "01":
                raise BenchError(f"candidate {int(code) + 8} bit {bit} is {level} at {time * 1e9:.2f} ns")
            commanded[n, bit] = int(level)
    return commanded


def cancellation_timing(table, vdd, edges, commanded, instance="xdut.xcdac"):
    """Worst clock-to-switch-line delay of each direction over the periods after the edges, and the
    count of lines that cross mid-supply more than once in a period. A line that is not at its
    commanded level at the end of a period fails the run."""
    rise, fall, multiple = [], [], 0
    for bit in range(BITS):
        line = table[f"v({instance}.md{bit})"]
        delays, directions, counts = measure.switch_moves(table["time"], edges, line, vdd / 2, PERIOD)
        missed = measure.unreached(table["time"], edges, line, commanded[:, bit], PERIOD,
                                   LINE_REACHED * vdd, (1 - LINE_REACHED) * vdd)
        if missed.size:
            n = missed[0]
            raise BenchError(f"switch line md{bit} is not at its commanded level {commanded[n, bit]} "
                             f"one period after the edge at {edges[n] * 1e9:.2f} ns ({missed.size} periods)")
        rise += list(delays[directions > 0])
        fall += list(delays[directions < 0])
        multiple += int(np.sum(counts > 1))
    if not rise or not fall:
        raise BenchError("no switch line " + ("rose" if not rise else "fell") + " in the judged periods")
    return max(rise), max(fall), multiple


def main_figures(table, vdd, edges, codes, judged, folder):
    start = edges[-judged]
    stop = edges[-1] + PERIOD - 1e-9
    window = (table["time"] >= start) & (table["time"] <= stop)
    swing = np.max(np.abs(np.column_stack([table["v(xdut.intp)"][window], table["v(xdut.intn)"][window]]) - VCM))
    differential = np.max(np.abs(table["v(xdut.intp)"][window] - table["v(xdut.intn)"][window]))
    high_pass = np.column_stack([table["v(xdut.xcdac.xp)"][window], table["v(xdut.xcdac.xn)"][window]])
    high_pass_swing = np.max(np.abs(high_pass - table["v(xdut.vcm)"][window][:, None]))
    power = measure.average_power(table["time"], -table["i(vdda)"], vdd, start, stop)
    power += measure.average_power(table["time"], -table["i(vref)"], VREF, start, stop)
    events = read_events(folder, EVENTS)
    commanded = commanded_patterns(events, edges[-judged:], codes[-judged:])
    rise, fall, multiple = cancellation_timing(table, vdd, edges[-judged:], commanded)
    span = np.mean(table["v(xdut.lad_top)"][window] - table["v(xdut.lad_bot)"][window])
    # the sinks below and the unit sources above the node set its headroom, so both extremes are printed
    return {"swing_peak_v": swing, "swing_diff_v": differential, "hpf_swing_v": high_pass_swing,
            "hpf_low_v": np.min(high_pass), "hpf_high_v": np.max(high_pass),
            "power_mw": power * 1e3, "dq_mv": span / LADDER_STEPS * 1e3,
            "cdac_rise_ns": rise * 1e9, "cdac_fall_ns": fall * 1e9, "cdac_delay_ns": max(rise, fall) * 1e9,
            "cdac_multiple_moves": multiple}


SAVES = (["v(clk)"] + [f"v(q{j})" for j in range(1, 17)] + ["v(xdut.intp)", "v(xdut.intn)", "i(vdda)", "i(vref)"]
         + [f"v(xdut.xcdac.md{bit})" for bit in range(BITS)]
         + ["v(xdut.lad_top)", "v(xdut.lad_bot)", "v(xdut.xqref.hold)"]
         + ["v(xdut.xcdac.xp)", "v(xdut.xcdac.xn)", "v(xdut.vcm)"])
EVENTS = [f"ds{index}_{bit}" for index in range(CANDIDATES) for bit in range(BITS)]


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)
