import numbers

# WORD LENGTHS
COEFFICIENT_BITS = 14
FRACTION_BITS = 12
K1_BITS = 28            # b1 + a1*b0 at 24 fraction bits
STATE_BITS = 21         # p and u_previous at 12 fraction bits, +/-256 codes
ERROR_LIMIT = 1 << (FRACTION_BITS - 1)
CODE_MIN = -64
CODE_MAX = 63
LEVELS = 17
COMPARATORS = 16
PATTERN_BITS = 11

# logic RTL, in compile order, relative to the project's root
RTL_SOURCES = ("rtl/resonator.sv", "rtl/overload_monitor.sv", "rtl/dacnotch_logic.sv")

# OVERLOAD AND CLEAR
WINDOW = 32             # decisions seen by the overload monitor, the latest included
OVERLOAD_LIMIT = 8      # overload is raised above this count of +/-8 in the window
CLEAR_RUN = 16          # decisions in a row at +/-8 that clear the resonator

REGISTERS = ("a1", "a2", "b0", "b1", "b2", "k1", "p", "u_previous", "y_previous",
             "pattern", "error", "overload", "run", "history")
LISTS = ("pattern", "error", "history")
COEFFICIENTS = ("a1", "a2", "b0", "b1", "b2")


def saturate(value, bits):
    high = (1 << (bits - 1)) - 1
    return max(-high - 1, min(high, value))


def round_shift(value, shift):
    return (value + (1 << (shift - 1))) >> shift


def check_signed(name, value, bits):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    value = int(value)
    if saturate(value, bits) != value:
        raise ValueError(f"{name} = {value} does not fit {bits} bits signed")
    return value


def quantize_coefficient(value):
    """Real coefficient to the 14-bit pin word, refusing values out of range."""
    word = int(round(float(value) * (1 << FRACTION_BITS)))
    return check_signed("coefficient", word, COEFFICIENT_BITS)


# CODES AND PATTERNS
def encode(code):
    """Cancel code to the cdac switch pattern: 7 thermometer units of 16, then 1, 2, 4, 8."""
    check_signed("code", code, 7)
    n = code - CODE_MIN
    return ((1 << (n >> 4)) - 1) | ((n & 15) << 7)


def decode(pattern):
    if not isinstance(pattern, int) or not 0 <= pattern < (1 << PATTERN_BITS):
        raise ValueError(f"pattern {pattern!r} is not an 11-bit word")
    thermometer = pattern & 0x7F
    units = bin(thermometer).count("1")
    if thermometer != (1 << units) - 1:
        raise ValueError(f"pattern {pattern:#05x} has a broken thermometer")
    return 16 * units + (pattern >> 7) + CODE_MIN


IDLE_PATTERN = encode(0)


def level(therm):
    """Decision y in -8..+8 from the comparator word (number of ones less 8)."""
    if not isinstance(therm, numbers.Integral) or not 0 <= therm < (1 << COMPARATORS):
        raise ValueError(f"therm {therm!r} is not a 16-bit word")
    return bin(int(therm)).count("1") - 8


def therm_of(y):
    if not -8 <= y <= 8:
        raise ValueError(f"decision {y} outside -8..+8")
    return (1 << (int(y) + 8)) - 1


