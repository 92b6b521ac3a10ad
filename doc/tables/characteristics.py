#!/usr/bin/env python3
"""Writes the datasheet's characteristics table and the README's results table from the runs.

    python3 doc/tables/characteristics.py [--run build/signoff] [--crossings build/crossings | --no-crossings]

--run is the folder that `signoff run signoff/drucfoabiquad.toml` and `signoff run signoff/cfoa.toml`
wrote (its drucfoabiquad/spec and cfoa/spec), --crossings the folder that `make crossings` wrote.
Typ is the figure at tt. Min and max are taken over the three corners, over the 30 mismatch samples
where the bench has them, and over the nine crossings where `make crossings` runs the bench.

It writes doc/characteristics.rst, which the datasheet includes, and the results table of README.md
between its two marker lines. Both say that they were made here; edit this script, not them.
A figure missing from any run folder it looks in stops the script with an error.
"""
import argparse
import functools
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
TYP = "tt_3v3_27c"
SAMPLES = 30
SAMPLED = ("filter_ac", "filter_dc", "offset")
CROSSING_CORNERS = ("ss_3v0_85c", "ff_3v0_85c", "ff_3v0_m40c", "ss_3v0_m40c_rcbcs", "ff_3v6_85c_rcwcs",
                    "sf_3v0_m40c", "fs_3v0_m40c", "sf_3v6_85c", "fs_3v6_85c")
CROSSED = ("cfoa_dc", "startup", "wake", "filter_ac", "filter_dc", "trim", "powerup", "offset")
NO_CORNERS = ("logic", "flow")
LOGS = ("post.log", "command.log", "run.log")
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

EXTRACTED = "extracted CFOA"
SCHEMATIC = "schematic CFOA"
MODEL = "model against extracted CFOA"
CELL = "drawn CFOA cell, extracted"
RTL = "RTL in Icarus"
RTL_AND_GATES = "RTL and final netlist in Icarus"
ROUTED = "routed register, stock flow"
COSIM = "extracted CFOA with the RTL in Icarus"
MODESW = "mode-select cell alone"

