# ----------------------------------------------------------------------------
# ringbench.py  ring oscillator frequency plan at one corner
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

TRIMS = range(8)
BANDS = range(8)
CODE_MAX = 511
CENTRE_BAND = 4
CENTRE_CODE = 126
CENTRE_TARGET_MHZ = 566.0
DIVIDER_RATIO = 16

SETTLE_CYCLES = 6
MEASURE_CYCLES = 8
STEPS_PER_CYCLE = 50
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# A run is sized for a ring anywhere from guess / spread to guess x spread. Its
# step gives 50 steps a cycle at the top. The ring starts from .ic and its first
# edge comes within a cycle, so 1 ns and 14 cycles at the bottom still hold the
# last measured edge. The first run has only a wide guess. Later ones scale the
# nearest result by ratios measured between earlier runs, or by the plan's steps
# where no pair of runs gives the ratio.
FIRST_GUESS_MHZ = 680.0
FIRST_SPREAD = 1.3
PLAN_SPREAD = 1.18
MEASURED_SPREAD = 1.05
TRIM_STEP = 1.17
BAND_STEP = 1.12
FINE_RANGE = 1.25
PLAN_STEPS = (TRIM_STEP, BAND_STEP, FINE_RANGE ** (1 / CODE_MAX))

# supply sweep of the ring alone
PUSH_TARGET_MHZ = 800.0
PUSH_SPAN = 0.05
HEADER_DEVICES = ("xmor2", "xmod2")
HEADER_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

# The drawn ring will run slower than the schematic, so the header's headroom is
# checked at a setting that carries at least this much more current.
HEADROOM_CURRENT_RATIO = 1.2
REFINE_RUNS = 3


# ----------------------------------------------------------------------------
# Pure parts
# ----------------------------------------------------------------------------

def read_measure(text, name):
    """Value of one ngspice measure, which must be present and must not have failed."""
    if re.search(rf"(?im)^\s*(meas\w*\s+\w+\s+)?{re.escape(name)}\b.*\bfailed", text):
        raise ValueError(f"measure {name} failed")
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"no measure {name} in the ngspice output")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"measure {name} is not a number: {found[-1]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"measure {name} is not finite: {found[-1]!r}")
    return value


def frequency_from_edges(first, last, cycles):
    """Mean frequency in MHz from two rising edges that are `cycles` periods apart."""
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    if not last > first:
        raise ValueError(f"edges out of order: {first} then {last}")
    return cycles / (last - first) / 1e6


def choose_trim(centres, target=CENTRE_TARGET_MHZ):
    """Trim whose centre frequency lies nearest the target, on a log scale."""
    checked = _checked_centres(centres)
    return min(checked, key=lambda trim: (abs(math.log(checked[trim] / target)), trim))


def next_trim(centres, target=CENTRE_TARGET_MHZ, start=4):
    """Next trim to measure in the search, or None once the nearest one is known."""
    if not centres:
        return start
    checked = _checked_centres(centres)
    below = [trim for trim in checked if checked[trim] <= target]
    above = [trim for trim in checked if checked[trim] >= target]
    if below and above and min(above) - max(below) <= 1:
        return None
    if not above:
        return None if max(checked) == max(TRIMS) else max(checked) + 1
    if not below:
        return None if min(checked) == min(TRIMS) else min(checked) - 1
    raise ValueError(f"trims measured with a gap around the target: {sorted(checked)}")


def _checked_centres(centres):
    if not centres:
        raise ValueError("no trim has been measured")
    checked = {}
    for trim, value in centres.items():
        if trim not in TRIMS:
            raise ValueError(f"no trim {trim}")
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"trim {trim} has no valid frequency: {value!r}")
        checked[trim] = float(value)
    order = sorted(checked)
    for low, high in zip(order, order[1:]):
        if not checked[high] > checked[low]:
            raise ValueError(f"frequency does not rise from trim {low} to trim {high}")
    return checked


def _band_table(lowest, highest):
    if len(lowest) != len(BANDS) or len(highest) != len(BANDS):
        raise ValueError(f"need {len(BANDS)} bands at both codes")
    for band, (low, high) in enumerate(zip(lowest, highest)):
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise ValueError(f"band {band}: code {CODE_MAX} must run faster than code 0")
    return list(lowest), list(highest)


def overlap_min_pct(lowest, highest):
    """Least overlap of adjacent bands, 100 (fmax(k) / fmin(k+1) - 1), from code 0 and code 511."""
    lowest, highest = _band_table(lowest, highest)
    return min(100 * (highest[band] / lowest[band + 1] - 1) for band in BANDS[:-1])


