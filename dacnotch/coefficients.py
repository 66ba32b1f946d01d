import os

# one thread, set before NumPy loads its BLAS
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_variable] = "1"

import argparse
import csv
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from dacnotch import resonator as logic
from dacnotch.loopmodel import COEFFICIENT_TABLE, PERIOD, SAMPLE_RATE, LoopParameters, notch_poles

# LIMITS
INBAND_FREQUENCY = 1e6
POLE_RADIUS_LIMIT = 0.95
GAIN_MARGIN_LIMIT = 6.0
ATTENUATION_TARGET = 30.5
DEVIATION_LIMIT = 0.45
BLOCKER_CODES = 8 * 10 ** (10 / 20)     # +10 dBFS
CANCEL_CODE_LIMIT = 48                  # amplitude of 64, the rest for requantization and the in-band signal

# HIGH-PASS
C_DAC = 7.2e-12
R_UNIT = 1e3                            # res_high_po, w 1.41 um, l 3.14 um
R_DAC_UNITS = 6
R_DAC_CHOICES = (4, 5, 6, 7, 8)
RESISTOR_SPREAD = 0.14
RESISTOR_TC1 = 0.514e-3
RESISTOR_TC2 = 1.22e-6
CAPACITOR_SPREAD = 0.115

NOTCH_SETTINGS_MHZ = tuple(4.0 + 0.5 * n for n in range(17))
COLUMNS = ("notch_mhz", "a1", "a2", "b0", "b1", "b2", "attenuation_db", "phase_margin_deg",
           "gain_margin_db", "pole_radius", "inband_deviation_db", "cancel_amplitude_codes",
           "worst_corner", "r_dac_units", "tau_ns")
CORNER_COLUMNS = ("name", "k_low", "k_high", "d_m_low", "d_m_high", "d_c_low", "d_c_high",
                  "g_c", "tau_scale")


@dataclass(frozen=True)
class Corner:
    """One process corner as a box of k and both DAC delays (periods).

    tau_scale is R_DAC*C_DAC at the corner over its nominal value, so that the same
    corner serves any R_DAC.
    """
    name: str
    k: tuple
    d_m: tuple
    d_c: tuple
    g_c: float = 1.0
    tau_scale: float = 1.0

    def __post_init__(self):
        for name in ("k", "d_m", "d_c"):
            low, high = getattr(self, name)
            if not (math.isfinite(low) and math.isfinite(high) and low <= high):
                raise ValueError(f"corner {self.name}: {name} span {low} to {high} is not a span")
        if not self.k[0] > 0:
            raise ValueError(f"corner {self.name}: k must be positive")
        for name in ("d_m", "d_c"):
            low, high = getattr(self, name)
            if not (0 <= low and high < 1):
                raise ValueError(f"corner {self.name}: {name} must lie in [0, 1) period")
        for name in ("g_c", "tau_scale"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"corner {self.name}: {name} must be positive")

    def centre(self, r_dac_units):
        return LoopParameters(k=sum(self.k) / 2, d_m=sum(self.d_m) / 2, d_c=sum(self.d_c) / 2,
                              g_c=self.g_c, tau=self.tau(r_dac_units))

    def tau(self, r_dac_units):
        return r_dac_units * R_UNIT * C_DAC * self.tau_scale

    def points(self, r_dac_units, counts=(2, 2, 2)):
        """LoopParameters on a grid over the box, its vertices included."""
        spans = [np.unique(np.linspace(low, high, count))
                 for (low, high), count in zip((self.k, self.d_m, self.d_c), counts)]
        tau = self.tau(r_dac_units)
        return [LoopParameters(k=float(k), d_m=float(d_m), d_c=float(d_c), g_c=self.g_c, tau=tau)
                for k, d_m, d_c in itertools.product(*spans)]


# CORNERS
# k and the delays are spans until the model bench measures them at each corner; the
# cancellation delay is the flash decision plus the select, the main delay the decision
# alone. tau_scale follows res_high_po and the MIM capacitor with their corners and the
# resistor's temperature coefficients.
K_SPAN = (0.92, 1.05)
MAIN_DELAY_SPAN = (0.025, 0.09)
CANCEL_DELAY_SPAN = (0.025, 0.15)


