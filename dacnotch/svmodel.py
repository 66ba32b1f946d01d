import argparse
import math
import os
import resource
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np

from dacnotch import loopmodel, measure
from dacnotch import resonator as logic

ROOT = Path(__file__).resolve().parents[1]
SOURCES = tuple(ROOT / name for name in ("model/tb_model.sv", "model/dacnotch_model.sv") + logic.RTL_SOURCES)
TOP = "tb_model"
IMAGE = "dacnotch_model.vvp"
BUILD = ROOT / "build" / "model"
COMPARATORS = 16
SEGMENTS = 11
TONES = 4
CODES_HEADER = ["y", "cancel_code", "w"]


class ModelError(RuntimeError):
    pass


# BUILD
def build(folder=BUILD, sources=SOURCES):
    """Compiles the model once into folder; a later call reuses the image unless a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    sources = [Path(source) for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise ModelError("no such source: " + ", ".join(missing))
    if image.is_file() and all(image.stat().st_mtime >= source.stat().st_mtime for source in sources):
        return image

    # compiled under a private name and renamed, so a concurrent run never reads half an image
    partial = folder / f"{IMAGE}.{os.getpid()}"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(partial)]
    try:
        result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run iverilog: {error}") from error
    if result.returncode != 0 or result.stderr.strip() or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    partial.replace(image)
    return image


# PARAMETER FILE
def _vector(name, values, size, default):
    if values is None:
        return np.full(size, default)
    array = np.asarray(values, dtype=float)
    if array.shape != (size,) or not np.all(np.isfinite(array)):
        raise ValueError(f"need {size} finite {name}")
    return array


def parameter_lines(tones, parameters=loopmodel.LoopParameters(), words=None, notch_en=True, offsets=None,
                    unit_errors=None, segment_errors=None, register_delay=0.0):
    """The parameter file's lines. The cancellation delay d_c of parameters is the select's; the
    candidate register's delay is given apart, and the model takes the later of the two."""
    tones = list(tones)
    if len(tones) > TONES:
        raise ValueError(f"at most {TONES} tones")
    if words is None:
        words = {name: 0 for name in logic.COEFFICIENTS}
        notch_en = False
    offsets = _vector("offsets", offsets, COMPARATORS, 0.0)
    unit_errors = _vector("unit errors", unit_errors, COMPARATORS, 0.0)
    segment_errors = _vector("segment errors", segment_errors, SEGMENTS, 0.0)
    if not 0 <= register_delay < 1:
        raise ValueError("the register delay must lie in [0, 1) period")

    values = [("k", parameters.k), ("d_m", parameters.d_m), ("d_c_register", register_delay),
              ("d_c_select", parameters.d_c), ("g_c", parameters.g_c), ("tau", parameters.tau)]
    values += [(f"offset{j + 1}", value) for j, value in enumerate(offsets)]
    values += [(f"unit_error{j + 1}", value) for j, value in enumerate(unit_errors)]
    values += [(f"segment_error{b}", value) for b, value in enumerate(segment_errors)]
    values.append(("tones", len(tones)))
    for i, tone in enumerate(tones, 1):
        values += [(f"tone{i}_amplitude", tone.amplitude), (f"tone{i}_frequency", tone.frequency),
                   (f"tone{i}_phase", tone.phase)]
    values.append(("notch_en", int(bool(notch_en))))
    for name in logic.COEFFICIENTS:
        values.append((name, logic.check_signed(name, words[name], logic.COEFFICIENT_BITS)))

    # repr keeps every double exact through the reader's %f
    lines = []
    for name, value in values:
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} {int(value)}")
        else:
            value = float(value)
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
            lines.append(f"{name} {value!r}")
    return lines


def write_parameters(path, lines):
    Path(path).write_text("\n".join(lines) + "\n")


