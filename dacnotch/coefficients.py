import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from dacnotch import resonator as logic
from dacnotch.loopmodel import COEFFICIENT_TABLE, PERIOD, SAMPLE_RATE, LoopParameters, notch_poles

INBAND_FREQUENCY = 1e6
POLE_RADIUS_LIMIT = 0.95
ATTENUATION_TARGET = 30.5
DEVIATION_LIMIT = 0.45


@dataclass(frozen=True)
class Corner:
    name: str
    parameters: LoopParameters


def tau_of(corner_frequency):
    return 1 / (2 * math.pi * corner_frequency)


# CORNERS
# HPF corners follow R_DAC*C_DAC with the resistor and MIM corners and temperature; the
# delays are planning values until the model bench measures them. k is taken at both ends
# of its window at every corner, because its direction at a corner is not known yet.
TYPICAL = Corner("tt", LoopParameters(k=1.0, d_m=0.075, d_c=0.2, tau=70e-9))
PHYSICAL = (
    ("ss_hot", 0.1, 0.3, tau_of(1.64e6)),
    ("ff_cold", 0.05, 0.1, tau_of(3.03e6)),
    ("ss_cold", 0.09, 0.25, tau_of(1.77e6)),
)
K_WINDOW = (0.95, 1.05)


def corner_set():
    corners = [TYPICAL]
    for name, d_m, d_c, tau in PHYSICAL:
        for k in K_WINDOW:
            corners.append(Corner(f"{name}_k{k:.2f}", LoopParameters(k=k, d_m=d_m, d_c=d_c, tau=tau)))
    return corners