def tau_scale(resistor, capacitor, temperature):
    rise = temperature - 27
    return ((1 + resistor * RESISTOR_SPREAD) * (1 + RESISTOR_TC1 * rise + RESISTOR_TC2 * rise ** 2)
            * (1 + capacitor * CAPACITOR_SPREAD))


def corner_set():
    return [Corner(name, K_SPAN, MAIN_DELAY_SPAN, CANCEL_DELAY_SPAN, 1.0, tau_scale(*spread))
            for name, spread in (("tt", (0, 0, 27)), ("ss_hot", (1, 1, 105)),
                                 ("ff_cold", (-1, -1, -40)), ("ss_cold", (1, 1, -40)))]


def read_corners(path):
    """Corner table, one row a corner, the typical corner tt first."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = set(CORNER_COLUMNS) - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(sorted(missing))}")
        rows = list(reader)
    corners = []
    for row in rows:
        try:
            values = {name: float(row[name]) for name in CORNER_COLUMNS[1:]}
            corners.append(Corner(row["name"].strip(), (values["k_low"], values["k_high"]),
                                  (values["d_m_low"], values["d_m_high"]),
                                  (values["d_c_low"], values["d_c_high"]),
                                  values["g_c"], values["tau_scale"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: bad corner row {row}") from error
    if not corners or corners[0].name != "tt":
        raise ValueError(f"{path}: the typical corner tt must come first")
    if len({c.name for c in corners}) != len(corners):
        raise ValueError(f"{path}: a corner is named twice")
    return corners


# LOOP EQUATIONS
def hpf_numerator(parameters):
    """Charge per period delivered by the cancellation DAC through the high-pass.

    Returns the numerator in z^-1 (over 1 - alpha z^-1) and alpha, exact for the NRZ
    code switching d_c periods after the edge.
    """
    tau = parameters.tau
    alpha_1 = math.exp(-parameters.d_c * PERIOD / tau)
    alpha_2 = math.exp(-(1 - parameters.d_c) * PERIOD / tau)
    alpha = alpha_1 * alpha_2
    r_1 = 1 - alpha_2
    r_2 = alpha_2 * (1 - alpha_1)
    numerator = np.array([
        tau * (1 - alpha_2),
        tau * (1 - alpha_1) * alpha_2 - alpha * tau * (1 - alpha_2) - tau * (1 - alpha) * r_1,
        -alpha * tau * (1 - alpha_1) * alpha_2 - tau * (1 - alpha) * r_2,
    ]) / PERIOD
    return numerator, alpha


def main_loop(parameters):
    k, d_m = parameters.k, parameters.d_m
    return np.array([1.0, -(1 - k * (1 - d_m)), k * d_m])


# MEASUREMENTS
def phase_margins(gain):
    """Smallest distance in degrees from -1 at the unity-gain crossings of each row; 180 if none.

    gain holds loop gains on a frequency grid fine enough to interpolate linearly, one
    row a loop.
    """
    gain = np.atleast_2d(gain)
    below = gain.real ** 2 + gain.imag ** 2 < 1
    rows, columns = np.nonzero(below[:, :-1] != below[:, 1:])
    before, after = gain[rows, columns], gain[rows, columns + 1]
    magnitude_before = np.log(np.maximum(np.abs(before), 1e-300))
    magnitude_after = np.log(np.maximum(np.abs(after), 1e-300))
    weight = magnitude_before / (magnitude_before - magnitude_after)
    crossing = before + weight * (after - before)
    margins = np.full(len(gain), 180.0)
    np.minimum.at(margins, rows, 180 - np.degrees(np.abs(np.angle(crossing))))
    return margins


def phase_margin(gain):
    return float(phase_margins(np.asarray(gain)[np.newaxis, :])[0])


def nyquist_gain_margins(numerator, denominator):
    """Gain margin in dB at fs/2 of L = N/D, polynomials in z^-1 one row a loop.

    L is real at z = -1. A negative L reaches -1 when scaled by 1/|L|; a positive one
    never does, and its margin is infinite.
    """
    numerator, denominator = np.atleast_2d(numerator), np.atleast_2d(denominator)
    value = (nyquist_value(numerator) / nyquist_value(denominator))
    with np.errstate(divide="ignore"):
        return np.where(value < 0, -20 * np.log10(np.abs(value)), np.inf)


def nyquist_value(polynomial):
    return (polynomial * (-1.0) ** np.arange(polynomial.shape[1])).sum(axis=1)


def pole_radii(characteristic):
    """Largest root magnitude of each row's polynomial in z^-1, leading term first."""
    characteristic = np.atleast_2d(np.asarray(characteristic, dtype=float))
    if np.any(characteristic[:, 0] == 0) or not np.all(np.isfinite(characteristic)):
        raise ValueError("characteristic polynomials need a finite non-zero leading term")
    order = characteristic.shape[1] - 1
    if order == 0:
        return np.zeros(len(characteristic))
    companion = np.zeros((len(characteristic), order, order))
    companion[:, 0, :] = -characteristic[:, 1:] / characteristic[:, :1]
    companion[:, np.arange(1, order), np.arange(order - 1)] = 1
    return np.abs(np.linalg.eigvals(companion)).max(axis=1)