# RUN
def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(image, parameter_path, cycles, codes_path):
    """One vvp run; returns its wall and CPU time in seconds."""
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    Path(codes_path).unlink(missing_ok=True)
    command = ["nice", "-n", "10", "vvp", "-n", str(image), f"+parameters={parameter_path}",
               f"+cycles={int(cycles)}", f"+codes={codes_path}"]
    start, cpu = time.perf_counter(), _child_cpu()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error}") from error
    seconds, cpu = time.perf_counter() - start, _child_cpu() - cpu
    text = result.stdout + result.stderr
    if result.returncode != 0 or any(line.lstrip().upper().startswith(("FATAL", "ERROR", "VVP ERROR"))
                                     for line in text.splitlines()):
        raise ModelError(f"vvp failed ({result.returncode}):\n{text}")
    return seconds, cpu


def read_codes(path, cycles):
    """y, cancel code and w of each cycle, refusing a short, long or garbled file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != CODES_HEADER:
        raise ModelError(f"{path}: no header line")
    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) != cycles:
        raise ModelError(f"{path}: {len(rows)} cycles for {cycles}")
    y = np.zeros(cycles, dtype=int)
    c = np.zeros(cycles, dtype=int)
    w = np.zeros(cycles)
    for n, row in enumerate(rows):
        fields = row.split()
        try:
            if len(fields) != 3:
                raise ValueError("three fields expected")
            y[n], c[n], w[n] = int(fields[0]), int(fields[1]), float(fields[2])
        except ValueError as error:
            raise ModelError(f"{path}: cycle {n}: {row!r}: {error}") from None
        if not -8 <= y[n] <= 8 or not logic.CODE_MIN <= c[n] <= logic.CODE_MAX or not math.isfinite(w[n]):
            raise ModelError(f"{path}: cycle {n}: {row!r} out of range")
    return y, c, w


def simulate(tones, cycles, parameters=loopmodel.LoopParameters(), words=None, notch_en=True, offsets=None,
             unit_errors=None, segment_errors=None, register_delay=0.0, build_folder=BUILD, run_folder=None):
    """The loop in Icarus; y, c and w as loopmodel.simulate gives them, with the run's wall and CPU time.

    The final state stays in the simulator, so no state is returned.
    """
    lines = parameter_lines(tones, parameters, words, notch_en, offsets, unit_errors, segment_errors,
                            register_delay)
    image = build(build_folder)
    with tempfile.TemporaryDirectory(prefix="svmodel_") as scratch:
        folder = Path(run_folder) if run_folder is not None else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        write_parameters(folder / "parameters.txt", lines)
        seconds, cpu = run(image, folder / "parameters.txt", cycles, folder / "codes.txt")
        y, c, w = read_codes(folder / "codes.txt", cycles)
    return {"y": y, "c": c, "w": w, "seconds": seconds, "cpu_seconds": cpu}


# FIGURES
def figures(y, tone, blocker, record):
    """SNDR of the tone in 1 MHz and the blocker's attenuation, both over the last record of codes."""
    y = np.asarray(y)
    if record > y.size:
        raise ValueError("record longer than the run")
    window = y[-record:]
    return {"sndr_db": measure.sndr_db(window, loopmodel.SAMPLE_RATE, tone.frequency, 1e6),
            "notch_atten_db": loopmodel.attenuation_db(blocker, window, 0)}


