import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import log_sweep, time_grid, write_scalars, write_table

ROOT = Path(__file__).resolve().parents[1]
DELAYS = (1e-9, 2e-9, 0.5e-9)
FILTER_FIGURES = (
    "f0_mhz", "f0_norm_mhz", "q", "bp_peak_db", "f0_open_mhz", "f0_open_norm_mhz", "q_open", "f0_vref0_mhz",
    "f0_vref0_norm_mhz", "q_vref0", "f0_5pf_mhz", "f0_5pf_norm_mhz", "q_5pf", "notch_db", "notch_vref0_db", "notch_vref_delta_db", "f_notch_mhz",
    "notch_offset_pct", "notch_offset_vref0_pct", "notch_5pf_db", "notch_offset_5pf_pct", "hp_peak_db",
    "hp_peak_5pf_db", "br_at_f0_db", "bp_z2_1mhz", "lp_z3_1mhz", "hp_excess_mrad",
    "int1_excess_mrad", "int2_excess_mrad",
)


def filter_nodes(f, f0, delays, notch, residue, q=0.7):
    s, w0 = 2j * math.pi * f, 2 * math.pi * f0
    summer, integrator1, integrator2 = (np.exp(-s * delay) for delay in delays)
    k1 = w0 / q / s * integrator1
    k2 = w0 * q / s * integrator2
    hp = -0.99 * summer / (1 + summer * k1 * (1 + k2))
    return {"in": np.full_like(s, 0.99), "hp": hp, "bp": k1 * hp, "lp": k1 * k2 * hp,
            "br": notch_response(f, f0, q, notch, residue), "z2": k1 * hp / 0.97, "z3": k1 * k2 * hp / 0.95}


def filter_ac(folder, delays=DELAYS, notches=(1.0, 1.0, 1.0), f0_vref0=4.9e6):
    f = log_sweep(1e5, 100e6, 200)
    # the 5 pF run peaks at q = 1, so its high-pass output rises Q^2 / sqrt(Q^2 - 1/4) above the passband
    write_table(folder / "filter_ac_5pf.txt", "frequency", f, filter_nodes(f, 5.2e6, (0, 0, 0), notches[2], 0.05, q=1.0))
    write_table(folder / "filter_ac.txt", "frequency", f, filter_nodes(f, 4.9e6, delays, notches[0], 0.01))
    write_table(folder / "filter_ac_vref0.txt", "frequency", f, filter_nodes(f, f0_vref0, delays, notches[1], 0.02))
    write_table(folder / "filter_ac_open.txt", "frequency", f, filter_nodes(f, 4.9e6, delays, 1.0, 0.01))
    write_scalars(folder / "filter_ac_scalars.txt", f_start=1e5, f_stop=100e6, r1c1_ratio=1.02)
    lag = [2 * math.pi * 5e6 * delay * 1e3 for delay in delays]
    return {"hp_excess_mrad": (lag[0], 0.5), "int1_excess_mrad": (lag[1], 0.5), "int2_excess_mrad": (lag[2], 0.5),
            "bp_z2_1mhz": (0.97, 1e-4), "lp_z3_1mhz": (0.95, 1e-4), "notch_db": (40.09, 0.1),
            "notch_vref_delta_db": (20 * math.log10(0.02 / 0.01), 0.1), "f_notch_mhz": (4.9, 0.005),
            "f0_5pf_mhz": (5.2, 0.005), "q_5pf": (1.0, 0.01), "hp_peak_5pf_db": (20 * math.log10(1 / math.sqrt(0.75)), 0.01),
            "notch_5pf_db": (20 * math.log10(1.05 / 0.05), 0.1)}


def notch_response(f, f0, q, shift, residue):
    """Return a biquad notch with its zero at shift times f0, filled in by a real residue."""
    s, w0 = 2j * math.pi * np.asarray(f), 2 * math.pi * f0
    return (s**2 + (shift * w0)**2) / (s**2 + w0 / q * s + w0**2) + residue


