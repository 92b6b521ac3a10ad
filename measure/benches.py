import math

import numpy as np

from . import figures, netlist
from .reader import MeasureError, read_last_row, read_scalars, read_table

FILTER_NODES = ("in", "hp", "bp", "lp", "br", "z2", "z3")
FILTER_RUNS = {"loaded": "filter_ac.txt", "open": "filter_ac_open.txt", "vref0": "filter_ac_vref0.txt",
               "load5p": "filter_ac_5pf.txt"}

# rating of the sg13_hv devices, and the shortest gate lengths that may see the full 3.6 V across the oxide
MOS_RATING_V = 3.3
FULL_SUPPLY_GATE_L = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
STRESS_NAMES = ("vds_v", "vgs_v", "vgd_v", "vgb_v")


def _one_sweep(folder, runs, files=FILTER_RUNS):
    first, *others = files
    f = runs[first][0]
    for run in others:
        if not np.array_equal(runs[run][0], f):
            raise MeasureError(f"{folder / files[run]}: frequency sweep differs from that of {files[first]}")


def _window_settle(t, y, t0, t1, what):
    """Time from t0 until y stays within 1% of its settled value, the mean of the window's last tenth."""
    final = figures.window_mean(t, y, t1 - 0.1 * (t1 - t0), t1)
    band = 0.01 * abs(final)
    if not band > 0:
        raise MeasureError(f"{what} is zero, no band to settle into")
    inside = (t >= t0) & (t <= t1)
    after = inside & (t > t0)
    if not np.any(np.abs(y[after] - final) > band):
        return 0.0
    return figures.settle_time(t[inside], y[inside], t0, final, band)


def filter_ac(folder):
    scalars = read_scalars(folder / "filter_ac_scalars.txt", ("f_start", "f_stop", "r1c1_ratio"))
    if not scalars["f_start"] > 0:
        raise MeasureError(f"f_start is {scalars['f_start']:g}, the sweep must start at a positive frequency")
    if not scalars["r1c1_ratio"] > 0:
        raise MeasureError(f"r1c1_ratio is {scalars['r1c1_ratio']:g}, must be positive")
    runs = {run: read_table(folder / name, "frequency", FILTER_NODES, scalars["f_stop"], complex_values=True,
                            start=scalars["f_start"])
            for run, name in FILTER_RUNS.items()}
    _one_sweep(folder, runs)
    f, v = runs["loaded"]

    results = {}
    peaks = {}
    for run, suffix in (("loaded", ""), ("open", "_open"), ("vref0", "_vref0"), ("load5p", "_5pf")):
        f_run, v_run = runs[run]
        f0, peak_db = figures.bandpass_peak(f_run, v_run["bp"])
        peaks[run] = f0
        results[f"f0{suffix}_mhz"] = f0 / 1e6
        results[f"f0{suffix}_norm_mhz"] = f0 / 1e6 * scalars["r1c1_ratio"]
        results[f"q{suffix}"] = figures.quality_factor(f_run, v_run["bp"], f0, peak_db)
        if run == "loaded":
            results["bp_peak_db"] = peak_db

    notch_db, f_notch = figures.notch(f, v["br"])
    notch_vref0_db, f_notch_vref0 = figures.notch(runs["vref0"][0], runs["vref0"][1]["br"])
    f_5pf, v_5pf = runs["load5p"]
    notch_5pf_db, f_notch_5pf = figures.notch(f_5pf, v_5pf["br"])

    # excess phase at 5 MHz, positive for lag, from the run whose vref is the bench's mid-rail
    f_ideal, ideal = runs["vref0"]
    summer = figures.excess_lag(f_ideal, ideal["hp"] / -(ideal["in"] + ideal["bp"] + ideal["lp"]), 0.0, 5e6)
    integrator1 = figures.excess_lag(f_ideal, ideal["bp"] / ideal["hp"], -math.pi / 2, 5e6)
    integrator2 = figures.excess_lag(f_ideal, ideal["lp"] / ideal["bp"], -math.pi / 2, 5e6)

    return results | {
        "notch_db": notch_db,
        "notch_vref0_db": notch_vref0_db,
        "notch_vref_delta_db": notch_db - notch_vref0_db,
        "f_notch_mhz": f_notch / 1e6,
        "notch_offset_pct": 100 * (f_notch - peaks["loaded"]) / peaks["loaded"],
        "notch_offset_vref0_pct": 100 * (f_notch_vref0 - peaks["vref0"]) / peaks["vref0"],
        "notch_5pf_db": notch_5pf_db,
        "notch_offset_5pf_pct": 100 * (f_notch_5pf - peaks["load5p"]) / peaks["load5p"],
        "hp_peak_db": figures.peak_gain_db(v["hp"] / v["in"]),
        "hp_peak_5pf_db": figures.peak_gain_db(v_5pf["hp"] / v_5pf["in"]),
        "br_at_f0_db": figures.rejection_at(f, v["br"], peaks["loaded"]),
        "bp_z2_1mhz": figures.gain_at(f, v["bp"] / v["z2"], 1e6),
        "lp_z3_1mhz": figures.gain_at(f, v["lp"] / v["z3"], 1e6),
        "hp_excess_mrad": summer * 1e3,
        "int1_excess_mrad": integrator1 * 1e3,
        "int2_excess_mrad": integrator2 * 1e3,
    }


