import math

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError(f"need two equal 1-d records of at least 3 points, got {x.shape} and {y.shape}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("record holds a nan or an infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("abscissa is not strictly increasing")
    return x, y


def _crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def crossings(t, x, level, rising=True):
    """Times at which x passes level in one direction, interpolated between samples."""
    t, x = _arrays(t, x)
    x = x.astype(float)
    above = x > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return np.array([_crossing(t[k], t[k + 1], x[k], x[k + 1], level) for k in index])


def zero_phase_frequency(freq, response):
    # the bandpass phase falls through zero from +90 to -90 degrees
    freq, response = _arrays(freq, response)
    phase = np.unwrap(np.angle(response))
    falling = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if falling.size != 1:
        raise MeasureError(f"phase falls through zero {falling.size} times, expected once")
    k = falling[0]
    logf = _crossing(math.log(freq[k]), math.log(freq[k + 1]), phase[k], phase[k + 1], 0.0)
    return math.exp(logf)


def passband(freq, response):
    """Return the gain peak and the -3 dB points of a bandpass response."""
    freq, response = _arrays(freq, response)
    gain = np.abs(response)
    k = int(np.argmax(gain))
    if k == 0 or k == gain.size - 1:
        raise MeasureError("gain peak lies at the edge of the sweep")
    level = gain[k] / math.sqrt(2.0)
    below = np.nonzero(gain[:k] < level)[0]
    above = np.nonzero(gain[k:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach -3 dB on both sides of the peak")
    i = below[-1]
    low = math.exp(_crossing(math.log(freq[i]), math.log(freq[i + 1]), gain[i], gain[i + 1], level))
    j = k + above[0]
    high = math.exp(_crossing(math.log(freq[j - 1]), math.log(freq[j]), gain[j - 1], gain[j], level))
    # parabola through the peak in log f
    a, b, c = (math.log(f) for f in freq[k - 1:k + 2])
    ga, gb, gc = gain[k - 1:k + 2]
    denominator = (a - b) * (a - c) * (b - c)
    peak = freq[k]
    if denominator != 0:
        p = (c * (gb - ga) + b * (ga - gc) + a * (gc - gb)) / denominator
        q = (c * c * (ga - gb) + b * b * (gc - ga) + a * a * (gb - gc)) / denominator
        if p < 0:
            peak = math.exp(-q / (2 * p))
    return peak, low, high


def quality_factor(centre, low, high):
    if not high > low > 0:
        raise MeasureError(f"-3 dB points out of order: {low} and {high}")
    return centre / (high - low)


def resample(t, x, start, stop, points):
    t, x = _arrays(t, x)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, t, x)


def harmonics(t, x, frequency, periods, start, count=9, points_per_period=256):
    """Return the amplitudes of harmonics 1 to count over whole periods from start."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("a whole number of periods is needed")
    stop = start + periods / frequency
    grid, samples = resample(t, x, start, stop, int(periods * points_per_period))
    samples = samples - samples.mean()
    spectrum = np.fft.rfft(samples) * 2.0 / samples.size
    bins = [int(periods) * n for n in range(1, count + 1)]
    if bins[-1] >= spectrum.size:
        raise MeasureError("too few points for the harmonics asked")
    return np.abs(spectrum[bins])


def thd_percent(t, x, frequency, periods, start, count=9):
    amplitude = harmonics(t, x, frequency, periods, start, count)
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * math.sqrt(float(np.sum(amplitude[1:] ** 2))) / amplitude[0]


def window(t, x, start, stop):
    """The record between start and stop, with its ends interpolated."""
    t, x = _arrays(t, x)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return times, values


def rising_crossing(t, x, period, start):
    """Time of the rising zero crossing of the fundamental of one period from start.

    The crossing returned lies within half a period of start."""
    times, values = window(t, x, start, start + period)
    phase = 2 * math.pi * (times - start) / period
    a = 2 / period * np.trapezoid(values * np.cos(phase), times)
    b = 2 / period * np.trapezoid(values * np.sin(phase), times)
    if math.hypot(a, b) == 0:
        raise MeasureError("no fundamental")
    # fundamental = r sin(w t' + phi): rising through zero where w t' + phi = 0
    phi = math.atan2(a, b)
    delay = -phi / (2 * math.pi) * period
    return start + delay, math.hypot(a, b)


def mean_over(t, x, start, stop):
    times, values = window(t, x, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def peak_to_peak(t, x, start, stop):
    t, x = _arrays(t, x)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points in the window")
    return float(np.max(x[inside]) - np.min(x[inside]))


def bisect(flips, early, late, tolerance, steps=40):
    """Find the time at which flips(time) changes from False (early) to True (late)."""
    if not late > early:
        raise MeasureError("bisection bounds out of order")
    if flips(early) or not flips(late):
        raise MeasureError("bisection bounds do not bracket the change")
    for _ in range(steps):
        if late - early <= tolerance:
            return 0.5 * (early + late)
        middle = 0.5 * (early + late)
        if flips(middle):
            late = middle
        else:
            early = middle
    raise MeasureError("bisection did not converge")


def strobe_timing(injector, aperture):
    """Strobe delay and skew from the injector delay and the latch aperture, both from the phase b edge.

    The delay adds magnitudes, so an early latch instant does not hide a late tone, and the skew is the
    latch instant less the tone's zero crossing."""
    try:
        injector = float(injector)
        aperture = float(aperture)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"strobe timing needs two numbers: {error}") from error
    if not (math.isfinite(injector) and math.isfinite(aperture)):
        raise MeasureError("strobe timing from a nan or an infinity")
    return abs(injector) + abs(aperture), aperture - injector
