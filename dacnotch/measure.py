import numpy as np

FULL_SCALE_CODES = 8


class MeasureError(ValueError):
    pass


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def read_table(path, columns):
    """Reads an ngspice wrdata file, with one time column or one before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] == 2 * len(columns):
        stride = 2
    elif data.shape[1] == 1 + len(columns):
        stride = 1
    else:
        raise MeasureError(f"{path} has {data.shape[1]} columns for {len(columns)} vectors")
    table = {"time": _finite("time", data[:, 0])}
    for index, name in enumerate(columns):
        table[name] = _finite(name, data[:, stride * index + 1])
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def read_raw(path):
    """An ngspice ASCII raw file of real vectors, as name: array over its points."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    header = {}
    position = 0
    while position < len(lines) and lines[position] not in ("Variables:", "Values:"):
        key, colon, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count") from error
    if header.get("Flags") != "real" or position == len(lines) or lines[position] != "Variables:":
        raise MeasureError(f"{path}: not an ASCII raw file of real vectors")
    names = []
    for line in lines[position + 1:position + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    position += 1 + count
    if position >= len(lines) or lines[position] != "Values:":
        raise MeasureError(f"{path}: no values")
    words = " ".join(lines[position + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    try:
        values = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: values[:, k] for k, name in enumerate(names)}


def read_vcd(path, names):
    """One-bit signals of a VCD file, as name: (times in seconds, levels as '0', '1', 'x' or 'z')."""
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    try:
        words = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    scale = None
    codes = {}
    position = 0
    while position < len(words) and words[position] != "$enddefinitions":
        word = words[position]
        if word == "$timescale":
            text = "".join(words[position + 1:words.index("$end", position)])
            number = text.rstrip("munpfs")
            unit = text[len(number):]
            if unit not in units or not number.isdigit():
                raise MeasureError(f"{path}: timescale {text!r}")
            scale = int(number) * units[unit]
        elif word == "$var":
            if words[position + 2] != "1":
                raise MeasureError(f"{path}: {words[position + 4]} is not one bit wide")
            codes[words[position + 3]] = words[position + 4]
        position += 1
    if scale is None or position == len(words):
        raise MeasureError(f"{path}: no timescale or no end of definitions")
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing[:4])}")
    changes = {name: ([], []) for name in codes.values()}
    now = 0.0
    for word in words[position + 2:]:
        if word.startswith("#"):
            try:
                now = int(word[1:]) * scale
            except ValueError as error:
                raise MeasureError(f"{path}: time {word!r}") from error
        elif word in ("$dumpvars", "$end"):
            continue
        elif word[0] in "01xzXZ" and word[1:] in codes:
            times, levels = changes[codes[word[1:]]]
            times.append(now)
            levels.append(word[0].lower())
        else:
            raise MeasureError(f"{path}: unexpected {word!r}")
    return {name: (np.array(changes[name][0]), changes[name][1]) for name in names}


