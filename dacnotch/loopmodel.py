import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dacnotch import resonator as logic

PERIOD = 15.625e-9
SAMPLE_RATE = 1 / PERIOD
CODE_VOLTS = 31.25e-3          # differential input volts a code, 0 dBFS = 8 codes
STEP_VOLTS = 60e-3             # quantizer step at tt, differential
FULL_SCALE = 8.0
Q = 24
ROOT = Path(__file__).resolve().parents[1]
COEFFICIENT_TABLE = ROOT / "data" / "coefficients.csv"


@dataclass(frozen=True)
class LoopParameters:
    k: float = 1.0             # integrator coefficient
    d_m: float = 0.075         # main DAC delay, periods
    d_c: float = 0.2           # cancellation DAC delay, periods
    g_c: float = 1.0           # cancellation DAC gain
    tau: float = 70e-9         # R_DAC * C_DAC

    def __post_init__(self):
        for name in ("k", "g_c", "tau"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("d_m", "d_c"):
            if not 0 <= getattr(self, name) < 1:
                raise ValueError(f"{name} must lie in [0, 1) period")


@dataclass
class Tone:
    amplitude: float           # codes
    frequency: float           # Hz
    phase: float = 0.0         # radians at t = 0

    def value(self, t):
        return self.amplitude * math.sin(2 * math.pi * self.frequency * t + self.phase)

    def integral(self, t0, t1):
        if self.frequency == 0:
            return self.amplitude * math.sin(self.phase) * (t1 - t0)
        omega = 2 * math.pi * self.frequency
        return self.amplitude / omega * (math.cos(omega * t0 + self.phase)
                                         - math.cos(omega * t1 + self.phase))


@dataclass
class LoopState:
    w: float = 0.0             # integrator, quantizer steps
    i_r: float = 0.5           # current in R_DAC, codes; the DAC's half-unit offset at rest
    y: int = 0                 # decision of the period in progress
    c: int = 0                 # cancel code of the period in progress
    edge: int = 0              # index of the next rising edge
    resonator: logic.Resonator = field(default_factory=logic.Resonator)


def dbfs_to_codes(level_dbfs):
    return FULL_SCALE * 10 ** (level_dbfs / 20)


def notch_poles(frequency):
    radius = 1 - math.pi * frequency / (SAMPLE_RATE * Q)
    angle = 2 * math.pi * frequency / SAMPLE_RATE
    return 2 * radius * math.cos(angle), radius * radius


# QUANTIZER
def thresholds(offsets=None):
    levels = np.arange(1, 17) - 8.5
    if offsets is None:
        return levels
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (16,) or not np.all(np.isfinite(offsets)):
        raise ValueError("need sixteen finite comparator offsets")
    return levels + offsets


def comparators(w, levels):
    word = 0
    for j, level in enumerate(levels):
        if w > level:
            word |= 1 << j
    return word


# INTEGRATION
def advance(state, t0, t1, tones, parameters, y_before, c_before):
    """Integrate w and i_R from t0 to t1 inside the period that starts at the last edge.

    y_before and c_before are the DAC codes of the previous period, still present until
    each DAC's delay has passed.
    """
    p = parameters
    edge_time = (state.edge - 1) * PERIOD
    switches = sorted({t0, t1} | {edge_time + d * PERIOD for d in (p.d_m, p.d_c)
                                  if t0 < edge_time + d * PERIOD < t1})
    charge = 0.0
    for start, stop in zip(switches[:-1], switches[1:]):
        h = stop - start
        middle = 0.5 * (start + stop) - edge_time
        y = y_before if middle < p.d_m * PERIOD else state.y
        c = c_before if middle < p.d_c * PERIOD else state.c
        current = p.g_c * (c + 0.5)
        decay = math.exp(-h / p.tau)
        charge += sum(tone.integral(start, stop) for tone in tones)
        charge -= y * h
        charge -= (current - state.i_r) * p.tau * (1 - decay)
        state.i_r = current + (state.i_r - current) * decay
    state.w += p.k / PERIOD * charge


def step(state, tones, parameters, words, notch_en=True, levels=None):
    """One rising edge and the period after it."""
    if levels is None:
        levels = thresholds()
    resonator = state.resonator
    y_before, c_before = state.y, state.c

    resonator.clock(logic.therm_of(state.y), notch_en, *(words[n] for n in logic.COEFFICIENTS))
    therm = comparators(state.w, levels)
    state.y = logic.level(therm)
    state.c = resonator.selected(therm)
    state.edge += 1

    start = (state.edge - 1) * PERIOD
    advance(state, start, start + PERIOD, tones, parameters, y_before, c_before)


def simulate(tones, cycles, parameters=LoopParameters(), words=None, notch_en=True,
             offsets=None, state=None):
    """Run the loop for a count of cycles; y, c and w are taken at each rising edge."""
    if words is None:
        words = {name: 0 for name in logic.COEFFICIENTS}
        notch_en = False
    if state is None:
        state = LoopState(i_r=0.5 * parameters.g_c)
    levels = thresholds(offsets)
    y = np.zeros(cycles, dtype=int)
    c = np.zeros(cycles, dtype=int)
    w = np.zeros(cycles)
    for n in range(cycles):
        w[n] = state.w
        step(state, tones, parameters, words, notch_en, levels)
        y[n] = state.y
        c[n] = state.c
    return {"y": y, "c": c, "w": w, "state": state}


# MEASUREMENT
def fit_amplitude(signal, frequency, sample_rate=SAMPLE_RATE):
    """Amplitude of the component at a known frequency by a least-squares sine fit."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 8 or not np.all(np.isfinite(signal)):
        raise ValueError("need a finite one-dimensional record of at least 8 samples")
    if not 0 < frequency < sample_rate / 2:
        raise ValueError("frequency must lie between 0 and half the sample rate")
    t = np.arange(signal.size) / sample_rate
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t),
                             np.cos(2 * np.pi * frequency * t), np.ones_like(t)])
    solution = np.linalg.lstsq(basis, signal, rcond=None)[0]
    return float(np.hypot(solution[0], solution[1]))


def attenuation_db(tone, y, skip):
    if len(y) - skip < 64:
        raise ValueError("record too short after the settling cycles")
    amplitude = fit_amplitude(np.asarray(y)[skip:], tone.frequency)
    if amplitude == 0:
        raise ValueError("no component at the blocker frequency")
    return 20 * math.log10(abs(tone.amplitude) / amplitude)


# COEFFICIENT TABLE
def read_table(path=COEFFICIENT_TABLE):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path} holds no settings")
    table = {}
    for row in rows:
        try:
            words = {name: int(row[name]) for name in logic.COEFFICIENTS}
            notch = float(row["notch_mhz"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: bad row {row}") from error
        for name, value in words.items():
            logic.check_signed(name, value, logic.COEFFICIENT_BITS)
        table[round(notch, 3)] = words
    return table


# SETTLED STATE
def settle(words, notch_frequency=12e6, level_dbfs=10.0, cycles=2000, lead=PERIOD / 2,
           parameters=LoopParameters(), phase=0.0, following=150, extra=()):
    """Run the blocker from rest and stop a lead time before edge number `cycles`.

    The resonator registers returned are those just after edge cycles - 1. The transistor
    run starts at that instant (its t = 0), with the comparators holding decision y of
    edge cycles - 1 and both DACs already switched to it; its first rising clock edge,
    at t = lead, is model edge number `cycles`. i_r includes the DAC's half-unit offset.
    The model's own continuation is returned for the edges from cycles - 1 on. Extra tones
    (an in-band signal beside the blocker) run from the same t = 0.
    """
    latest = PERIOD * (1 - max(parameters.d_m, parameters.d_c))
    if not 0 < lead <= latest:
        raise ValueError(f"lead must lie in (0, {latest * 1e9:.3f} ns] so that both DACs have switched")
    blocker = Tone(dbfs_to_codes(level_dbfs), notch_frequency, phase)
    tones = [blocker] + list(extra)
    run = simulate(tones, cycles - 1, parameters, words)
    state = run["state"]
    y_before, c_before = state.y, state.c

    # last edge, then up to the transistor run's start
    state.resonator.clock(logic.therm_of(state.y), True, *(words[n] for n in logic.COEFFICIENTS))
    registers = state.resonator.state()
    therm = comparators(state.w, thresholds())
    state.y = logic.level(therm)
    state.c = state.resonator.selected(therm)
    state.edge += 1
    w_edge = state.w
    t0 = cycles * PERIOD - lead
    advance(state, (cycles - 1) * PERIOD, t0, tones, parameters, y_before, c_before)

    analog = {
        "edge": cycles - 1,
        "first_edge_ns": lead * 1e9,
        "w_edge_dq": w_edge,
        "w_dq": state.w,
        "w_volts": state.w * STEP_VOLTS,
        "i_r_codes": state.i_r,
        "y_last": state.y,
        "cancel_code": state.c,
        "blocker_amplitude_codes": blocker.amplitude,
        "blocker_frequency_hz": blocker.frequency,
        "blocker_phase_rad": (2 * math.pi * blocker.frequency * t0 + phase) % (2 * math.pi),
        "k": parameters.k,
        "d_m": parameters.d_m,
        "d_c": parameters.d_c,
        "g_c": parameters.g_c,
        "tau_ns": parameters.tau * 1e9,
    }
    for index, tone in enumerate(extra):
        analog[f"tone{index}_amplitude_codes"] = tone.amplitude
        analog[f"tone{index}_frequency_hz"] = tone.frequency
        analog[f"tone{index}_phase_rad"] = (2 * math.pi * tone.frequency * t0 + tone.phase) % (2 * math.pi)
    whole = simulate(tones, cycles + following, parameters, words)
    if whole["y"][cycles - 1] != state.y or whole["c"][cycles - 1] != state.c:
        raise RuntimeError("continuation does not repeat the settled run")
    continuation = {name: whole[name][cycles - 1:] for name in ("y", "c", "w")}
    return registers, analog, continuation


def median_phase(words, notch_frequency, level_dbfs, extra, cycles, judged, record, sndr, count=16,
                 parameters=LoopParameters()):
    """Blocker phase whose SNDR is the lower median over count phases spread over a turn.

    Each phase runs the model for cycles + judged edges and sndr judges the last record of the judged
    codes, the samples that the transistor run repeats. Ties go to the lower phase.
    """
    if count < 1 or record > judged:
        raise ValueError("need at least one phase and a record within the judged codes")
    phases = [2 * math.pi * k / count for k in range(count)]
    figures = []
    for phase in phases:
        tones = [Tone(dbfs_to_codes(level_dbfs), notch_frequency, phase)] + list(extra)
        y = simulate(tones, cycles + judged, parameters, words)["y"]
        figures.append(sndr(y[cycles:cycles + judged][-record:]))
    order = sorted(range(count), key=lambda k: (figures[k], k))
    chosen = order[(count - 1) // 2]
    return phases[chosen], figures[chosen], figures


def write_settled(directory, words, registers, analog, continuation):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    logic.write_coefficients(directory / "resonator.coef", True, words)
    logic.write_state(directory / "resonator.state", registers)
    with open(directory / "initial.txt", "w") as stream:
        for name, value in analog.items():
            stream.write(f"{name} = {value:.9g}\n" if isinstance(value, float) else f"{name} = {value}\n")
    with open(directory / "model.txt", "w") as stream:
        stream.write("edge y cancel_code w_dq\n")
        first = analog["edge"]
        for n, (y, c, w) in enumerate(zip(continuation["y"], continuation["c"], continuation["w"])):
            stream.write(f"{first + n} {y} {c} {w:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacnotch.loopmodel")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("settle")
    command.add_argument("--out", required=True)
    command.add_argument("--notch-mhz", type=float, default=12.0)
    command.add_argument("--level-dbfs", type=float, default=10.0)
    command.add_argument("--cycles", type=int, default=2000)
    command.add_argument("--following", type=int, default=150)
    command.add_argument("--lead-ns", type=float, default=PERIOD / 2 * 1e9)
    command.add_argument("--table", default=str(COEFFICIENT_TABLE))
    for name, default in (("k", 1.0), ("d_m", 0.075), ("d_c", 0.2), ("g_c", 1.0)):
        command.add_argument(f"--{name.replace('_', '-')}", type=float, default=default)
    command.add_argument("--tau-ns", type=float, default=70.0)
    command.add_argument("--tone-dbfs", type=float, help="an in-band tone beside the blocker")
    command.add_argument("--tone-hz", type=float, default=375e3)
    command.add_argument("--phase-rad", type=float, default=0.0, help="blocker phase at the model's t = 0")
    arguments = parser.parse_args(argv)

    table = read_table(arguments.table)
    notch = round(arguments.notch_mhz, 3)
    if notch not in table:
        sys.exit(f"no {notch} MHz setting in {arguments.table}")
    if arguments.cycles < 200 or arguments.following < 100:
        sys.exit("settle needs at least 200 cycles and 100 following")
    parameters = LoopParameters(arguments.k, arguments.d_m, arguments.d_c, arguments.g_c,
                                arguments.tau_ns * 1e-9)
    words = table[notch]
    extra = [] if arguments.tone_dbfs is None else [Tone(dbfs_to_codes(arguments.tone_dbfs), arguments.tone_hz)]
    registers, analog, continuation = settle(words, notch * 1e6, arguments.level_dbfs,
                                             arguments.cycles, arguments.lead_ns * 1e-9,
                                             parameters, phase=arguments.phase_rad,
                                             following=arguments.following, extra=extra)
    write_settled(arguments.out, words, registers, analog, continuation)

    # the model's own figures over the cycles that the transistor run repeats
    blocker = Tone(dbfs_to_codes(arguments.level_dbfs), notch * 1e6)
    y = continuation["y"][1:]
    print(f"attenuation_db = {attenuation_db(blocker, y, 0):.2f}")
    print(f"overload_cycles = {int(np.sum(np.abs(y[-100:]) == 8))}")
    print(f"peak_cancel_code = {int(np.max(np.abs(continuation['c'])))}")


if __name__ == "__main__":
    main()