# RESONATOR AND MONITOR
class Resonator:
    """Registers and next-state logic of rtl/dacnotch_logic.sv, the resonator with its monitor.

    clock() is one rising edge: it takes the comparator word present during the
    period before the edge and the pins, and updates every register. history holds
    the saturation flags of the last WINDOW decisions, the latest first, and run the
    decisions in a row at +/-8 before the next one. cleared tells whether the last
    edge cleared the resonator after CLEAR_RUN of them.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        for name in COEFFICIENTS:
            setattr(self, name, 0)
        self.k1 = 0
        self.p = 0
        self.u_previous = 0
        self.y_previous = 0
        self.pattern = [IDLE_PATTERN] * LEVELS
        self.error = [0] * LEVELS
        self.overload = 0
        self.run = 0
        self.history = [0] * WINDOW
        self.cleared = False

    @property
    def dout(self):
        return self.y_previous

    def state(self):
        registers = {name: getattr(self, name) for name in REGISTERS}
        for name in LISTS:
            registers[name] = list(registers[name])
        return registers

    def load(self, registers):
        missing = set(REGISTERS) - set(registers)
        if missing:
            raise ValueError(f"state lacks {sorted(missing)}")
        widths = {"k1": K1_BITS, "p": STATE_BITS, "u_previous": STATE_BITS, "y_previous": 5}
        for name in COEFFICIENTS:
            check_signed(name, registers[name], COEFFICIENT_BITS)
        for name, bits in widths.items():
            check_signed(name, registers[name], bits)
        if not -8 <= registers["y_previous"] <= 8:
            raise ValueError("y_previous outside -8..+8")
        if len(registers["pattern"]) != LEVELS or len(registers["error"]) != LEVELS:
            raise ValueError("pattern and error need 17 entries each")
        for pattern in registers["pattern"]:
            decode(pattern)
        for error in registers["error"]:
            check_signed("error", error, 13)
            if abs(error) > ERROR_LIMIT:
                raise ValueError(f"error {error} beyond the clamp")
        history = registers["history"]
        if not isinstance(history, list) or len(history) != WINDOW:
            raise ValueError(f"history needs {WINDOW} flags")
        for name, value in [("overload", registers["overload"])] + [("history", flag) for flag in history]:
            if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value not in (0, 1):
                raise ValueError(f"{name} flag {value!r} is neither 0 nor 1")
        if registers["overload"] != int(sum(history) > OVERLOAD_LIMIT):
            raise ValueError("overload disagrees with the history")
        run = check_signed("run", registers["run"], 6)
        if not 0 <= run < CLEAR_RUN:
            raise ValueError(f"run {run} outside 0..{CLEAR_RUN - 1}")
        for name in REGISTERS:
            value = registers[name]
            setattr(self, name, list(value) if isinstance(value, list) else value)
        self.cleared = False

    def codes(self):
        return [decode(pattern) for pattern in self.pattern]

    def selected(self, therm):
        """Cancel code that the cdac puts out while therm is present."""
        return decode(self.pattern[level(therm) + 8])

    def clock(self, therm, notch_en, a1, a2, b0, b1, b2):
        pins = {"a1": a1, "a2": a2, "b0": b0, "b1": b1, "b2": b2}
        for name, value in pins.items():
            pins[name] = check_signed(name, value, COEFFICIENT_BITS)
        y = level(therm)

        # saturated run and window
        flag = int(abs(y) == 8)
        run = self.run + 1 if flag else 0
        clear = run == CLEAR_RUN
        history = [flag] + self.history[:-1]

        # resonator from registers, y through constants
        accumulator = (self.k1 * y + self.a1 * self.p
                       + ((self.b2 * self.y_previous) << FRACTION_BITS)
                       - self.a2 * self.u_previous)
        p_next = saturate(round_shift(accumulator, FRACTION_BITS), STATE_BITS)
        u_next = saturate(self.b0 * y + self.p, STATE_BITS)
        k1_next = saturate((self.b1 << FRACTION_BITS) + self.a1 * self.b0, K1_BITS)

        # candidates with error feedback
        error_selected = self.error[y + 8]
        pattern_next = []
        error_next = []
        for i in range(LEVELS):
            value = self.b0 * (i - 8) + p_next - error_selected
            code = max(CODE_MIN, min(CODE_MAX, round_shift(value, FRACTION_BITS)))
            error = (code << FRACTION_BITS) - value
            pattern_next.append(encode(code))
            error_next.append(max(-ERROR_LIMIT, min(ERROR_LIMIT, error)))

        if clear or not notch_en:
            p_next = 0
            u_next = 0
            pattern_next = [IDLE_PATTERN] * LEVELS
            error_next = [0] * LEVELS

        self.p = p_next
        self.u_previous = u_next
        self.k1 = k1_next
        self.y_previous = y
        self.pattern = pattern_next
        self.error = error_next
        self.overload = int(sum(history) > OVERLOAD_LIMIT)
        self.run = 0 if clear else run
        self.history = history
        self.cleared = clear
        for name, value in pins.items():
            setattr(self, name, value)

    def cand(self):
        """The 187-bit cand bus as an integer, candidate 0 in the low bits."""
        word = 0
        for i, pattern in enumerate(self.pattern):
            word |= pattern << (PATTERN_BITS * i)
        return word


# STATE FILES
def write_state(path, registers):
    lines = []
    for name in REGISTERS:
        value = registers[name]
        if isinstance(value, list):
            lines.append(f"{name} " + " ".join(str(v) for v in value))
        else:
            lines.append(f"{name} {value}")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read_state(path):
    registers = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if not fields:
                continue
            name, values = fields[0], [int(v) for v in fields[1:]]
            if name not in REGISTERS or name in registers:
                raise ValueError(f"{path}: unexpected register {name}")
            if name in LISTS:
                registers[name] = values
            elif len(values) == 1:
                registers[name] = values[0]
            else:
                raise ValueError(f"{path}: {name} needs one value")
    Resonator().load(registers)
    return registers


def write_coefficients(path, notch_en, words):
    with open(path, "w") as stream:
        stream.write(f"notch_en {int(bool(notch_en))}\n")
        for name in COEFFICIENTS:
            stream.write(f"{name} {check_signed(name, words[name], COEFFICIENT_BITS)}\n")
