# ==============================================================================
# measure.py  Waveform and sweep measurements for the NISCAL benches
# ==============================================================================

import math
import re

import numpy as np


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 1 + len(names):
        raise MeasureError(f"{path}: expected {1 + len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, {name: data[:, k + 1] for k, name in enumerate(names)}


RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def parse_results(text, keys):
    """The last value printed as 'key = number' for every key asked for."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) in keys:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"garbled value in line: {line!r}") from error
            if not math.isfinite(value):
                raise MeasureError(f"non-finite value in line: {line!r}")
            found[match.group(1)] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def _crossing_edges(time, value, level, rising):
    """Sample indices k with a crossing of level between k and k + 1, and the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("a crossing needs a record of two or more points")
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return time, value, edges


def _interpolate(time, value, level, edges):
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def first_crossing(time, value, level, after=0.0, rising=True):
    """Interpolated time at which value first crosses level after a given time.

    The first crossing whose later sample lies at or after the given time counts.
    """
    time, value, edges = _crossing_edges(time, value, level, rising)
    edges = edges[edges + 1 >= np.searchsorted(time, after)]
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    return float(_interpolate(time, value, level, edges[:1])[0])


def crossings(time, value, level, rising=True):
    """Interpolated times of every crossing of level in one direction."""
    time, value, edges = _crossing_edges(time, value, level, rising)
    return _interpolate(time, value, level, edges)


def strobe_times(time, strobe, track, level, count, after=0.0, before=0.2e-9):
    """Read time of each decision's straight strobe, just before it rises.

    The straight strobe is the first after each track opening (the two may
    share an edge), so a read there gives what the comparator was asked.
    """
    openings = crossings(time, track, level, rising=False)
    openings = openings[openings > after]
    strobes = crossings(time, strobe, level, rising=True)
    if len(openings) != count:
        raise MeasureError(f"expected {count} track openings, found {len(openings)}")
    times = []
    for opening in openings:
        later = strobes[strobes >= opening - before]
        if len(later) == 0:
            raise MeasureError(f"no strobe after the track opening at {opening:.4g} s")
        times.append(max(later[0] - before, opening))
    return np.array(times)


def strobe_differences(time, hold, prev, strobe, track, level, count, after=0.0, before=0.2e-9):
    """hold less prev at each decision's straight strobe."""
    at = strobe_times(time, strobe, track, level, count, after, before)
    return [float(value) for value in np.interp(at, time, hold) - np.interp(at, time, prev)]


def spread(values):
    """Largest less smallest of a set of finite values."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to take the spread of")
    return max(values) - min(values)


TIMEPOINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)


def transient_points(text):
    """Time points of the last transient, from ngspice's 'rusage all' report."""
    found = TIMEPOINTS.findall(text)
    if not found:
        raise MeasureError("no 'Transient timepoints' line in the simulator output")
    try:
        points = int(found[-1])
    except ValueError as error:
        raise MeasureError(f"garbled time-point count: {found[-1]!r}") from error
    if points <= 0:
        raise MeasureError(f"no transient time points: {points}")
    return points


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to pick the worst from")
    return max(values, key=abs)


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone over a whole number of periods in [start, stop]."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError("window shorter than one period")
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise MeasureError("window outside the record")
    samples = periods * 64
    grid = start + np.arange(samples) / (64 * frequency)
    wave = np.interp(grid, time, value)
    phase = np.exp(-2j * math.pi * frequency * (grid - start))
    return 2 * abs(np.mean((wave - np.mean(wave)) * phase))


def window_mean(time, value, start, stop):
    """Time average of a piecewise linear record over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the record")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def bits_to_code(levels, vdd):
    """Code from bit voltages, least significant bit first."""
    code = 0
    for weight, level in enumerate(levels):
        if level > 0.8 * vdd:
            code |= 1 << weight
        elif level > 0.2 * vdd:
            raise MeasureError(f"bit {weight} at {level:.3f} V is neither 0 nor 1")
    return code


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

def db20(ratio):
    if ratio <= 0:
        raise MeasureError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


def parse_sweep(text):
    """Gain and worst S11 of every code from the 'sweep code gain s11' lines."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("sweep "):
            fields = line.split()
            if len(fields) != 4:
                raise MeasureError(f"garbled sweep line: {line!r}")
            try:
                code, gain, s11 = float(fields[1]), float(fields[2]), float(fields[3])
            except ValueError as error:
                raise MeasureError(f"garbled sweep line: {line!r}") from error
            if not code.is_integer() or int(code) in rows:
                raise MeasureError(f"sweep line with a bad or repeated code: {line!r}")
            rows[int(code)] = (gain, s11)
    if sorted(rows) != list(range(32)):
        raise MeasureError(f"sweep has codes {sorted(rows)}")
    return [rows[c][0] for c in range(32)], [rows[c][1] for c in range(32)]


def sweep_arrays(gain_db, s11_max_db):
    gain = np.asarray(gain_db, dtype=float)
    s11 = np.asarray(s11_max_db, dtype=float)
    if gain.shape != (32,) or s11.shape != (32,):
        raise MeasureError("a sweep needs 32 codes of gain and of S11")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(s11))):
        raise MeasureError("the sweep holds non-finite values")
    return gain, s11


def checked_code(code):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code < 32:
        raise MeasureError(f"a code is an integer from 0 to 31, not {code!r}")
    return int(code)


def sweep_at(gain_db, s11_max_db, code):
    """Gain and worst S11 of the sweep at one code."""
    gain, s11 = sweep_arrays(gain_db, s11_max_db)
    code = checked_code(code)
    return float(gain[code]), float(s11[code])


def code_sweep_figures(gain_db, s11_max_db, cal_code, plateau_db=0.3):
    """Calibration loss, peak and best-match codes and the plateau's worst S11."""
    gain, s11 = sweep_arrays(gain_db, s11_max_db)
    cal_code = checked_code(cal_code)
    peak = int(np.argmax(gain))
    plateau = gain >= gain[peak] - plateau_db
    return {
        "cal_loss_db": float(gain[peak] - gain[cal_code]),
        "peak_code": peak,
        "best_s11_code": int(np.argmin(s11)),
        "plateau_s11_max_db": float(np.max(s11[plateau])),
    }
