import sys
from string import Template

import numpy as np

from measure import figures
from measure.reader import MeasureError, read_table
from model.bench import OUTPUT_LOADS, ROOT, TOP, finish, start
from trim import offset
from trim.search import CODES, Filter, environment, reset_code

MACRO = ROOT / "circuit" / "drucfoabiquad_macro.spice"
PINS = ROOT / "benches" / "mode_pins.inc"
RTL = ROOT / "logic" / "trim_reg.sv"
IMAGE = ROOT / "build" / "logic" / "trim_reg.vvp"

# codes written over the serial port, one frame each, offsets in two's complement
F0_CODE = 22
LP_CODE = -5
BR_CODE = 4
ADDRESS = {"f0": 0, "lp": 1, "br": 2}
WRITES = [("f0", F0_CODE), ("lp", LP_CODE), ("br", BR_CODE)]

# serial port at 20 MHz, SDI set on falling SCK
PERIOD_S = 50e-9
EDGE_S = 1e-9
FRAME_BITS = 16
FRAME_S = 1e-6
CSB_HOLD_S = 75e-9

# run
RESET_FALL_S = 10e-9
RESET_RISE_S = 200e-9
STEP_V = 20e-3
FIRST_STEP_S = 1.5e-6
STEP_S = 0.5e-6
RECOVER_S = 1.0e-6
LEVEL_S = 0.1e-6
MAX_STEP_S = 2e-9
WRITE_BAND_MV = 0.5

GATES = [f"ft{bit}" for bit in range(6)] + [f"lt{bit}" for bit in range(5)] + [f"bt{bit}" for bit in range(5)]

DECK = Template("""\
macro transient, trim register in icarus
.include $header
.include $netlist
.include $top
.include $macro
.include $pins
.model trim_reg_cosim d_cosim simulation="ivlng" sim_args=["$image"]

vdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vmid mid 0 {vref}
rref mid vref 50
vin src mid pwl($input)
rin src in 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* serial port from a controller on the core supply
vrstn rstn 0 pwl($rstn)
vsck sck 0 pwl($sck)
vsdi sdi 0 pwl($sdi)
vcsb csb 0 pwl($csb)
csdo sdo 0 1p

xf in lp bp hp br vref pd ap imode omode iin iout rstn sck sdi csb sdo vddd vdd 0 drucfoabiquad_macro

$loads
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* abstol is raised to 100 pA in this run alone, because at 1 pA the core takes about 16 Newton iterations
* a time point and the run five times as long
* ngspice cuts trtol to 1 where xspice devices are present, and xtrtol keeps the default of 7 of the other runs
option abstol=1e-10
set xtrtol=7
save v(mid) v(vdd) v(vddd) v(lp) v(bp) v(br) v(sdo) $saves
tran 1n $stop 0 $max_step
let lp = v(lp) - v(mid)
let bp = v(bp) - v(mid)
let br = v(br) - v(mid)
let vdd = v(vdd)
let vddd = v(vddd)
let sdo = v(sdo)
$lets
wrdata macro.txt lp bp br vdd vddd sdo $gates
.endc
.end
""")


def frame(address, code):
    """Bits of a frame, MSB first: even parity, address, seven zeros and the code in six bits."""
    body = address << 13 | code & 0x3F
    word = (bin(body).count("1") & 1) << 15 | body
    return [word >> bit & 1 for bit in range(FRAME_BITS - 1, -1, -1)]


def frame_start(number):
    return FIRST_STEP_S + STEP_S + RECOVER_S + number * FRAME_S


def rising_edges(number):
    return [frame_start(number) + PERIOD_S / 2 + bit * PERIOD_S for bit in range(FRAME_BITS)]


def frame_end(number):
    return rising_edges(number)[-1] + CSB_HOLD_S


def logic_wave(initial, changes):
    """PWL points of a line on the core supply from its first level and its (time, level) changes."""
    points = [(0.0, initial)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + EDGE_S, level)]
    return "\n+ ".join(f"{time:.9g} {'{vddd}' if level else 0}" for time, level in points)