# label, configuration, bench, figure, scale, unit, digits, limit, source, in the README
ROWS = (
    ("f0_norm, BP peak times R1C1(corner)/R1C1(tt)", "drucfoabiquad", "filter_ac", "f0_norm_mhz", 1, "MHz", 3,
     "4.7 to 5.3", EXTRACTED, True),
    ("f0, not normalised", "drucfoabiquad", "filter_ac", "f0_mhz", 1, "MHz", 3, "", EXTRACTED, False),
    ("Q", "drucfoabiquad", "filter_ac", "q", 1, "", 3, "0.62 to 0.85", EXTRACTED, True),
    ("BP peak gain into 10 kOhm", "drucfoabiquad", "filter_ac", "bp_peak_db", 1, "dB", 2, "", EXTRACTED, False),
    ("notch depth", "drucfoabiquad", "filter_ac", "notch_db", 1, "dB", 1, "at least 26", EXTRACTED, True),
    ("notch against the BP peak frequency", "drucfoabiquad", "filter_ac", "notch_offset_pct", 1, "%", 2,
     "-2 to +2", EXTRACTED, True),
    ("the same with VREF at 0 Ohm", "drucfoabiquad", "filter_ac", "notch_offset_vref0_pct", 1, "%", 2,
     "-2 to +2", EXTRACTED, False),
    ("notch depth with VREF at 0 Ohm", "drucfoabiquad", "filter_ac", "notch_vref0_db", 1, "dB", 1,
     "at least 26", EXTRACTED, False),
    ("f0_norm with VREF at 0 Ohm", "drucfoabiquad", "filter_ac", "f0_vref0_norm_mhz", 1, "MHz", 3,
     "4.7 to 5.3", EXTRACTED, False),
    ("f0_norm without output loads", "drucfoabiquad", "filter_ac", "f0_open_norm_mhz", 1, "MHz", 3,
     "4.7 to 5.3", EXTRACTED, False),
    ("Q without output loads", "drucfoabiquad", "filter_ac", "q_open", 1, "", 3, "0.62 to 0.85", EXTRACTED, False),
    ("HP gain above the input, 1 pF", "drucfoabiquad", "filter_ac", "hp_peak_db", 1, "dB", 2, "", EXTRACTED, False),
    ("f0_norm, 5 pF and 10 kOhm on every output", "drucfoabiquad", "filter_ac", "f0_5pf_norm_mhz", 1, "MHz", 3,
     "4.7 to 5.3", EXTRACTED, True),
    ("Q, 5 pF", "drucfoabiquad", "filter_ac", "q_5pf", 1, "", 3, "0.62 to 0.85", EXTRACTED, False),
    ("notch depth, 5 pF", "drucfoabiquad", "filter_ac", "notch_5pf_db", 1, "dB", 1, "at least 26", EXTRACTED, True),
    ("notch against the BP peak, 5 pF", "drucfoabiquad", "filter_ac", "notch_offset_5pf_pct", 1, "%", 2,
     "-2 to +2", EXTRACTED, False),
    ("HP gain above the input, 5 pF", "drucfoabiquad", "filter_ac", "hp_peak_5pf_db", 1, "dB", 2, "at most 2",
     EXTRACTED, False),
    ("f0 at the trimmed code", "drucfoabiquad", "trim", "f0_trim_mhz", 1, "MHz", 3, "4.95 to 5.05", EXTRACTED,
     True),
    ("trimmed code", "drucfoabiquad", "trim", "code", 1, "", 0, "", EXTRACTED, False),
    ("Q at the trimmed code", "drucfoabiquad", "trim", "q_trim", 1, "", 3, "0.62 to 0.85", EXTRACTED, True),
    ("notch depth at the trimmed code", "drucfoabiquad", "trim", "notch_trim_db", 1, "dB", 1, "at least 26",
     EXTRACTED, True),
    ("notch against the BP peak, trimmed", "drucfoabiquad", "trim", "notch_offset_trim_pct", 1, "%", 2,
     "-2 to +2", EXTRACTED, False),
    ("LP gain at 25 MHz, AC, trimmed", "drucfoabiquad", "trim", "lp_25mhz_trim_db", 1, "dB", 1, "at most -26",
     EXTRACTED, True),
    ("f0 step to the neighbouring codes, trimmed", "drucfoabiquad", "trim", "step_pct", 1, "%", 3, "at most 1.0",
     EXTRACTED, True),
    ("codes spare below the trimmed code", "drucfoabiquad", "trim", "spare_low", 1, "", 0, "at least 4",
     EXTRACTED, True),
    ("codes spare above the trimmed code", "drucfoabiquad", "trim", "spare_high", 1, "", 0, "at least 4",
     EXTRACTED, True),
    ("f0 at code 0", "drucfoabiquad", "trim", "f0_code0_mhz", 1, "MHz", 3, "", EXTRACTED, False),
    ("f0 at code 63", "drucfoabiquad", "trim", "f0_code63_mhz", 1, "MHz", 3, "", EXTRACTED, False),
    ("code bits wrong after VDD rises with VDDD at 0 V", "drucfoabiquad", "powerup", "powerup_wrong_bits", 1, "",
     0, "0", EXTRACTED, True),
    ("LP settling after an f0 code write, PD low", "drucfoabiquad", "code_write", "code_write_us", 1, "us", 3,
     "at most 1 (tt)", EXTRACTED, True),
    ("LP gain at 1 MHz, transient", "drucfoabiquad", "tran", "lp_1mhz_db", 1, "dB", 2, "-0.5 to +0.5", EXTRACTED,
     True),
    ("LP gain at 25 MHz, transient", "drucfoabiquad", "tran", "lp_25mhz_db", 1, "dB", 1, "at most -26 (tt)",
     EXTRACTED, True),
    ("LP HD3, 0.6 Vpp at 500 kHz", "drucfoabiquad", "hd3", "hd3_dbc", 1, "dBc", 1, "at most -55 (stretch, tt)",
     EXTRACTED, True),
    ("CFOA bandwidth at gain 2, 4 kOhm feedback", "drucfoabiquad", "cfoa_gain2", "bw_mhz", 1, "MHz", 1,
     "at least 60", EXTRACTED, True),
    ("CFOA peaking at gain 2", "drucfoabiquad", "cfoa_gain2", "peak_db", 1, "dB", 2, "at most 2", EXTRACTED, True),
    ("drawn CFOA cell alone, bandwidth at gain 2", "cfoa", "cfoa_cell_gain2", "bw_mhz", 1, "MHz", 1, "at least 60",
     CELL, True),
    ("wake, LP within 1% of its step", "drucfoabiquad", "wake", "settle_us", 1, "us", 3, "at most 1", EXTRACTED,
     True),
    ("active supply current", "drucfoabiquad", "supply", "active_ma", 1, "mA", 2, "at most 4 (tt)", EXTRACTED, True),
    ("PD supply current, IN at VREF", "drucfoabiquad", "supply", "pd_ua", 1e3, "nA", 2, "at most 1000", EXTRACTED,
     True),
    ("PD supply current, IN at VSS", "drucfoabiquad", "supply", "pd_in_low_ua", 1e3, "nA", 2, "", EXTRACTED, False),
    ("PD supply current, IN at VDD", "drucfoabiquad", "supply", "pd_in_high_ua", 1e3, "nA", 2, "", EXTRACTED, False),
    ("supply current after a 10 us ramp over forced start", "drucfoabiquad", "startup", "idd_ratio", 1, "", 3,
     "0.98 to 1.02", EXTRACTED, True),
    ("start-up injector current once running", "drucfoabiquad", "startup", "startup_branch_ua", 1e3, "nA", 2,
     "at most 200", EXTRACTED, False),
    ("LP DC offset, IN at VREF", "drucfoabiquad", "filter_dc", "lp_offset_mv", 1, "mV", 1, "-80 to +80",
     EXTRACTED, True),
    ("BP DC offset", "drucfoabiquad", "filter_dc", "bp_offset_mv", 1, "mV", 1, "", EXTRACTED, False),
    ("HP DC offset", "drucfoabiquad", "filter_dc", "hp_offset_mv", 1, "mV", 1, "", EXTRACTED, False),
    ("BR DC offset", "drucfoabiquad", "filter_dc", "br_offset_mv", 1, "mV", 1, "", EXTRACTED, False),
    ("LP DC offset after the offset trim", "drucfoabiquad", "offset", "lp_offset_trim_mv", 1, "mV", 1, "-10 to +10",
     EXTRACTED, True),
    ("BR DC offset after the offset trim", "drucfoabiquad", "offset", "br_offset_trim_mv", 1, "mV", 1, "-10 to +10",
     EXTRACTED, True),
    ("BP DC offset after the offset trim", "drucfoabiquad", "offset", "bp_offset_trim_mv", 1, "mV", 1, "",
     EXTRACTED, False),
    ("HP DC offset after the offset trim", "drucfoabiquad", "offset", "hp_offset_trim_mv", 1, "mV", 1, "",
     EXTRACTED, False),
    ("LP offset step, one code", "drucfoabiquad", "offset", "lp_offset_step_mv", 1, "mV", 2, "", EXTRACTED, False),
    ("BR offset step, one code", "drucfoabiquad", "offset", "br_offset_step_mv", 1, "mV", 2, "", EXTRACTED, False),
    ("LP feedthrough from IN in PD, 0.3 V at 2 MHz", "drucfoabiquad", "pd_outputs", "lp_pd_feed_db", 1, "dB", 1,
     "at most -60", EXTRACTED, False),
    ("HP feedthrough from IN in PD", "drucfoabiquad", "pd_outputs", "hp_pd_feed_db", 1, "dB", 1, "at most -60",
     EXTRACTED, False),
    ("LP pin impedance in PD at 2 MHz", "drucfoabiquad", "pd_outputs", "lp_pd_z_kohm", 1, "kOhm", 0, "at least 100",
     EXTRACTED, False),
    ("HP pin impedance in PD at 2 MHz", "drucfoabiquad", "pd_outputs", "hp_pd_z_kohm", 1, "kOhm", 0,
     "at least 100", EXTRACTED, False),
    ("PD gate-stress violations", "drucfoabiquad", "pd_stress", "pd_vgs_rule_violations", 1, "", 0, "0",
     EXTRACTED, False),
    ("CFOA Y to X offset", "drucfoabiquad", "cfoa_dc", "yx_offset_mv", 1, "mV", 1, "-10 to +10", SCHEMATIC, False),
    ("CFOA X branch current", "drucfoabiquad", "cfoa_dc", "ix_ua", 1, "uA", 1, "75 to 250", SCHEMATIC, False),
    ("CFOA Rx over an R1 replica", "drucfoabiquad", "cfoa_dc", "rx_per_r1", 1, "", 3, "0.095 to 0.115", SCHEMATIC,
     False),
    ("CFOA Y shifter margin, Y at VREF + 200 mV", "drucfoabiquad", "cfoa_dc", "margin_a_mv", 1, "mV", 0,
     "at least 50", SCHEMATIC, False),
    ("CFOA NMOS X device margin, Y at VREF + 200 mV", "drucfoabiquad", "cfoa_dc", "margin_m2_mv", 1, "mV", 0,
     "at least 50", SCHEMATIC, False),
    ("trim register testbench failures", "drucfoabiquad", "logic", "failures", 1, "", 0, "0", RTL, True),
    ("trim register outputs unknown after reset or a frame", "drucfoabiquad", "logic", "unknown_outputs", 1, "", 0,
     "0", RTL_AND_GATES, True),
    ("trim register set-up slack, slow corner, 5% derate", "drucfoabiquad", "flow", "setup_slack_slow_ns", 1, "ns",
     2, "at least 0", ROUTED, True),
    ("trim register hold slack, slow corner", "drucfoabiquad", "flow", "hold_slack_slow_ns", 1, "ns", 2,
     "at least 0", ROUTED, True),
    ("trim register set-up slack, fast corner", "drucfoabiquad", "flow", "setup_slack_fast_ns", 1, "ns", 2,
     "at least 0", ROUTED, True),
    ("trim register hold slack, fast corner", "drucfoabiquad", "flow", "hold_slack_fast_ns", 1, "ns", 2,
     "at least 0", ROUTED, True),
    ("trim register routing violations", "drucfoabiquad", "flow", "route_violations", 1, "", 0, "0", ROUTED, True),
    ("f0 move written over SCK, SDI and CSB, against the AC search", "drucfoabiquad", "macro", "f0_move_error_pct",
     1, "%", 2, "-0.3 to +0.3 (tt)", COSIM, True),
    ("LP move written over the serial port, against the offset search", "drucfoabiquad", "macro",
     "lp_move_error_mv", 1, "mV", 2, "-2 to +2 (tt)", COSIM, True),
    ("BR move written over the serial port, against the offset search", "drucfoabiquad", "macro",
     "br_move_error_mv", 1, "mV", 2, "-2 to +2 (tt)", COSIM, False),
    ("wrong code bits at the switch gates after the writes", "drucfoabiquad", "macro", "gate_code_errors", 1, "", 0,
     "0 (tt)", COSIM, True),
    ("wrong SDO bits in the read-back frame", "drucfoabiquad", "macro", "readback_errors", 1, "", 0, "0 (tt)", COSIM,
     False),
    ("all-pass ripple at BR with AP high, 0.1 to 10 MHz, into 1 pF and 10 kOhm", "drucfoabiquad", "filter_modes",
     "ap_ripple_db", 1, "dB", 2, "at most 0.5", EXTRACTED, True),
    ("all-pass phase at the BP peak against the ideal", "drucfoabiquad", "filter_modes", "ap_phase_f0_deg", 1,
     "deg", 1, "-10 to +10", EXTRACTED, True),
    ("f0_norm in transimpedance mode, IIN to BP", "drucfoabiquad", "filter_modes", "tz_f0_norm_mhz", 1, "MHz", 3,
     "4.7 to 5.3", EXTRACTED, True),
    ("Q in transimpedance mode", "drucfoabiquad", "filter_modes", "tz_q", 1, "", 3, "0.62 to 0.85", EXTRACTED,
     False),
    ("LP transimpedance against r", "drucfoabiquad", "filter_modes", "tz_gain_db", 1, "dB", 2, "-0.5 to +0.5",
     EXTRACTED, False),
    ("current-mode notch depth, IOUT against IIN", "drucfoabiquad", "filter_modes", "cm_notch_db", 1, "dB", 1,
     "at least 26", EXTRACTED, True),
    ("current gain against r/(r + 2 Rx)", "drucfoabiquad", "filter_modes", "cm_gain_db", 1, "dB", 2,
     "-0.5 to +0.5", EXTRACTED, True),
    ("transconductance against 1/(r + 2 Rx)", "drucfoabiquad", "filter_modes", "tc_gain_db", 1, "dB", 2,
     "-0.5 to +0.5", EXTRACTED, False),
    ("current-mode all-pass ripple, 0.1 to 10 MHz", "drucfoabiquad", "filter_modes", "cm_ap_ripple_db", 1, "dB", 2,
     "at most 0.5", EXTRACTED, True),
    ("IIN impedance at 1 MHz", "drucfoabiquad", "filter_modes", "iin_ohm", 1, "Ohm", 1, "at most 100", EXTRACTED,
     True),
    ("IOUT impedance at 1 MHz", "drucfoabiquad", "filter_modes", "iout_kohm", 1, "kOhm", 0, "at least 100",
     EXTRACTED, True),
    ("IOUT DC current held at VREF, reset offset codes", "drucfoabiquad", "filter_modes", "iout_dc_ua", 1, "uA", 2,
     "", EXTRACTED, False),
    ("settling after a select pin toggles, slowest edge", "drucfoabiquad", "mode_settle", "mode_settle_us", 1, "us",
     3, "at most 1", EXTRACTED, True),
    ("PD supply current, AP, IMODE and OMODE high", "drucfoabiquad", "supply", "pd_modes_high_ua", 1e3, "nA", 2,
     "at most 1000", EXTRACTED, False),
    ("IN gate on-resistance, VREF +-0.3 V", "drucfoabiquad", "modesw", "in_gate_ohm", 1, "Ohm", 1, "at most 40",
     MODESW, False),
    ("feedback gate on-resistance, VREF +-0.3 V", "drucfoabiquad", "modesw", "fb_gate_ohm", 1, "Ohm", 1,
     "at most 40", MODESW, False),
    ("LP difference, model against transistors, 0.1 to 10 MHz", "drucfoabiquad", "model", "lp_err_db", 1, "dB", 3,
     "at most 0.5", MODEL, True),
)


