# ----------------------------------------------------------------------------
# decks.py  core, drivers, loads and bridges shared by the bench scripts
# ----------------------------------------------------------------------------

import math
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from weldclk import measure

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Reference and run settings
# ----------------------------------------------------------------------------

F_REF           = 50e6
T_REF           = 1.0 / F_REF
REF_DELAY       = 2e-9
REF_EDGE        = 50e-12

RATIO           = 16
PULSE_SELECT    = 1
STEPS_PER_CYCLE = 200
SKIP_CYCLES     = 3
FREE_RUN        = 50e-9
FREE_SKIP       = 35e-9
PHASE_RUN       = 66e-9
AIM_AFTER       = 60e-9
NULL_GUESS      = 180e-12

# the plan's band step and fine range, for the first guesses of a code search
BAND_STEP       = 1.12
FINE_RANGE      = 1.25

# limits of one ngspice run, by its kind
FREE_MINUTES    = 10
RUN_MINUTES     = 60

CORNERS         = ("tt", "ss", "ff")

# current source's filter bypassed while the ring starts
SETTLE_RELEASE  = 20e-9
SETTLE_LEVEL    = f"PWL(0 0 {SETTLE_RELEASE:.4e} 0 {SETTLE_RELEASE + REF_EDGE:.4e} {{vdd}})"

# ring start from the operating point
KICK_CURRENT    = 200e-6
KICK_AT         = 100e-12
KICK_WIDTH      = 200e-12

CONTROL_BITS = ("en", "t0", "t1", "t2", "b0", "b1", "b2", "b3", "b4", "b5", "b6",
                "d0", "d1", "d2", "d3", "d4", "d5", "s0", "s1", "s2",
                "inj_en", "pw0", "pw1", "r0", "r1", "r2", "r3", "r4", "settle", "boost")

# the logic's output vector, most significant first, as d_cosim lists it
LOGIC_OUTPUTS = ("boost", "settle", "lol", "lock", "r4", "r3", "r2", "r1", "r0", "pw1", "pw0", "inj_en",
                 "s2", "s1", "s0", "d5", "d4", "d3", "d2", "d1", "d0",
                 "b6", "b5", "b4", "b3", "b2", "b1", "b0", "t2", "t1", "t0", "en")

WAVES = ("v(ref)", "v(tapp)", "v(inj)", "v(det_clk)", "v(div_out)", "v(early)", "v(clk_out)", "i(vdd)")
CORE_WAVES = ("v(ref)", "v(xcore.tapp)", "v(xcore.inj)", "v(xcore.det_clk)", "v(div_out)", "v(early)",
              "v(clk_out)", "i(vdd)")

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice backs up after a rejected step, which Icarus cannot follow; its shim reports the
# reversal and keeps its own time, so a logic event can land up to one rejected step late.
# These lines are counted and printed, never taken as a failed run.
COSIM_REVERSAL = "time reversal"


class BenchError(RuntimeError):
    """A run that failed or a figure that could not be measured."""


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

@dataclass
class Codes:
    trim: int
    band: int
    code: int
    ratio: int = RATIO
    pw: int = PULSE_SELECT

    @property
    def t_out(self):
        return T_REF / self.ratio

    def bits(self, inj_en=1, settle=1):
        """Control bit values; settle 1 bypasses the current source's filter while the ring
        starts (static_controls releases it at SETTLE_RELEASE), 0 keeps the filter in."""
        fine, sub = self.code >> 3, self.code & 7
        values = {"en": 1, "inj_en": inj_en, "pw0": self.pw & 1, "pw1": self.pw >> 1, "settle": settle,
                  "boost": 0}
        values.update({f"t{i}": (self.trim >> i) & 1 for i in range(3)})
        values.update({f"b{i}": int(i >= self.band) for i in range(7)})
        values.update({f"d{i}": (fine >> i) & 1 for i in range(6)})
        values.update({f"s{i}": (sub >> i) & 1 for i in range(3)})
        values.update({f"r{i}": (self.ratio >> i) & 1 for i in range(5)})
        return values

    def with_code(self, code):
        return Codes(self.trim, self.band, int(min(511, max(0, round(code)))), self.ratio, self.pw)


