import math
import re
from collections import namedtuple
from statistics import median

from dacnotch.offset import COMPARATORS, UNMEASURED, OffsetError

# every round tests comparators 2 to 16 and then 1, so each one follows a comparator below it and 1
# follows one above it
ORDER = list(range(2, COMPARATORS + 1)) + [1]

EVALUATION = re.compile(r"^eval\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# overdrive at the clock edge, output difference early and late in regeneration, latched decision
Reading = namedtuple("Reading", "overdrive early late latched")


def parse_evaluations(text):
    """Tests by comparator from 'eval EDGE J VIN REF EARLY LATE Q' lines.

    VIN and REF are the input and tap differentials at the clock edge, EARLY and
    LATE the comparator's output difference at two points of its regeneration,
    Q its latched output at the end of the decision window as 0 or 1.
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
            vin, ref, early, late, q = (float(match.group(k)) for k in range(3, 8))
        except ValueError:
            raise OffsetError(f"garbled evaluation line: {line!r}") from None
        if not all(math.isfinite(x) for x in (vin, ref, early, late, q)) or q not in (0.0, 1.0):
            raise OffsetError(f"garbled evaluation line: {line!r}")
        if max(abs(vin), abs(ref), abs(early), abs(late)) >= UNMEASURED:
            raise OffsetError(f"comparator {j}: a measurement did not trigger: {line!r}")
        evaluations[j].append(Reading(vin - ref, early, late, int(q)))
    return evaluations


# LATCHED BRACKET
def bracket(tests, widest):
    """Highest overdrive that latched 0 and lowest that latched 1. Every 0 must lie below every 1, and the
    two no more than widest volts apart."""
    zeros = [t.overdrive for t in tests if t.latched == 0]
    ones = [t.overdrive for t in tests if t.latched == 1]
    if not zeros or not ones:
        raise OffsetError(f"trip not bracketed: {len(zeros)} tests latched 0, {len(ones)} latched 1")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise OffsetError(f"latched outcomes out of order: 0 at {1e3 * below:+.3f} mV, 1 at {1e3 * above:+.3f} mV")
    if above - below > widest:
        raise OffsetError(f"bracket {1e3 * (above - below):.2f} mV wide, more than {1e3 * widest:.2f} mV")
    return below, above


def trip_point(tests, widest):
    """Middle of the latched bracket."""
    below, above = bracket(tests, widest)
    return (below + above) / 2


def offsets(evaluations, widest):
    """Input-referred offset of each comparator in volts, in comparator order."""
    missing = [j for j in range(1, COMPARATORS + 1) if not evaluations.get(j)]
    if missing:
        raise OffsetError("no test of comparator " + ", ".join(str(j) for j in missing))
    result = []
    for j in range(1, COMPARATORS + 1):
        try:
            result.append(trip_point(evaluations[j], widest))
        except OffsetError as error:
            raise OffsetError(f"comparator {j}: {error}") from None
    return result


def widest_bracket(evaluations, widest):
    return max(b - a for a, b in (bracket(evaluations[j], widest) for j in range(1, COMPARATORS + 1)))


# STEERING
def secant_slope(tests):
    """Slope of the late read-out between the two tests nearest its zero, or None."""
    nearest = sorted(tests, key=lambda t: abs(t.late))[:2]
    if len(nearest) < 2 or nearest[0].overdrive == nearest[1].overdrive:
        return None
    slope = (nearest[0].late - nearest[1].late) / (nearest[0].overdrive - nearest[1].overdrive)
    return slope if slope > 0 else None


def typical_slope(evaluations, default):
    """Median secant slope of the late read-out over the comparators tested twice."""
    slopes = [s for s in (secant_slope(tests) for tests in evaluations.values()) if s is not None]
    return median(slopes) if slopes else default


def late_zero(tests):
    """Overdrive where the late read-out crosses zero, between the nearest tests on either side of it, or
    None while all lie on one side."""
    negative = [t for t in tests if t.late < 0]
    positive = [t for t in tests if t.late > 0]
    if not negative or not positive:
        return None
    low = max(negative, key=lambda t: t.overdrive)
    high = min(positive, key=lambda t: t.overdrive)
    if low.overdrive >= high.overdrive:
        return (low.overdrive + high.overdrive) / 2
    return low.overdrive - low.late * (high.overdrive - low.overdrive) / (high.late - low.late)


def typical_shift(evaluations, span, slope=None, linear=0.1):
    """Distance from the late read-out's zero to the latched trip, common to the comparators: the
    latch still gathers offset after the late read-out. Each test within span of its comparator's zero
    is a point at that distance, latched 1 above the trip and 0 below; the shift is the threshold that
    leaves fewest points on the wrong side, and 0 before any test qualifies. A comparator whose tests
    all lie on one side of the zero places it by the slope, once its nearest read-out is within linear
    volts of zero."""
    points = []
    for tests in evaluations.values():
        zero = late_zero(tests)
        nearest = min(tests, key=lambda t: abs(t.late)) if tests else None
        if zero is None and slope and nearest is not None and abs(nearest.late) <= linear:
            zero = nearest.overdrive - nearest.late / (secant_slope(tests) or slope)
        if zero is not None:
            points += [(t.overdrive - zero, t.latched) for t in tests if abs(t.overdrive - zero) <= span]
    if not points:
        return 0.0
    points.sort()
    wrong = sum(1 for _, q in points if q == 0)  # threshold below every point: the zeros are wrong
    best, where = wrong, [points[0][0] - 1e-4]
    for k, (distance, q) in enumerate(points):
        wrong += -1 if q == 0 else 1
        following = points[k + 1][0] if k + 1 < len(points) else distance + 1e-4
        if wrong < best:
            best, where = wrong, [(distance + following) / 2]
        elif wrong == best:
            where.append((distance + following) / 2)
    return median(where)


def estimate(tests, slope, shift, largest_step):
    """Where the latch trips as far as the late read-out tells: its zero, from the tests on either side of
    it or else by a step from the nearest test along its secant or the given slope, moved by shift."""
    zero = late_zero(tests)
    if zero is None:
        nearest = min(tests, key=lambda t: abs(t.late))
        step = -nearest.late / (secant_slope(tests) or slope)
        zero = nearest.overdrive + max(-largest_step, min(largest_step, step))
    return zero + shift


def next_overdrive(tests, width, target, margin, closing):
    """Overdrive of the next test of a comparator aimed at target, or None once its latched bracket is no
    wider than width.

    With an end of the bracket within (1 - margin) * width of the target, the test goes closing * width
    from that end, across the target; otherwise it goes to the target itself, where the read-out is then
    near zero and exact. closing is under 1 so that the landing error of the input leaves the bracket
    within width.
    """
    zeros = [t.overdrive for t in tests if t.latched == 0]
    ones = [t.overdrive for t in tests if t.latched == 1]
    below = max(zeros) if zeros else None
    above = min(ones) if ones else None
    if below is not None and above is not None:
        if below >= above:
            raise OffsetError(f"latched outcomes out of order: 0 at {1e3 * below:+.3f} mV, "
                              f"1 at {1e3 * above:+.3f} mV")
        if above - below <= width:
            return None
    inside = 0.05 * width
    if below is not None and above is not None and above - below > 2 * width:
        # a read-out that has failed to steer must not creep along one end of a wide bracket
        inside = (above - below) / 4
    if below is not None:
        target = max(target, below + inside)
    if above is not None:
        target = min(target, above - inside)
    if above is not None and above - target <= (1 - margin) * width:
        return above - closing * width
    if below is not None and target - below <= (1 - margin) * width:
        return below + closing * width
    return target


def predecessor(j):
    return ORDER[ORDER.index(j) - 1]


class Search:
    """Which comparator each clock edge tests, and at what overdrive.

    Rounds run through ORDER over the comparators not yet bracketed. A test of comparator j must follow
    edges at its two predecessors in ORDER, so that the ladder and j's latch start each test alike: the
    kick of a large input step still moved the outer taps by 1 mV two edges later, and a test after one
    latched out of order. It must also fall on the parity of edge that j had in the first round: qref's
    two capacitors alternate, and the simulated trip differs between odd and even edges. Where the edges
    before break either rule, the predecessors run first: as tests if they keep the rules themselves and
    are not yet bracketed, else as fillers at their estimates, whose results are logged but take no part
    in any bracket.
    """

    def __init__(self, width, slope, margin, closing, largest_step, most_tests, most_edges):
        self.width = width
        self.default_slope = slope
        self.margin = margin
        self.closing = closing
        self.largest_step = largest_step
        self.most_tests = most_tests
        self.most_edges = most_edges
        self.tests = {j: [] for j in range(1, COMPARATORS + 1)}
        self.edges = []  # (comparator, kind) of every planned edge, kind 'test' or 'fill'
        self.queue = []

    def parity(self, j):
        return (ORDER.index(j) + 1) % 2

    def target(self, j):
        slope = typical_slope(self.tests, self.default_slope)
        shift = typical_shift(self.tests, 4 * self.width, slope)
        tests = self.tests[j]
        if tests:
            return estimate(tests, slope, shift, self.largest_step)
        # the offsets share a common part: start from the median estimate of those tested
        guesses = [estimate(t, slope, shift, self.largest_step) for t in self.tests.values() if t]
        guess = median(guesses) if guesses else 0.0
        return max(-self.largest_step, min(self.largest_step, guess))

    def overdrive(self, j):
        target = self.target(j)
        if not self.tests[j]:
            return target
        return next_overdrive(self.tests[j], self.width, target, self.margin, self.closing)

    def finished(self, j):
        return bool(self.tests[j]) and self.overdrive(j) is None

    def record(self, edge, test):
        """Result of an edge; a filler's is dropped."""
        j, kind = self.edges[edge - 1]
        if kind != "test":
            return
        self.tests[j].append(test)
        if len(self.tests[j]) >= self.most_tests and not self.finished(j):
            raise OffsetError(f"comparator {j}: no latched bracket of {1e3 * self.width:.2f} mV "
                              f"in {self.most_tests} tests")

    def ready(self, j):
        edge = len(self.edges) + 1
        if edge % 2 != self.parity(j):
            return False
        before = [k for k, _ in self.edges[-2:]]
        return before == [predecessor(predecessor(j)), predecessor(j)][-len(before):] if before else True

    def plan(self):
        """(comparator, overdrive, kind) of the next edge, or None once every comparator is bracketed."""
        while self.queue and self.finished(self.queue[0]):
            self.queue.pop(0)
        if not self.queue:
            self.queue = [j for j in ORDER if not self.finished(j)]
            if not self.queue:
                return None
        if len(self.edges) >= self.most_edges:
            raise OffsetError(f"comparators {', '.join(str(j) for j in self.queue)} not bracketed "
                              f"within {self.most_edges} edges")
        j = self.queue[0]
        if not self.ready(j):
            # lead in along ORDER: j's two predecessors, the first on j's own parity
            previous = predecessor(j)
            lead = [predecessor(predecessor(previous)), predecessor(previous), previous]
            if self.edges and self.edges[-1][0] == lead[1] and (len(self.edges) + 1) % 2 == self.parity(previous):
                j = previous
            elif (len(self.edges) + 1) % 2 == self.parity(lead[1]):
                j = lead[1]
            else:
                j = lead[0]
            if self.finished(j) or not self.ready(j):
                self.edges.append((j, "fill"))
                return j, self.target(j), "fill"
        if j in self.queue:
            self.queue.remove(j)
        self.edges.append((j, "test"))
        return j, self.overdrive(j), "test"
