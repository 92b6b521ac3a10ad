import re
import sys
from pathlib import Path
from string import Template

import numpy as np

from measure.reader import MeasureError, read_table
from model.bench import TESTBENCH, TOP, finish, start
from trim.search import environment, top_code

BITS = 5
CODES = range(-2 ** (BITS - 1), 2 ** (BITS - 1))
PROBE = 8
FIRST_S = 1.0e-6
PLATEAU_S = 0.8e-6
# 1 ns edges on every line at once stopped one mismatch sample with a timestep too small
EDGE_S = 10e-9
# 10 ns edges on every line at once still stopped one sample of 33 (tt sample 20) with a timestep too small,
# 4.8 ns after the edge, while the level shifters' outputs crossed mid-rail; any other timing of the same edges
# passed there. Such a run is taken again once with BR's lines 100 ns after LP's, as the calibration's BR frame
# follows its LP frame. That timing alone stopped another sample (16), so it is not the first.
RETRY_BR_LAG_S = 100e-9
SETTLED_MV = 0.2
DRIFT_TEMPS = (-40, 85)

# each code at +8 and then -8, which weigh the sources alone and then through the sign's mirror
PROBES = [(0, 0), (PROBE, 0), (-PROBE, PROBE), (-PROBE, -PROBE)]

DECK = Template("""\
offset trim, $title
.include $header
.include $netlist
.include $top
$testbench
.csparam corevdd={vddd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(mid) v(hp) v(bp) v(lp) v(br)
alterparam ftrim_code = $f0
reset
$alters
* 100 pA of current tolerance is 0.4 uV through the 4 kOhm summing resistors, and takes a third of the
* newton iterations that the default 1 pA does
option abstol=1e-10
tran 10n $stop 0 20n
let hp = v(hp) - v(mid)
let bp = v(bp) - v(mid)
let lp = v(lp) - v(mid)
let br = v(br) - v(mid)
wrdata $output hp bp lp br
.endc
.end
""")


def bits(code):
    """Levels of an offset code's lines as the register drives them: magnitude bits 0 to 3, then the sign.

    A negative code's magnitude is sent less one, and the trim adds that unit back.
    """
    if code not in CODES:
        raise MeasureError(f"offset code {code} is outside {CODES.start} to {CODES.stop - 1}")
    size = -code - 1 if code < 0 else code
    return [size >> bit & 1 for bit in range(BITS - 1)] + [int(code < 0)]


def reset_codes(top=TOP):
    """Return the LP and BR offset codes that the top level's ltrim_reset and btrim_reset hold."""
    return tuple(top_code(name, CODES, top) for name in ("ltrim_reset", "btrim_reset"))


class Plateaus:
    """One transient with IN at VREF that holds each pair of offset codes in turn and reads the outputs."""

    def __init__(self, folder, header, netlist, f0_code=None):
        self.folder, self.header, self.netlist = Path(folder), Path(header), netlist
        self.f0_code = f0_code
        self.f0 = "ftrim_reset" if f0_code is None else str(f0_code)
        self.runs = 0
        self.retries = 0

    def __call__(self, name, pairs):
        try:
            return self.run(name, pairs, 0.0)
        except MeasureError:
            log = self.folder / f"{name}.log"
            if not log.is_file() or "Timestep too small" not in log.read_text():
                raise
            log.rename(self.folder / f"{name}_first.log")
            self.retries += 1
            return self.run(name, pairs, RETRY_BR_LAG_S)

    def run(self, name, pairs, br_lag):
        ends = [FIRST_S + PLATEAU_S * index for index in range(len(pairs))]
        alters = []
        for line, pick, lag in (("lt", 0, 0.0), ("bt", 1, br_lag)):
            for bit in range(BITS):
                levels = [bits(pair[pick])[bit] for pair in pairs]
                points = [(0.0, levels[0])]
                for end, before, after in zip(ends, levels, levels[1:]):
                    points += [(end + lag, before), (end + lag + EDGE_S, after)]
                wave = " ".join(f"{time:.9g} {'$&corevdd' if level else 0}" for time, level in points)
                alters.append(f"alter @v{line}{bit}[pwl] = [ {wave} ]")
        text = DECK.substitute(title=name, header=self.header, netlist=self.netlist, top=TOP, testbench=TESTBENCH,
                               f0=self.f0, alters="\n".join(alters), stop=f"{ends[-1]:.9g}", output=f"{name}.txt")
        finish(self.folder, start(self.folder, name, text))
        self.runs += 1
        time, v = read_table(self.folder / f"{name}.txt", "time", ("hp", "bp", "lp", "br"), ends[-1])

        # the last third of each plateau must be flat, or the outputs were still moving
        readings = []
        for pair, end in zip(pairs, ends):
            late = (time >= end - PLATEAU_S / 3) & (time <= end)
            for output in ("lp", "br"):
                drift = 1e3 * np.ptp(v[output][late])
                if drift > SETTLED_MV:
                    raise MeasureError(f"{name}: {output} still moves {drift:.2f} mV at codes {pair}")
            at = np.searchsorted(time, end, side="right") - 1
            readings.append({output: 1e3 * v[output][at] for output in v})
        return readings


