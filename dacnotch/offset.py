import math
import re

COMPARATORS = 16
UNMEASURED = 1e8  # the bench presets every read-out to 1e9 before its meas

EVALUATION = re.compile(
    r"^eval\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class OffsetError(Exception):
    pass


def parse_evaluations(text):
    """Evaluations by comparator from 'eval ROUND J VIN REF Y Q' lines.

    VIN and REF are the input and tap differentials at the clock edge, Y the
    comparator's output difference early in regeneration, Q its latched output
    as 0 or 1.
    """
    evaluations = {j: [] for j in range(1, COMPARATORS + 1)}
    for line in text.splitlines():
        if not line.startswith("eval"):
            continue
        match = EVALUATION.match(line.strip())
        if not match:
            raise OffsetError(f"garbled evaluation line: {line!r}")
        j = int(match.group(2))
        if j not in evaluations:
            raise OffsetError(f"no comparator {j}")
        try:
            vin, ref, y, q = (float(match.group(k)) for k in range(3, 7))
        except ValueError:
            raise OffsetError(f"garbled evaluation line: {line!r}") from None
        if not all(math.isfinite(x) for x in (vin, ref, y, q)) or q not in (0.0, 1.0):
            raise OffsetError(f"garbled evaluation line: {line!r}")
        if max(abs(vin), abs(ref), abs(y)) >= UNMEASURED:
            raise OffsetError(f"comparator {j}: a measurement did not trigger: {line!r}")
        evaluations[j].append((vin - ref, y, int(q)))
    return evaluations


def trip_point(evaluations, settled=0.05, widest=None, overlap=0.5e-3):
    """Overdrive where y crosses zero, interpolated inside the tightest bracket of y signs.

    Each evaluation is (overdrive, y, q). Every negative y must lie below every
    positive y, except within `overlap` volts, where y is down in the
    simulator's noise and the middle of the overlap is taken. Where y has grown
    past `settled` the latched q must agree with its sign. A bracket wider
    than `widest` volts fails, since y is compressive and the interpolation
    would be off.
    """
    for overdrive, y, q in evaluations:
        if abs(y) >= settled and q != (y > 0):
            raise OffsetError(f"latched decision disagrees with y at {overdrive:.6f} V")
    low = [e for e in evaluations if e[1] < 0]
    high = [e for e in evaluations if e[1] > 0]
    if not low or not high:
        raise OffsetError("trip point not bracketed")
    below = max(low, key=lambda e: e[0])
    above = min(high, key=lambda e: e[0])
    if below[0] >= above[0]:
        if below[0] - above[0] > overlap:
            raise OffsetError("y not monotonic in the input")
        return (below[0] + above[0]) / 2
    if widest is not None and above[0] - below[0] > widest:
        raise OffsetError(f"bracket {1e3 * (above[0] - below[0]):.1f} mV wide")
    share = -below[1] / (above[1] - below[1])
    return below[0] + share * (above[0] - below[0])


def offsets(evaluations, widest=None):
    """Input-referred offset of each comparator in volts, in comparator order."""
    result = []
    for j in sorted(evaluations):
        try:
            result.append(trip_point(evaluations[j], widest=widest))
        except OffsetError as error:
            raise OffsetError(f"comparator {j}: {error}") from None
    if len(result) != COMPARATORS:
        raise OffsetError(f"{len(result)} comparators, expected {COMPARATORS}")
    return result


def rms(values):
    if not values:
        raise OffsetError("no values")
    return math.sqrt(sum(v * v for v in values) / len(values))


def worst(values):
    if not values:
        raise OffsetError("no values")
    return max(values, key=abs)
