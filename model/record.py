import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

from measure import figures
from measure.reader import MeasureError, read_scalars, read_table
from model.bench import (FIGURES, OSDI, ROOT, TESTBENCH, TOP, WRAPPER, finish, parameters_from_figures, require_osdi,
                         start)

LIMITS = ROOT / "signoff" / "drucfoabiquad.limits.toml"
REPLICA = ROOT / "benches" / "c1_replica.inc"
CELLS = tuple(ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("bias", "outbuf", "capbank", "levelup"))
FOLDER = ROOT / "build" / "model_record"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

DRAWS = 300
SEED = 20240611
WORKERS = 3
START, STOP = 1e6, 100e6

# the kit's statistical libraries give rppd sheet resistance and cmim area capacitance 3.3 % one sigma
RPPD_SHEET, CMIM_AREA, GLOBAL_SIGMA = 260.0, 1.5e-15, 0.033

# the kit's typical resistor and capacitor sections, with the global values drawn and each device's
# mismatch left to the kit's mismatch models, which ngspice draws from the deck's seed
# itl1=1000 because one draw's operating point at ss -40 C needed more than the default 100 iterations
DECK = Template("""\
model record draw $draw
.lib $kit/models/cornerMOSlv.lib mos_$process
.lib $kit/models/cornerMOShv.lib mos_$process
.lib $kit/models/cornerDIO.lib dio_$process
.param rsh_rppd=$rsh rsh_rhigh=1360 rsh_rsil=7.0 res_area=1.0 res_rpara=1.0
.include $kit/models/resistors_mod_mismatch.lib
.param cap_carea=$carea cap_cpara=1.0
.include $kit/models/capacitors_mod_mismatch.lib
.option seed=$draw method=gear reltol=1e-4 itl1=1000
.temp $temp
.param vdd=$vdd vref=$vref vddd=$vddd
$cells
.include $top
$wrapper
$testbench
vr1 r1a 0 dc 0 ac 1
xr1rep r1a 0 0 rppd w=2u l={r1_l} b=0 m=1
.include $replica
vtyp typ 0 {r1c1_typ_ns}
rtyp typ 0 1meg

.control
pre_osdi $osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(bp) v(mid) v(typ) i(vr1) i(vc1)
op
let typ = v(typ)
ac dec 100 $start $stop
let bp = v(bp) - v(mid)
wrdata draw_$draw.txt bp
let r1 = 1 / abs(real(i(vr1)[0]))
let c1 = abs(imag(i(vc1)[0])) / (2 * pi * frequency[0])
let r1c1_ratio = real(r1 * c1 * 1e9) / op1.typ
print r1c1_ratio > draw_${draw}_scalars.txt
.endc
.end
""")


def corner_runs(logs, corners):
    runs = {}
    for log in logs:
        name = Path(log).parent.name
        if name not in corners:
            raise MeasureError(f"{log}: {name} is no corner of {LIMITS.name}")
        runs[name] = parameters_from_figures(read_scalars(log, tuple(FIGURES)), corners[name]["params"]["vref"])
    missing = sorted(set(corners) - set(runs))
    if missing:
        raise MeasureError(f"no model bench log for {', '.join(missing)}")
    return runs


def window(limits, row):
    rows = [spec for spec in limits["spec"] if spec["name"] == row]
    if len(rows) != 1:
        raise MeasureError(f"{LIMITS.name}: no single row {row}")
    return rows[0]["min"], rows[0]["max"]


def plan(runs):
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}

    def kit_value(library, section, name):
        inside = False
        for line in (KIT / "models" / library).read_text().splitlines():
            words = line.replace("=", " = ").split()
            if words[:1] and words[0].lower() == ".lib":
                inside = words[1:] == [section]
            elif inside and words[:1] and words[0].lower() == ".endl":
                break
            elif inside and words[:3] == [".param", name, "="]:
                return float(np.prod([float(factor) for factor in words[3].split("*")]))
        raise MeasureError(f"{library}: no {name} in section {section}")

    def compensation_um2():
        netlist = ROOT / "build" / "xschem" / "cfoa.spice"
        if not netlist.is_file():
            raise MeasureError(f"{netlist.relative_to(ROOT)} is missing, run make netlists")
        areas = []
        for line in netlist.read_text().splitlines():
            words = line.split()
            if len(words) > 3 and words[3].lower() == "cap_cmim":
                sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                areas.append(float(sizes["w"].removesuffix("u")) * float(sizes["l"].removesuffix("u")))
        if len(areas) != 1:
            raise MeasureError(f"{netlist.relative_to(ROOT)}: {len(areas)} cap_cmim in the cfoa, expected one")
        return areas[0]

    # rx follows the bias cell's rppd and cz holds the compensation mim, so each corner's fit is moved
    # from that corner's own sheet resistance and area capacitance to the drawn ones
    sheet = {name: kit_value("cornerRES.lib", f"res_{corners[name].get('res', 'typ')}", "rsh_rppd") for name in runs}
    area = {name: kit_value("cornerCAP.lib", f"cap_{corners[name].get('cap', 'typ')}", "cap_carea") for name in runs}
    compensation = compensation_um2()

    rng = np.random.default_rng(SEED)
    names = sorted(runs)
    draws = []
    for draw in range(1, DRAWS + 1):
        corner = names[rng.integers(len(names))]
        rsh = RPPD_SHEET * (1 + GLOBAL_SIGMA * rng.standard_normal())
        carea = CMIM_AREA * (1 + GLOBAL_SIGMA * rng.standard_normal())
        draws.append({
            "draw": draw,
            "corner": corner,
            "rsh": rsh,
            "carea": carea,
            "rx": runs[corner]["rx"] * rsh / sheet[corner],
            "cz": runs[corner]["cz"] + compensation * (carea - area[corner]),
        })
    return draws