@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    kit_cells: Path
    runs: list = field(default_factory=list)
    pulse_offsets: dict = field(default_factory=dict)
    null: float = NULL_GUESS

    @classmethod
    def from_signoff(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        if not kit.is_file():
            raise BenchError(f"kit standard cells not found: {kit}")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner!r}, not one of {', '.join(CORNERS)}")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), corner, float(os.environ["SIGNOFF_VDD"]), kit)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def deck_head(env, title, extra=()):
    lines = [title,
             f".include {env.header}",
             f".include {env.netlist}",
             f".include {env.kit_cells}"]
    lines += [f".include {path}" for path in extra]
    lines += ["",
              "* The IP's own supply, and the bench's drivers and loads apart",
              "Vdd   vdd   0  {vdd}",
              "Vdrv  vdrv  0  {vdd}"]
    return lines


def reference_source(env, edges):
    if not len(edges):
        return ["Vref_src  ref_src  0  0",
                "Xref_buf  ref_src  0  0  vdrv  vdrv  ref  sky130_fd_sc_hd__clkbuf_4"]
    points = ["0 0"]
    for start in edges:
        for time, level in ((start, 0), (start + REF_EDGE, env.vdd), (start + T_REF / 2, env.vdd),
                            (start + T_REF / 2 + REF_EDGE, 0)):
            points.append(f"{time:.7e} {level}")
    return ["Vref_src  ref_src  0  PWL(" + " ".join(points) + ")",
            "Xref_buf  ref_src  0  0  vdrv  vdrv  ref  sky130_fd_sc_hd__clkbuf_4"]


def static_controls(values):
    """Each control bit through a kit inverter, as the logic's output cells drive it.

    A settle of 1 is released at SETTLE_RELEASE. The ring's start kicks the filtered gate
    line of the current source, which would keep the kick for tens of microseconds, so the
    filter is bypassed until the ring runs, as the logic bypasses it through start-up.
    """
    lines = []
    for name in CONTROL_BITS:
        if name == "settle" and values[name]:
            level = SETTLE_LEVEL
        else:
            level = "0" if values[name] else "{vdd}"
        lines.append(f"Vc_{name}  c_{name}  0  {level}")
        lines.append(f"Xc_{name}  c_{name}  0  0  vdrv  vdrv  {name}  sky130_fd_sc_hd__inv_1")
    return lines


def core_blocks(behavioural=None, bias_ring="ib_ring", dac_out="idac", ring_supply="vdd"):
    """Bias, DAC, current source and ring, pulse generator and detector, in that order.

    behavioural, the parameters of the behavioural ring, puts it in place of the current
    source and the ring; it takes ib_ring and idac as they do.
    """
    lines = [f"Xbias   vdd 0 en t0 t1 t2 {bias_ring} ib_dac ib_pulse boost  weldclk_bias",
             f"Xdac    vdd 0 ib_dac d0 d1 d2 d3 d4 d5 s0 s1 s2 {dac_out}  weldclk_dac"]
    if behavioural is None:
        lines += [f"Xheader {ring_supply} 0 ib_ring idac settle rail rail_det  weldclk_header",
                  f"Xring   {ring_supply} 0 rail b0 b1 b2 b3 b4 b5 b6 inj injb outp outn tapp tapn  weldclk_ring"]
    else:
        lines += [f"Xring   {ring_supply} 0 ib_ring idac b0 b1 b2 b3 b4 b5 b6 inj injb outp outn tapp tapn"
                  f"  weldclk_ring_behav {behavioural}"]
    return lines + ["Xpulse  vdd 0 ref ib_pulse inj_en pw0 pw1 inj injb det_clk  weldclk_pulse",
                    "Xdet    vdd 0 det_clk div_out early  weldclk_detector"]


def oscillator_blocks(**wiring):
    """core_blocks less the detector: the ring with what drives and starts it."""
    return core_blocks(**wiring)[:-1]


def core(env):
    """The whole core as one instance, with the start of its ring."""
    return [f".include {ROOT / 'spice/weldclk_core.spice'}",
            "Xcore  vdd 0 ref " + " ".join(CONTROL_BITS[:20]) + " inj_en pw0 pw1 r0 r1 r2 r3 r4 settle boost"
            " early div_out clk_out  weldclk_core"] + ring_start(env, "xcore.outp")