def read_corners(path):
    """Corner table with columns name, k, d_m, d_c, g_c, tau_ns; the typical corner first."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    corners = []
    for row in rows:
        try:
            parameters = LoopParameters(k=float(row["k"]), d_m=float(row["d_m"]),
                                        d_c=float(row["d_c"]), g_c=float(row["g_c"]),
                                        tau=float(row["tau_ns"]) * 1e-9)
            corners.append(Corner(row["name"], parameters))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: bad corner row {row}") from error
    if not corners or corners[0].name != TYPICAL.name:
        raise ValueError(f"{path}: the typical corner tt must come first")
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


def phase_margin(gain):
    """Smallest distance in degrees from -1 at the unity-gain crossings; 180 if none.

    gain holds the loop gain on a frequency grid fine enough to interpolate linearly.
    """
    magnitude = np.log(np.maximum(np.abs(gain), 1e-300))
    crossings = np.nonzero(np.signbit(magnitude[:-1]) != np.signbit(magnitude[1:]))[0]
    if crossings.size == 0:
        return 180.0
    weight = magnitude[crossings] / (magnitude[crossings] - magnitude[crossings + 1])
    crossing = gain[crossings] + weight * (gain[crossings + 1] - gain[crossings])
    return float(np.min(180 - np.degrees(np.abs(np.angle(crossing)))))


def frequency_grid(frequency):
    """Whole band, plus a dense band around the notch where the crossings sit."""
    whole = np.linspace(SAMPLE_RATE / 4096, SAMPLE_RATE / 2, 2048, endpoint=False)
    dense = np.linspace(0.6 * frequency, min(1.4 * frequency, 0.499 * SAMPLE_RATE), 2048)
    return np.unique(np.concatenate([whole, dense]))


class Evaluator:
    """Loop responses of one notch setting at every corner, with the taps left free.

    Everything but the numerator taps is computed once, so that the optimiser only
    forms B(z) and the closed loop.
    """

    def __init__(self, frequency, poles, corners=None):
        self.corners = corner_set() if corners is None else corners
        if self.corners[0].name != TYPICAL.name:
            raise ValueError("the first corner must be the typical one")
        self.frequencies = np.concatenate([[frequency, INBAND_FREQUENCY], frequency_grid(frequency)])
        z_inverse = np.exp(-2j * np.pi * self.frequencies / SAMPLE_RATE)
        self.powers = (np.ones_like(z_inverse), z_inverse, z_inverse ** 2)
        self.denominator = np.array([1.0, -poles["a1"] / 4096, poles["a2"] / 4096])
        omega = 2 * np.pi * self.frequencies * PERIOD
        average = (np.exp(1j * omega) - 1) / (1j * omega)
        self.plant = []
        self.direct = []
        self.characteristic = []
        for corner in self.corners:
            p = corner.parameters
            hpf, alpha = hpf_numerator(p)
            loop = self.polynomial(main_loop(p))
            self.plant.append(p.k * p.g_c * z_inverse * self.polynomial(hpf)
                              / ((1 - alpha * z_inverse) * self.polynomial(self.denominator) * loop))
            self.direct.append(p.k * average * z_inverse / loop)
            open_part = np.convolve(np.convolve(main_loop(p), [1.0, -alpha]), self.denominator)
            self.characteristic.append((open_part, p.k * p.g_c * np.convolve([0.0, 1.0], hpf)))
        self.plant = np.array(self.plant)
        self.direct = np.array(self.direct)

    def polynomial(self, coefficients):
        """Polynomial in z^-1 on the grid, without BLAS so that a run keeps to one thread."""
        return sum(c * power for c, power in zip(coefficients, self.powers))

    def rows(self, taps):
        taps = np.asarray(taps, dtype=float)
        gain = self.plant * self.polynomial(taps)
        transfer = self.direct / (1 + gain)
        inband = 20 * np.log10(np.abs(transfer[:, 1]))
        rows = []
        for i, corner in enumerate(self.corners):
            open_part, feedback = self.characteristic[i]
            feedback = np.convolve(feedback, taps)
            characteristic = np.zeros(max(len(open_part), len(feedback)))
            characteristic[:len(open_part)] += open_part
            characteristic[:len(feedback)] += feedback
            rows.append({
                "corner": corner.name,
                "attenuation_db": -20 * math.log10(abs(transfer[i, 0])),
                "phase_margin_deg": phase_margin(gain[i, 2:]),
                "inband_deviation_db": inband[i] - inband[0],
                "pole_radius": float(np.max(np.abs(np.roots(characteristic)))),
            })
        return rows


def assess(frequency, words, corners=None):
    """Attenuation, phase margin, in-band deviation and pole radius at each corner."""
    taps = np.array([words[n] for n in ("b0", "b1", "b2")]) / 2 ** logic.FRACTION_BITS
    return Evaluator(frequency, words, corners).rows(taps)


def worst(rows):
    return {
        "attenuation_db": min(r["attenuation_db"] for r in rows),
        "phase_margin_deg": min(r["phase_margin_deg"] for r in rows),
        "inband_deviation_db": max((r["inband_deviation_db"] for r in rows), key=abs),
        "pole_radius": max(r["pole_radius"] for r in rows),
    }


def violation(summary):
    return (1000 * max(0.0, summary["pole_radius"] - POLE_RADIUS_LIMIT)
            + 10 * max(0.0, ATTENUATION_TARGET - summary["attenuation_db"])
            + 100 * max(0.0, abs(summary["inband_deviation_db"]) - DEVIATION_LIMIT))


# DESIGN
def pole_words(frequency):
    a1, a2 = notch_poles(frequency)
    return {"a1": logic.quantize_coefficient(a1), "a2": logic.quantize_coefficient(a2)}


def cost(taps, evaluator):
    """Constraints in order of priority, then phase margin; feasible points score below zero."""
    words = np.round(np.asarray(taps) * 4096)
    if np.any(np.abs(words) > 8191):
        return 1e6
    summary = worst(evaluator.rows(words / 4096))
    penalty = violation(summary)
    if penalty > 0:
        return 1000 + penalty
    return -summary["phase_margin_deg"]


def design(frequency, corners=None, seed=1):
    if not 1e6 < frequency < SAMPLE_RATE / 2:
        raise ValueError("notch frequency out of range")
    corners = corner_set() if corners is None else corners
    poles = pole_words(frequency)
    bounds = [(-1.99, 1.99)] * 3
    evaluator = Evaluator(frequency, poles, corners)
    result = optimize.differential_evolution(cost, bounds, args=(evaluator,),
                                             seed=seed, popsize=15, maxiter=120, tol=1e-7,
                                             polish=False)
    taps = result.x

    # integer search around the rounded taps
    best = None
    centre = [int(round(t * 4096)) for t in taps]
    for offsets in np.ndindex(5, 5, 5):
        candidate = [c + o - 2 for c, o in zip(centre, offsets)]
        score = cost(np.array(candidate) / 4096, evaluator)
        if best is None or score < best[0]:
            best = (score, candidate)
    words = dict(poles, **dict(zip(("b0", "b1", "b2"), best[1])))
    rows = assess(frequency, words, corners)
    return words, rows


# TABLE
def write_table(path, settings):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = ["notch_mhz", "a1", "a2", "b0", "b1", "b2", "attenuation_db", "phase_margin_deg",
             "inband_deviation_db", "pole_radius"]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(names)
        for frequency, words, rows in settings:
            summary = worst(rows)
            writer.writerow([f"{frequency / 1e6:g}"] + [words[n] for n in logic.COEFFICIENTS]
                            + [f"{summary[n]:.3f}" for n in names[6:]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacnotch.coefficients")
    parser.add_argument("notch_mhz", type=float, nargs="+")
    parser.add_argument("--table", default=str(COEFFICIENT_TABLE))
    parser.add_argument("--corners", help="measured corner table instead of the planning set")
    arguments = parser.parse_args(argv)
    corners = read_corners(arguments.corners) if arguments.corners else corner_set()

    settings = []
    failed = False
    for notch in arguments.notch_mhz:
        frequency = notch * 1e6
        words, rows = design(frequency, corners)
        settings.append((frequency, words, rows))
        print(f"notch {notch:g} MHz: " + " ".join(f"{n} = {words[n]}" for n in logic.COEFFICIENTS))
        for row in rows:
            print(f"  {row['corner']:<14} attenuation {row['attenuation_db']:6.2f} dB  "
                  f"phase margin {row['phase_margin_deg']:6.1f} deg  "
                  f"in-band {row['inband_deviation_db']:+6.3f} dB  "
                  f"pole radius {row['pole_radius']:.4f}")
        summary = worst(rows)
        if violation(summary) > 0:
            failed = True
            print(f"  constraints unmet at {notch:g} MHz")
    write_table(arguments.table, settings)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