def simulate(draw, runs, corners):
    corner = corners[draw["corner"]]
    parameters = runs[draw["corner"]] | {"rx": draw["rx"], "cz": draw["cz"]}
    listed = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    number = draw["draw"]
    text = DECK.substitute(
        draw=number, kit=KIT, process=corner["process"], rsh=f"{draw['rsh']:.4f}", carea=f"{draw['carea']:.5e}",
        temp=corner["temp"], vdd=corner["vdd"], vref=corner["params"]["vref"],
        vddd=corner["params"]["vddd"], cells="\n".join(f".include {cell}" for cell in CELLS), top=TOP,
        replica=REPLICA,
        wrapper=WRAPPER.substitute(parameters=listed), testbench=TESTBENCH, osdi=OSDI, start=f"{START:g}",
        stop=f"{STOP:g}")
    environment = os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"}
    finish(FOLDER, start(FOLDER, f"draw_{number}", text, environment))

    ratio = read_scalars(FOLDER / f"draw_{number}_scalars.txt", ("r1c1_ratio",))["r1c1_ratio"]
    f, v = read_table(FOLDER / f"draw_{number}.txt", "frequency", ("bp",), STOP, complex_values=True, start=START)
    f0, peak_db = figures.bandpass_peak(f, v["bp"])
    q = figures.quality_factor(f, v["bp"], f0, peak_db)
    for suffix in (".sp", ".log", ".txt", "_scalars.txt"):
        (FOLDER / f"draw_{number}{suffix}").unlink()
    return draw | {"f0_mhz": f0 / 1e6, "f0_norm_mhz": f0 / 1e6 * ratio, "q": q}


def summary(records, f0_window, q_window):
    lines = [f"model record, {len(records)} draws, seed {SEED}", "",
             "| figure | min | typ | max | outside |", "|---|---|---|---|---|"]
    rows = (("f0_mhz", "f0_mhz", 1, None), ("f0_norm_mhz", "f0_norm_mhz", 1, f0_window), ("q", "q", 1, q_window),
            ("rx_ohm", "rx", 1, None), ("cz_ff", "cz", 1e15, None))
    for label, name, scale, bounds in rows:
        values = scale * np.array([record[name] for record in records])
        outside = "" if bounds is None else str(int(np.count_nonzero((values < bounds[0]) | (values > bounds[1]))))
        lines.append(f"| {label} | {values.min():.4g} | {np.median(values):.4g} | {values.max():.4g} | {outside} |")
    corners = sorted({record["corner"] for record in records})
    counts = ", ".join(f"{sum(record['corner'] == corner for record in records)} at {corner}" for corner in corners)
    lines += ["", f"bp_f0 window {f0_window[0]:g} to {f0_window[1]:g} MHz on f0_norm_mhz, "
              f"bp_q window {q_window[0]:g} to {q_window[1]:g}; typ is the median", "",
              f"Each draw takes one corner for the MOS models, supply and temperature ({counts}), and draws the "
              f"global rppd sheet resistance and MIM area capacitance about their typical values with "
              f"{GLOBAL_SIGMA * 100:g} % one sigma. Every resistor and capacitor of the filter also takes its own "
              f"mismatch from the kit's mismatch models. The CFOAs are the model fitted at the drawn corner, with "
              f"Rx scaled by the drawn rppd sheet resistance over the corner's own and the compensation MIM in Cz "
              f"moved to the drawn area capacitance. The CFOAs carry no mismatch."]
    return "\n".join(lines) + "\n"


def main(logs):
    require_osdi()
    for netlist in CELLS:
        if not netlist.is_file():
            raise MeasureError(f"{netlist.relative_to(ROOT)} is missing, run make netlists")
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    runs = corner_runs(logs, corners)

    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    shutil.copy(KIT / ".spiceinit", FOLDER / ".spiceinit")
    with ThreadPoolExecutor(WORKERS) as pool:
        records = list(pool.map(lambda draw: simulate(draw, runs, corners), plan(runs)))

    columns = list(records[0])
    rows = [",".join(columns)] + [",".join(f"{record[name]:.6g}" if isinstance(record[name], float)
                                           else str(record[name]) for name in columns) for record in records]
    (FOLDER / "record.csv").write_text("\n".join(rows) + "\n")
    text = summary(records, window(limits, "bp_f0"), window(limits, "bp_q"))
    (FOLDER / "summary.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: python3 -m model.record COMMAND_LOG...", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"model record: {error}", file=sys.stderr)
        sys.exit(1)