def loads(tree=True):
    """The logic's input cells on early and div_out, the output buffer and the clock tree."""
    lines = ["Xearly_in  early 0 0 vdrv vdrv early_q  sky130_fd_sc_hd__inv_1",
             "Xdiv_in    div_out 0 0 vdrv vdrv div_in  sky130_fd_sc_hd__buf_1",
             "Xbuf       vdd 0 outp outn clk_out  weldclk_buffer"]
    if tree:
        lines += [f"Xtree{index}  clk_out 0 0 vdrv vdrv tree{index}  sky130_fd_sc_hd__clkbuf_16"
                  for index in range(4)]
    else:
        # Input capacitance of the four clkbuf_16 stands in where clk_out is not measured.
        lines += ["Ctree_in   clk_out 0 30f"]
    return lines + ["Cw_tree    clk_out 0 150f"]


def ring_start(env, node="outp"):
    """Start the transistor ring off its metastable point with a short current kick into outp.

    Holding the first stage apart by .ic left ss with no operating point, and a .nodeset
    start left the first edge anywhere from 2 to 7 ns. The kick comes at a fixed time after
    a plain operating point, so decks with the same operating point start their ring at the
    same instant.
    """
    return [f"Ikick  0  {node}  PULSE(0 {KICK_CURRENT:.3e} {KICK_AT:.3e} 20p 20p {KICK_WIDTH - 20e-12:.3e} 1)"]