def cfoa_gain2(folder, pole=150e6):
    f = log_sweep(1e5, 2e9, 100)
    s, w0 = 2j * math.pi * f, 2 * math.pi * pole
    write_table(folder / "cfoa_gain2.txt", "frequency", f, {"out": 2 / (1 + s / w0)})
    write_scalars(folder / "cfoa_gain2_scalars.txt", f_start=1e5, f_stop=2e9)
    return {"gain_db": (6.0206, 1e-3), "bw_mhz": (pole / 1e6, 1), "peak_db": (0, 0)}


def wake(folder, rising=False):
    t = time_grid(4e-6, 4000)
    t0, tau = 1.005e-6, 100e-9
    pd = np.interp(t, [0, 1e-6, 1.01e-6, 4e-6], [0, 0, 3.3, 3.3] if rising else [3.3, 3.3, 0, 0])
    lp = np.where(t > t0, 0.2 * (1 - np.exp(-(t - t0) / tau)), 0)
    write_table(folder / "wake.txt", "time", t, {"lp": lp, "pd": pd})
    write_table(folder / "wake_final.txt", "time", t, {"lp": np.full_like(t, 0.2004)})
    write_scalars(folder / "wake_scalars.txt", t_stop=4e-6, vdd=3.3)
    settle = tau * math.log(0.2 / (0.2 - 0.99 * 0.2004)) * 1e6
    return {"settle_us": (settle, 0.005), "lp_final_mv": (200.4, 1e-3), "lp_step_match_mv": (-0.4, 1e-3)}


def supply(folder):
    t = np.concatenate([np.linspace(0, 2e-6, 2000), np.linspace(2e-6, 8e-6, 40)[1:]])
    idd = np.where(t < 4e-6, 2e-3 + 1e-3 * t / 8e-6, 0.5e-6 + 0.1e-6 * t / 8e-6)
    write_table(folder / "supply.txt", "time", t, {"idd": idd})
    write_scalars(folder / "supply_scalars.txt", t_stop=8e-6, active_from=1e-6, active_to=3e-6, pd_from=5e-6,
                  pd_to=7e-6, pd_in_low_from=5e-6, pd_in_low_to=6e-6, pd_in_high_from=7e-6, pd_in_high_to=8e-6,
                  pd_modes_high_from=6.5e-6, pd_modes_high_to=8e-6)
    return {"active_ma": (2.25, 1e-6), "pd_ua": (0.575, 1e-6), "pd_in_low_ua": (0.56875, 1e-6),
            "pd_in_high_ua": (0.59375, 1e-6), "pd_modes_high_ua": (0.590625, 1e-6)}


def startup(folder):
    t = time_grid(10e-6, 500)
    write_table(folder / "startup.txt", "time", t, {"idd": 1.5e-3 + 0 * t, "istart": 3e-6 * t / 9e-6})
    write_table(folder / "startup_ref.txt", "time", t, {"idd": 1.48e-3 + 0 * t, "istart": 0 * t})
    write_scalars(folder / "startup_scalars.txt", t_stop=10e-6, t_from=8e-6, t_to=10e-6)
    return {"idd_ratio": (1.5 / 1.48, 1e-6), "idd_ua": (1500, 1e-3), "idd_ref_ua": (1480, 1e-3),
            "startup_branch_ua": (3.0, 1e-6)}


def tran(folder, t_from=0.5e-6):
    stops = {"1mhz": 6e-6, "25mhz": 2e-6}
    for name, frequency, gain_db in (("1mhz", 1e6, -0.2), ("25mhz", 25e6, -30)):
        t = time_grid(stops[name], 6000)
        w = 2 * math.pi * frequency
        source = 0.1 * np.sin(w * t)
        lp = 0.05 + 0.1 * 10 ** (gain_db / 20) * np.sin(w * t - 1) + 1e-3 * np.sin(3 * w * t)
        write_table(folder / f"tran_{name}.txt", "time", t, {"in": source, "lp": lp})
    write_scalars(folder / "tran_scalars.txt", f_low=1e6, t_from_low=t_from, t_stop_low=stops["1mhz"],
                  f_high=25e6, t_from_high=1e-6, t_stop_high=stops["25mhz"])
    return {"lp_1mhz_db": (-0.2, 0.01), "lp_25mhz_db": (-30, 0.05)}