class Weights:
    """LP and BR as straight lines of each code, one slope for each sign, from the probe readings.

    LP's code moves BR through the same tap current that moves LP, so BR follows LP's move by one coupling.
    """

    def __init__(self, readings):
        (lp0, br0), (lp1, br1), (lp2, br2), (lp3, br3) = ((reading["lp"], reading["br"]) for reading in readings)
        self.lp0, self.br0 = lp0, br0
        self.lp_slope = {1: (lp1 - lp0) / PROBE, -1: (lp2 - lp0) / -PROBE}
        self.coupling = (br1 - br0) / (lp1 - lp0)
        moved = self.coupling * (lp2 - lp0)
        self.br_slope = {1: (br2 - br0 - moved) / PROBE, -1: (br3 - br0 - moved) / -PROBE}

    def lp(self, lp_code):
        return self.lp0 + lp_code * self.lp_slope[1 if lp_code >= 0 else -1]

    def br(self, lp_code, br_code):
        return (self.br0 + self.coupling * (self.lp(lp_code) - self.lp0)
                + br_code * self.br_slope[1 if br_code >= 0 else -1])

    def predicted(self, output, lp_code, br_code):
        return self.lp(lp_code) if output == "lp" else self.br(lp_code, br_code)


def nearest(offset_of, codes):
    return min(codes, key=lambda code: abs(offset_of(code)))


def settled(plateaus, name, pair):
    """Outputs at one pair of codes, written after the operating point at the reset codes.

    An operating point found directly at a negative code failed at tt, so the codes are written as the register
    writes them, into a running circuit.
    """
    return plateaus(name, [reset_codes(), pair])[-1]


def search(plateaus):
    """Weigh both codes in one transient, choose LP's code and then BR's, and check them in another."""
    weight = Weights(plateaus("weights", PROBES))
    lp_code = nearest(weight.lp, CODES)
    br_code = nearest(lambda code: weight.br(lp_code, code), CODES)
    checked = {(lp_code, br_code): settled(plateaus, "trimmed", (lp_code, br_code))}

    # units of the lower bits can stray from bit 3's halves, so a code left more than half a step out
    # has its neighbours tried
    lp_step, br_step = abs(weight.lp_slope[1]), abs(weight.br_slope[1])
    for output, step in (("lp", lp_step), ("br", br_step)):
        if abs(checked[(lp_code, br_code)][output]) <= 0.5 * step:
            continue
        if output == "lp":
            pairs = [(code, br_code) for code in (lp_code - 1, lp_code + 1) if code in CODES]
        else:
            pairs = [(lp_code, code) for code in (br_code - 1, br_code + 1) if code in CODES]
        for number, pair in enumerate(pairs):
            checked[pair] = settled(plateaus, f"neighbour_{output}_{number}", pair)
        lp_code, br_code = min([(lp_code, br_code)] + pairs, key=lambda pair: abs(checked[pair][output]))

    trimmed = checked[(lp_code, br_code)]
    return {
        "lp_offset_code": lp_code,
        "br_offset_code": br_code,
        "lp_offset_trim_mv": trimmed["lp"],
        "br_offset_trim_mv": trimmed["br"],
        "bp_offset_trim_mv": trimmed["bp"],
        "hp_offset_trim_mv": trimmed["hp"],
        "lp_offset_untrimmed_mv": weight.lp0,
        "br_offset_untrimmed_mv": weight.br0,
        "lp_offset_step_mv": lp_step,
        "br_offset_step_mv": br_step,
        "lp_offset_sign_ratio": weight.lp_slope[-1] / weight.lp_slope[1],
        "br_offset_sign_ratio": weight.br_slope[-1] / weight.br_slope[1],
        "offset_prediction_error_mv": max(abs(checked[pair][output] - weight.predicted(output, *pair))
                                          for pair in checked for output in ("lp", "br")),
        "offset_runs": plateaus.runs,
        "offset_retries": plateaus.retries,
    }


def drift(plateaus, results, temps=DRIFT_TEMPS):
    """The trimmed offsets again at other temperatures, with the codes held.

    The corner's header sets the temperature, and a reset reads it again, so each temperature gets a copy.
    """
    pair = (int(results["lp_offset_code"]), int(results["br_offset_code"]))
    header = plateaus.header.read_text()
    if len(re.findall(r"(?im)^\.temp\s", header)) != 1:
        raise MeasureError(f"{plateaus.header}: no single .temp line to change")
    figures = {}
    for temp in temps:
        tag = f"{temp}c" if temp >= 0 else f"m{-temp}c"
        copy = plateaus.folder / f"header_{tag}.spice"
        copy.write_text(re.sub(r"(?im)^\.temp\s.*$", f".temp {temp}", header))
        held = settled(Plateaus(plateaus.folder, copy, plateaus.netlist, plateaus.f0_code), f"held_{tag}", pair)
        figures[f"lp_offset_held_{tag}_mv"] = held["lp"]
        figures[f"br_offset_held_{tag}_mv"] = held["br"]
    return figures


def main(argv):
    usage = "usage: python3 -m trim.offset [--f0-code N] [--drift]"
    f0_code, with_drift = None, False
    while argv:
        if argv[0] == "--f0-code" and len(argv) > 1:
            f0_code, argv = int(argv[1]), argv[2:]
        elif argv[0] == "--drift":
            with_drift, argv = True, argv[1:]
        else:
            raise MeasureError(usage)
    plateaus = Plateaus(*environment(), f0_code=f0_code)
    results = search(plateaus)
    if with_drift:
        results.update(drift(plateaus, results))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
