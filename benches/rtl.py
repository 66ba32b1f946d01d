#!/usr/bin/env python3
import math
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import resonator as rtl_model  # noqa: E402

BUILD = ROOT / "build" / "rtl"
RTL = list(rtl_model.RTL_SOURCES)
SAMPLE_RATE = 64e6
Q = 24
SEED = 20261220


# VECTORS
def notch_poles(frequency):
    radius = 1 - math.pi * frequency / (SAMPLE_RATE * Q)
    angle = 2 * math.pi * frequency / SAMPLE_RATE
    return (rtl_model.quantize_coefficient(2 * radius * math.cos(angle)),
            rtl_model.quantize_coefficient(radius * radius))


def word(value, bits):
    return value & ((1 << bits) - 1)


class Recorder:
    def __init__(self):
        self.model = rtl_model.Resonator()
        self.lines = []
        self.rail_codes = set()
        self.clamped = 0
        self.clears = {0: 0, 1: 0}
        self.overload_edges = set()

    def cycle(self, rst_n, notch_en, coefficients, therm):
        if rst_n:
            error_selected = self.model.error[rtl_model.level(therm) + 8]
            b0 = self.model.b0
            overload = self.model.overload
            self.model.clock(therm, notch_en, *coefficients)
            self.coverage(b0, error_selected)
            self.clears[int(notch_en)] += self.model.cleared
            if self.model.overload != overload:
                self.overload_edges.add(self.model.overload)
        else:
            self.model.reset()
        fields = [rst_n, int(notch_en)] + [word(c, 14) for c in coefficients] + [therm]
        text = " ".join(f"{value:x}" for value in fields)
        self.lines.append(f"{text} {word(self.model.dout, 5):x} {self.model.cand():x} "
                          f"{self.model.overload:x} {int(self.model.cleared):x}")

    def coverage(self, b0, error_selected):
        for i, code in enumerate(self.model.codes()):
            if code in (rtl_model.CODE_MIN, rtl_model.CODE_MAX):
                self.rail_codes.add(code)
                value = b0 * (i - 8) + self.model.p - error_selected
                if abs((code << rtl_model.FRACTION_BITS) - value) > rtl_model.ERROR_LIMIT:
                    self.clamped += 1


