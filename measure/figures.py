import math

import numpy as np

from .reader import MeasureError

# -3 dB is taken as the half-power point
HALF_POWER_DB = 10 * math.log10(2)


def db(value):
    return 20 * np.log10(np.abs(value))


def interpolate(x, xs, ys, what):
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{what}: {x:g} lies outside the sweep, {xs[0]:g} to {xs[-1]:g}")
    return float(np.interp(x, xs, ys))


def _root(x, y, k):
    # zero of the straight line through samples k and k + 1
    return x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1])


# frequency domain

def bandpass_peak(f, bp):
    """Return the peak frequency and level (dB) of |bp| from a parabola in log f."""
    level = db(bp)
    top = int(np.argmax(level))
    if top == 0 or top == len(f) - 1:
        raise MeasureError("band-pass peak lies at the edge of the sweep")
    x = np.log10(f[top - 1:top + 2])
    a, b, c = np.polyfit(x - x[1], level[top - 1:top + 2], 2)
    if not a < 0:
        raise MeasureError("band-pass peak has no curvature")
    return 10 ** (x[1] - b / (2 * a)), c - b * b / (4 * a)


def quality_factor(f, bp, f0, peak_db):
    margin = db(bp) - (peak_db - HALF_POWER_DB)
    top = int(np.argmax(margin))
    below = np.nonzero(margin[:top] < 0)[0]
    above = np.nonzero(margin[top:] < 0)[0]
    if not below.size or not above.size:
        raise MeasureError("a band-pass -3 dB point lies outside the sweep")
    logf = np.log10(f)
    low = 10 ** _root(logf, margin, below[-1])
    high = 10 ** _root(logf, margin, top + above[0] - 1)
    return f0 / (high - low)


def notch(f, br, span=3):
    """Return the notch depth below |br| at the first frequency (dB) and its frequency.

    The minimum comes from a quadratic fit of the complex response over span
    samples either side of the lowest sample, because br passes close to zero
    almost linearly and a sampled minimum reads shallow.
    """
    bottom = int(np.argmin(np.abs(br)))
    if bottom < span or bottom > len(f) - 1 - span:
        raise MeasureError("notch lies too close to the edge of the sweep")
    poly, step = _local_fit(f, br, bottom, span)

    # minimise |p(x)|^2 between the neighbouring samples
    power = np.real(np.polymul(poly, np.conj(poly)))
    first = (f[bottom - 1] - f[bottom]) / step
    candidates = [first, 1.0]
    for root in np.roots(np.polyder(power)):
        if abs(root.imag) < 1e-12 and first < root.real < 1:
            candidates.append(root.real)
    x = min(candidates, key=lambda value: np.polyval(power, value))
    return float(db(br[0] / np.polyval(poly, x))), f[bottom] + x * step


def rejection_at(f, br, at, span=3):
    """Return how far |br| at frequency at lies below |br| at the first frequency (dB).

    The value comes from the same quadratic fit of the complex response as in
    notch, because next to the notch a straight line between samples of |br|
    reads shallow.
    """
    near = int(np.argmin(np.abs(np.log(f / at))))
    if not f[0] <= at <= f[-1] or near < span or near > len(f) - 1 - span:
        raise MeasureError(f"{at:g} Hz lies too close to the edge of the sweep, {f[0]:g} to {f[-1]:g} Hz")
    poly, step = _local_fit(f, br, near, span)
    return float(db(br[0] / np.polyval(poly, (at - f[near]) / step)))


def _local_fit(f, y, center, span):
    # quadratic in frequency over span samples either side of center, scaled to the step above it
    window = slice(center - span, center + span + 1)
    step = f[center + 1] - f[center]
    return np.polyfit((f[window] - f[center]) / step, y[window], 2), step