def frequency_grid(frequency, count=1024):
    """Whole band, plus a dense band around the notch where the crossings sit."""
    whole = np.linspace(SAMPLE_RATE / 4096, SAMPLE_RATE / 2, count, endpoint=False)
    dense = np.linspace(0.5 * frequency, min(2.2 * frequency, 0.499 * SAMPLE_RATE), count)
    return np.unique(np.concatenate([whole, dense]))


class Evaluator:
    """Loop responses of one notch setting over a set of loops, with the taps left free.

    points holds (corner name, LoopParameters) pairs; reference is the typical loop that
    the in-band deviation is measured from. Everything but the numerator taps is computed
    once, so that the optimiser only forms B(z) and the closed loops.
    """

    def __init__(self, frequency, poles, points, reference, count=1024):
        self.names = [name for name, _ in points]
        self.parameters = [reference] + [p for _, p in points]
        self.frequencies = np.concatenate([[frequency, INBAND_FREQUENCY], frequency_grid(frequency, count)])
        z_inverse = np.exp(-2j * np.pi * self.frequencies / SAMPLE_RATE)
        self.powers = (np.ones_like(z_inverse), z_inverse, z_inverse ** 2)
        self.denominator = np.array([1.0, -poles["a1"] / 4096, poles["a2"] / 4096])
        omega = 2 * np.pi * self.frequencies * PERIOD
        average = (np.exp(1j * omega) - 1) / (1j * omega)
        resonator = self.polynomial(self.denominator)
        plant, direct, open_parts, feedbacks = [], [], [], []
        for p in self.parameters:
            hpf, alpha = hpf_numerator(p)
            loop = self.polynomial(main_loop(p))
            plant.append(p.k * p.g_c * z_inverse * self.polynomial(hpf)
                         / ((1 - alpha * z_inverse) * resonator * loop))
            direct.append(p.k * average * z_inverse / loop)
            open_parts.append(np.convolve(np.convolve(main_loop(p), [1.0, -alpha]), self.denominator))
            feedbacks.append(p.k * p.g_c * np.convolve([0.0, 1.0], hpf))
        self.plant = np.array(plant)
        self.direct = np.array(direct)
        self.open_part = np.array(open_parts)
        self.feedback = np.array(feedbacks)
        self.cancel = np.abs(1 / resonator[0])

    def polynomial(self, coefficients):
        """Polynomial in z^-1 on the grid, without BLAS so that a run keeps to one thread."""
        return sum(c * power for c, power in zip(coefficients, self.powers))

    def measures(self, taps):
        taps = np.asarray(taps, dtype=float)
        numerator = self.polynomial(taps)
        gain = self.plant * numerator
        transfer = self.direct[:, :2] / (1 + gain[:, :2])
        inband = 20 * np.log10(np.abs(transfer[:, 1]))
        feedback = np.zeros((len(self.feedback), self.feedback.shape[1] + 2))
        for j, tap in enumerate(taps):
            feedback[:, j:j + self.feedback.shape[1]] += tap * self.feedback
        width = max(feedback.shape[1], self.open_part.shape[1])
        characteristic = np.zeros((len(feedback), width))
        characteristic[:, :self.open_part.shape[1]] += self.open_part
        characteristic[:, :feedback.shape[1]] += feedback
        return {
            "attenuation_db": -20 * np.log10(np.abs(transfer[1:, 0])),
            "phase_margin_deg": phase_margins(gain[1:, 2:]),
            "gain_margin_db": nyquist_gain_margins(feedback[1:], self.open_part[1:]),
            "pole_radius": pole_radii(characteristic[1:]),
            "inband_deviation_db": inband[1:] - inband[0],
            "cancel_amplitude_codes": BLOCKER_CODES * self.cancel * np.abs(numerator[0] * transfer[1:, 0]),
        }

    def rows(self, taps):
        measures = self.measures(taps)
        return [dict({"corner": name, "parameters": p},
                     **{key: float(values[i]) for key, values in measures.items()})
                for i, (name, p) in enumerate(zip(self.names, self.parameters[1:]))]