def vectors(seed=SEED):
    generator = random.Random(seed)
    recorder = Recorder()

    def random_therm():
        return generator.randrange(1 << 16)

    def random_level():
        return rtl_model.therm_of(generator.randint(-8, 8))

    # reset with random inputs
    for _ in range(3):
        recorder.cycle(0, 1, [generator.randint(-8192, 8191) for _ in range(5)], random_therm())

    # random decisions at several notch settings, all five taps
    for frequency in (4e6, 6.5e6, 8e6, 10e6, 12e6):
        a1, a2 = notch_poles(frequency)
        taps = [generator.randint(-6000, 6000) for _ in range(3)]
        coefficients = [a1, a2] + taps
        walk = 0
        for n in range(400):
            if n % 100 < 50:
                therm = random_level()
            else:
                walk = max(-8, min(8, walk + generator.choice((-2, -1, 0, 1, 2))))
                therm = rtl_model.therm_of(walk)
            recorder.cycle(1, 1, coefficients, therm)

    # comparator words with bubbles and fully random coefficients
    for _ in range(300):
        coefficients = [generator.randint(-8192, 8191) for _ in range(5)]
        for _ in range(generator.randint(1, 4)):
            recorder.cycle(1, 1, coefficients, random_therm())

    # halves and quarters, so that both roundings meet exact ties
    for coefficients in ([2048, 0, 2048, 0, 0], [1024, -2048, 2048, 1024, -3072]):
        for _ in range(100):
            recorder.cycle(1, 1, coefficients, random_level())

    # drive both rails at the 12 MHz resonance
    a1, a2 = notch_poles(12e6)
    coefficients = [a1, a2, 3000, -1500, 700]
    for n in range(300):
        y = round(8 * math.sin(2 * math.pi * 12e6 / SAMPLE_RATE * n))
        if n % 7 == 3:
            y = generator.randint(-8, 8)
        recorder.cycle(1, 1, coefficients, rtl_model.therm_of(y))

    # notch enable toggling and a reset in mid-run
    a1, a2 = notch_poles(8e6)
    coefficients = [a1, a2, 1200, -900, 300]
    for n in range(600):
        notch_en = generator.random() > 0.1 if n < 400 else (n // 37) % 2
        rst_n = 0 if 450 <= n < 453 else 1
        recorder.cycle(rst_n, notch_en, coefficients, random_level())

    # overload monitor and clear
    a1, a2 = notch_poles(10e6)
    coefficients = [a1, a2, 2500, -2000, 400]
    window = rtl_model.WINDOW
    limit = rtl_model.OVERLOAD_LIMIT
    run = rtl_model.CLEAR_RUN

    def quiet(count, notch_en=1):
        for _ in range(count):
            recorder.cycle(1, notch_en, coefficients, rtl_model.therm_of(generator.randint(-7, 7)))

    def burst(levels, notch_en=1):
        for y in levels:
            recorder.cycle(1, notch_en, coefficients, rtl_model.therm_of(y))

    # exactly the limit in one window, then one more, every third cycle so that they leave in turn
    quiet(window)
    for count in (limit, limit + 1):
        for k in range(count):
            burst([8 if k % 2 else -8])
            quiet(2)
        quiet(window)

    # runs one short of the clear and exactly the clear, each sign and both alternating
    for length in (run - 1, run):
        for levels in ([8] * length, [-8] * length, [8, -8] * length, [-8, 8] * length):
            burst(levels[:length])
            quiet(window + 4)

    # a long run clears again at each further run length
    burst([8] * (2 * run + 3))
    quiet(window)

    # clear with the notch disabled, and a run that starts disabled and clears enabled
    burst([-8] * run, notch_en=0)
    quiet(8, notch_en=0)
    burst([8] * (run // 2), notch_en=0)
    burst([8] * (run - run // 2))
    quiet(window)

    # reset in the middle of a run restarts the count
    burst([-8] * (run - 3))
    recorder.cycle(0, 1, coefficients, rtl_model.therm_of(-8))
    recorder.cycle(0, 1, coefficients, rtl_model.therm_of(8))
    burst([-8] * (run - 1))
    quiet(3)
    burst([8] * run)
    quiet(window)

    if recorder.rail_codes != {rtl_model.CODE_MIN, rtl_model.CODE_MAX} or recorder.clamped == 0:
        raise RuntimeError("vectors miss the requantizer rails or the error clamp")
    if recorder.overload_edges != {0, 1} or 0 in recorder.clears.values():
        raise RuntimeError("vectors miss an overload edge or a clear with the notch enabled or disabled")
    return recorder.lines


# BUILD AND RUN
def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{' '.join(map(str, command))} failed, see {log}")
    return result.stdout


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or "FATAL" in text.upper():
        sys.exit(f"{name} not found once in {log}")
    return int(found[0])


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    vector_file = BUILD / "vectors.txt"
    vector_file.write_text("\n".join(vectors()) + "\n")

    benches = {
        "tb_resonator": RTL + ["sim/tb_resonator.sv"],
        "tb_reset": RTL + ["sim/tb_reset.sv"],
        "resonator_cosim": RTL + ["sim/resonator_cosim.sv"],
    }
    for name, sources in benches.items():
        run(["iverilog", "-g2012", "-o", str(BUILD / f"{name}.vvp")] + sources,
            BUILD / f"{name}.compile.log")

    log = BUILD / "tb_resonator.log"
    text = run(["vvp", "-n", str(BUILD / "tb_resonator.vvp"), f"+vectors={vector_file}"], log)
    failures = figure(text, "failures", log)

    log = BUILD / "tb_reset.log"
    text = run(["vvp", "-n", str(BUILD / "tb_reset.vvp")], log)
    unknown_outputs = figure(text, "unknown_outputs", log)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