def cfoa_gain2(folder):
    scalars = read_scalars(folder / "cfoa_gain2_scalars.txt", ("f_start", "f_stop"))
    if not scalars["f_start"] > 0:
        raise MeasureError(f"f_start is {scalars['f_start']:g}, the sweep must start at a positive frequency")
    f, v = read_table(folder / "cfoa_gain2.txt", "frequency", ("out",), scalars["f_stop"], complex_values=True,
                      start=scalars["f_start"])
    gain, bandwidth, peak = figures.amplifier_response(f, v["out"])
    return {"gain_db": gain, "bw_mhz": bandwidth / 1e6, "peak_db": peak}


def wake_traces(folder):
    """Return the wake run's time, its lp and pd, the time PD falls and the settled lp of the run with PD low."""
    scalars = read_scalars(folder / "wake_scalars.txt", ("t_stop", "vdd"))
    t, v = read_table(folder / "wake.txt", "time", ("lp", "pd"), scalars["t_stop"])
    t_final, v_final = read_table(folder / "wake_final.txt", "time", ("lp",), scalars["t_stop"])

    t0 = figures.falling_edge(t, v["pd"], scalars["vdd"] / 2)
    final = figures.tail_mean(t_final, v_final["lp"], 0.1)
    return t, v, t0, final


def wake(folder):
    t, v, t0, final = wake_traces(folder)
    end = figures.tail_mean(t, v["lp"], 0.02)
    band = 0.01 * abs(final)
    if not band > 0:
        raise MeasureError("final low-pass output is zero, no band to settle into")
    if abs(end - final) > band:
        # never settled in the run, so the whole window is a lower bound that fails any shorter limit
        settle = t[-1] - t0
    else:
        settle = figures.settle_time(t, v["lp"], t0, final, band)

    return {
        "settle_us": settle * 1e6,
        "lp_final_mv": final * 1e3,
        "lp_step_match_mv": (end - final) * 1e3,
    }