def lsb_max_pct(lowest, highest):
    """Largest of the bands' mean code steps, in % of frequency.

    Each band's mean step comes from its two end codes. This is not the largest
    single step: a band whose tuning curve bends, or a DAC code with a gap, has
    single steps above it (the DAC bench holds those).
    """
    lowest, highest = _band_table(lowest, highest)
    return max(100 * ((high / low) ** (1 / CODE_MAX) - 1) for low, high in zip(lowest, highest))


def kpush_mhz_per_v(low, high):
    """Supply pushing in MHz/V from two runs, each a (supply in V, frequency in MHz) pair, in either order."""
    points = []
    for point in (low, high):
        try:
            supply, frequency = (float(value) for value in point)
        except (TypeError, ValueError):
            raise ValueError(f"not a (supply, frequency) pair: {point!r}") from None
        if not (math.isfinite(supply) and math.isfinite(frequency) and supply > 0 and frequency > 0):
            raise ValueError(f"not a valid (supply, frequency) pair: {point!r}")
        points.append((supply, frequency))
    (v_low, f_low), (v_high, f_high) = sorted(points)
    if v_high == v_low:
        raise ValueError(f"both runs at {v_low} V")
    return (f_high - f_low) / (v_high - v_low)


def push_setting(lowest, highest, target=PUSH_TARGET_MHZ):
    """Band and code nearest the target, on a log scale between the band's end codes.

    Of the bands that reach the target, the one that needs a code nearest mid-range is taken.
    """
    lowest, highest = _band_table(lowest, highest)
    choices = []
    for band in BANDS:
        if lowest[band] <= target <= highest[band]:
            share = math.log(target / lowest[band]) / math.log(highest[band] / lowest[band])
            choices.append((abs(share - 0.5), band, round(share * CODE_MAX)))
    if not choices:
        raise ValueError(f"no band reaches {target} MHz")
    _, band, code = min(choices)
    return band, code


def headroom_candidates(trim, band, code):
    """Settings of more current than (trim, band, code), in rising order: code 511, then each higher trim."""
    if trim not in TRIMS or band not in BANDS or not 0 <= code <= CODE_MAX:
        raise ValueError(f"no setting trim {trim} band {band} code {code}")
    settings = [(trim, band, CODE_MAX)] if code < CODE_MAX else []
    for higher in range(trim + 1, max(TRIMS) + 1):
        settings.append((higher, band, code))
        if code < CODE_MAX:
            settings.append((higher, band, CODE_MAX))
    return settings


def bracket_code(lower, upper, target):
    """Least code above lower's whose current, interpolated linearly between two runs, reaches target.

    lower and upper are (code, current) pairs of one trim and band, lower's current under
    target and upper's at or above it.
    """
    points = []
    for point in (lower, upper):
        try:
            code, current = point
        except (TypeError, ValueError):
            raise ValueError(f"not a (code, current) pair: {point!r}") from None
        if not (isinstance(code, int) and 0 <= code <= CODE_MAX):
            raise ValueError(f"no code {code!r}")
        if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
            raise ValueError(f"not a valid header current: {current!r}")
        points.append((code, float(current)))
    (low_code, low_current), (high_code, high_current) = points
    if not low_code < high_code:
        raise ValueError(f"codes out of order: {low_code} then {high_code}")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and low_current < target <= high_current):
        raise ValueError(f"target {target!r} is not inside ({low_current}, {high_current}]")
    share = (target - low_current) / (high_current - low_current)
    step = math.ceil(share * (high_code - low_code) - 1e-9)
    return min(high_code, low_code + max(1, step))


def current_ratio(current, reference):
    """Ratio of two header currents, each positive and finite."""
    for value in (current, reference):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"not a valid header current: {value!r}")
    return current / reference


