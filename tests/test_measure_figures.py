import math

import numpy as np
import pytest

from conftest import log_sweep, time_grid
from measure import figures
from measure.reader import MeasureError

FILTER_SWEEP = log_sweep(1e5, 100e6, 200)


def biquad(f, f0, q):
    s, w0 = 2j * math.pi * f, 2 * math.pi * f0
    return s, w0, s**2 + w0 / q * s + w0**2


@pytest.mark.parametrize("f0, q", [(4.9137e6, 0.65), (5.0411e6, 0.81), (5.2e6, 0.7071)])
def test_bandpass_f0_and_q(f0, q):
    s, w0, d = biquad(FILTER_SWEEP, f0, q)
    bp = 0.9 * (w0 / q) * s / d
    peak_f, peak_db = figures.bandpass_peak(FILTER_SWEEP, bp)
    assert peak_f == pytest.approx(f0, rel=2e-3)
    assert peak_db == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert figures.quality_factor(FILTER_SWEEP, bp, peak_f, peak_db) == pytest.approx(q, rel=0.01)


@pytest.mark.parametrize("f0, residue", [(4.9137e6, 0.01), (5.0411e6, 0.003)])
def test_notch_depth_between_samples(f0, residue):
    s, w0, d = biquad(FILTER_SWEEP, f0, 0.7)
    br = (s**2 + w0**2) / d + residue
    depth, frequency = figures.notch(FILTER_SWEEP, br)
    assert depth == pytest.approx(20 * math.log10(abs(br[0]) / residue), abs=0.1)
    assert frequency == pytest.approx(f0, rel=1e-3)


@pytest.mark.parametrize("residues", [(0.01, 0.03), (0.03, 0.01)])
def test_notch_takes_the_deeper(residues):
    br = np.ones_like(FILTER_SWEEP, dtype=complex)
    for f0, residue in zip((3.1e6, 7.3e6), residues):
        s, w0, d = biquad(FILTER_SWEEP, f0, 3)
        br *= (s**2 + w0**2) / d + residue
    depth, frequency = figures.notch(FILTER_SWEEP, br)
    deeper = 3.1e6 if residues[0] < residues[1] else 7.3e6
    assert frequency == pytest.approx(deeper, rel=2e-3)
    assert depth == pytest.approx(40, abs=0.3)


def test_amplifier_response():
    f = log_sweep(1e5, 2e9, 100)
    s, w0, d = biquad(f, 150e6, 1.0)
    gain, bandwidth, peak = figures.amplifier_response(f, 2 * w0**2 / d)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert bandwidth == pytest.approx(150e6 * math.sqrt(0.5 + math.sqrt(1.25)), rel=5e-3)
    assert peak == pytest.approx(-10 * math.log10(0.75), abs=0.02)

    # the first fall counts, not a later one
    dip = (s**2 + (2 * math.pi * 20e6)**2) / biquad(f, 20e6, 0.2)[2]
    _, bandwidth, _ = figures.amplifier_response(f, 2 * w0**2 / d * dip)
    assert bandwidth < 20e6

    _, _, peak = figures.amplifier_response(f, 2 / (1 + s / (2 * math.pi * 100e6)))
    assert peak == 0
    with pytest.raises(MeasureError, match="never falls"):
        figures.amplifier_response(f, 2 / (1 + s / (2 * math.pi * 5e9)))


