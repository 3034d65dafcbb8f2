"""Measurements of the calibration bench: ngspice output reading, codes, windows, tones."""

import math
import os
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})(?:\s*,\s*({NUMBER}))?\s*$")
MARKER = re.compile(r"^\s*SWEEP\s+(\w+)\s+(\d+)\s*$")


class MeasureError(ValueError):
    """A measurement that has no valid answer."""


# READING NGSPICE OUTPUT

def signoff_environment(environ=None):
    """The run folder, header, netlist and supply that signoff gives a command bench."""
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise MeasureError(f"missing environment {', '.join(missing)}; run through signoff")
    folder = Path(environ["SIGNOFF_DIR"])
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"missing file {path}")
    return folder, header.resolve(), netlist.resolve(), float(environ["SIGNOFF_VDD"])


def read_blocks(text):
    """Blocks of 'name = value' lines after 'SWEEP kind code' markers, as {(kind, code): {name: value}}.

    A value 're,im' (a complex print) becomes complex; a block without values, or a value line
    that is not a number, raises.
    """
    blocks, current = {}, None
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            current = (marker[1], int(marker[2]))
            if current in blocks:
                raise MeasureError(f"block {current} appears twice")
            blocks[current] = {}
            continue
        if current is None or "=" not in line:
            continue
        found = VALUE_LINE.match(line)
        if not found:
            if re.match(r"^\s*\S+\s*=", line):
                raise MeasureError(f"garbled value line in block {current}: {line.strip()!r}")
            continue
        name = found[1].lower()
        value = complex(float(found[2]), float(found[3])) if found[3] is not None else float(found[2])
        blocks[current][name] = value
    if not blocks:
        raise MeasureError("no SWEEP blocks found")
    empty = [key for key, values in blocks.items() if not values]
    if empty:
        raise MeasureError(f"blocks without values: {empty[:3]}")
    return blocks


def sweep_column(blocks, kind, name, codes=32):
    """One value for each code 0..codes-1 from the blocks of a kind; a missing one raises."""
    column = []
    for code in range(codes):
        try:
            column.append(blocks[(kind, code)][name.lower()])
        except KeyError:
            raise MeasureError(f"no {name} in block ({kind}, {code})") from None
    return column


def read_table(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as {name: array}."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or data.size == 0:
        raise MeasureError(f"{path} holds no data")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: the time column does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


# CODES

def decode_code(levels, vdd):
    """Bit levels in volts, most significant first, as an integer; a level between the rails raises."""
    levels = [float(level) for level in levels]
    if not levels:
        raise MeasureError("no bits to decode")
    code = 0
    for level in levels:
        if not math.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd or level < -0.2 * vdd or level > 1.2 * vdd:
            raise MeasureError(f"bit level {level} V is not a logic level at vdd {vdd} V")
        code = 2 * code + (level > 0.5 * vdd)
    return code


def best_code(magnitudes):
    """The code with the least magnitude; of equal ones, the lowest code."""
    values = np.asarray(magnitudes, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"magnitudes are not a list of finite non-negative numbers: {magnitudes!r}")
    return int(np.argmin(values))


def null_code(values):
    """The code nearest to the sign change of a quantity that falls or rises with the code.

    Of the two codes around a sign change, the one with the smaller magnitude; of several sign
    changes, the one whose nearer code has the smallest magnitude. Without a sign change, the end
    code of least magnitude (where a search would stop).
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"values are not a list of two or more finite numbers: {values!r}")
    candidates = []
    for code in range(values.size - 1):
        low, high = values[code], values[code + 1]
        if low == 0 or low * high < 0:
            candidates.append(code if abs(low) <= abs(high) else code + 1)
    if values[-1] == 0:
        candidates.append(values.size - 1)
    if not candidates:
        candidates = [0, values.size - 1]
    return int(min(candidates, key=lambda code: (abs(values[code]), code)))


# WAVEFORMS

def crossing(time, signal, level, rising=True, after=None):
    """The first time after 'after' at which the signal crosses the level in one direction, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = signal[start:] > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    index = start + edges[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def windows(time, int_rst, cal_en, level):
    """The intervals (start, end) where int_rst is low while cal_en is high; one still open at the end raises."""
    time = np.asarray(time, dtype=float)
    active = (np.asarray(int_rst, dtype=float) < level) & (np.asarray(cal_en, dtype=float) > level)
    if active[-1]:
        raise MeasureError("an integration window is still open at the end of the run")
    change = np.flatnonzero(active[1:] != active[:-1]) + 1
    if active[0]:
        raise MeasureError("an integration window is open at the start of the run")
    return [(float(time[opened]), float(time[closed])) for opened, closed in zip(change[0::2], change[1::2])]


def value_at(time, signal, moment):
    """The signal at a moment, interpolated; a moment outside the run raises."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment} is outside the run {time[0]} to {time[-1]}")
    return float(np.interp(moment, time, signal))


def deviation_pct(time, signal, start, end, reference):
    """The largest deviation of the signal inside [start, end] from the reference, in percent of it."""
    if reference == 0 or not math.isfinite(reference):
        raise MeasureError(f"reference {reference} can't scale a deviation")
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError(f"no samples in the window {start} to {end}")
    return float(100 * np.max(np.abs(signal[inside] - reference)) / abs(reference))


def window_mean(time, signal, start, end):
    """The mean of the signal over [start, end], by the trapezoid rule on the interpolated signal."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if not end > start or not time[0] <= start or end > time[-1]:
        raise MeasureError(f"the window {start} to {end} is empty or outside the run {time[0]} to {time[-1]}")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, signal)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"values in the window {start} to {end} are not finite")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (end - start))