def hd3(folder, t_stop=12e-6):
    t = time_grid(12e-6, 1500)
    w = 2 * math.pi * 500e3
    lp = 0.3 * (np.sin(w * t) + 10 ** (-45 / 20) * np.cos(2 * w * t) + 10 ** (-60 / 20) * np.sin(3 * w * t + 0.4))
    write_table(folder / "hd3.txt", "time", t, {"lp": lp})
    write_scalars(folder / "hd3_scalars.txt", t_stop=t_stop, f=500e3, t_from=2e-6)
    return {"hd3_dbc": (-60, 0.1), "hd2_dbc": (-45, 0.05)}


def run(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure", bench], cwd=ROOT, env=env, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("build", [filter_ac, cfoa_gain2, wake, supply, startup, tran, hd3])
def test_good_run(tmp_path, build):
    expected = build(tmp_path)
    figures = figures_of(run(build.__name__, tmp_path))
    for name, (value, tolerance) in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=tolerance), name
    if build is filter_ac:
        assert tuple(figures) == FILTER_FIGURES
        assert figures["f0_norm_mhz"] == pytest.approx(figures["f0_mhz"] * 1.02, rel=1e-5)
        for suffix in ("_open", "_vref0"):
            assert figures[f"f0{suffix}_mhz"] == pytest.approx(figures["f0_mhz"], rel=1e-9)


@pytest.mark.parametrize("notches", [(0.97, 1.03, 1.0), (1.03, 0.97, 0.98), (1.0, 0.97, 1.02)])
def test_notch_offsets(tmp_path, notches):
    # the vref0 run has its own peak, so each offset must take its own run's peak and notch
    filter_ac(tmp_path, delays=(0, 0, 0), notches=notches, f0_vref0=5.1e6)
    figures = figures_of(run("filter_ac", tmp_path))
    assert figures["f0_mhz"] == pytest.approx(4.9, rel=1e-5)
    assert figures["f0_vref0_mhz"] == pytest.approx(5.1, rel=1e-5)

    # the residue moves the minimum a little, so it is found on a dense grid
    for name, f0, shift, residue in (("notch_offset_pct", 4.9e6, notches[0], 0.01),
                                     ("notch_offset_vref0_pct", 5.1e6, notches[1], 0.02),
                                     ("notch_offset_5pf_pct", 5.2e6, notches[2], 0.05)):
        q = 1.0 if name == "notch_offset_5pf_pct" else 0.7
        dense = np.geomspace(0.9 * f0, 1.1 * f0, 200001)
        bottom = dense[np.argmin(np.abs(notch_response(dense, f0, q, shift, residue)))]
        assert figures[name] == pytest.approx(100 * (bottom / f0 - 1), abs=0.005), name
        assert figures[name] == pytest.approx(100 * (shift - 1), abs=0.1), name

    passband, at_peak = notch_response([1e5, 4.9e6], 4.9e6, 0.7, notches[0], 0.01)
    assert figures["br_at_f0_db"] == pytest.approx(20 * math.log10(abs(passband / at_peak)), abs=0.01)
    if notches[0] == 1.0:
        assert figures["br_at_f0_db"] == pytest.approx(figures["notch_db"], abs=0.05)
    else:
        assert figures["br_at_f0_db"] < figures["notch_db"] - 10


def _delete(name):
    return lambda folder: (folder / name).unlink()


def _edit_rows(name, edit):
    def change(folder):
        header, *rows = (folder / name).read_text().splitlines()
        (folder / name).write_text("\n".join([header] + edit(rows)) + "\n")
    return change