class Timeline:
    """Reset, a step at IN, the write frames and a repeat of the last one, and a second step."""

    def __init__(self, writes=WRITES):
        self.frames = [frame(ADDRESS[name], code) for name, code in writes]
        self.frames.append(self.frames[-1])
        self.steps = [FIRST_STEP_S, frame_start(len(self.frames))]
        self.reads = [step + STEP_S + RECOVER_S for step in self.steps]
        self.writes = [frame_end(number) for number in range(len(writes))]
        self.readback = len(self.frames) - 1
        self.stop = self.reads[-1]

    def input(self):
        points = [(0.0, 0.0)]
        for step in self.steps:
            points += [(step, 0.0), (step + EDGE_S, STEP_V), (step + STEP_S, STEP_V), (step + STEP_S + EDGE_S, 0.0)]
        return " ".join(f"{time:.9g} {level:.9g}" for time, level in points)

    def sck(self):
        changes = []
        for number in range(len(self.frames)):
            for edge in rising_edges(number):
                changes += [(edge, 1), (edge + PERIOD_S / 2, 0)]
        return logic_wave(0, changes)

    def sdi(self):
        changes, level = [], 0
        for number, bits in enumerate(self.frames):
            for index, bit in enumerate(bits):
                if bit != level:
                    changes.append((frame_start(number) + index * PERIOD_S, bit))
                    level = bit
            if level:
                changes.append((frame_end(number), 0))
                level = 0
        return logic_wave(0, changes)

    def csb(self):
        changes = []
        for number in range(len(self.frames)):
            changes += [(frame_start(number), 0), (frame_end(number), 1)]
        return logic_wave(1, changes)

    def rstn(self):
        # starts high, because the register takes no edge from a level held from time zero
        return logic_wave(1, [(RESET_FALL_S, 0), (RESET_RISE_S, 1)])

    def deck(self, header, netlist):
        return DECK.substitute(header=header, netlist=netlist, top=TOP, macro=MACRO, pins=PINS, image=IMAGE,
                               loads=OUTPUT_LOADS,
                               input=self.input(), rstn=self.rstn(), sck=self.sck(), sdi=self.sdi(), csb=self.csb(),
                               saves=" ".join(f"v(xf.xcore.{gate})" for gate in GATES),
                               lets="\n".join(f"let {gate} = v(xf.xcore.{gate})" for gate in GATES),
                               gates=" ".join(GATES), stop=f"{self.stop:.9g}", max_step=f"{MAX_STEP_S:.9g}")


def require_image():
    if not IMAGE.is_file() or IMAGE.stat().st_mtime < RTL.stat().st_mtime:
        raise MeasureError(f"{IMAGE.relative_to(ROOT)} is missing or older than {RTL.relative_to(ROOT)}, "
                           f"run make {IMAGE.relative_to(ROOT)}")


def at(t, y, time):
    return figures.interpolate(time, t, y, "reading")


def bp_crossing(t, bp, step):
    """Time from the middle of the step's edge until BP first returns through its level before the step."""
    level = figures.window_mean(t, bp, step - LEVEL_S, step)
    window = (t >= step) & (t <= step + STEP_S)
    times, values = t[window], bp[window] - level
    top = int(np.argmax(np.abs(values)))
    past = np.nonzero(np.sign(values[top]) * values[top:] <= 0)[0]
    if not past.size:
        raise MeasureError(f"BP does not return through its level within {STEP_S * 1e6:g} us "
                           f"of the step at {step * 1e6:g} us")
    k = top + past[0] - 1
    if times[k + 1] - times[k] > 1.001 * MAX_STEP_S:
        raise MeasureError(f"time step of {(times[k + 1] - times[k]) * 1e9:.3g} ns across BP's crossing")
    crossing = times[k] + (times[k + 1] - times[k]) * values[k] / (values[k] - values[k + 1])
    return float(crossing - step - EDGE_S / 2)


def settled(t, v, read):
    """LP and BR in mV at read, where the last third of the recovery must be flat."""
    late = (t >= read - RECOVER_S / 3) & (t <= read)
    readings = {}
    for output in ("lp", "br"):
        drift = 1e3 * np.ptp(v[output][late])
        if drift > offset.SETTLED_MV:
            raise MeasureError(f"{output} still moves {drift:.2f} mV before the reading at {read * 1e6:g} us")
        readings[output] = 1e3 * at(t, v[output], read)
    return readings