def largest_step(values):
    """The largest magnitude of the change between consecutive values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"values are not a list of two or more finite numbers: {values!r}")
    return float(np.max(np.abs(np.diff(values))))


def null_position(values):
    """The fractional code where a quantity that falls or rises with the code changes sign.

    Linear between the two codes around the sign change; of several, the one nearest to a zero
    (as null_code). Without a sign change, None.
    """
    values = np.asarray(values, dtype=float)
    null = null_code(values)
    neighbours = [code for code in (null - 1, null + 1) if 0 <= code < values.size]
    crossings = [code for code in neighbours if values[code] * values[null] <= 0]
    if values[null] == 0:
        return float(null)
    if not crossings:
        return None
    other = min(crossings, key=lambda code: abs(values[code]))
    return float(null + (other - null) * values[null] / (values[null] - values[other]))


def wrong_decisions(trials, values, margin=1.0):
    """Count of (code, keep) trials whose decision is not the sign of values[code].

    keep is True for a positive residual (under-cancellation). Only trials at least `margin`
    codes from the sign change of values count; without a sign change every trial counts.
    """
    values = np.asarray(values, dtype=float)
    null = null_position(values)
    count = 0
    for code, keep in trials:
        if not isinstance(code, (int, np.integer)) or not 0 <= code < values.size:
            raise MeasureError(f"trial code {code!r} is not one of the {values.size} codes")
        if null is not None and abs(code - null) < margin:
            continue
        if bool(keep) != (values[code] > 0):
            count += 1
    return count


# TONES

def tone_phasor(time, signal, frequency, start, periods, points_per_period=200):
    """The complex peak amplitude of a tone, by a DFT over whole periods from start.

    The signal is first interpolated onto a uniform grid of points_per_period points a period.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"periods must be a whole number, not {periods}")
    end = start + periods / frequency
    if start < time[0] or end > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start} to {end} is outside the run {time[0]} to {time[-1]}")
    count = int(periods * points_per_period)
    grid = start + np.arange(count) * (end - start) / count
    samples = np.interp(grid, time, signal)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start))))


def improvement_db(victim, baseline):
    """20 log10 of the baseline's amplitude over the guarded victim's."""
    victim, baseline = abs(victim), abs(baseline)
    if victim == 0 or baseline == 0 or not math.isfinite(victim) or not math.isfinite(baseline):
        raise MeasureError(f"amplitudes {baseline} and {victim} give no ratio")
    return 20 * math.log10(baseline / victim)


def worst(values):
    """The (key, value) of the least value in a dict; of equal ones, the first."""
    if not values:
        raise MeasureError("nothing to choose the worst from")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"values of {bad} are not finite")
    key = min(values, key=lambda name: values[name])
    return key, values[key]