@functools.cache
def figures_in(folder):
    """Every 'name = number' line of the bench's logs in one run folder, the first of each name."""
    found = {}
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    read = float(match.group(2))
                except ValueError:
                    continue
                # the measurement's own log comes first; a deck may print a helper scalar of the same name
                found.setdefault(match.group(1), read)
    return found


def value(folder, figure):
    found = figures_in(folder)
    if figure not in found:
        sys.exit(f"characteristics: {figure} not found in {folder}")
    return found[figure]


def collect(run, crossings, configuration, bench, figure):
    spec = run / configuration / "spec" / bench
    corners = [c for c in CORNERS if (spec / c).is_dir()]
    if TYP not in corners:
        sys.exit(f"characteristics: no {TYP} run of {bench} under {spec}")
    values = {c: value(spec / c, figure) for c in corners}
    samples = []
    if bench in SAMPLED:
        samples = [value(spec / f"{TYP}_sample_{n}", figure) for n in range(1, SAMPLES + 1)]
    crossed = []
    if bench in CROSSED and crossings is not None:
        crossed = [value(crossings / f"{bench}@{c}" / "spec" / bench / c, figure) for c in CROSSING_CORNERS]
    return values, samples, crossed


def number(x, digits):
    text = f"{x:.{digits}f}"
    return "0" if re.fullmatch(r"-?0(\.0*)?", text) else text