def write_settle(t, v, timeline):
    """Longest time from a write's CSB rise until LP and BR stay in the band about their level before the next."""
    ends = timeline.writes[1:] + [timeline.steps[-1]]
    longest = 0.0
    for write, end in zip(timeline.writes, ends):
        inside = (t > write) & (t <= end)
        for output in ("lp", "br"):
            final = at(t, v[output], end)
            outside = t[inside][1e3 * np.abs(v[output][inside] - final) > WRITE_BAND_MV]
            if not outside.size:
                continue
            if outside[-1] > end - (end - write) / 3:
                raise MeasureError(f"{output} is not within {WRITE_BAND_MV:g} mV of its level "
                                   f"in the last third before {end * 1e6:g} us")
            longest = max(longest, outside[-1] - write)
    return longest


def gate_errors(t, v, time, f0_code, lp_code, br_code):
    """Switch-gate bits at time that differ from the codes."""
    expected = [f0_code >> bit & 1 for bit in range(6)] + offset.bits(lp_code) + offset.bits(br_code)
    half = at(t, v["vdd"], time) / 2
    return sum(int(at(t, v[gate], time) > half) != bit for gate, bit in zip(GATES, expected))


def readback(t, v, timeline):
    """SDO at the middle of each rising SCK edge of the read-back frame, MSB first."""
    bits = []
    for edge in rising_edges(timeline.readback):
        sample = edge + EDGE_S / 2
        bits.append(int(at(t, v["sdo"], sample) > at(t, v["vddd"], sample) / 2))
    return bits


def measure(folder, timeline):
    t, v = read_table(folder / "macro.txt", "time", ("lp", "bp", "br", "vdd", "vddd", "sdo", *GATES),
                      timeline.stop)
    sdo = readback(t, v, timeline)
    return {
        "crossings": [bp_crossing(t, v["bp"], step) for step in timeline.steps],
        "readings": [settled(t, v, read) for read in timeline.reads],
        "reset_gate_errors": gate_errors(t, v, timeline.steps[0], reset_code(), *offset.reset_codes()),
        "gate_code_errors": gate_errors(t, v, timeline.steps[-1], F0_CODE, LP_CODE, BR_CODE),
        "readback": sdo,
        "readback_errors": sum(bit != expected for bit, expected in zip(sdo, timeline.frames[-1])),
        "write_settle_us": 1e6 * write_settle(t, v, timeline),
    }


def main(argv):
    if argv:
        raise MeasureError("usage: python3 -m trim.macro")
    folder, header, netlist = environment()
    require_image()
    if not 0 <= F0_CODE < CODES:
        raise MeasureError(f"f0 code {F0_CODE} is no code of {CODES}")
    resets = offset.reset_codes()

    # the macro's transient runs beside the predictions, which run one at a time
    timeline = Timeline()
    run = start(folder, "macro", timeline.deck(header, netlist))
    try:
        filter_ = Filter(folder, header, netlist)
        f0_reset, f0_written = filter_.peak(reset_code()), filter_.peak(F0_CODE)
        before, after = offset.Plateaus(folder, header, netlist, f0_code=F0_CODE)(
            "offsets", [resets, (LP_CODE, BR_CODE)])
        finish(folder, run)
    finally:
        if run[1].poll() is None:
            run[1].kill()
            run[1].wait()
    result = measure(folder, timeline)

    t_before, t_after = result["crossings"]
    printed = {
        "f0_reset_mhz": f0_reset / 1e6,
        "f0_written_mhz": f0_written / 1e6,
        "bp_crossing_reset_ns": 1e9 * t_before,
        "bp_crossing_written_ns": 1e9 * t_after,
        "f0_move_tran_pct": 100 * (t_before / t_after - 1),
        "f0_move_predicted_pct": 100 * (f0_written / f0_reset - 1),
    }
    printed["f0_move_error_pct"] = printed["f0_move_tran_pct"] - printed["f0_move_predicted_pct"]
    for output in ("lp", "br"):
        tran = result["readings"][1][output] - result["readings"][0][output]
        predicted = after[output] - before[output]
        printed |= {f"{output}_reset_mv": result["readings"][0][output], f"{output}_move_tran_mv": tran,
                    f"{output}_move_predicted_mv": predicted, f"{output}_move_error_mv": tran - predicted}
    for name in ("reset_gate_errors", "gate_code_errors", "readback_errors", "write_settle_us"):
        printed[name] = result[name]

    print("read-back frame " + "".join(map(str, result["readback"])))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