def _garble(name):
    return _edit_rows(name, lambda rows: rows[:29] + [rows[29].replace("e", "#", 1)] + rows[30:])


def _scale_axis(name, factor):
    def edit(rows):
        return [f" {float(row.split()[0]) * factor: .8e} {row.split(None, 1)[1]}" for row in rows]
    return _edit_rows(name, edit)


def _nudge_row(name, index):
    def edit(rows):
        first, rest = rows[index].split(None, 1)
        return rows[:index] + [f" {float(first) * 1.001: .8e} {rest}"] + rows[index + 1:]
    return _edit_rows(name, edit)


def _cut(name, count):
    def change(folder):
        text = (folder / name).read_text()
        (folder / name).write_text(text[:-count])
    return change


@pytest.mark.parametrize("bench, build, spoil, message", [
    ("filter_ac", filter_ac, _delete("filter_ac_vref0.txt"), "missing"),
    ("filter_ac", filter_ac, _delete("filter_ac_open.txt"), "missing"),
    ("filter_ac", filter_ac, _delete("filter_ac_5pf.txt"), "missing"),
    ("filter_ac", filter_ac, _garble("filter_ac.txt"), "not a number"),
    ("filter_ac", filter_ac, lambda folder: write_scalars(folder / "filter_ac_scalars.txt", f_stop=100e6,
                                                          r1c1_ratio=1.02), "missing f_start"),
    ("filter_ac", filter_ac, _cut("filter_ac_vref0.txt", 2), "cut short"),
    ("filter_ac", filter_ac, _cut("filter_ac_scalars.txt", 2), "cut short"),
    ("filter_ac", filter_ac, _scale_axis("filter_ac_open.txt", 1e-6), "wrong unit"),
    ("filter_ac", filter_ac, _edit_rows("filter_ac_vref0.txt", lambda rows: rows[::2]),
     "filter_ac_vref0.txt: frequency sweep differs from that of filter_ac.txt"),
    ("filter_ac", filter_ac, _nudge_row("filter_ac_open.txt", 300),
     "filter_ac_open.txt: frequency sweep differs from that of filter_ac.txt"),
    ("filter_ac", filter_ac, _nudge_row("filter_ac_vref0.txt", 1), "sweep differs"),
    ("cfoa_gain2", cfoa_gain2, _scale_axis("cfoa_gain2.txt", 1e-6), "wrong unit"),
    ("wake", wake, _scale_axis("wake_final.txt", 1e6), "wrong unit"),
    ("cfoa_gain2", lambda folder: cfoa_gain2(folder, pole=5e9), None, "never falls"),
    ("wake", lambda folder: wake(folder, rising=True), None, "PD starts below"),
    ("supply", supply, lambda folder: write_scalars(folder / "supply_scalars.txt", t_stop=8e-6), "missing"),
    ("startup", startup, _delete("startup_ref.txt"), "missing"),
    ("tran", lambda folder: tran(folder, t_from=2e-6), None, "whole cycles"),
    ("tran", tran, _scale_axis("tran_25mhz.txt", 2), "ends at"),
    ("hd3", lambda folder: hd3(folder, t_stop=13e-6), None, "ends at"),
])
def test_bad_run(tmp_path, bench, build, spoil, message):
    build(tmp_path)
    if spoil:
        spoil(tmp_path)
    result = run(bench, tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_usage(tmp_path):
    assert run("filter", tmp_path).returncode == 2


def test_wake_that_never_settles_reports_the_whole_window(tmp_path):
    wake(tmp_path)
    write_table(tmp_path / "wake_final.txt", "time", time_grid(4e-6, 4000), {"lp": np.full(4000, -0.2)})
    figures = figures_of(run("wake", tmp_path))
    assert figures["settle_us"] == pytest.approx(4 - 1.005, abs=0.01)
    assert figures["lp_step_match_mv"] == pytest.approx(400, abs=1)