def build(run, crossings):
    table = []
    for label, configuration, bench, figure, scale, unit, digits, limit, source, readme in ROWS:
        values, samples, crossed = collect(run, crossings, configuration, bench, figure)
        every = [v * scale for v in list(values.values()) + samples + crossed]
        over = [f"{len(values)} corners" if len(values) > 1 else "one run" if bench in NO_CORNERS else "tt only"]
        if samples:
            over.append(f"{len(samples)} samples")
        if crossed:
            over.append(f"{len(crossed)} crossings")
        runs = f"{bench}" + (", crossings" if crossed else "")
        table.append({
            "label": label, "limit": limit, "unit": unit, "source": source, "readme": readme,
            "min": number(min(every), digits), "typ": number(values[TYP] * scale, digits),
            "max": number(max(every), digits), "over": ", ".join(over), "run": runs,
        })
    return table


def rst(table):
    lines = [
        ".. Made by doc/tables/characteristics.py from the signoff run folders and those of make crossings;",
        "   edit that script, not this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ("figure", "limit", "min", "typ", "max", "unit", "over", "bench", "source")
    keys = ("label", "limit", "min", "typ", "max", "unit", "over", "run", "source")
    lines.append("   * - " + header[0])
    lines += [f"     - {h}" for h in header[1:]]
    for row in table:
        lines.append(f"   * - {row['label']}")
        lines += [f"     - {row[k]}".rstrip() for k in keys[1:]]
    return "\n".join(lines) + "\n"


def markdown(table):
    lines = [
        "| figure | limit | min | typ | max | unit | over | bench | source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in table:
        if row["readme"]:
            cells = (row["label"], row["limit"], row["min"], row["typ"], row["max"], row["unit"], row["over"],
                     row["run"], row["source"])
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


BEGIN = "<!-- results table: made by doc/tables/characteristics.py; edit that script, not the table -->"
END = "<!-- end of results table -->"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=REPO / "build/signoff")
    parser.add_argument("--crossings", type=Path, default=REPO / "build/crossings")
    parser.add_argument("--no-crossings", action="store_true",
                        help="leave the crossings out; the over column then names corners and samples only")
    arguments = parser.parse_args()
    table = build(arguments.run, None if arguments.no_crossings else arguments.crossings)
    (REPO / "doc/characteristics.rst").write_text(rst(table))
    readme = REPO / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("characteristics: README.md has no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + markdown(table) + END + tail)


if __name__ == "__main__":
    main()