def estimate_frequency(measured, setting):
    """First estimate in MHz of a setting's frequency and the spread to size its run for.

    measured maps (trim, band, code) to MHz. The nearest setting is scaled along each
    axis on which it differs by the ratio of the two runs that differ on that axis alone
    and lie nearest, or by the plan's step where no such pair was run.
    """
    if not measured:
        return FIRST_GUESS_MHZ, FIRST_SPREAD
    points = {}
    for key, value in measured.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"setting {key} has no valid frequency: {value!r}")
        points[tuple(key)] = math.log(value)
    target = tuple(setting)
    near = min(points, key=lambda key: (tuple(abs(a - b) for a, b in zip(key, target)), key))
    estimate = points[near]
    spread = MEASURED_SPREAD
    for axis in range(3):
        if near[axis] == target[axis]:
            continue
        low, high = sorted((near[axis], target[axis]))
        pairs = []
        for first in points:
            for second in points:
                if first[axis] < second[axis] and all(first[k] == second[k] for k in range(3) if k != axis):
                    others = tuple(abs(first[k] - target[k]) for k in range(3) if k != axis)
                    reach = max(0, low - first[axis]) + max(0, second[axis] - high)
                    pairs.append((others, reach, first, second))
        if pairs:
            _, _, first, second = min(pairs)
            slope = (points[second] - points[first]) / (second[axis] - first[axis])
        else:
            slope = math.log(PLAN_STEPS[axis])
            spread = PLAN_SPREAD
        estimate += slope * (target[axis] - near[axis])
    return math.exp(estimate), spread


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> position) & 1 for position in range(width)]


def band_bits(band):
    """Thermometer code b0..b6: capacitor i is in for every band up to i."""
    if band not in BANDS:
        raise ValueError(f"no band {band}")
    return [1 if position >= band else 0 for position in range(len(BANDS) - 1)]


def code_bits(code):
    """DAC bits d0..d5 and s0..s2 of the 9-bit code {d5..d0, s2..s0}."""
    every = bits(code, 9)
    return every[3:], every[:3]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _level(bit):
    return "one" if bit else "zero"


def header_margin_lines():
    """Saves and measures of the header's output devices.

    margin_DEVICE is the least vds - vdsat in V over the window, and header_current
    the mean drain current of all of them into the rail, in A.
    """
    saves, measures, currents = [], [], []
    for device in HEADER_DEVICES:
        path = f"@m.xheader.{device}.m{HEADER_MODEL}"
        saves += [f"{path}[vds]", f"{path}[vdsat]", f"{path}[id]"]
        measures += [f"let margin_{device} = abs({path}[vds]) - abs({path}[vdsat])",
                     f"meas tran margin_{device} min margin_{device} from=$&tfirst to=$&tlast"]
        currents.append(f"abs({path}[id])")
    measures += [f"let header_id = {' + '.join(currents)}",
                 "meas tran header_current avg header_id from=$&tfirst to=$&tlast"]
    return saves, measures


