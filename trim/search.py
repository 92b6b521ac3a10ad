import os
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

from measure import figures
from measure.reader import MeasureError, read_table
from model.bench import TESTBENCH, TOP, finish, start

TARGET_HZ = 5.0e6
CODES = 64

# short linear sweep around f0 in 25 kHz steps, dense enough for the parabola to land within 0.1 % of the peak
SHORT = ("lin", 301, 2.5e6, 10e6)
FULL = ("dec", 200, 100e3, 100e6)
STOPBAND_HZ = 25e6

DECK = Template("""\
trim search, f0 code $code
.include $header
.include $netlist
.include $top
$testbench
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(mid) v(in) v(hp) v(bp) v(lp) v(br)
alterparam ftrim_code = $code
reset
ac $grid $points $start $stop
let in = v(in) - v(mid)
let hp = v(hp) - v(mid)
let bp = v(bp) - v(mid)
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
wrdata $output in hp bp lp br
.endc
.end
""")


def top_code(name, codes, top=TOP):
    """Return the code that the top level's .param NAME holds, which must be one of codes."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(-?\d+)\b", Path(top).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{top}: {len(found)} definitions of {name}, expected one")
    code = int(found[0])
    if code not in codes:
        raise MeasureError(f"{top}: {name} {code} is no code of {codes.start} to {codes.stop - 1}")
    return code


def reset_code(top=TOP):
    """Return the f0 code that the top level's ftrim_reset holds."""
    return top_code("ftrim_reset", range(CODES), top)


class Filter:
    """Runs the macro's filter at one code and reads its outputs."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.f0 = {}

    def sweep(self, code, name, sweep):
        grid, points, start_hz, stop_hz = sweep
        output = f"{name}.txt"
        text = DECK.substitute(code=code, header=self.header, netlist=self.netlist, top=TOP, testbench=TESTBENCH,
                               grid=grid, points=points, start=f"{start_hz:g}", stop=f"{stop_hz:g}",
                               output=output)
        finish(self.folder, start(self.folder, name, text))
        return read_table(self.folder / output, "frequency", ("in", "hp", "bp", "lp", "br"), stop_hz,
                          complex_values=True, start=start_hz)

    def peak(self, code):
        if code not in self.f0:
            f, v = self.sweep(code, f"short_{code}", SHORT)
            self.f0[code] = figures.bandpass_peak(f, v["bp"])[0]
        return self.f0[code]


def nearest_code(f0_of, target=TARGET_HZ, codes=CODES):
    """Return the code whose f0 lies nearest target, for f0 falling as the code rises."""
    low, high = 0, codes - 1
    if f0_of(low) <= target:
        return low
    if f0_of(high) >= target:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if f0_of(middle) > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(f0_of(code) - target))


def step_pct(f0_of, code, codes=CODES):
    """Return the larger f0 step to the neighbouring codes, in percent of f0 at code."""
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other < codes]
    return max(100 * abs(f0_of(other) - f0_of(code)) / f0_of(code) for other in neighbours)


def trimmed(filter_, code):
    f0 = filter_.peak(code)
    f, v = filter_.sweep(code, "full", FULL)
    f0_full, peak_db = figures.bandpass_peak(f, v["bp"])
    notch_db, f_notch = figures.notch(f, v["br"])
    lp = np.abs(v["lp"] / v["in"])
    return {
        "code": code,
        "f0_trim_mhz": f0 / 1e6,
        "q_trim": figures.quality_factor(f, v["bp"], f0_full, peak_db),
        "notch_trim_db": notch_db,
        "notch_offset_trim_pct": 100 * (f_notch - f0_full) / f0_full,
        "lp_25mhz_trim_db": float(figures.db(figures.gain_at(f, v["lp"] / v["in"], STOPBAND_HZ) / lp[0])),
        "step_pct": step_pct(filter_.peak, code),
        "spare_low": code,
        "spare_high": CODES - 1 - code,
        "f0_code0_mhz": filter_.peak(0) / 1e6,
        "f0_code63_mhz": filter_.peak(CODES - 1) / 1e6,
    }


def sweep_all(filter_):
    """Return f0 of every code, its largest step and whether it falls with every code."""
    f0 = np.array([filter_.peak(code) for code in range(CODES)])
    steps = 100 * np.abs(np.diff(f0)) / f0[:-1]
    (filter_.folder / "sweep.csv").write_text(
        "code,f0_mhz\n" + "".join(f"{code},{value / 1e6:.6f}\n" for code, value in enumerate(f0)))
    return {
        "f0_code0_mhz": f0[0] / 1e6,
        "f0_code63_mhz": f0[-1] / 1e6,
        "sweep_largest_step_pct": float(steps.max()),
        "sweep_largest_step_code": int(np.argmax(steps)),
        "sweep_rises": int(np.count_nonzero(np.diff(f0) >= 0)),
    }


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set, so this runs only under signoff")
    return tuple(Path(os.environ[name]) for name in names)


def main(argv):
    filter_ = Filter(*environment())
    if argv == ["--sweep"]:
        results = sweep_all(filter_)
    elif not argv:
        results = trimmed(filter_, nearest_code(filter_.peak))
    else:
        raise MeasureError("usage: python3 -m trim.search [--sweep]")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