# WORST CASE
MEASURES = ("attenuation_db", "phase_margin_deg", "gain_margin_db", "pole_radius",
            "inband_deviation_db", "cancel_amplitude_codes")
LOWEST = ("attenuation_db", "phase_margin_deg", "gain_margin_db")


def worst(rows):
    """Worst value of each measure, and the corner where it occurs."""
    if not rows:
        raise ValueError("no loops to judge")
    summary = {}
    for name in MEASURES:
        if name in LOWEST:
            row = min(rows, key=lambda r: r[name])
        elif name == "inband_deviation_db":
            row = max(rows, key=lambda r: abs(r[name]))
        else:
            row = max(rows, key=lambda r: r[name])
        summary[name] = row[name]
        summary[name + "_corner"] = row["corner"]
    return summary


def by_corner(rows):
    names = list(dict.fromkeys(r["corner"] for r in rows))
    return {name: worst([r for r in rows if r["corner"] == name]) for name in names}


def violation(summary):
    """Weighted shortfall against the constraints, in their order of priority; zero when met."""
    return (1e4 * max(0.0, summary["pole_radius"] - POLE_RADIUS_LIMIT)
            + 100 * max(0.0, GAIN_MARGIN_LIMIT - summary["gain_margin_db"])
            + 10 * max(0.0, ATTENUATION_TARGET - summary["attenuation_db"])
            + 100 * max(0.0, abs(summary["inband_deviation_db"]) - DEVIATION_LIMIT))


def unmet(summary):
    failures = []
    if summary["pole_radius"] > POLE_RADIUS_LIMIT:
        failures.append(f"pole radius {summary['pole_radius']:.4f} above {POLE_RADIUS_LIMIT}")
    if summary["gain_margin_db"] < GAIN_MARGIN_LIMIT:
        failures.append(f"gain margin at fs/2 {summary['gain_margin_db']:.2f} dB under {GAIN_MARGIN_LIMIT}")
    if summary["attenuation_db"] < ATTENUATION_TARGET:
        failures.append(f"attenuation {summary['attenuation_db']:.2f} dB under {ATTENUATION_TARGET}")
    if abs(summary["inband_deviation_db"]) > DEVIATION_LIMIT:
        failures.append(f"in-band deviation {summary['inband_deviation_db']:+.3f} dB beyond {DEVIATION_LIMIT}")
    return failures


# DESIGN
SEARCH_GRID = (2, 2, 2)
SEARCH_FREQUENCIES = 256
CHECK_GRID = (5, 3, 6)


def pole_words(frequency):
    a1, a2 = notch_poles(frequency)
    return {"a1": logic.quantize_coefficient(a1), "a2": logic.quantize_coefficient(a2)}


def box(corners, r_dac_units, counts):
    return [(c.name, p) for c in corners for p in c.points(r_dac_units, counts)]


def evaluator(frequency, corners, r_dac_units, counts=CHECK_GRID):
    """The in-band deviation is taken from the centre of the typical corner's box."""
    return Evaluator(frequency, pole_words(frequency), box(corners, r_dac_units, counts),
                     corners[0].centre(r_dac_units))