def excess_lag(f, ratio, ideal_angle, at):
    """Return the phase lag of ratio beyond ideal_angle at frequency at (rad)."""
    lag = -np.unwrap(np.angle(ratio * np.exp(-1j * ideal_angle)))
    value = interpolate(math.log10(at), np.log10(f), lag, "phase frequency")
    return (value + math.pi) % (2 * math.pi) - math.pi


def interpolate_complex(at, f, values):
    """Complex value at frequency at, interpolated in log f on its real and imaginary parts."""
    real = interpolate(math.log10(at), np.log10(f), values.real, "frequency")
    imag = interpolate(math.log10(at), np.log10(f), values.imag, "frequency")
    return complex(real, imag)


def gain_at(f, ratio, at):
    return interpolate(math.log10(at), np.log10(f), np.abs(ratio), "gain frequency")


def peak_gain_db(ratio):
    return float(db(ratio).max())


def amplifier_response(f, out):
    """Return the low-frequency gain (dB), -3 dB bandwidth and peaking (dB)."""
    level = db(out)
    gain = level[0]
    margin = level - (gain - HALF_POWER_DB)
    below = np.nonzero(margin < 0)[0]
    if not below.size:
        raise MeasureError("output never falls 3 dB below the low-frequency gain")
    bandwidth = 10 ** _root(np.log10(f), margin, below[0] - 1)
    return gain, bandwidth, max(level.max() - gain, 0.0)


# time domain

def _check_window(t, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")


def window_mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop], trapezoidal on the raw grid."""
    _check_window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def tail_mean(t, y, fraction):
    return window_mean(t, y, t[-1] - fraction * (t[-1] - t[0]), t[-1])


def falling_edge(t, v, threshold):
    above = v > threshold
    if not above[0]:
        raise MeasureError(f"PD starts below {threshold:g} V")
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise MeasureError(f"PD crosses {threshold:g} V {changes.size} times, one fall expected")
    return float(_root(t, v - threshold, changes[0]))


def settle_time(t, y, t0, final, band):
    """Return the time from t0 until y last enters final +- band."""
    after = t > t0
    times = np.concatenate(([t0], t[after]))
    values = np.concatenate(([np.interp(t0, t, y)], y[after]))
    outside = np.nonzero(np.abs(values - final) > band)[0]

    if not outside.size:
        # zero only counts when there was a step to settle from
        if np.any(np.abs(y[t <= t0] - final) > band):
            return 0.0
        raise MeasureError("output stays within the band before and after PD falls, no step seen")

    k = outside[-1]
    if k == len(times) - 1:
        raise MeasureError("output has not settled by the end of the run")
    edge = final + band if values[k] > final else final - band
    return float(_root(times, values - edge, k) - t0)


def whole_cycles_start(frequency, start, stop, minimum):
    """Return the start of the longest run of whole cycles that ends at stop."""
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < minimum:
        raise MeasureError(f"window {start:g} to {stop:g} s holds {cycles} whole cycles of {frequency:g} Hz, "
                           f"at least {minimum} needed")
    return stop - cycles / frequency


def harmonic_amplitudes(t, y, frequency, start, stop, orders):
    """Least-squares fit of an offset and the given harmonics over [start, stop].

    The samples are first resampled onto a uniform grid with a cubic spline,
    because linear interpolation of a sine adds its own distortion.
    """
    # scipy.interpolate takes half a second to import, so only the tone benches load it
    from scipy.interpolate import CubicSpline

    _check_window(t, start, stop)
    samples = np.count_nonzero((t >= start) & (t <= stop))
    count = max(2 * samples, 64 * max(orders) * math.ceil((stop - start) * frequency))
    grid = np.linspace(start, stop, count, endpoint=False)
    values = CubicSpline(t, y)(grid)

    phase = 2 * math.pi * frequency * (grid - start)
    columns = [np.ones_like(grid)]
    for order in orders:
        columns += [np.sin(order * phase), np.cos(order * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return np.hypot(fit[1::2], fit[2::2])
