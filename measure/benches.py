import math

import numpy as np

from . import figures
from .reader import MeasureError, read_scalars, read_table

FILTER_NODES = ("in", "hp", "bp", "lp", "br", "z2", "z3")


def filter_ac(folder):
    scalars = read_scalars(folder / "filter_ac_scalars.txt", ("f_stop", "r1c1_ratio"))
    if not scalars["r1c1_ratio"] > 0:
        raise MeasureError(f"r1c1_ratio is {scalars['r1c1_ratio']:g}, must be positive")
    f, v = read_table(folder / "filter_ac.txt", "frequency", FILTER_NODES, scalars["f_stop"], complex_values=True)
    f_vref0, v_vref0 = read_table(folder / "filter_ac_vref0.txt", "frequency", FILTER_NODES, scalars["f_stop"],
                                  complex_values=True)
    if f[0] <= 0:
        raise MeasureError("sweep starts at a non-positive frequency")

    f0, peak_db = figures.bandpass_peak(f, v["bp"])
    notch_db, f_notch = figures.notch(f, v["br"])
    notch_vref0_db, _ = figures.notch(f_vref0, v_vref0["br"])

    # excess phase at 5 MHz, positive for lag
    summer = figures.excess_lag(f, v["hp"] / -(v["in"] + v["bp"] + v["lp"]), 0.0, 5e6)
    integrator1 = figures.excess_lag(f, v["bp"] / v["hp"], -math.pi / 2, 5e6)
    integrator2 = figures.excess_lag(f, v["lp"] / v["bp"], -math.pi / 2, 5e6)

    return {
        "f0_mhz": f0 / 1e6,
        "f0_norm_mhz": f0 / 1e6 * scalars["r1c1_ratio"],
        "q": figures.quality_factor(f, v["bp"], f0, peak_db),
        "bp_peak_db": peak_db,
        "notch_db": notch_db,
        "notch_vref0_db": notch_vref0_db,
        "notch_vref_delta_db": notch_db - notch_vref0_db,
        "f_notch_mhz": f_notch / 1e6,
        "bp_z2_1mhz": figures.gain_at(f, v["bp"] / v["z2"], 1e6),
        "lp_z3_1mhz": figures.gain_at(f, v["lp"] / v["z3"], 1e6),
        "hp_excess_mrad": summer * 1e3,
        "int1_excess_mrad": integrator1 * 1e3,
        "int2_excess_mrad": integrator2 * 1e3,
    }


def cfoa_gain2(folder):
    scalars = read_scalars(folder / "cfoa_gain2_scalars.txt", ("f_stop",))
    f, v = read_table(folder / "cfoa_gain2.txt", "frequency", ("out",), scalars["f_stop"], complex_values=True)
    if f[0] <= 0:
        raise MeasureError("sweep starts at a non-positive frequency")
    gain, bandwidth, peak = figures.amplifier_response(f, v["out"])
    return {"gain_db": gain, "bw_mhz": bandwidth / 1e6, "peak_db": peak}


def wake(folder):
    scalars = read_scalars(folder / "wake_scalars.txt", ("t_stop", "vdd"))
    t, v = read_table(folder / "wake.txt", "time", ("lp", "pd"), scalars["t_stop"])
    t_final, v_final = read_table(folder / "wake_final.txt", "time", ("lp",), scalars["t_stop"])

    t0 = figures.falling_edge(t, v["pd"], scalars["vdd"] / 2)
    final = figures.tail_mean(t_final, v_final["lp"], 0.1)
    end = figures.tail_mean(t, v["lp"], 0.02)
    band = 0.01 * abs(final)
    if not band > 0:
        raise MeasureError("final low-pass output is zero, no band to settle into")
    if abs(end - final) > band:
        raise MeasureError(f"wake run ends at {end * 1e3:.4g} mV, outside 1% of the final {final * 1e3:.4g} mV")

    return {
        "settle_us": figures.settle_time(t, v["lp"], t0, final, band) * 1e6,
        "lp_final_mv": final * 1e3,
        "lp_step_match_mv": (end - final) * 1e3,
    }


def supply(folder):
    scalars = read_scalars(folder / "supply_scalars.txt", ("t_stop", "active_from", "active_to", "pd_from", "pd_to"))
    t, v = read_table(folder / "supply.txt", "time", ("idd",), scalars["t_stop"])
    return {
        "active_ma": figures.window_mean(t, v["idd"], scalars["active_from"], scalars["active_to"]) * 1e3,
        "pd_ua": figures.window_mean(t, v["idd"], scalars["pd_from"], scalars["pd_to"]) * 1e6,
    }


def startup(folder):
    scalars = read_scalars(folder / "startup_scalars.txt", ("t_stop", "t_from", "t_to"))
    window = scalars["t_from"], scalars["t_to"]
    t, v = read_table(folder / "startup.txt", "time", ("idd", "istart"), scalars["t_stop"])
    t_ref, v_ref = read_table(folder / "startup_ref.txt", "time", ("idd", "istart"), scalars["t_stop"])

    idd = figures.window_mean(t, v["idd"], *window)
    idd_ref = figures.window_mean(t_ref, v_ref["idd"], *window)
    if idd_ref == 0:
        raise MeasureError("reference supply current is zero")
    return {
        "idd_ratio": idd / idd_ref,
        "idd_ua": idd * 1e6,
        "idd_ref_ua": idd_ref * 1e6,
        "startup_branch_ua": figures.window_mean(t, v["istart"], *window) * 1e6,
    }


def tran(folder):
    scalars = read_scalars(folder / "tran_scalars.txt", ("t_stop", "f_low", "f_high", "t_from"))
    results = {}
    for name, frequency in (("1mhz", scalars["f_low"]), ("25mhz", scalars["f_high"])):
        t, v = read_table(folder / f"tran_{name}.txt", "time", ("in", "lp"), scalars["t_stop"])
        start = figures.whole_cycles_start(frequency, scalars["t_from"], scalars["t_stop"], 5)
        (source,) = figures.harmonic_amplitudes(t, v["in"], frequency, start, scalars["t_stop"], (1,))
        (output,) = figures.harmonic_amplitudes(t, v["lp"], frequency, start, scalars["t_stop"], (1,))
        results[f"lp_{name}_db"] = float(figures.db(output / source))
    return results


def hd3(folder):
    scalars = read_scalars(folder / "hd3_scalars.txt", ("t_stop", "f", "t_from"))
    t, v = read_table(folder / "hd3.txt", "time", ("lp",), scalars["t_stop"])
    start = figures.whole_cycles_start(scalars["f"], scalars["t_from"], scalars["t_stop"], 1)
    amplitudes = figures.harmonic_amplitudes(t, v["lp"], scalars["f"], start, scalars["t_stop"], (1, 2, 3, 4, 5))
    return {
        "hd3_dbc": float(figures.db(amplitudes[2] / amplitudes[0])),
        "hd2_dbc": float(figures.db(amplitudes[1] / amplitudes[0])),
    }


BENCHES = {
    "filter_ac": filter_ac,
    "cfoa_gain2": cfoa_gain2,
    "wake": wake,
    "supply": supply,
    "startup": startup,
    "tran": tran,
    "hd3": hd3,
}


def measure(bench, folder):
    """Return the figures of one bench, raising MeasureError if any cannot be given."""
    with np.errstate(divide="ignore", invalid="ignore"):
        results = BENCHES[bench](folder)
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    return results
