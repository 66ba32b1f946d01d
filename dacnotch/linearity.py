import math
import re

import numpy as np

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class LinearityError(ValueError):
    pass


# READ-OUT
def read_values(text, names):
    """Values printed by ngspice as 'name = number', for exactly the names asked for."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise LinearityError(f"{name}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise LinearityError(f"{name} is not finite")
        if name in found:
            raise LinearityError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LinearityError("not printed: " + ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else ""))
    return found


def mismatch_header(text, seed=None):
    """The kit header with device mismatch drawn: MC_MM_SWITCH set to 1 and, where a seed is given, that seed.
    A header without the switch or a seed option is refused, since the draw would then be unknown."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", re.M | re.I)
    option = re.compile(r"^\.option\s+seed\s*=\s*(\d+)(.*)$", re.M | re.I)
    if len(switch.findall(text)) != 1:
        raise LinearityError("the header does not set MC_MM_SWITCH exactly once")
    if len(option.findall(text)) != 1:
        raise LinearityError("the header has no single '.option seed' line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    if seed is not None:
        if not isinstance(seed, int) or seed < 1:
            raise LinearityError(f"seed {seed!r} is not a positive integer")
        text = option.sub(lambda match: f".option seed={seed}{match.group(2)}", text)
    return text, int(option.search(text).group(1))


# TRANSFER
def _levels(levels):
    array = np.asarray(levels, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise LinearityError("a transfer needs at least three codes")
    if not np.all(np.isfinite(array)):
        raise LinearityError("a transfer level is not finite")
    return array


def end_point_lsb(levels):
    levels = _levels(levels)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise LinearityError("the transfer does not rise from its first code to its last")
    return lsb


def inl_end_point(levels):
    """INL of each code in LSB against the line through the first and last codes."""
    levels = _levels(levels)
    lsb = end_point_lsb(levels)
    return (levels - levels[0]) / lsb - np.arange(levels.size)


def dnl(levels):
    """Each step less one LSB of the end-point line, in LSB."""
    levels = _levels(levels)
    return np.diff(levels) / end_point_lsb(levels) - 1


def worst(errors):
    """Largest magnitude among the errors."""
    array = np.asarray(errors, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise LinearityError("no finite errors to judge")
    return float(np.max(np.abs(array)))


def unit_sigma_pct(units):
    """Sample standard deviation of the units in percent of their mean."""
    array = np.asarray(units, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise LinearityError("a unit sigma needs at least two units")
    if not np.all(np.isfinite(array)):
        raise LinearityError("a unit is not finite")
    mean = float(np.mean(array))
    if not mean > 0:
        raise LinearityError("the mean unit is not positive")
    return float(np.std(array, ddof=1) / mean * 100)


# SEGMENTED DAC
def segment_signals(on, off):
    """Output change as each segment is steered from the negative to the positive side."""
    on, off = np.asarray(on, dtype=float), np.asarray(off, dtype=float)
    if on.shape != off.shape or on.ndim != 1 or on.size == 0:
        raise LinearityError("segment readings do not pair up")
    if not np.all(np.isfinite(on)) or not np.all(np.isfinite(off)):
        raise LinearityError("a segment reading is not finite")
    signals = on - off
    wrong = np.flatnonzero(signals <= 0)
    if wrong.size:
        raise LinearityError(f"segment {int(wrong[0])} does not move the output towards its positive side")
    return signals


def segment_transfer(signals, patterns):
    """Output level of each switch pattern by superposition of the segment signals."""
    signals = np.asarray(signals, dtype=float)
    levels = []
    for pattern in patterns:
        if not isinstance(pattern, (int, np.integer)) or not 0 <= pattern < 1 << signals.size:
            raise LinearityError(f"pattern {pattern!r} does not fit {signals.size} segments")
        levels.append(sum(signals[bit] for bit in range(signals.size) if pattern >> bit & 1))
    return np.array(levels, dtype=float)

