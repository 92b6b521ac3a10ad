import math

import numpy as np
import pytest

from conftest import log_sweep, time_grid, write_scalars, write_table
from measure.benches import RX_PER_R, measure

F0 = 5e6
Q = 0.7
R = 4000.0


def biquad(f, f0=F0, q=Q):
    s, w0 = 2j * math.pi * f, 2 * math.pi * f0
    d = s**2 + w0 / q * s + w0**2
    return {"hp": -s**2 / d, "bp": -w0 / q * s / d, "lp": -w0**2 / d, "br": (s**2 + w0**2) / d}


def modes_folder(folder, ap_tap=1.0, cm_gain=1 / (1 + 2 * RX_PER_R), tz_f0=F0, z_out=400e3):
    f = log_sweep(1e5, 100e6, 200)
    ideal = biquad(f)
    allpass = ideal["br"] + ap_tap * ideal["bp"]
    ones = np.ones_like(f, dtype=complex)
    write_table(folder / "modes_voltage.txt", "frequency", f, {"in": ones, "bp": ideal["bp"], "br": ideal["br"]})
    write_table(folder / "modes_ap.txt", "frequency", f, {"in": ones, "bp": ideal["bp"], "br": allpass})
    tz = {name: R * value for name, value in biquad(f, tz_f0).items()}
    write_table(folder / "modes_tz.txt", "frequency", f, {"iin": 30 * ones} | tz)
    write_table(folder / "modes_cm.txt", "frequency", f, {"iout": cm_gain * ideal["br"]})
    write_table(folder / "modes_cm_ap.txt", "frequency", f, {"iout": cm_gain * (ideal["br"] + ideal["bp"])})
    transconductance = ideal["br"] / (R * (1 + 2 * RX_PER_R))
    write_table(folder / "modes_tc.txt", "frequency", f, {"in": ones, "iout": transconductance})
    write_table(folder / "modes_tc_load.txt", "frequency", f,
                {"in": ones, "iout": transconductance * z_out / (z_out + 10e3)})
    write_scalars(folder / "filter_modes_scalars.txt", f_start=1e5, f_stop=100e6, r1c1_ratio=1.0)
    write_scalars(folder / "modes_r.txt", r_ohm=R)
    write_scalars(folder / "modes_iout_dc.txt", iout_dc_ua=-1.5)


def test_ideal_modes_read_their_own_values(tmp_path):
    modes_folder(tmp_path)
    figures = measure("filter_modes", tmp_path)
    assert figures["ap_ripple_db"] == pytest.approx(0, abs=1e-6)
    assert figures["ap_phase_f0_deg"] == pytest.approx(0, abs=0.2)
    assert figures["tz_f0_norm_mhz"] == pytest.approx(5.0, rel=1e-3)
    assert figures["tz_q"] == pytest.approx(Q, rel=1e-2)
    assert figures["tz_gain_db"] == pytest.approx(0, abs=1e-3)
    # a notch at 100 kHz, 1/50 of f0, lies 0.004 dB below its passband
    assert figures["cm_gain_db"] == pytest.approx(0, abs=0.005)
    assert figures["tc_gain_db"] == pytest.approx(0, abs=0.005)
    assert figures["cm_ap_ripple_db"] == pytest.approx(0, abs=1e-6)
    assert figures["iin_ohm"] == pytest.approx(30, rel=1e-6)
    assert figures["iout_kohm"] == pytest.approx(400, rel=1e-6)
    assert figures["iout_dc_ua"] == -1.5


def test_a_short_all_pass_tap_shows_as_ripple(tmp_path):
    modes_folder(tmp_path, ap_tap=0.9)
    figures = measure("filter_modes", tmp_path)
    # at f0 the all-pass is the band-pass term alone, so a tap 10% short loses 0.92 dB there
    assert figures["ap_ripple_db"] == pytest.approx(-20 * math.log10(0.9), rel=0.02)


def test_a_current_gain_off_its_stated_value(tmp_path):
    modes_folder(tmp_path, cm_gain=0.8)
    figures = measure("filter_modes", tmp_path)
    assert figures["cm_gain_db"] == pytest.approx(20 * math.log10(0.8 * (1 + 2 * RX_PER_R)), abs=0.005)


def settle_folder(folder, tau=100e-9, steps=(0.2, -0.2, 0.05, -0.05, 40e-6, 0.2)):
    t = time_grid(14e-6, 14000)
    edges = [2e-6 + 2e-6 * k for k in range(6)]
    lp, br, iout = (np.full_like(t, 0.2) for _ in range(3))
    outputs = {"br": br, "lp": lp, "iout": iout}
    # each output starts to move 5 ns after its pin's edge, as behind a 10 ns select edge
    for edge, output, step in zip(edges, ("br", "br", "lp", "lp", "iout", "br"), steps):
        after = t > edge + 5e-9
        outputs[output][after] += step * np.exp(-(t[after] - edge - 5e-9) / tau)
    write_table(folder / "mode_settle.txt", "time", t, outputs)
    write_scalars(folder / "mode_settle_scalars.txt", t_stop=14e-6, first_edge=2e-6, window=2e-6)


def test_settling_is_the_slowest_edge(tmp_path):
    settle_folder(tmp_path)
    figures = measure("mode_settle", tmp_path)
    # a step of the settled size settles to 1% in tau ln 100
    assert figures["mode_settle_ap_on_us"] == pytest.approx(0.005 + 0.1 * math.log(100), rel=0.01)
    assert figures["mode_settle_us"] == max(value for name, value in figures.items() if name != "mode_settle_us")