def supply(folder):
    windows = ("active", "pd", "pd_in_low", "pd_in_high", "pd_modes_high")
    names = ("t_stop",) + tuple(f"{window}_{edge}" for window in windows for edge in ("from", "to"))
    scalars = read_scalars(folder / "supply_scalars.txt", names)
    t, v = read_table(folder / "supply.txt", "time", ("idd",), scalars["t_stop"])
    mean = {window: figures.window_mean(t, v["idd"], scalars[f"{window}_from"], scalars[f"{window}_to"])
            for window in windows}
    return {
        "active_ma": mean["active"] * 1e3,
        "pd_ua": mean["pd"] * 1e6,
        "pd_in_low_ua": mean["pd_in_low"] * 1e6,
        "pd_in_high_ua": mean["pd_in_high"] * 1e6,
        "pd_modes_high_ua": mean["pd_modes_high"] * 1e6,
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
    scalars = read_scalars(folder / "tran_scalars.txt",
                           ("f_low", "t_from_low", "t_stop_low", "f_high", "t_from_high", "t_stop_high"))
    results = {}
    for name, tone in (("1mhz", "low"), ("25mhz", "high")):
        frequency, t_from, t_stop = (scalars[f"{key}_{tone}"] for key in ("f", "t_from", "t_stop"))
        t, v = read_table(folder / f"tran_{name}.txt", "time", ("in", "lp"), t_stop)
        start = figures.whole_cycles_start(frequency, t_from, t_stop, 5)
        (source,) = figures.harmonic_amplitudes(t, v["in"], frequency, start, t_stop, (1,))
        (output,) = figures.harmonic_amplitudes(t, v["lp"], frequency, start, t_stop, (1,))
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


def _write_stressed(path, rows):
    width = max([len("path")] + [len(device.path) for device, _ in rows])
    lines = [f"{'path':<{width}}  {'model':<12}  {'l_um':>6}" + "".join(f"  {name:>7}" for name in STRESS_NAMES)]
    for device, volts in rows:
        lines.append(f"{device.path:<{width}}  {device.model:<12}  {device.l * 1e6:6.3g}"
                     + "".join(f"  {value:7.4f}" for value in volts))
    path.write_text("\n".join(lines) + "\n")


def pd_stress(folder):
    scalars = read_scalars(folder / "pd_stress_scalars.txt", ("t_stop", "vdd"))
    voltages = read_last_row(folder / "pd_stress_nodes.txt", "time", scalars["t_stop"])
    voltages["0"] = 0.0
    devices = netlist.mos_devices(folder / "run.sp")

    stresses = []
    for device in devices:
        for net in device.nets:
            if net not in voltages:
                raise MeasureError(f"net {net} of {device.path} has no voltage in pd_stress_nodes.txt")
        drain, gate, source, bulk = (voltages[net] for net in device.nets)
        stresses.append((device, (abs(drain - source), abs(gate - source), abs(gate - drain), abs(gate - bulk))))

    stressed = [(device, volts) for device, volts in stresses if max(volts[:3]) > MOS_RATING_V]

    # allow for rounding in the suffix scaling, so a length of exactly the limit passes
    violations = [device for device, volts in stressed
                  if max(volts[1:3]) > MOS_RATING_V and device.l < FULL_SUPPLY_GATE_L[device.model] - 1e-12]

    stressed.sort(key=lambda row: (-max(row[1][:3]), row[0].path))
    _write_stressed(folder / "pd_stress_devices.txt", stressed)
    return {
        "pd_max_vds_v": max(volts[0] for _, volts in stresses),
        "pd_max_vgs_v": max(max(volts[1:3]) for _, volts in stresses),
        "pd_devices_over_3v3": len(stressed),
        "pd_vgs_rule_violations": len(violations),
    }


def code_write(folder):
    names = ("t_stop", "write1", "write2", "write3")
    scalars = read_scalars(folder / "code_write_scalars.txt", names)
    t, v = read_table(folder / "code_write.txt", "time", ("lp",), scalars["t_stop"])
    edges = [scalars[name] for name in names[1:]] + [scalars["t_stop"]]
    if not all(a < b for a, b in zip(edges, edges[1:])):
        raise MeasureError(f"write times {edges} do not rise")

    # settled value from the last tenth before the next write
    settles = [_window_settle(t, v["lp"], t0, t1, "low-pass output") for t0, t1 in zip(edges, edges[1:])]

    return {
        "code_write_zero_us": settles[0] * 1e6,
        "code_write_full_us": settles[1] * 1e6,
        "code_write_reset_us": settles[2] * 1e6,
        "code_write_us": max(settles) * 1e6,
    }


# the output that each select-pin edge selects: ap up and down, imode up and down, omode up and down
MODE_EDGES = ("br", "br", "lp", "lp", "iout", "br")


def mode_settle(folder):
    scalars = read_scalars(folder / "mode_settle_scalars.txt", ("t_stop", "first_edge", "window"))
    t, v = read_table(folder / "mode_settle.txt", "time", ("lp", "br", "iout"), scalars["t_stop"])
    edges = [scalars["first_edge"] + k * scalars["window"] for k in range(len(MODE_EDGES))]
    if edges[-1] + scalars["window"] > scalars["t_stop"] * (1 + 1e-9):
        raise MeasureError(f"the last edge's window ends after the run, at {edges[-1] + scalars['window']:g} s")

    settles = [_window_settle(t, v[output], t0, t0 + scalars["window"], f"{output} after the edge at {t0:g} s")
               for t0, output in zip(edges, MODE_EDGES)]

    names = ("ap_on", "ap_off", "imode_on", "imode_off", "omode_on", "omode_off")
    return {f"mode_settle_{name}_us": settle * 1e6 for name, settle in zip(names, settles)} | {
        "mode_settle_us": max(settles) * 1e6,
    }


# Rx of a CFOA over the summing resistor r at tt (cfoa_dc, 347 Ohm against 4.0 kOhm); Rx follows rppd,
# so the stated current-output gains r/(r + 2 Rx) and 1/(r + 2 Rx) take this ratio at every corner
RX_PER_R = 0.0867
MODES_STOP_HZ = 10e6
MODES_AT_HZ = 1e6
MODES_RTERM_OHM = 10e3
MODES_RUNS = {"voltage": ("modes_voltage.txt", ("in", "bp", "br")), "ap": ("modes_ap.txt", ("in", "bp", "br")),
              "tz": ("modes_tz.txt", ("iin", "hp", "bp", "lp", "br")), "cm": ("modes_cm.txt", ("iout",)),
              "cm_ap": ("modes_cm_ap.txt", ("iout",)), "tc": ("modes_tc.txt", ("in", "iout")),
              "tc_load": ("modes_tc_load.txt", ("in", "iout"))}


def filter_modes(folder):
    scalars = read_scalars(folder / "filter_modes_scalars.txt", ("f_start", "f_stop", "r1c1_ratio"))
    scalars |= read_scalars(folder / "modes_r.txt", ("r_ohm",))
    scalars |= read_scalars(folder / "modes_iout_dc.txt", ("iout_dc_ua",))
    runs = {run: read_table(folder / name, "frequency", nodes, scalars["f_stop"], complex_values=True,
                            start=scalars["f_start"])
            for run, (name, nodes) in MODES_RUNS.items()}
    _one_sweep(folder, runs, {run: name for run, (name, _) in MODES_RUNS.items()})
    f = runs["voltage"][0]
    band = f <= MODES_STOP_HZ
    voltage, ap, tz = runs["voltage"][1], runs["ap"][1], runs["tz"][1]
    cm, cm_ap, tc, tc_load = runs["cm"][1], runs["cm_ap"][1], runs["tc"][1], runs["tc_load"][1]
    r = scalars["r_ohm"]
    stated_cm = 1 / (1 + 2 * RX_PER_R)

    # all-pass phase at the band-pass peak against the ideal half turn
    allpass = ap["br"] / ap["in"]
    f0_ap, _ = figures.bandpass_peak(f, ap["bp"])
    phase = figures.interpolate(math.log10(f0_ap), np.log10(f), np.unwrap(np.angle(allpass)), "phase frequency")
    phase_error = math.degrees(phase) % 360 - 180

    f0_tz, peak_tz = figures.bandpass_peak(f, tz["bp"])
    notch_cm, _ = figures.notch(f, cm["iout"])

    # iout's output impedance from the current into a short and into rterm
    short = figures.interpolate_complex(MODES_AT_HZ, f, tc["iout"] / tc["in"])
    loaded = figures.interpolate_complex(MODES_AT_HZ, f, tc_load["iout"] / tc_load["in"])

    return {
        "ap_ripple_db": float(np.ptp(figures.db(allpass[band]))),
        "ap_phase_f0_deg": phase_error,
        "notch_ap_low_db": figures.notch(f, voltage["br"])[0],
        "tz_f0_norm_mhz": f0_tz / 1e6 * scalars["r1c1_ratio"],
        "tz_q": figures.quality_factor(f, tz["bp"], f0_tz, peak_tz),
        "tz_gain_db": float(figures.db(tz["lp"][0] / r)),
        "cm_notch_db": notch_cm,
        "cm_gain_db": float(figures.db(cm["iout"][0] / stated_cm)),
        "tc_gain_db": float(figures.db(tc["iout"][0] / tc["in"][0] * r * (1 + 2 * RX_PER_R))),
        "cm_ap_ripple_db": float(np.ptp(figures.db(cm_ap["iout"][band]))),
        "iin_ohm": abs(figures.interpolate_complex(MODES_AT_HZ, f, tz["iin"])),
        "iout_kohm": abs(MODES_RTERM_OHM * loaded / (short - loaded)) / 1e3,
        "iout_dc_ua": scalars["iout_dc_ua"],
        "r_ohm": r,
    }


BENCHES = {
    "filter_ac": filter_ac,
    "filter_modes": filter_modes,
    "mode_settle": mode_settle,
    "cfoa_gain2": cfoa_gain2,
    "wake": wake,
    "supply": supply,
    "startup": startup,
    "tran": tran,
    "hd3": hd3,
    "pd_stress": pd_stress,
    "code_write": code_write,
}


def measure(bench, folder):
    """Return the figures of one bench, raising MeasureError if any cannot be given."""
    with np.errstate(divide="ignore", invalid="ignore"):
        results = BENCHES[bench](folder)
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    return results
