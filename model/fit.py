import numpy as np

from measure.reader import MeasureError


class FitError(MeasureError):
    pass


def _band(f, values, f_min, f_max, what):
    inside = (f >= f_min) & (f <= f_max)
    if np.count_nonzero(inside) < 5:
        raise FitError(f"{what}: fewer than 5 points between {f_min:g} and {f_max:g} Hz")
    return f[inside], values[inside]


def _check(what, measured, fitted, tolerance):
    residual = float(np.max(np.abs(fitted - measured) / np.abs(measured)))
    if not residual <= tolerance:
        raise FitError(f"{what}: fit residual {residual:.3g} exceeds {tolerance:g}")
    return residual


def single_pole(f, response, f_min, f_max, what, tolerance=2e-3):
    """Fit gain / (1 + j f / pole) to a complex response; return gain, pole (Hz) and the residual.

    The inverse of the response is a straight line in f, with 1 / gain as its
    real part and f / (gain pole) as its imaginary part.
    """
    f, response = _band(f, response, f_min, f_max, what)
    inverse = 1 / response
    gain = 1 / np.mean(inverse.real)
    slope = np.sum(f * inverse.imag) / np.sum(f * f)
    if not gain > 0:
        raise FitError(f"{what}: gain {gain:.4g} is not positive")
    if not slope > 0:
        raise FitError(f"{what}: the response leads instead of lagging")
    pole = 1 / (gain * slope)
    fitted = gain / (1 + 1j * f / pole)
    return gain, pole, _check(what, response, fitted, tolerance)


def flat(f, response, f_min, f_max, what, tolerance=2e-3):
    """Return the mean real part of a response that must stay real and flat over the band."""
    f, response = _band(f, response, f_min, f_max, what)
    value = float(np.mean(response.real))
    if not value > 0:
        raise FitError(f"{what}: value {value:.4g} is not positive")
    return value, _check(what, response, np.full_like(response, value), tolerance)


def shunt_rc(f, admittance, f_min, f_max, what, tolerance=2e-3):
    """Fit g + j w c to a complex admittance; return r = 1 / g, c and the residual."""
    f, admittance = _band(f, admittance, f_min, f_max, what)
    omega = 2 * np.pi * f
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega * omega))
    if not conductance > 0:
        raise FitError(f"{what}: conductance {conductance:.4g} S is not positive")
    if not capacitance > 0:
        raise FitError(f"{what}: capacitance {capacitance:.4g} F is not positive")
    fitted = conductance + 1j * omega * capacitance
    return 1 / conductance, capacitance, _check(what, admittance, fitted, tolerance)


def largest_difference_db(f, first, second, f_min, f_max):
    """Largest magnitude difference in dB between two responses over the band, and where it lies."""
    f, ratio = _band(f, first / second, f_min, f_max, "magnitude difference")
    difference = np.abs(20 * np.log10(np.abs(ratio)))
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(f[worst])
