"""Waveform measurements for the LO benches."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked of it."""


# Reading wrdata files

def read_wrdata(path, columns=None, min_points=32):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of arrays keyed by column name, always holding "time".
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")

    header = lines[0].split()
    names = [name.lower() for name in header]
    if "time" not in names:
        raise MeasurementError(f"{path}: header has no time column (found {' '.join(header)})")
    wanted = ["time"] + [name.lower() for name in (columns or header) if name.lower() != "time"]
    for name in wanted:
        if name not in names:
            raise MeasurementError(f"{path}: no column {name} (found {' '.join(header)})")

    data = _parse_rows(path, lines, len(names))
    if data.shape[0] < min_points:
        raise MeasurementError(f"{path}: only {data.shape[0]} data rows, need at least {min_points}")

    for index, name in enumerate(names):
        bad = np.flatnonzero(~np.isfinite(data[:, index]))
        if name in wanted and bad.size:
            raise MeasurementError(f"{path}: column {name} holds NaN or inf from data row {bad[0] + 1}")

    time = data[:, names.index("time")]
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.flatnonzero(steps < 0)[0]) + 2
        raise MeasurementError(f"{path}: time goes back at data row {row}")

    # wrdata prints 9 digits, so steps shorter than that repeat a time; keep the first row of each
    kept = np.concatenate(([True], steps > 0))
    if np.count_nonzero(kept) < min_points:
        raise MeasurementError(f"{path}: only {np.count_nonzero(kept)} distinct times, need at least {min_points}")
    return {name: data[kept, names.index(name)] for name in wanted}


def _parse_rows(path, lines, width):
    # Fast path first, then walk the lines only to name the bad one
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        return np.empty((0, width))
    try:
        data = np.loadtxt(rows, ndmin=2)
        if data.shape[1] == width:
            return data
    except ValueError:
        pass

    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} does not parse: {line.strip()[:60]!r}") from None
        if len(fields) != width:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} values, header has {width}")
    raise MeasurementError(f"{path}: data rows do not parse")


# Windows and crossings

def _window_bounds(time, start, stop):
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return start, stop


