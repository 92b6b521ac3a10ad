import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

from measure.reader import MeasureError, read_scalars, read_table
from model.fit import FitError, flat, largest_difference_db, shunt_rc, single_pole

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "cfoa.va"
OSDI = ROOT / "build" / "model" / "cfoa.osdi"
TOP = ROOT / "circuit" / "drucfoabiquad.spice"

BLOCK_START, BLOCK_STOP = 10e3, 1e9
FILTER_START, FILTER_STOP = 100e3, 10e6
BLOCK_VECTORS = ("ya", "rx", "iz", "yz", "zw", "rw")

# printed figure: model parameter and the scale from the figure's unit
FIGURES = {
    "a": ("a", 1),
    "fa_mhz": ("fa", 1e6),
    "vx_mv": ("vx", 1e-3),
    "rx_ohm": ("rx", 1),
    "b": ("b", 1),
    "fb_mhz": ("fb", 1e6),
    "rz_mohm": ("rz", 1e6),
    "cz_ff": ("cz", 1e-15),
    "c": ("c", 1),
    "fw_mhz": ("fw", 1e6),
    "vw_mv": ("vw", 1e-3),
    "rw_ohm": ("rw", 1),
    "bias_p_v": ("vbp", 1),
    "bias_p_ua": ("ibp", 1e-6),
    "bias_p_kohm": ("rbp", 1e3),
    "bias_n_v": ("vbn", 1),
    "bias_n_ua": ("ibn", 1e-6),
    "bias_n_kohm": ("rbn", 1e3),
}

# fit bands, below the cell's own poles near 1 GHz and well above the filter's band
FLAT_BAND = (100e3, 10e6)
POLE_BAND = (100e3, 20e6)

BLOCKS = Template("""\
cfoa blocks at the corner
.include $header
.include $netlist
.include $top

vdd vdd 0 {vdd}
vref ref 0 {vref}
vpd pd 0 0
xbias pd ibp1 ibp2 ibp3 ibp4 ibn1 ibn2 ibn3 ibn4 ref ysh ysn vdd 0 pg bias

* y to x gain, x open, bias line currents
vya ya ref dc 0 ac 1
xa ya xa za wa ref pd ibp1a ibn1a vdd 0 cfoa_wells
vza za ref 0
vmp ibp1a ibp1 0
vmn ibn1 ibn1a 0
ipp ibp1a 0 dc 0
ipn 0 ibn1a dc 0

* x resistance and z current, current into x
vyb yb ref 0
ixb 0 xb dc 0 ac 1
xb yb xb zb wb ref pd ibp2 ibn2 vdd 0 cfoa_wells
vzb zb ref 0

* z admittance and z to w gain, x and w open
vyc yc ref 0
xc yc xc zc wc ref pd ibp3 ibn3 vdd 0 cfoa_wells
vzc zc ref dc 0 ac 1

* w resistance, current into w
vyd yd ref 0
xd yd xd zd wd ref pd ibp4 ibn4 vdd 0 cfoa_wells
vzd zd ref 0
iwd 0 wd dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(ya) v(xa) v(wa) v(za) v(ref) v(ibp1a) v(ibn1a) v(xb) v(wc) v(wd) i(vmp) i(vmn) i(vzb) i(vzc)

op
let vx_dc = v(xa) - v(ya)
let vw_dc = v(wa) - v(za)
let vq_dc = v(ref)
let vbp_dc = v(vdd) - v(ibp1a)
let ibp_dc = i(vmp)
let vbn_dc = v(ibn1a)
let ibn_dc = i(vmn)
print vx_dc vw_dc vq_dc vbp_dc ibp_dc vbn_dc ibn_dc > blocks_op.txt

ac dec 20 $start $stop
let ya = v(xa) - v(ref)
let rx = v(xb) - v(ref)
let iz = -i(vzb)
let yz = -i(vzc)
let zw = v(wc) - v(ref)
let rw = v(wd) - v(ref)
wrdata blocks.txt ya rx iz yz zw rw

* bias diode slopes, 1 uA more through each
alter ipp dc = 1e-6
alter ipn dc = 1e-6
op
let rbp_dc = (v(vdd) - v(ibp1a) - op1.vbp_dc) / (i(vmp) + 1e-6 - op1.ibp_dc)
let rbn_dc = (v(ibn1a) - op1.vbn_dc) / (i(vmn) + 1e-6 - op1.ibn_dc)
print rbp_dc rbn_dc > blocks_bias.txt
.endc
.end
""")

# the benches' load on every output
OUTPUT_LOADS = """\
clp lp mid 1p
rlp lp mid 10k
cbp bp mid 1p
rbp bp mid 10k
chp hp mid 1p
rhp hp mid 10k
cbr br mid 1p
rbr br mid 10k
"""

TESTBENCH = f"""\
.include {ROOT / 'benches' / 'trim_codes.inc'}
.include {ROOT / 'benches' / 'mode_pins.inc'}
vdd vdd 0 {{vdd}}
vmid mid 0 {{vref}}
rref mid vref 50
vin src mid dc 0 ac 1
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

xf in lp bp hp br vref pd ap imode omode iin iout ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 btrim0 btrim1 btrim2 btrim3 btrim4 vddd vdd 0 drucfoabiquad

{OUTPUT_LOADS}"""