def deck_text(header, netlist, kit_cells, trim, band, code, guess_mhz, ring_vdd=None, spread=FIRST_SPREAD,
              header_settle="one"):
    """One transient of the ring with the real bias, DAC, buffer and divider.

    The run is sized for a ring anywhere from guess_mhz / spread to guess_mhz x spread.
    ring_vdd sets the ring's own supply in V; the bias, DAC and loads stay on the corner's supply.
    header_settle is the net on the header's settle input ("one" or "zero"). It is high by
    default, because the ring's start couples into the filtered gate line and with the filter
    in the line that error would outlast the run; the bias keeps settle low, as in tracking.
    """
    if header_settle not in ("one", "zero"):
        raise ValueError(f"header settle must be one or zero, not {header_settle!r}")
    if not (math.isfinite(guess_mhz) and guess_mhz > 0 and math.isfinite(spread) and spread >= 1):
        raise ValueError(f"no run can be sized for {guess_mhz!r} MHz with spread {spread!r}")
    fine, sub = code_bits(code)
    band_nets = " ".join(_level(bit) for bit in band_bits(band))
    trim_nets = " ".join(_level(bit) for bit in bits(trim, 3))
    fine_nets = " ".join(_level(bit) for bit in fine)
    sub_nets = " ".join(_level(bit) for bit in sub)
    ratio_nets = " ".join(_level(bit) for bit in bits(DIVIDER_RATIO, 5))
    step = 1 / (guess_mhz * 1e6 * spread * STEPS_PER_CYCLE)
    stop = 1e-9 + (SETTLE_CYCLES + MEASURE_CYCLES) * spread / (guess_mhz * 1e6)
    last = SETTLE_CYCLES + MEASURE_CYCLES
    supply = "{vdd}" if ring_vdd is None else f"{ring_vdd:.6g}"
    saves, margins = header_margin_lines()
    save_lines = "\n".join(f".save {name}" for name in ["all"] + saves)
    margin_lines = "\n".join(margins)
    return f"""* weldclk ring bench, trim {trim} band {band} code {code}

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include "{header}"
.include "{netlist}"
.include "{kit_cells}"

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tstep = {step:.4g}
.param tstop = {stop:.4g}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vsupply  vdd      0  {{vdd}}
Vring    vring    0  {supply}
Vhigh    high_in  0  {{vdd}}
Vlow     low_in   0  0
Xhigh  high_in  0  0  vdd  vdd  one   sky130_fd_sc_hd__buf_2
Xlow   low_in   0  0  vdd  vdd  zero  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias  vdd  0  one  {trim_nets}  ib_ring  ib_dac  ib_pulse  zero  weldclk_bias
Xdac   vdd  0  ib_dac  {fine_nets}  {sub_nets}  idac  weldclk_dac
Xheader  vring  0  ib_ring  idac  {header_settle}  rail  rail_det  weldclk_header
Xring    vring  0  rail  {band_nets}  zero  one  outp  outn  tapp  tapn  weldclk_ring

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The clock tree is four clkbuf_16 inputs at 7.4 fF and 150 fF of wire. It is
* lumped here because the cells' 160 devices doubled the run time.
Xbuffer   vdd       0         outp  outn  clk_out  weldclk_buffer
Ctree     clk_out   0         180f
Xdivider  vdd       0         tapp  tapn  zero  {ratio_nets}  div_out  weldclk_divider
Xdetect   div_out   0         0     vdd   vdd   detect  sky130_fd_sc_hd__inv_1
XMpulse   ib_pulse  ib_pulse  0     0     sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap klu
.ic v(xring.p1)=0 v(xring.n1)={supply}
.tran {{tstep}} {{tstop}} 0 {{tstep}}
{save_lines}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control
run
let vmid = @vsupply[dc] / 2
meas tran tfirst when v(tapp)=$&vmid rise={SETTLE_CYCLES}
meas tran tlast when v(tapp)=$&vmid rise={last}
meas tran ring_supply avg i(vring) from=$&tfirst to=$&tlast
{margin_lines}
let supply_v = @vring[dc]
print supply_v
echo "step_s = {step:.6g}"
.endc
.end
"""


def _simulation_errors(text):
    """ngspice errors, less those that follow from a measure that found too few edges."""
    errors = re.findall(r"(?im)^\s*(?:error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", text)
    follow_on = re.compile(r"(?i)error:\s*(measure\s|&\w+: no such variable|rhs .* invalid)")
    return [line for line in errors if not follow_on.search(line)]


