# ============================================================================
# readout.py                 Sample extraction and transfer arithmetic
# ============================================================================

import bisect
import math
import re


class MeasurementError(Exception):
    pass

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------


def read_columns(path, names):
    """ngspice wrdata output: each vector as a time and value column pair."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no waveform")
    time = [row[0] for row in rows]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: [row[2 * i + 1] for row in rows] for i, name in enumerate(names)}


def falling_edges(time, values, threshold):
    """Index of the last point above threshold before each falling crossing."""
    return [i for i in range(len(values) - 1) if values[i] >= threshold > values[i + 1]]


def rising_edges(time, values, threshold):
    return [i + 1 for i in range(len(values) - 1) if values[i] < threshold <= values[i + 1]]


def crossing_time(time, values, index, threshold):
    """Time at which the segment ending at index crosses threshold, by linear interpolation."""
    if index <= 0:
        return time[0]
    v0, v1 = values[index - 1], values[index]
    if v1 == v0:
        return time[index]
    fraction = (threshold - v0) / (v1 - v0)
    return time[index - 1] + min(max(fraction, 0.0), 1.0) * (time[index] - time[index - 1])


def rising_times(time, values, threshold):
    return [crossing_time(time, values, i, threshold) for i in rising_edges(time, values, threshold)]


def falling_times(time, values, threshold):
    return [crossing_time(time, values, i + 1, threshold) for i in falling_edges(time, values, threshold)]


def value_at(time, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"t = {when:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    high = bisect.bisect_left(time, when)
    if high == 0 or time[high] == when:
        return values[high]
    low = high - 1
    fraction = (when - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def average(time, values, start, stop):
    """Mean of a waveform from start to stop, trapezoids on the simulator's own points."""
    if stop <= start:
        raise MeasurementError("an average needs a window that ends after it starts")
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    points = [(start, value_at(time, values, start))] + inside + [(stop, value_at(time, values, stop))]
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def held_samples(time, columns, valid="valid", signal="adc", threshold=0.9):
    """The ADC's held value at each falling edge of VALID, with the other columns there."""
    found = []
    for index in falling_edges(time, columns[valid], threshold):
        sample = {name: column[index] for name, column in columns.items()}
        sample["time"] = time[index]
        sample["value"] = columns[signal][index]
        found.append(sample)
    if not found:
        raise MeasurementError("VALID never fell, so no sample was taken")
    return found

def printed(log_text, name):
    """The last value a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text)
    if not found:
        raise MeasurementError(f"no line '{name} = number' was printed")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} = {found[-1]} is not a number") from None

# ----------------------------------------------------------------------------
# Chop pairs
# ----------------------------------------------------------------------------


def pair_average(samples, chop="chop", same=(), threshold=0.9, tolerance=1e-3):
    """Average each CHOP = 1 sample with the CHOP = 0 sample that follows it, where the keys in same agree."""
    pairs, index = [], 0
    while index + 1 < len(samples):
        first, second = samples[index], samples[index + 1]
        agree = all(abs(first[key] - second[key]) <= tolerance for key in same)
        if agree and first[chop] > threshold >= second[chop]:
            pair = dict(first)
            pair["value"] = 0.5 * (first["value"] + second["value"])
            pair["split"] = first["value"] - second["value"]
            pairs.append(pair)
            index += 2
        else:
            index += 1
    if not pairs:
        raise MeasurementError("no two consecutive samples of opposite chop state")
    return pairs

# ----------------------------------------------------------------------------
# Transfer line
# ----------------------------------------------------------------------------


def endpoint_line(x, y):
    if len(x) != len(y) or len(x) < 2:
        raise MeasurementError("an endpoint line needs two or more points, as many x as y")
    order = sorted(range(len(x)), key=lambda i: x[i])
    first, last = order[0], order[-1]
    if x[last] == x[first]:
        raise MeasurementError("an endpoint line needs two distinct x")
    slope = (y[last] - y[first]) / (x[last] - x[first])
    return slope, y[first] - slope * x[first]


def inl_pct(x, y):
    """Largest deviation from the endpoint line, in percent of the endpoint span."""
    slope, offset = endpoint_line(x, y)
    span = abs(slope * (max(x) - min(x)))
    if span == 0:
        raise MeasurementError("zero output span")
    return 100.0 * max(abs(yi - (slope * xi + offset)) for xi, yi in zip(x, y)) / span


def expected_gain(cs, cfb, cf, vref):
    """dOUT/dCx in V/F: (Cs/Cfb)*(VREF/Cf)."""
    if min(cs, cfb, cf) <= 0:
        raise MeasurementError("capacitors must be positive")
    return cs / cfb * vref / cf


def gain_error_pct(measured, expected):
    if expected == 0:
        raise MeasurementError("zero expected gain")
    return 100.0 * (measured / expected - 1.0)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    return max(values, key=abs)

# ----------------------------------------------------------------------------
# Correlated double sampling noise
# ----------------------------------------------------------------------------


def cds_weight(frequency, interval):
    """Power transfer of a difference of two samples interval apart."""
    return 4.0 * math.sin(math.pi * frequency * interval) ** 2


def integrate(frequency, density, weight=None):
    """Trapezoid integral of a power spectral density (V2/Hz) times an optional weight."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasurementError("a spectrum needs two or more points, as many densities as frequencies")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasurementError("frequencies must rise")
    if any(value < 0 or math.isnan(value) for value in density):
        raise MeasurementError("a noise density is negative or not a number")
    weighted = [d * (weight(f) if weight else 1.0) for f, d in zip(frequency, density)]
    return sum(0.5 * (weighted[i] + weighted[i + 1]) * (frequency[i + 1] - frequency[i]) for i in range(len(frequency) - 1))


def cds_rms(frequency, density, interval):
    return math.sqrt(integrate(frequency, density, lambda f: cds_weight(f, interval)))