FILTER = Template("""\
filter with $what
$osdi.include $header
.include $netlist
.include $top

""" + TESTBENCH + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(lp) v(mid)
ac dec 50 $start $stop
let lp = v(lp) - v(mid)
wrdata $output lp
.endc
.end
""")

WRAPPER = Template("""
.model cfoa_fit cfoa $parameters
.subckt cfoa Y X Z W REF PD IBP IBN B BW VDD VSS
ncore Y X Z W REF PD IBP IBN B BW VDD VSS cfoa_fit
.ends cfoa
""")


def require_osdi():
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing or older than its source, run make model")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set, so this runs only under signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    require_osdi()
    return folder, header, netlist


def start(folder, name, text, env=None):
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=env)
    return name, process, log


def finish(folder, run):
    name, process, log = run
    process.wait()
    log.close()
    if process.returncode:
        raise MeasureError(f"{name}.sp: ngspice exited with {process.returncode}, see {name}.log")
    errors = [line for line in (folder / f"{name}.log").read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise MeasureError(f"{name}.sp: {errors[0]}")


def transistor_netlist(netlist):
    """Return the cells with the transistor cfoa renamed, so that a model wrapper can take its name."""
    text = netlist.read_text()
    text, count = re.subn(r"(?im)^\.subckt\s+cfoa\s", ".subckt cfoa_transistors ", text)
    if count != 1:
        raise MeasureError(f"{netlist}: {count} definitions of cfoa, expected one")
    return re.sub(r"(?im)^\.ends\s+cfoa\s*$", ".ends cfoa_transistors", text)


def fit_blocks(folder):
    op = read_scalars(folder / "blocks_op.txt", ("vx_dc", "vw_dc", "vq_dc", "vbp_dc", "ibp_dc", "vbn_dc", "ibn_dc"))
    slopes = read_scalars(folder / "blocks_bias.txt", ("rbp_dc", "rbn_dc"))
    f, v = read_table(folder / "blocks.txt", "frequency", BLOCK_VECTORS, BLOCK_STOP, complex_values=True,
                      start=BLOCK_START)

    a, fa, _ = single_pole(f, v["ya"], *POLE_BAND, "y to x gain")
    rx, _ = flat(f, v["rx"], *FLAT_BAND, "x resistance", tolerance=1e-2)
    b, fb, _ = single_pole(f, v["iz"], *POLE_BAND, "z current gain")
    rz, cz, _ = shunt_rc(f, v["yz"], *FLAT_BAND, "z admittance", tolerance=1e-2)
    c, fw, _ = single_pole(f, v["zw"], *POLE_BAND, "z to w gain")
    rw, _ = flat(f, v["rw"], *FLAT_BAND, "w resistance", tolerance=1e-2)
    for name in ("vbp_dc", "ibp_dc", "vbn_dc", "ibn_dc"):
        if not op[name] > 0:
            raise FitError(f"bias line {name} is {op[name]:.4g}, the cell is not biased")
    for name in ("rbp_dc", "rbn_dc"):
        if not slopes[name] > 0:
            raise FitError(f"bias diode {name} is {slopes[name]:.4g} Ohm, not positive")

    return {"vq": op["vq_dc"], "a": a, "fa": fa, "vx": op["vx_dc"], "rx": rx,
            "b": b, "fb": fb, "rz": rz, "cz": cz,
            "c": c, "fw": fw, "vw": op["vw_dc"], "rw": rw,
            "vbp": op["vbp_dc"], "ibp": op["ibp_dc"], "rbp": slopes["rbp_dc"],
            "vbn": op["vbn_dc"], "ibn": op["ibn_dc"], "rbn": slopes["rbn_dc"]}


def parameters_from_figures(figures, vq):
    """Model parameters from the figures that a run of this bench printed."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"figures {', '.join(missing)} missing")
    return {"vq": vq} | {parameter: figures[name] * scale for name, (parameter, scale) in FIGURES.items()}


def main():
    folder, header, netlist = environment()
    paths = {"header": header, "top": TOP, "start": f"{FILTER_START:g}", "stop": f"{FILTER_STOP:g}"}
    runs = []
    try:
        runs.append(start(folder, "blocks", BLOCKS.substitute(paths, netlist=netlist, start=f"{BLOCK_START:g}",
                                                              stop=f"{BLOCK_STOP:g}")))
        runs.append(start(folder, "filter_transistors", FILTER.substitute(
            paths, what="transistor cfoas", osdi="", netlist=netlist, output="lp_transistors.txt")))
        finish(folder, runs[0])
        parameters = fit_blocks(folder)

        model_cells = folder / "cells_model.spice"
        listed = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
        model_cells.write_text(transistor_netlist(netlist) + WRAPPER.substitute(parameters=listed))
        runs.append(start(folder, "filter_model", FILTER.substitute(
            paths, what="the cfoa model", osdi=f".control\npre_osdi {OSDI}\n.endc\n", netlist=model_cells,
            output="lp_model.txt")))
        finish(folder, runs[1])
        finish(folder, runs[2])
    finally:
        for _, process, _ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()

    f, measured = read_table(folder / "lp_transistors.txt", "frequency", ("lp",), FILTER_STOP, complex_values=True,
                             start=FILTER_START)
    f_model, modelled = read_table(folder / "lp_model.txt", "frequency", ("lp",), FILTER_STOP,
                                   complex_values=True, start=FILTER_START)
    if len(f_model) != len(f) or abs(f_model - f).max() > 1e-6 * FILTER_STOP:
        raise MeasureError("the two filter runs swept different frequencies")
    lp_err_db, worst = largest_difference_db(f, modelled["lp"], measured["lp"], FILTER_START, FILTER_STOP)

    print(f"lp_err_db = {lp_err_db:.6g}")
    print(f"lp_err_mhz = {worst / 1e6:.6g}")
    for name, (parameter, scale) in FIGURES.items():
        print(f"{name} = {parameters[parameter] / scale:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