def kit_cell_text(netlist_text, names, library):
    """Kit cells that the deck uses and the netlist does not define, taken from the kit."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    wanted = {name.lower() for name in names} - defined
    used = set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", netlist_text))
    wanted |= {name.lower() for name in used} - defined
    parts = {}
    for block in re.split(r"(?im)^(?=\.subckt\s)", library.read_text()):
        match = re.match(r"(?i)\.subckt\s+(\S+)", block)
        if match and match[1].lower() in wanted:
            parts[match[1].lower()] = block[: re.search(r"(?im)^\.ends.*$", block).end()]
    missing = wanted - set(parts)
    if missing:
        raise RuntimeError(f"kit cells not found in {library}: {sorted(missing)}")
    return "\n".join(parts[name] for name in sorted(parts)) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Bench:
    """Runs of the ring at one corner, in one folder, with one header and netlist."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = corner_supply(self.header)
        self.results = {}
        self.supplies = {}
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        cells = kit_cell_text(self.netlist.read_text(), ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"], library)
        self.kit_cells = self.folder / "ring_kit_cells.spice"
        self.kit_cells.write_text(cells)

    def guess(self, trim, band, code, vdd=None):
        """Estimate and spread for a run, from the runs at the corner's supply and those at vdd."""
        measured = {key: result[0] for key, result in self.results.items()}
        if vdd is not None:
            measured.update({key[:3]: result[0] for key, result in self.supplies.items() if key[3] == vdd})
        return estimate_frequency(measured, (trim, band, code))

    def frequency_mhz(self, trim, band, code, vdd=None):
        """Frequency of tapp in MHz with the ring's own supply at vdd volts (the corner's if None).

        Each run's ring power in mW, header margin in mV and header current in uA are kept
        in self.results (corner supply) or self.supplies (keyed by trim, band, code and supply).
        """
        if vdd is not None and not (math.isfinite(vdd) and 0.5 * self.vdd < vdd < 1.5 * self.vdd):
            raise ValueError(f"ring supply {vdd!r} V is not near the corner's {self.vdd} V")
        key = (trim, band, code)
        if vdd is None and key in self.results:
            return self.results[key][0]
        if vdd is not None and key + (vdd,) in self.supplies:
            return self.supplies[key + (vdd,)][0]
        guess, spread = self.guess(trim, band, code, vdd)
        name = f"ring_t{trim}_b{band}_c{code}" + ("" if vdd is None else f"_v{vdd * 1000:.0f}")
        for attempt in range(3):
            deck = self.folder / f"{name}.sp"
            deck.write_text(deck_text(self.header, self.netlist, self.kit_cells, trim, band, code, guess, vdd, spread))
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
            text = done.stdout + done.stderr
            (self.folder / f"{name}.log").write_text(text)
            if done.returncode != 0 or _simulation_errors(text):
                raise RuntimeError(f"ngspice failed on {deck}; see {name}.log")

            # Too few edges means the ring ran under guess / spread, so the run is
            # repeated lower down with a wide spread.
            try:
                first = read_measure(text, "tfirst")
                last = read_measure(text, "tlast")
            except ValueError:
                guess /= spread * PLAN_SPREAD
                spread = FIRST_SPREAD
                continue
            step = read_measure(text, "step_s")
            frequency = frequency_from_edges(first, last, MEASURE_CYCLES)
            power = -read_measure(text, "ring_supply") * read_measure(text, "supply_v") * 1e3
            header = 1e3 * min(read_measure(text, f"margin_{device}") for device in HEADER_DEVICES)
            current = 1e6 * read_measure(text, "header_current")
            if 1 / (frequency * 1e6) / step >= STEPS_PER_CYCLE:
                if vdd is None:
                    self.results[key] = (frequency, power, header, current)
                else:
                    self.supplies[key + (vdd,)] = (frequency, power, header, current)
                return frequency
            guess, spread = frequency, MEASURED_SPREAD
        raise RuntimeError(f"trim {trim} band {band} code {code}: no clean measure after {attempt + 1} runs; see {name}.log")

    def choose_trim(self):
        """Search the trims at band 4, code 126, and return the chosen trim with every centre measured."""
        centres = {}
        trim = next_trim(centres)
        while trim is not None:
            centres[trim] = self.frequency_mhz(trim, CENTRE_BAND, CENTRE_CODE)
            trim = next_trim(centres)
        return choose_trim(centres), centres

    def band_table(self, trim):
        lowest = [self.frequency_mhz(trim, band, 0) for band in BANDS]
        highest = [self.frequency_mhz(trim, band, CODE_MAX) for band in BANDS]
        return lowest, highest

    def supply_sweep(self, trim, band, code, span=PUSH_SPAN):
        """Frequency and header margin at the corner's supply and span either side of it, ring supply only."""
        centre = self.frequency_mhz(trim, band, code)
        low_vdd, high_vdd = self.vdd * (1 - span), self.vdd * (1 + span)
        low = self.frequency_mhz(trim, band, code, low_vdd)
        high = self.frequency_mhz(trim, band, code, high_vdd)
        return {"frequency_mhz": centre,
                "kpush_mhz_per_v": kpush_mhz_per_v((low_vdd, low), (high_vdd, high)),
                "header_margin_mv": self.results[trim, band, code][2],
                "push_margin_low_mv": self.supplies[trim, band, code, low_vdd][2],
                "low_mhz": low,
                "high_mhz": high}

    def headroom(self, trim, band, code, span=PUSH_SPAN, ratio=HEADROOM_CURRENT_RATIO):
        """Header margin with the ring's supply span low, at a setting above (trim, band, code)
        whose header current there is at least ratio times that of (trim, band, code).

        The ladder of headroom_candidates finds the trim and band, and _refine the code.
        """
        low_vdd = self.vdd * (1 - span)
        self.frequency_mhz(trim, band, code, low_vdd)
        reference = self.supplies[trim, band, code, low_vdd][3]
        below = (trim, band, code)
        for setting in headroom_candidates(trim, band, code):
            self.frequency_mhz(*setting, low_vdd)
            if current_ratio(self.supplies[setting + (low_vdd,)][3], reference) >= ratio:
                found = self._refine(below, setting, reference * ratio, low_vdd)
                frequency, _, margin, current = self.supplies[found + (low_vdd,)]
                return {"setting": found, "frequency_mhz": frequency, "margin_mv": margin,
                        "current_ua": current, "reference_ua": reference,
                        "current_ratio": current_ratio(current, reference)}
            below = setting
        raise RuntimeError(f"no setting above trim {trim} band {band} code {code} carries {ratio} times its current")

    def _refine(self, below, above, target, vdd):
        """Setting of above's trim and band that carries target, by interpolation in the code.

        The ladder steps whole trims and jumps to code 511, so its first setting over the
        target can carry several percent more. Each try that falls short becomes the new lower
        end, and after REFINE_RUNS tries the ladder's own setting stands. A trim step
        brackets from code 0 of the new trim.
        """
        trim, band, code = above
        if below[0] != trim:
            below = (trim, band, 0)
            if below == above:
                return above
            self.frequency_mhz(*below, vdd)
            if self.supplies[below + (vdd,)][3] >= target:
                return below
        lower = (below[2], self.supplies[below + (vdd,)][3])
        upper = (code, self.supplies[above + (vdd,)][3])
        for _ in range(REFINE_RUNS):
            candidate = bracket_code(lower, upper, target)
            if candidate == upper[0]:
                break
            setting = (trim, band, candidate)
            self.frequency_mhz(*setting, vdd)
            current = self.supplies[setting + (vdd,)][3]
            if current >= target:
                upper = (candidate, current)
                break
            lower = (candidate, current)
        return (trim, band, upper[0])


def corner_supply(header):
    """The corner's supply in V, from the header's vdd parameter."""
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if not found:
        raise ValueError(f"no vdd parameter in {header}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"vdd in {header} is not a number: {found[-1]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"vdd in {header} is not a positive number: {found[-1]!r}")
    return value


def frequency_mhz(folder, trim, band, code, header=None, netlist=None, vdd=None):
    """One run of the ring at the corner that signoff's header describes, its own supply at vdd if given."""
    bench = Bench(folder, header or os.environ["SIGNOFF_HEADER"], netlist or os.environ["SIGNOFF_NETLIST"])
    return bench.frequency_mhz(trim, band, code, vdd)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    trim, centres = bench.choose_trim()
    lowest, highest = bench.band_table(trim)

    print(f"fmin_mhz = {lowest[0]:.2f}")
    print(f"fmax_mhz = {highest[-1]:.2f}")
    print(f"overlap_min_pct = {overlap_min_pct(lowest, highest):.2f}")
    print(f"lsb_max_pct = {lsb_max_pct(lowest, highest):.4f}")
    print(f"trim_chosen = {trim}")
    print(f"centre_mhz = {centres[trim]:.2f}")
    for measured in sorted(centres):
        print(f"trim_{measured}_centre_mhz = {centres[measured]:.2f}")
    for band in BANDS:
        print(f"band_{band}_code_0_mhz = {lowest[band]:.2f}")
        print(f"band_{band}_code_{CODE_MAX}_mhz = {highest[band]:.2f}")
    near = min(bench.results.values(), key=lambda result: abs(result[0] - 800))
    print(f"ring_power_mw = {near[1]:.3f}")
    print(f"ring_power_at_mhz = {near[0]:.1f}")

    # supply pushing
    band, code = push_setting(lowest, highest)
    sweep = bench.supply_sweep(trim, band, code)
    print(f"push_band = {band}")
    print(f"push_code = {code}")
    print(f"push_mhz = {sweep['frequency_mhz']:.2f}")
    print(f"push_low_mhz = {sweep['low_mhz']:.2f}")
    print(f"push_high_mhz = {sweep['high_mhz']:.2f}")
    print(f"kpush_mhz_per_v = {sweep['kpush_mhz_per_v']:.1f}")
    print(f"header_margin_mv = {sweep['header_margin_mv']:.1f}")
    print(f"push_margin_low_mv = {sweep['push_margin_low_mv']:.1f}")

    # headroom at a fifth more current
    headroom = bench.headroom(trim, band, code)
    low_trim, low_band, low_code = headroom["setting"]
    print(f"headroom_trim = {low_trim}")
    print(f"headroom_band = {low_band}")
    print(f"headroom_code = {low_code}")
    print(f"headroom_low_mhz = {headroom['frequency_mhz']:.2f}")
    print(f"headroom_current_ua = {headroom['current_ua']:.1f}")
    print(f"push_current_low_ua = {headroom['reference_ua']:.1f}")
    print(f"headroom_current_ratio = {headroom['current_ratio']:.3f}")
    print(f"header_margin_low_mv = {headroom['margin_mv']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
