# ----------------------------------------------------------------------
# measure.py  waveform and sweep measurements for the benches
# ----------------------------------------------------------------------
"""Measurements on ngspice data: band-pass peak and Q, threshold, harmonics, edges."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (x, [y...])."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# ----------------------------------------------------------------------
# Band-pass response
# ----------------------------------------------------------------------

def _crossing(x, y, level, start, step):
    index = start
    while 0 <= index + step < len(y):
        following = index + step
        if (y[index] - level) * (y[following] - level) <= 0:
            fraction = (level - y[index]) / (y[following] - y[index])
            return math.exp(math.log(x[index]) + fraction * (math.log(x[following]) - math.log(x[index])))
        index = following
    return None


def bandpass(frequency, magnitude):
    """Centre frequency, Q and peak of a band-pass magnitude sampled on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude, dtype=float))
    if len(frequency) < 5 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency grid must rise and hold five points or more")
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise MeasureError("no peak inside the sweep")

    # parabola through the three points around the peak, in log frequency
    logs = np.log(frequency[peak - 1:peak + 2])
    decibels = 20 * np.log10(magnitude[peak - 1:peak + 2])
    a, b, c = np.polyfit(logs, decibels, 2)
    if a < 0:
        centre = math.exp(-b / (2 * a))
        peak_db = c - b * b / (4 * a)
    else:
        centre, peak_db = frequency[peak], decibels[1]

    level = 10 ** ((peak_db - 3.0103) / 20)
    low = _crossing(frequency, magnitude, level, peak, -1)
    high = _crossing(frequency, magnitude, level, peak, 1)
    if low is None or high is None:
        raise MeasureError("the -3 dB band runs off the sweep")
    return {"f0": centre, "q": centre / (high - low), "peak": 10 ** (peak_db / 20),
            "f_low": low, "f_high": high}


# ----------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------

def threshold(amplitudes, rectified, sink):
    """Amplitude at which the mean rectified current reaches the threshold sink current.

    The rectified mean is linear in amplitude above a small idle value, so the crossing is
    interpolated between the two measured amplitudes that bracket it. Where the current at
    the lowest amplitude already reaches the sink, the channel wakes there, so that amplitude
    is the threshold.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    rectified = np.asarray(rectified, dtype=float)
    if len(amplitudes) != len(rectified) or len(amplitudes) < 2:
        raise MeasureError("need two or more amplitudes with a current each")
    if sink <= 0 or not math.isfinite(sink):
        raise MeasureError(f"threshold current {sink} is not positive")
    order = np.argsort(amplitudes)
    amplitudes, rectified = amplitudes[order], rectified[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes repeat")
    if rectified[0] >= sink:
        return float(amplitudes[0])
    for k in range(len(amplitudes) - 1):
        low, high = rectified[k], rectified[k + 1]
        if low < sink <= high:
            return amplitudes[k] + (sink - low) * (amplitudes[k + 1] - amplitudes[k]) / (high - low)
    raise MeasureError(f"rectified current {rectified.tolist()} never reaches {sink}")


def sine_amplitude(rms, mean):
    """Peak amplitude of a sinusoid riding on a mean, from its rms over whole periods."""
    if not (math.isfinite(rms) and math.isfinite(mean)) or rms < 0:
        raise MeasureError(f"rms {rms} and mean {mean} are not a measurement")
    swing = rms * rms - mean * mean
    if swing <= 0:
        raise MeasureError(f"rms {rms} holds no swing about the mean {mean}")
    return math.sqrt(2.0 * swing)


# ----------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------

def harmonic_rejection(time, signal, fundamental, harmonic=2, periods=None):
    """Fundamental over the given harmonic, in dB, from a whole number of periods at the end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = 1.0 / fundamental
    span = time[-1] - time[0]
    count = int(span / period) if periods is None else periods
    if count < 4 or count * period > span * (1 + 1e-9):
        raise MeasureError(f"the record of {span:g} s holds fewer periods than needed")
    points = 64 * count * harmonic
    uniform = np.linspace(time[-1] - count * period, time[-1], points, endpoint=False)
    samples = np.interp(uniform, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    first, second = spectrum[count], spectrum[harmonic * count]
    if first <= 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(first / max(second, first * 1e-12))


# ----------------------------------------------------------------------
# Edges and averages
# ----------------------------------------------------------------------

def rising_edges(time, signal, level, start=None):
    """Times at which the signal rises through the level, after start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    edges = []
    for k in np.nonzero(~above[:-1] & above[1:])[0]:
        t = time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
        if start is None or t >= start:
            edges.append(float(t))
    return edges


def mean_over(time, signal, start, stop):
    """Time average of a piecewise-linear signal between start and stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))