def level_at(signal, at):
    """Level of a VCD signal just before each time in at."""
    times, levels = signal
    index = np.searchsorted(times, np.asarray(at, dtype=float), side="left") - 1
    if np.any(index < 0):
        raise MeasureError("a time lies before the signal's first value")
    return [levels[k] for k in index]


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold, interpolated."""
    time = _finite("time", time)
    clock = _finite("clock", clock)
    below = clock < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    if index.size == 0:
        raise MeasureError("no rising clock edge")
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    time = _finite("time", time)
    signal = _finite("signal", signal)
    at = np.asarray(at, dtype=float)
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, signal)


def thermometer_codes(levels, threshold):
    """Code y = ones - 8 from the sixteen comparator outputs sampled once a period (rows: samples)."""
    levels = _finite("levels", levels)
    if levels.ndim != 2 or levels.shape[1] != 16:
        raise MeasureError("thermometer needs sixteen columns")
    ones = (levels > threshold).sum(axis=1)
    return ones - 8


def thermometer_bubbles(levels, threshold):
    """Number of samples whose code is not a clean thermometer."""
    bits = (_finite("levels", levels) > threshold).astype(int)
    return int(np.sum(np.any(np.diff(bits, axis=1) > 0, axis=1)))


def overload_cycles(codes, last=100, full=FULL_SCALE_CODES):
    codes = _finite("codes", codes)
    if codes.size < last:
        raise MeasureError(f"{codes.size} codes, fewer than the {last} to judge")
    return int(np.sum(np.abs(codes[-last:]) >= full))


def sine_fit(signal, frequency, rate):
    """Least-squares amplitude, phase and offset of a sine of known frequency."""
    signal = _finite("signal", signal)
    if signal.size < 4:
        raise MeasureError("too few samples for a sine fit")
    if not 0 < frequency < rate / 2:
        raise MeasureError("frequency outside the first Nyquist zone")
    n = np.arange(signal.size)
    omega = 2 * np.pi * frequency / rate
    basis = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones_like(n, dtype=float)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(offset)


def attenuation_db(input_amplitude, output_amplitude):
    if input_amplitude <= 0:
        raise MeasureError("input amplitude must be positive")
    if output_amplitude <= 0:
        raise MeasureError("output amplitude must be positive")
    return float(20 * np.log10(input_amplitude / output_amplitude))


def sndr_db(signal, rate, frequency, band):
    """SNDR in [0, band] of a coherently sampled tone, rectangular window, DC bin left out."""
    signal = _finite("signal", signal)
    count = signal.size
    bin_width = rate / count
    tone = frequency / bin_width
    if abs(tone - round(tone)) > 1e-6:
        raise MeasureError("tone is not on an FFT bin")
    tone = int(round(tone))
    top = int(np.floor(band / bin_width + 1e-9))
    if not 1 <= tone <= top:
        raise MeasureError("tone outside the band")
    spectrum = np.abs(np.fft.rfft(signal - signal.mean())) ** 2
    power = spectrum[tone]
    rest = spectrum[1:top + 1].sum() - power
    if power <= 0:
        raise MeasureError("no tone in the record")
    if rest <= 0:
        raise MeasureError("no noise in the band: the record is not a converter output")
    return float(10 * np.log10(power / rest))


def switch_moves(time, edges, signal, threshold, period):
    """Moves of a switch line in the whole period after each edge.

    Returns, an entry an edge, the delay to the line's last crossing of the threshold (nan where it
    does not cross), the direction of that crossing (+1 rising, -1 falling, 0 none) and the number
    of crossings in the period.
    """
    time = _finite("time", time)
    signal = _finite("signal", signal)
    edges = _finite("edges", edges)
    if not period > 0:
        raise MeasureError("period must be positive")
    if edges.min() < time[0] or edges.max() + period > time[-1]:
        raise MeasureError("a period after an edge lies outside the record")
    side = signal > threshold
    index = np.nonzero(side[:-1] != side[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    rising = side[index + 1]
    delays = np.full(edges.size, np.nan)
    directions = np.zeros(edges.size, dtype=int)
    counts = np.zeros(edges.size, dtype=int)
    for n, edge in enumerate(edges):
        inside = np.nonzero((crossings > edge) & (crossings <= edge + period))[0]
        counts[n] = inside.size
        if inside.size:
            delays[n] = crossings[inside[-1]] - edge
            directions[n] = 1 if rising[inside[-1]] else -1
    return delays, directions, counts


def unreached(time, edges, signal, commanded, period, low, high):
    """Indices of the periods at whose end the line is not at its commanded level: above high when
    commanded 1, below low when commanded 0."""
    commanded = np.asarray(commanded)
    if commanded.shape != np.shape(edges) or not np.all((commanded == 0) | (commanded == 1)):
        raise MeasureError("commanded levels must be 0 or 1, one an edge")
    level = sample(time, signal, np.asarray(edges, dtype=float) + period)
    missed = np.where(commanded == 1, level <= high, level >= low)
    return np.nonzero(missed)[0]


def average_power(time, current, volts, start, stop):
    """Mean power drawn, current flowing out of the supply's positive node counted positive."""
    time = _finite("time", time)
    current = _finite("current", current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window outside the record")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("power window holds too few points")
    energy = np.trapezoid(current[window], time[window]) * volts
    return float(energy / (time[window][-1] - time[window][0]))