def zero_crossings(time, values, edge="rising", level=0.0):
    """Times where values cross level on the given edge, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(values, dtype=float) - level
    before, after = shifted[:-1], shifted[1:]
    if edge == "rising":
        index = np.flatnonzero((before < 0) & (after >= 0))
    elif edge == "falling":
        index = np.flatnonzero((before > 0) & (after <= 0))
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, start, stop=None, min_periods=10, edge="rising"):
    """Frequency from the zero crossings inside [start, stop]."""
    start, stop = _window_bounds(time, start, stop)
    crossings = zero_crossings(time, values, edge)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    periods = len(crossings) - 1
    if periods < min_periods:
        raise MeasurementError(
            f"only {max(periods, 0)} whole periods between {start:.4g} s and {stop:.4g} s, need {min_periods}")
    return periods / (crossings[-1] - crossings[0])


def final_frequency(time, values, periods=20, edge="rising"):
    """Frequency over the last given number of periods of the run."""
    crossings = zero_crossings(time, values, edge)
    if len(crossings) < periods + 1:
        raise MeasurementError(f"only {len(crossings)} zero crossings in the run, need {periods + 1}")
    return periods / (crossings[-1] - crossings[-periods - 1])


def edge_time(time, values, fraction=0.5, edge="rising"):
    """First time a step waveform passes the given fraction of its swing."""
    low, high = values[0], values[-1]
    if edge == "falling":
        low, high = high, low
    if not high - low > 1e-6:
        raise MeasurementError(f"no {edge} edge: the waveform runs from {values[0]:.4g} to {values[-1]:.4g}")
    level = values[0] + fraction * (values[-1] - values[0])
    crossings = zero_crossings(time, values, edge, level)
    if not crossings.size:
        raise MeasurementError(f"the waveform never crosses {level:.4g} on a {edge} edge")
    return float(crossings[0])


# Drift

def drift(time, values, start, stop=None, min_periods=10):
    """Relative frequency change from the first half of the window to the second."""
    start, stop = _window_bounds(time, start, stop)
    middle = 0.5 * (start + stop)
    first = frequency(time, values, start, middle, min_periods)
    second = frequency(time, values, middle, stop, min_periods)
    return second / first - 1.0


def check_drift(time, values, start, stop=None, limit=1e-3, min_periods=10):
    change = drift(time, values, start, stop, min_periods)
    if abs(change) > limit:
        raise MeasurementError(
            f"frequency drifts {100 * change:+.3f}% across the window, more than the "
            f"{100 * limit:.3g}% allowed for a settled run")
    return change


# Harmonics

def _periods(time, values, fundamental, start, stop, points_per_period):
    # Trim to whole fundamental periods, since a window holding a half period
    # splits the fundamental between bins and reads it about 3.9 dB low.
    if not (fundamental > 0 and math.isfinite(fundamental)):
        raise MeasurementError(f"fundamental {fundamental!r} Hz is not a positive frequency")
    start, stop = _window_bounds(time, start, stop)
    count = int(math.floor((stop - start) * fundamental + 1e-6))
    if count < 1:
        raise MeasurementError(f"window of {stop - start:.4g} s holds no whole period at {fundamental:.4g} Hz")
    samples = count * points_per_period
    grid = start + np.arange(samples) / (fundamental * points_per_period)
    return np.interp(grid, time, values).reshape(count, points_per_period)


def _phasors(block, harmonic):
    points = block.shape[-1]
    if not 0 <= harmonic < points // 2:
        raise MeasurementError(f"harmonic {harmonic} is beyond the resampled band")
    scale = 1.0 if harmonic == 0 else 2.0
    return scale * np.fft.rfft(block, axis=-1)[..., harmonic] / points


def harmonic_phasor(time, values, fundamental, harmonic, start, stop=None, points_per_period=128):
    """Complex peak amplitude at harmonic times the fundamental, over whole periods."""
    block = _periods(time, values, fundamental, start, stop, points_per_period)
    return complex(np.mean(_phasors(block, harmonic)))


def harmonic_amplitude(time, values, fundamental, harmonic, start, stop=None, points_per_period=128):
    return abs(harmonic_phasor(time, values, fundamental, harmonic, start, stop, points_per_period))


def common_mode_share(time, plus, minus, fundamental, start, stop=None):
    """Vc/Vd of a pair driven in antiphase, at the fundamental: (P + N) / (P - N) of its phasors."""
    one = harmonic_phasor(time, plus, fundamental, 1, start, stop)
    other = harmonic_phasor(time, minus, fundamental, 1, start, stop)
    if not (math.isfinite(abs(one)) and math.isfinite(abs(other))):
        raise MeasurementError("a fundamental of the pair is NaN or infinite")
    if one == other:
        raise MeasurementError("the pair carries no differential signal")
    return (one + other) / (one - other)


def power_dbm(amplitude, load=50.0):
    """Power of a sine of the given peak amplitude into load, in dBm."""
    power = amplitude ** 2 / (2.0 * load)
    if not power > 0:
        raise MeasurementError(f"no power in an amplitude of {amplitude!r} V")
    return 10.0 * math.log10(power / 1e-3)


def harmonic_power_dbm(time, values, fundamental, harmonic, start, stop=None, load=50.0):
    return power_dbm(harmonic_amplitude(time, values, fundamental, harmonic, start, stop), load)


def phase_deg(time, reference, other, fundamental, start, stop=None):
    """Phase by which other leads reference at the fundamental, in [0, 360)."""
    ref = harmonic_phasor(time, reference, fundamental, 1, start, stop)
    sig = harmonic_phasor(time, other, fundamental, 1, start, stop)
    if ref == 0 or sig == 0:
        raise MeasurementError("no fundamental to take a phase from")
    return math.degrees(np.angle(sig / ref)) % 360.0


def check_phase(phase, target=180.0, tolerance=5.0):
    error = (phase - target + 180.0) % 360.0 - 180.0
    if abs(error) > tolerance:
        raise MeasurementError(
            f"phase {phase:.2f} deg lies outside {target:g} +- {tolerance:g} deg "
            "and is not the wanted differential mode")
    return phase


# Envelope and settling

def envelope(time, values, fundamental, start, stop=None, points_per_period=64):
    """Fundamental amplitude in each whole period from start, with the period centres."""
    block = _periods(time, values, fundamental, start, stop, points_per_period)
    centres = start + (np.arange(block.shape[0]) + 0.5) / fundamental
    return centres, np.abs(_phasors(block, 1))


def settling_time(time, values, start, fundamental, fraction=0.9, final_periods=20, floor=0.01):
    """Time from start until the envelope first reaches fraction of its final value.

    The final value is the mean envelope over the last final_periods periods.
    """
    centres, amplitudes = envelope(time, values, fundamental, start)
    if len(amplitudes) <= final_periods:
        raise MeasurementError(f"only {len(amplitudes)} periods after the start, need more than {final_periods}")
    final = float(np.mean(amplitudes[-final_periods:]))
    if final < floor:
        raise MeasurementError(f"no oscillation: final amplitude {final:.3g} V is below {floor:.3g} V")

    target = fraction * final
    reached = np.flatnonzero(amplitudes >= target)
    if not reached.size:
        raise MeasurementError(f"the envelope never reaches {fraction:.0%} of its final {final:.3g} V")
    index = reached[0]
    if index == 0:
        return float(centres[0] - start)

    # Interpolate between period centres, whose spacing is far coarser than the answer
    a0, a1 = amplitudes[index - 1], amplitudes[index]
    t0, t1 = centres[index - 1], centres[index]
    return float(t0 + (target - a0) / (a1 - a0) * (t1 - t0) - start)


# Headroom and gate oxide

def window_values(time, values, start, stop=None):
    """Values at the time points inside [start, stop]."""
    start, stop = _window_bounds(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no time point between {start:.4g} s and {stop:.4g} s")
    return np.asarray(values, dtype=float)[inside]


def settled_extreme(time, values, start, stop=None, largest=False, tolerance=0.01):
    """Lowest (or highest) value over the window, which must agree between its two halves.

    A trough or peak that still moves by more than tolerance (volts) from the first half of the
    window to the second is not settled, and the figure is refused.
    """
    start, stop = _window_bounds(time, start, stop)
    middle = 0.5 * (start + stop)
    pick = np.max if largest else np.min
    first = float(pick(window_values(time, values, start, middle)))
    second = float(pick(window_values(time, values, middle, stop)))
    if not (math.isfinite(first) and math.isfinite(second)):
        raise MeasurementError("the waveform holds NaN or inf in the window")
    if abs(second - first) > tolerance:
        kind = "peak" if largest else "trough"
        raise MeasurementError(
            f"the {kind} moves from {first:.4f} to {second:.4f} V across the window, more than the "
            f"{tolerance:g} V allowed for a settled run")
    return max(first, second) if largest else min(first, second)


def gate_oxide(gate, drain, source, bulk):
    """Gate-oxide voltage at each time point: the largest of |Vg - Vd|, |Vg - Vs| and |Vg - Vb|."""
    gate = np.asarray(gate, dtype=float)
    return np.max([np.abs(gate - np.broadcast_to(np.asarray(terminal, dtype=float), gate.shape))
                   for terminal in (drain, source, bulk)], axis=0)


# Figures over several runs

def worst(figures, largest=True):
    """Name and value of the largest (or smallest) of several named figures."""
    if not figures:
        raise MeasurementError("no figures to pick a worst from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value!r}")
    pick = max if largest else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


def edge_values(frequencies, values, edge):
    """Values interpolated linearly against frequency wherever the curve passes edge."""
    found = []
    for index in range(len(frequencies) - 1):
        f0, f1 = frequencies[index], frequencies[index + 1]
        v0, v1 = values[index], values[index + 1]
        if min(f0, f1) <= edge <= max(f0, f1):
            if f0 == f1:
                found.append(min(v0, v1))
            else:
                found.append(v0 + (edge - f0) / (f1 - f0) * (v1 - v0))
    return found


def span_minimum(frequencies, values, low, high):
    """Lowest value over the points inside [low, high] and at both band edges.

    An edge value is interpolated linearly against frequency between neighbouring
    points that bracket it, since the tuning curve need not be monotonic.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (frequencies >= low) & (frequencies <= high)
    candidates = list(values[inside])
    for edge in (low, high):
        candidates += edge_values(frequencies, values, edge)

    if not candidates:
        raise MeasurementError(
            f"no point covers any part of {low:g} to {high:g} (points lie from "
            f"{frequencies.min():g} to {frequencies.max():g})")
    return float(min(candidates))
