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


def crossing_delays(time, reference, signal, threshold, edges_after, last=False, window=None):
    """Delay from each reference edge to a crossing of signal through threshold, either way, before the
    next edge or within the window: the first crossing, or with last the final one (a line that glitches
    before it settles)."""
    time = _finite("time", time)
    signal = _finite("signal", signal)
    side = signal > threshold
    index = np.nonzero(side[:-1] != side[1:])[0]
    if index.size == 0:
        raise MeasureError("signal never crosses the threshold")
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    edges = np.asarray(reference, dtype=float)
    edges = edges[edges >= edges_after]
    delays = []
    for edge, following in zip(edges, np.append(edges[1:], np.inf)):
        if window is not None:
            following = min(following, edge + window)
        later = crossings[(crossings > edge) & (crossings < following)]
        if later.size:
            delays.append((later[-1] if last else later[0]) - edge)
    if not delays:
        raise MeasureError("no crossing follows a reference edge")
    return np.array(delays)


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