def cost(taps, evaluator):
    """Constraints in order of priority, then phase margin; feasible points score below zero."""
    words = np.round(np.asarray(taps) * 4096)
    if np.any(np.abs(words) > 8191):
        return 1e6
    measures = evaluator.measures(words / 4096)
    summary = {name: (np.min(values) if name in LOWEST else np.max(values))
               for name, values in measures.items()}
    summary["inband_deviation_db"] = np.max(np.abs(measures["inband_deviation_db"]))
    penalty = violation(summary)
    if penalty > 0:
        return 1000 + penalty
    return -summary["phase_margin_deg"]


def design(frequency, corners=None, r_dac_units=R_DAC_UNITS, seed=1):
    """Taps of one setting over every corner's box; returns the words and the rows at the check grid."""
    if not 1e6 < frequency < SAMPLE_RATE / 2:
        raise ValueError("notch frequency out of range")
    corners = corner_set() if corners is None else corners
    poles = pole_words(frequency)
    reference = corners[0].centre(r_dac_units)
    points = box(corners, r_dac_units, SEARCH_GRID)
    checked = evaluator(frequency, corners, r_dac_units)

    # search at the vertices, then again with the worst interior loops of the check grid
    start = None
    generator = np.random.default_rng(seed)
    for _ in range(3):
        search = Evaluator(frequency, poles, points, reference, SEARCH_FREQUENCIES)
        init = ("latinhypercube" if start is None
                else np.vstack([start, generator.uniform(-1.99, 1.99, (29, 3))]))
        result = optimize.differential_evolution(cost, [(-1.99, 1.99)] * 3, args=(search,),
                                                 seed=seed, popsize=10, maxiter=80, tol=1e-7,
                                                 polish=False, init=init)
        start = result.x
        words = integer_search(start, search)
        taps = np.array(words) / 4096
        rows = checked.rows(taps)
        if cost(taps, checked) <= max(cost(taps, search), -180.0) + 1.0:
            break
        points = points + worst_points(rows)

    words = dict(poles, **dict(zip(("b0", "b1", "b2"), words)))
    return words, rows


def integer_search(taps, evaluator):
    best = None
    centre = [int(round(t * 4096)) for t in taps]
    for offsets in np.ndindex(5, 5, 5):
        candidate = [c + o - 2 for c, o in zip(centre, offsets)]
        score = cost(np.array(candidate) / 4096, evaluator)
        if best is None or score < best[0]:
            best = (score, candidate)
    return best[1]


def worst_points(rows):
    picked = {}
    for name in MEASURES[:5]:
        key = (lambda r: abs(r[name])) if name == "inband_deviation_db" else (lambda r: r[name])
        row = (min if name in LOWEST else max)(rows, key=key)
        picked[id(row)] = (row["corner"], row["parameters"])
    return list(picked.values())


def assess(frequency, words, corners=None, r_dac_units=R_DAC_UNITS, counts=CHECK_GRID):
    """Rows of every loop on the check grid of every corner's box, for given words."""
    corners = corner_set() if corners is None else corners
    taps = np.array([words[n] for n in ("b0", "b1", "b2")]) / 2 ** logic.FRACTION_BITS
    return Evaluator(frequency, words, box(corners, r_dac_units, counts),
                     corners[0].centre(r_dac_units)).rows(taps)


# TABLE
def write_table(path, settings, r_dac_units, corners):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tau = corners[0].tau(r_dac_units) * 1e9
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for frequency, words, rows in settings:
            summary = worst(rows)
            writer.writerow([f"{frequency / 1e6:g}"] + [words[n] for n in logic.COEFFICIENTS]
                            + [f"{summary[n]:.3f}" for n in COLUMNS[6:12]]
                            + [worst_corner(summary), r_dac_units, f"{tau:.1f}"])


def worst_corner(summary):
    """Corner of the first unmet constraint, else the corner of the lowest phase margin."""
    for name, failed in (("pole_radius", summary["pole_radius"] > POLE_RADIUS_LIMIT),
                         ("gain_margin_db", summary["gain_margin_db"] < GAIN_MARGIN_LIMIT),
                         ("attenuation_db", summary["attenuation_db"] < ATTENUATION_TARGET),
                         ("inband_deviation_db", abs(summary["inband_deviation_db"]) > DEVIATION_LIMIT)):
        if failed:
            return summary[name + "_corner"]
    return summary["phase_margin_deg_corner"]