def transient(stop, step, vectors):
    return ["", ".options method=trap klu",
            ".save " + " ".join(vectors),
            f".tran {step:.4e} {stop:.7e} 0 {step:.4e}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "run",
            "wrdata wave.txt " + " ".join(vectors),
            ".endc",
            ".end"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(env, name, lines, minutes, tolerated=()):
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"run {name} passed its limit of {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if "error" in line.lower() and not any(text in line for text in tolerated)]
    if result.returncode != 0 or errors or not wave.is_file():
        raise BenchError(f"run {name} failed: " + ("; ".join(errors[:3]) or f"exit {result.returncode}"))
    env.runs.append(name)
    return folder


def ref_edges(cycles, step_after=None, step=0.0, delay=REF_DELAY):
    edges = delay + T_REF * np.arange(cycles + 1)
    if step_after is not None:
        edges[step_after:] += step
    return edges


def transistor_deck(env, name, codes, edges, tree, inj_en=1):
    lines = deck_head(env, f"weldclk loop {name} on transistors")
    lines += reference_source(env, edges)
    lines += static_controls(codes.bits(inj_en))
    lines += core(env)
    lines += loads(tree)[:2] + loads(tree)[3:]
    return lines


def transistor_run(env, name, codes, cycles, step_after=None, step=0.0, steps=STEPS_PER_CYCLE, tree=False,
                   delay=None):
    """A run with fixed codes, its first pulse aimed at the ring's rising tapp edge.

    delay is the first reference edge, s, found here by aligned_delay if None.
    """
    if delay is None:
        delay = aligned_delay(env, codes, tree)
    edges = ref_edges(cycles, step_after, step, delay)
    lines = transistor_deck(env, name, codes, edges, tree)
    stop = edges[-1] + T_REF / 4
    folder = run_deck(env, name, lines + transient(stop, codes.t_out / steps, CORE_WAVES), minutes=RUN_MINUTES)
    return Waves(folder / "wave.txt", env.vdd, step_after, step, CORE_WAVES, codes.ratio)


def aligned_delay(env, codes, tree):
    """First reference edge that puts the first pulse's null on a rising tapp edge.

    Shorting a stage pulls either crossing of its outputs, so a ring met at a random
    phase can hold half a cycle off, with its falling edge at the null. The same deck with
    its one reference edge at the end of the run shows where the ring's rising edges fall
    once it has started. inj_en stays as in the run, because it moves the ring's operating
    point and with it the instant at which the kick starts the ring (by 1 ns at N = 8).
    """
    edges = aim_edges(env, codes, tree)
    return aimed_delay(env, codes, edges, f"run phase_{codes.code}_{'tree' if tree else 'load'}")


def aim_edges(env, codes, tree):
    """Rising tapp edges of the run's deck with its one reference edge at the end, 50 steps a cycle."""
    name = f"phase_{codes.code}_{'tree' if tree else 'load'}"
    lines = transistor_deck(env, name, codes, ref_edges(0, delay=PHASE_RUN), tree)
    folder = run_deck(env, name, lines + transient(PHASE_RUN, codes.t_out / 50, ["v(xcore.tapp)"]), minutes=FREE_MINUTES)
    time, wave = measure.read_wrdata(folder / "wave.txt", ["v(xcore.tapp)"])
    return measure.crossings(time, wave["v(xcore.tapp)"], env.vdd / 2, "rise")


def aimed_delay(env, codes, edges, run):
    """First reference edge that puts the first pulse's null on the first of the edges after AIM_AFTER, s."""
    offset = pulse_centre_offset(env, codes)
    edges = np.asarray(edges, dtype=float)
    usable = edges[edges > AIM_AFTER + offset + env.null]
    if not usable.size:
        raise BenchError(f"{run}: the ring gave no edge after {AIM_AFTER * 1e9:.0f} ns to aim at")
    return float(usable[0] - env.null - offset)


def pulse_centre_offset(env, codes):
    """Delay from the reference source's edge to the centre of the injection pulse at the codes' pw.

    The ring's switch, the divider and the detector load the pulse generator here, so the
    width is the one that the loop's runs see.
    """
    if codes.pw in env.pulse_offsets:
        return env.pulse_offsets[codes.pw]
    lines = deck_head(env, f"weldclk loop pulse timing, pw {codes.pw}")
    lines += reference_source(env, ref_edges(1))
    lines += static_controls(codes.bits())
    lines += core_blocks()
    lines += ["Xdiv  vdd 0 tapp tapn inj r0 r1 r2 r3 r4 div_out  weldclk_divider"]
    lines += loads(tree=False)
    folder = run_deck(env, f"pulse_pw{codes.pw}", lines + transient(REF_DELAY + 1.5e-9, 2e-12, ["v(inj)"]),
                      minutes=FREE_MINUTES)
    time, wave = measure.read_wrdata(folder / "wave.txt", ["v(inj)"])
    rise = measure.crossings(time, wave["v(inj)"], env.vdd / 2, "rise")
    fall = measure.crossings(time, wave["v(inj)"], env.vdd / 2, "fall")
    rise = rise[rise > REF_DELAY]
    if not (rise.size and np.any(fall > rise[0])):
        raise BenchError(f"no injection pulse after the reference edge at pw {codes.pw}")
    env.pulse_offsets[codes.pw] = float((rise[0] + fall[fall > rise[0]][0]) / 2 - REF_DELAY)
    return env.pulse_offsets[codes.pw]


def stepped_controls(before, after, at, vdd):
    """Control bits through kit inverters, each bit that differs changing at time at."""
    lines = []
    for name in CONTROL_BITS:
        start, end = (0 if before[name] else vdd), (0 if after[name] else vdd)
        if name == "settle" and before[name] and after[name]:
            lines.append(f"Vc_{name}  c_{name}  0  {SETTLE_LEVEL}")
        elif start == end:
            lines.append(f"Vc_{name}  c_{name}  0  {start}")
        else:
            lines.append(f"Vc_{name}  c_{name}  0  PWL(0 {start} {at:.4e} {start} {at + REF_EDGE:.4e} {end})")
        lines.append(f"Xc_{name}  c_{name}  0  0  vdrv  vdrv  {name}  sky130_fd_sc_hd__inv_1")
    return lines


def scheduled_controls(values, changes, vdd):
    """Control bits through kit inverters, with bits set anew at each (time, {name: value}) of changes.

    The times must rise. settle keeps its release at SETTLE_RELEASE and cannot be scheduled.
    """
    times = [time for time, _ in changes]
    if any(later <= earlier + REF_EDGE for earlier, later in zip(times, times[1:])):
        raise BenchError("control changes must lie more than one edge apart, in rising order")
    unknown = {name for _, setting in changes for name in setting} - set(CONTROL_BITS)
    if unknown or any("settle" in setting for _, setting in changes):
        raise BenchError(f"control bits that cannot be scheduled: {', '.join(sorted(unknown)) or 'settle'}")
    lines = []
    for name in CONTROL_BITS:
        level = 0 if values[name] else vdd
        points = [f"0 {level}"]
        for time, setting in changes:
            if name in setting:
                new = 0 if setting[name] else vdd
                points += [f"{time:.7e} {level}", f"{time + REF_EDGE:.7e} {new}"]
                level = new
        if name == "settle" and values[name]:
            lines.append(f"Vc_{name}  c_{name}  0  {SETTLE_LEVEL}")
        elif len(points) > 1:
            lines.append(f"Vc_{name}  c_{name}  0  PWL(" + " ".join(points) + ")")
        else:
            lines.append(f"Vc_{name}  c_{name}  0  {level}")
        lines.append(f"Xc_{name}  c_{name}  0  0  vdrv  vdrv  {name}  sky130_fd_sc_hd__inv_1")
    return lines


def free_deck(env, name, controls):
    """The ring free-running in the loop's blocks and loads, its starving currents through meters."""
    lines = deck_head(env, f"weldclk loop {name} free-running ring")
    lines += ["Vref_src  ref  0  0"]
    lines += controls
    lines += ["Vs_ring  ib_ring_bias  ib_ring  0",
              "Vs_dac   idac_dac      idac     0"]
    lines += oscillator_blocks(bias_ring="ib_ring_bias", dac_out="idac_dac")
    lines += ["Xdiv  vdd 0 tapp tapn inj r0 r1 r2 r3 r4 div_out  weldclk_divider",
              "Xdiv_in  div_out 0 0 vdrv vdrv div_in  sky130_fd_sc_hd__buf_1",
              "Xbuf     vdd 0 outp outn clk_out  weldclk_buffer",
              "Ctree    clk_out 0 180f"]
    return lines + ring_start(env)


def free_run(env, name, codes, length=FREE_RUN, skip=FREE_SKIP, minimum=4):
    """Frequency of the ring with the injection off, its starving current, and its rising tapp edges."""
    lines = free_deck(env, name, static_controls(codes.bits(inj_en=0)))
    vectors = ["v(tapp)", "i(vs_ring)", "i(vs_dac)"]
    folder = run_deck(env, name, lines + transient(length, codes.t_out / 50, vectors), minutes=FREE_MINUTES)
    time, wave = measure.read_wrdata(folder / "wave.txt", vectors)
    edges = measure.crossings(time, wave["v(tapp)"], env.vdd / 2, "rise")
    late = edges[edges > skip]
    if late.size < minimum:
        raise BenchError(f"run {name}: the ring gave {late.size} edges after {skip * 1e9:.0f} ns")
    settled = time > skip
    current = float(np.mean(wave["i(vs_ring)"][settled] + wave["i(vs_dac)"][settled]))
    return measure.frequency(late), abs(current), edges


def code_step_run(env, name, codes, after, at, length):
    """Rising tapp edges of the free-running ring with its code moved from codes to after at time at."""
    lines = free_deck(env, name, stepped_controls(codes.bits(inj_en=0), after.bits(inj_en=0), at, env.vdd))
    folder = run_deck(env, name, lines + transient(length, codes.t_out / 50, ["v(tapp)"]), minutes=FREE_MINUTES)
    time, wave = measure.read_wrdata(folder / "wave.txt", ["v(tapp)"])
    return measure.crossings(time, wave["v(tapp)"], env.vdd / 2, "rise")


# ----------------------------------------------------------------------------
# Preset codes
# ----------------------------------------------------------------------------

def pulse_select(ratio):
    """The pulse width the ratio's range takes (phase-step runs in doc/failures.rst, 6.17)."""
    return PULSE_SELECT if ratio >= 13 else 2


def preset_codes(env, target, ratio, pw=None):
    """Trim, band and code for the target, as a stored calibration would hold them.

    The trim is the first whose centre (band 4, code 126) reaches the target, or the last;
    the trims' centres in between are interpolated from trims 4 and 7 and then checked.
    """
    measured = []
    pw = pulse_select(ratio) if pw is None else pw

    def frequency(codes):
        value, current, _ = free_run(env, f"preset_{len(measured)}", codes)
        measured.append((codes, value, current))
        return value

    def setting(trim, band, code):
        return Codes(trim, band, code, ratio, pw)

    centres = {4: frequency(setting(4, 4, 126)), 7: frequency(setting(7, 4, 126))}
    step = (centres[7] / centres[4]) ** (1 / 3)
    trim = next((trim for trim in range(8) if centres[4] * step ** (trim - 4) >= target), 7)
    if trim not in centres:
        centres[trim] = frequency(setting(trim, 4, 126))
    while trim > 0 and centres[trim] > target * BAND_STEP and trim - 1 not in centres:
        centres[trim - 1] = frequency(setting(trim - 1, 4, 126))
        if centres[trim - 1] < target:
            break
        trim -= 1
    centre = centres[trim]

    # band and code from the plan's band step and fine range, then two secant steps
    band = int(min(7, max(0, 4 + round(math.log(target / centre) / math.log(BAND_STEP)))))
    guess = centre * BAND_STEP ** (band - 4)
    code = 126 + (target / guess - 1) * 511 / (FINE_RANGE - 1)
    tried = set()
    while True:
        code = search_code(frequency, setting(trim, band, 0), target, code, guess * (FINE_RANGE - 1) / 511)
        tried.add(band)

        # A code at a rail means the band step guessed the wrong band.
        if code <= 0 and band > 0 and band - 1 not in tried:
            band, code = band - 1, 511 * 0.8
        elif code >= 511 and band < 7 and band + 1 not in tried:
            band, code = band + 1, 511 * 0.2
        else:
            break
    final = [(codes.code, value, current) for codes, value, current in measured
             if codes.trim == trim and codes.band == band]
    return setting(trim, band, int(min(511, max(0, round(code))))), final


def search_code(frequency, codes, target, code, slope):
    """Two secant steps on the code from a first guess, at fixed trim and band."""
    points = []
    for _ in range(3):
        code = int(min(511, max(0, round(code))))
        if any(code == point[0] for point in points):
            break
        points.append((code, frequency(codes.with_code(code))))
        if len(points) > 1:
            (code_a, f_a), (code_b, f_b) = points[-2], points[-1]
            if f_b != f_a:
                slope = (f_b - f_a) / (code_b - code_a)
        code = code + (target - points[-1][1]) / slope
    return min(511, max(0, code))


# ----------------------------------------------------------------------------
# Waves
# ----------------------------------------------------------------------------

class Waves:
    """Edges and levels of one run with the injection on."""

    def __init__(self, path, vdd, step_after=None, step=0.0, names=WAVES, ratio=RATIO):
        self.ratio, self.t_out = ratio, T_REF / ratio
        self.time, wave = measure.read_wrdata(path, names)
        self.v = {plain: wave[name] for plain, name in zip(WAVES, names)}
        self.vdd = vdd
        half = vdd / 2
        self.ref = measure.crossings(self.time, self.v["v(ref)"], half, "rise")
        self.tapp = measure.crossings(self.time, self.v["v(tapp)"], half, "rise")
        rise = measure.crossings(self.time, self.v["v(inj)"], half, "rise")
        fall = measure.crossings(self.time, self.v["v(inj)"], half, "fall")
        self.inj_rise, self.inj_fall = pair_pulses(rise, fall)
        self.centre = (self.inj_rise + self.inj_fall) / 2
        self.det_clk = measure.crossings(self.time, self.v["v(det_clk)"], half, "rise")
        self.div_out = measure.crossings(self.time, self.v["v(div_out)"], half, "rise")
        self.out = measure.crossings(self.time, self.v["v(clk_out)"], half, "rise")
        self.step_after, self.step = step_after, step

    def edges_per_period(self):
        return np.diff(np.searchsorted(self.tapp, self.ref))

    def natural_frequency(self, first, last):
        """Mean frequency of the ring between pulses first and last, away from the pulses."""
        periods = []
        for start, stop in zip(self.centre[first:last], self.centre[first + 1:last + 1]):
            edges = self.tapp[(self.tapp > start + 2 * self.t_out) & (self.tapp < stop - self.t_out)]
            if edges.size < 3:
                raise BenchError("too few free-running edges between pulses")
            periods.append(np.mean(np.diff(edges)))
        return 1.0 / float(np.mean(periods))

    def natural(self):
        """Natural edge less pulse centre, for every pulse after the start-up cycles."""
        return measure.natural_edge_error(self.tapp, self.centre[SKIP_CYCLES:], self.ratio)

    def decisions(self):
        """The detector's output 1 ns after the det_clk edge of each pulse, as natural() counts them."""
        taken = []
        for centre in self.centre[SKIP_CYCLES + 1:]:
            later = self.det_clk[self.det_clk > centre - self.t_out / 2]
            if not later.size:
                break
            taken.append(np.interp(later[0] + 1e-9, self.time, self.v["v(early)"]) > self.vdd / 2)
        return np.array(taken)

    def injected_edges(self):
        """The ring edge nearest each pulse centre."""
        index = np.clip(np.searchsorted(self.tapp, self.centre), 1, self.tapp.size - 1)
        nearer = np.where(self.centre - self.tapp[index - 1] < self.tapp[index] - self.centre, index - 1, index)
        return self.tapp[nearer]

    def power(self, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(inside) < 10:
            raise BenchError("too few points in the power window")
        charge = np.trapezoid(self.v["i(vdd)"][inside], self.time[inside])
        return -charge / (stop - start) * self.vdd


def pair_pulses(rise, fall):
    starts, ends = [], []
    for start in rise:
        later = fall[fall > start]
        if later.size:
            starts.append(start)
            ends.append(later[0])
    if len(starts) < 3:
        raise BenchError(f"{len(starts)} injection pulses, fewer than three")
    return np.array(starts), np.array(ends)


# Icarus under d_cosim stops advancing when bit 30 or 31 of an output vector of more
# than 32 bits changes (seen with ngspice's ivlng shim: the run sat in its step call for
# minutes at the first settle edge). A top with outputs of its own beside the logic's
# therefore leaves boost out, and the deck ties it low: the bias wait is over in the
# decks that start in tracking.
COSIM_WIDTH = 32


def bridges(env, inputs, outputs, held=None):
    """The logic in Icarus between adc and dac bridges, and kit cells on its control outputs.

    The dac bridges give 0 at the operating point. With held (control bit values), a bit
    held at 1 goes through an inverter, and the logic must send it inverted, so that the
    operating point already has those values. The bits beyond COSIM_WIDTH, from the most
    significant, are left out of the vector and tied low.
    """
    dropped = LOGIC_OUTPUTS[:max(0, len(outputs) + len(LOGIC_OUTPUTS) - COSIM_WIDTH)]
    if any((held or {}).get(name) for name in dropped):
        raise BenchError("a control bit left out of the logic's vector is held high: "
                         + " ".join(dropped))
    logic_outputs = LOGIC_OUTPUTS[len(dropped):]
    control_bits = tuple(name for name in CONTROL_BITS if name not in dropped)
    half = env.vdd / 2
    lines = [
        f".model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        f".model to_analog dac_bridge(out_low=0 out_high={env.vdd} t_rise=30p t_fall=30p)",
        '.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1e-12',
        "Ain     [" + " ".join(inputs) + "] [" + " ".join(f"l_{name}" for name in inputs) + "] to_logic",
        "Alogic  [" + " ".join(f"l_{name}" for name in inputs) + "] ["
        + " ".join(f"l_{name}" for name in outputs + logic_outputs) + "] logic",
        "Aout    [" + " ".join(f"l_{name}" for name in outputs + control_bits) + "] ["
        + " ".join(outputs + tuple(f"a_{name}" for name in control_bits)) + "] to_analog",
    ]
    held = held or {}
    return (lines + [f"Xc_{name}  a_{name}  0  0  vdrv  vdrv  {name}  "
                     + ("sky130_fd_sc_hd__inv_1" if held.get(name) else "sky130_fd_sc_hd__buf_1")
                     for name in control_bits]
            + [f"V{name}  {name}  0  0" for name in dropped])