def _numbers(text, size, name):
    if text is None:
        return None
    try:
        values = [float(value) for value in text.replace(",", " ").split()]
    except ValueError as error:
        raise SystemExit(f"--{name}: {error}") from None
    if len(values) != size:
        raise SystemExit(f"--{name} needs {size} values")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacnotch.svmodel")
    parser.add_argument("--build", default=str(BUILD), help="folder for the compiled model")
    parser.add_argument("--run", help="folder to keep the parameter and code files")
    parser.add_argument("--cycles", type=int, default=8192)
    parser.add_argument("--record", type=int, default=4096, help="judged codes at the end of the run")
    parser.add_argument("--notch-mhz", type=float, default=12.0)
    parser.add_argument("--notch-off", action="store_true")
    parser.add_argument("--blocker-dbfs", type=float, default=10.0)
    parser.add_argument("--blocker-phase-rad", type=float, default=0.0)
    parser.add_argument("--tone-dbfs", type=float, default=-3.0)
    parser.add_argument("--tone-hz", type=float, default=375e3)
    parser.add_argument("--table", default=str(loopmodel.COEFFICIENT_TABLE))
    for name, default in (("k", 1.0), ("d_m", 0.075), ("d_c", 0.2), ("g_c", 1.0)):
        parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=default)
    parser.add_argument("--register-delay", type=float, default=0.0, help="candidate register, periods")
    parser.add_argument("--tau-ns", type=float, default=70.0)
    parser.add_argument("--offsets", help="16 comparator offsets, quantizer steps")
    parser.add_argument("--unit-errors", help="16 main DAC unit errors, relative")
    parser.add_argument("--segment-errors", help="11 cancellation DAC segment errors, relative")
    parser.add_argument("--compare", action="store_true", help="run the loop model on the same stimulus")
    arguments = parser.parse_args(argv)

    table = loopmodel.read_table(arguments.table)
    notch = round(arguments.notch_mhz, 3)
    if notch not in table:
        raise SystemExit(f"no {notch} MHz setting in {arguments.table}")
    parameters = loopmodel.LoopParameters(arguments.k, arguments.d_m, arguments.d_c, arguments.g_c,
                                          arguments.tau_ns * 1e-9)
    blocker = loopmodel.Tone(loopmodel.dbfs_to_codes(arguments.blocker_dbfs), notch * 1e6,
                             arguments.blocker_phase_rad)
    tone = loopmodel.Tone(loopmodel.dbfs_to_codes(arguments.tone_dbfs), arguments.tone_hz)
    offsets = _numbers(arguments.offsets, COMPARATORS, "offsets")
    unit_errors = _numbers(arguments.unit_errors, COMPARATORS, "unit-errors")
    segment_errors = _numbers(arguments.segment_errors, SEGMENTS, "segment-errors")
    if arguments.compare and (unit_errors is not None or segment_errors is not None):
        raise SystemExit("the loop model has no DAC errors to compare with")

    try:
        run = simulate([blocker, tone], arguments.cycles, parameters, table[notch], not arguments.notch_off,
                       offsets, unit_errors, segment_errors, arguments.register_delay, arguments.build,
                       arguments.run)
        results = figures(run["y"], tone, blocker, arguments.record)
    except (ModelError, ValueError, measure.MeasureError) as error:
        raise SystemExit(f"svmodel: {error}")
    print(f"sndr_db = {results['sndr_db']:.2f}")
    print(f"notch_atten_db = {results['notch_atten_db']:.2f}")
    print(f"vvp_seconds = {run['seconds']:.2f}")
    print(f"vvp_cpu_seconds = {run['cpu_seconds']:.2f}")

    if arguments.compare:
        later = max(parameters.d_c, arguments.register_delay)
        delays = loopmodel.LoopParameters(parameters.k, parameters.d_m, later, parameters.g_c, parameters.tau)
        start = time.perf_counter()
        reference = loopmodel.simulate([blocker, tone], arguments.cycles, delays, table[notch],
                                       not arguments.notch_off, offsets)
        seconds = time.perf_counter() - start
        python = figures(reference["y"], tone, blocker, arguments.record)
        print(f"loop_model_sndr_db = {python['sndr_db']:.2f}")
        print(f"loop_model_notch_atten_db = {python['notch_atten_db']:.2f}")
        print(f"loop_model_seconds = {seconds:.2f}")
        print(f"differing_y = {int(np.sum(reference['y'] != run['y']))}")
        print(f"differing_cancel_code = {int(np.sum(reference['c'] != run['c']))}")
        print(f"largest_w_difference = {float(np.max(np.abs(reference['w'] - run['w']))):.3g}")


if __name__ == "__main__":
    main()