def choose_r_dac(corners, choices=R_DAC_CHOICES, settings_mhz=(4.0, 8.0, 12.0)):
    """R_DAC in ladder units that meets every trial setting with the best lowest phase margin."""
    best = None
    for units in choices:
        margins, failures, codes = [], [], []
        for notch in settings_mhz:
            _, rows = design(notch * 1e6, corners, units)
            summary = worst(rows)
            margins.append(summary["phase_margin_deg"])
            codes.append(summary["cancel_amplitude_codes"])
            failures += unmet(summary)
        if max(codes) > CANCEL_CODE_LIMIT:
            failures.append(f"cancel code amplitude {max(codes):.1f} above {CANCEL_CODE_LIMIT}")
        corner_mhz = 1 / (2 * math.pi * corners[0].tau(units)) / 1e6
        print(f"R_DAC {units} units, high-pass corner {corner_mhz:.2f} MHz at tt: phase margin "
              + ", ".join(f"{m:.1f}" for m in margins) + " deg at "
              + ", ".join(f"{n:g}" for n in settings_mhz) + f" MHz, cancel code amplitude {max(codes):.1f}"
              + "".join(f"; {failure}" for failure in failures))
        score = (not failures, min(margins))
        if best is None or score > best[0]:
            best = (score, units)
    return best[1]


def describe(notch, words, rows):
    lines = [f"notch {notch:g} MHz: " + " ".join(f"{n} = {words[n]}" for n in logic.COEFFICIENTS)]
    for name, summary in by_corner(rows).items():
        lines.append(f"  {name:<8} attenuation {summary['attenuation_db']:6.2f} dB  "
                     f"phase margin {summary['phase_margin_deg']:5.1f} deg  "
                     f"pole radius {summary['pole_radius']:.4f}  "
                     f"gain margin at fs/2 {summary['gain_margin_db']:6.2f} dB  "
                     f"in-band {summary['inband_deviation_db']:+6.3f} dB  "
                     f"cancel code amplitude {summary['cancel_amplitude_codes']:5.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dacnotch.coefficients",
        description="Designs the notch coefficients over every corner's box of k and DAC delays. "
                    "Run without settings, it generates the whole table, data/coefficients.csv, "
                    "which is never edited by hand.")
    parser.add_argument("notch_mhz", type=float, nargs="*", help="settings to design and print only")
    parser.add_argument("--table", help="table to write (default data/coefficients.csv for the whole table)")
    parser.add_argument("--corners", help="corner table (name, k, d_m and d_c spans, g_c, tau_scale)")
    parser.add_argument("--r-dac-units", type=int, help="R_DAC in ladder units; chosen when omitted")
    arguments = parser.parse_args(argv)
    if arguments.r_dac_units is not None and arguments.r_dac_units < 1:
        parser.error("R_DAC needs at least one unit")
    corners = read_corners(arguments.corners) if arguments.corners else corner_set()
    settings_mhz = arguments.notch_mhz or NOTCH_SETTINGS_MHZ
    table = arguments.table or (None if arguments.notch_mhz else str(COEFFICIENT_TABLE))

    units = arguments.r_dac_units or choose_r_dac(corners)
    corner_mhz = 1 / (2 * math.pi * corners[0].tau(units)) / 1e6
    print(f"R_DAC = {units} units of {R_UNIT / 1e3:g} kOhm, C_DAC = {C_DAC * 1e12:g} pF, "
          f"high-pass corner {corner_mhz:.2f} MHz at tt")

    settings = []
    failed = False
    for notch in settings_mhz:
        frequency = notch * 1e6
        words, rows = design(frequency, corners, units)
        settings.append((frequency, words, rows))
        print("\n".join(describe(notch, words, rows)))
        failures = unmet(worst(rows))
        if failures:
            failed = True
            print(f"  unmet at {notch:g} MHz: " + "; ".join(failures))
    if table:
        write_table(table, settings, units, corners)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