def test_window_mean_on_uneven_grid():
    t = np.concatenate([np.linspace(0, 2e-6, 2000), np.linspace(2e-6, 8e-6, 40)[1:]])
    assert figures.window_mean(t, 1 + t / 8e-6, 1e-6, 3e-6) == pytest.approx(1.25, rel=1e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        figures.window_mean(t, t, 1e-6, 9e-6)


def test_wake_edge_and_settling():
    t = time_grid(4e-6, 4000)
    pd = np.interp(t, [0, 1e-6, 1.01e-6, 4e-6], [3.3, 3.3, 0, 0])
    t0 = figures.falling_edge(t, pd, 1.65)
    assert t0 == pytest.approx(1.005e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="starts below"):
        figures.falling_edge(t, 3.3 - pd, 1.65)

    # a rise and a fall from opposite sides
    for final in (0.2, -0.2):
        lp = np.where(t > t0, final * (1 - np.exp(-(t - t0) / 100e-9)), 0)
        settle = figures.settle_time(t, lp, t0, final, 0.01 * abs(final))
        assert settle == pytest.approx(100e-9 * math.log(100), rel=0.01)

    # the last exit from the band counts
    glitch = lp + 0.01 * np.exp(-((t - 2.5e-6) / 50e-9) ** 2)
    settle = figures.settle_time(t, glitch, t0, -0.2, 0.002)
    assert 1.5e-6 < settle < 1.6e-6

    with pytest.raises(MeasureError, match="no step seen"):
        figures.settle_time(t, np.full_like(t, 0.2), t0, 0.2, 0.002)
    assert figures.settle_time(t, np.where(t < t0 - 10e-9, 0.0, 0.2), t0, 0.2, 0.002) == 0


def test_harmonics_on_uneven_grid():
    t = time_grid(12e-6, 1500)
    w = 2 * math.pi * 500e3
    harmonics = 10 ** (-45 / 20) * np.cos(2 * w * t) + 10 ** (-60 / 20) * np.sin(3 * w * t + 0.4)
    lp = 0.01 + 0.3 * (np.sin(w * t) + harmonics)
    start = figures.whole_cycles_start(500e3, 4.3e-6, 12e-6, 1)
    assert start == pytest.approx(6e-6)
    first, second, third, *_ = figures.harmonic_amplitudes(t, lp, 500e3, start, 12e-6, (1, 2, 3, 4, 5))
    assert first == pytest.approx(0.3, rel=1e-4)
    assert 20 * math.log10(second / first) == pytest.approx(-45, abs=0.05)
    assert 20 * math.log10(third / first) == pytest.approx(-60, abs=0.1)

    with pytest.raises(MeasureError, match="whole cycles"):
        figures.whole_cycles_start(1e6, 2e-6, 6e-6, 5)


@pytest.mark.parametrize("f0, shift, residue", [(5.0411e6, 0.97, 0.001), (5.0411e6, 1.03, 0.001),
                                                (4.9137e6, 1.0, 0.001), (4.9137e6, 1.0, 0.003)])
def test_rejection_at_the_peak(f0, shift, residue):
    s, w0, d = biquad(FILTER_SWEEP, f0, 0.7)
    br = (s**2 + (shift * w0)**2) / d + residue
    at = 2j * math.pi * f0
    exact = abs(br[0]) / abs((at**2 + (shift * w0)**2) / (at**2 + w0 / 0.7 * at + w0**2) + residue)
    assert figures.rejection_at(FILTER_SWEEP, br, f0) == pytest.approx(20 * math.log10(exact), abs=0.1)


def test_rejection_off_the_sweep():
    s, w0, d = biquad(FILTER_SWEEP, 5e6, 0.7)
    br = (s**2 + w0**2) / d + 0.01
    for at in (5e4, 2e8, FILTER_SWEEP[1], FILTER_SWEEP[-2]):
        with pytest.raises(MeasureError, match="edge of the sweep"):
            figures.rejection_at(FILTER_SWEEP, br, at)


@pytest.mark.parametrize("q, peak_db", [(1.0, 20 * math.log10(1 / math.sqrt(0.75))), (2.0, 20 * math.log10(4 / math.sqrt(3.75)))])
def test_highpass_peaking(q, peak_db):
    s, w0, d = biquad(FILTER_SWEEP, 5e6, q)
    assert figures.peak_gain_db(s**2 / d) == pytest.approx(peak_db, abs=0.01)


def test_highpass_without_peaking():
    s, w0, d = biquad(FILTER_SWEEP, 5e6, 0.5)
    assert -0.05 < figures.peak_gain_db(0.5 * s**2 / d) + 20 * math.log10(2) < 0
