# ----------------------------------------------------------------------------
# noise.py  ring phase noise and jitter budget, estimated
# ----------------------------------------------------------------------------
#
# Every figure here is an estimate: ngspice has no periodic noise analysis and its
# devices are silent in transient. The ring's sensitivity comes from charge kicks in a
# noiseless transient and its sources from .noise with the ring's nodes held at points
# of its cycle.

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weldclk import measure
from weldclk.decks import (
    FREE_MINUTES, RUN_MINUTES, BenchError, oscillator_blocks, deck_head, ring_start, run_deck, static_controls,
    transient)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# ring nodes by their net in the deck; outp and outn are the ring's ports
RING_NODES      = {"p1": "xring.p1", "n1": "xring.n1", "p2": "xring.p2", "n2": "xring.n2",
                   "outp": "outp", "outn": "outn", "p4": "xring.p4", "n4": "xring.n4"}
RAIL            = "rail"
KICKED_NODE     = "p1"
PAIR_NODE       = "n1"

NODE_KICKS      = 32
RAIL_KICKS      = 8
NODE_CHARGE     = 1e-15
RAIL_CHARGE     = 10e-15
KICK_WIDTH      = 20e-12
KICK_SPACING    = 5
# The bias and rail take some 50 cycles to settle after the start. A period taken
# earlier was 0.1 % long at ss, which over the kicks' 160 cycles left a tenth of
# the cycle with no kick.
SETTLE_CYCLES   = 48
PERIOD_CYCLES   = 8
STEPS           = 100

# edges used around each kick, in ring cycles
FIT_EDGES       = 3
AFTER_FIRST     = 3
AFTER_EDGES     = 2
QUIET_EDGES     = 8

BIAS_POINTS     = 16
NOISE_START     = 1e3
NOISE_STOP      = 1e9
NOISE_PER_DEC   = 2

# Sources of the rail's noise by instance. Inside the current source the filter's
# resistor is told from the mirrors by its element, and any other element there is an
# error rather than a silent share.
GROUPS          = {"xring": "ring devices", "xbias": "bias core", "xheader": "header mirrors",
                   "xdac": "DAC and idac mirror"}
HEADER_ELEMENTS = {"m": "header mirrors", "r": "filter resistor"}
OTHER_GROUP     = "other blocks"
SOURCE_NAMES    = {"ring devices": "ring", "bias core": "bias", "header mirrors": "header",
                   "filter resistor": "filter", "DAC and idac mirror": "dac", OTHER_GROUP: "other",
                   "rail": "rail", "reference": "reference"}
SHARE_CHECK     = 0.02
FILTER_GROUP    = "filter resistor"
FILTER_PROBE    = 1e-9
BOLTZMANN       = 1.380649e-23

# Assumed crystal reference, not measured: -130 dBc/Hz at 1 kHz falling 10 dB a decade
# to a floor of -150 dBc/Hz, at 50 MHz.
CRYSTAL_1KHZ    = -130.0
CRYSTAL_FLOOR   = -150.0

JITTER_LOW      = 10e3
JITTER_HIGH     = 25e6


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a sequence of numbers") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be a positive number: {value!r}")
    return number


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_shifts(edges, kicks, fit_edges=FIT_EDGES, after_first=AFTER_FIRST, after_edges=AFTER_EDGES, lead=0.0):
    """Advance of the ring's edges left by each kick, and the kick's place in the cycle.

    Around each kick the edges are fitted by a quadratic in the edge count, for the
    ring's slow settling, plus a step from after_first edges on, once the kick's
    amplitude has died away. The step is the shift; a positive shift is an earlier edge.
    The phase is the kick's time after the last edge before it, as a share of the
    period. An edge less than lead before the kick counts as after it, so that a kick's
    own rise never enters the fit.
    """
    edges = _array(edges, "edges", fit_edges + after_first + after_edges)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    kicks = _array(kicks, "kick times")
    shifts, phases = [], []
    for kick in kicks:
        before = np.flatnonzero(edges < kick - lead)
        if before.size < fit_edges:
            raise ValueError(f"fewer than {fit_edges} edges before the kick at {kick:.4e} s")
        last = before[-1]
        later = last + after_first + np.arange(after_edges)
        if later[-1] >= edges.size:
            raise ValueError(f"too few edges after the kick at {kick:.4e} s")
        count = np.concatenate([before[-fit_edges:], later]) - last
        design = np.column_stack([np.ones(count.size), count, count ** 2, count > 0])
        (_, period, _, step), *_ = np.linalg.lstsq(design, edges[count + last] - edges[last], rcond=None)
        place = (kick - edges[last]) / period
        if not 0 <= place < 1 + lead / period + 1e-9:
            raise ValueError(f"the kick at {kick:.4e} s lies more than a period after the edge before it")
        shifts.append(-float(step))
        phases.append(float(place % 1.0))
    return np.array(shifts), np.array(phases)


def isf_moments(phases, values):
    """The rms and the mean over one cycle of a function sampled at phases in [0, 1).

    The samples are joined by straight lines, the last to the first one cycle on.
    """
    phases = _array(phases, "phases", 3)
    values = _array(values, "values", 3)
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases for {values.size} values")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 1)
    y = np.append(values[order], values[order][0])
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples at the same phase")
    widths = np.diff(x)
    mean = float(np.sum(widths * (y[:-1] + y[1:]) / 2))
    square = float(np.sum(widths * (y[:-1] ** 2 + y[:-1] * y[1:] + y[1:] ** 2) / 3))
    return math.sqrt(square), mean


def periodic_interp(phases, sample_phases, sample_values):
    """Linear interpolation of a periodic function of phase, period 1."""
    sample_phases = _array(sample_phases, "sample phases", 2)
    sample_values = _array(sample_values, "sample values", 2)
    order = np.argsort(sample_phases)
    x, y = sample_phases[order], sample_values[order]
    return np.interp(np.asarray(phases, dtype=float) % 1.0, x, y, period=1.0)


# ----------------------------------------------------------------------------
# Free-running phase noise
# ----------------------------------------------------------------------------

@dataclass
class RingNoise:
    """Free-running phase noise of the ring, by source (estimate).

    L(f) = (white + flicker(f) + rail(f)) / f^2, each term in Hz. white holds the ring
    nodes' white noise (the 1/f^2 part) and flicker their low-frequency noise through the
    ISF's mean (the 1/f^3 part, with the devices' own slope). rail is the current noise
    of the header, bias and DAC into the ring's rail, through the rail's sensitivity.
    flicker and rail are given at offsets and interpolated on log scales between them.
    isf_rms and isf_dc are the kicked node's Gamma / q_max over the cycle, and rail_isf
    the rail's, all in rad/C.
    """

    frequency: float
    isf_rms: float
    isf_dc: float
    rail_isf: float
    white: float
    offsets: np.ndarray
    flicker: np.ndarray
    rail: np.ndarray
    edge_scatter: float = 0.0
    shift_max: float = 0.0
    rail_groups: dict = None
    rail_voltage: float = None
    filter_ohms: float = None
    filter_factor: float = None

    def terms(self, offset_hz):
        """The three terms at the offsets, in Hz, by source."""
        offset = _array(offset_hz, "offsets")
        grid = _array(self.offsets, "noise offsets", 2)
        if np.any(offset < grid[0] * (1 - 1e-9)) or np.any(offset > grid[-1] * (1 + 1e-9)):
            raise ValueError(f"offsets outside the noise analysis, {grid[0]:.3g} to {grid[-1]:.3g} Hz")
        terms = {"ring white": np.full(offset.size, float(self.white))}
        for name, values in (("ring flicker", self.flicker), ("rail", self.rail)):
            values = _array(values, name, grid.size)
            terms[name] = np.exp(np.interp(np.log(offset), np.log(grid), np.log(np.maximum(values, 1e-300))))
        return terms

    def source_terms(self, offset_hz):
        """f^2 L(f) in Hz by source group; the ring devices hold the nodes' terms and their own rail share.

        Without the rail's split by device the whole rail counts as one source.
        """
        offset = _array(offset_hz, "offsets")
        terms = self.terms(offset)
        ring = terms["ring white"] + terms["ring flicker"]
        if self.rail_groups is None:
            return {"ring devices": ring, "rail": terms["rail"]}
        grid = _array(self.offsets, "noise offsets", 2)
        sources = {"ring devices": ring}
        for name, values in self.rail_groups.items():
            values = _array(values, name, grid.size)
            term = np.exp(np.interp(np.log(offset), np.log(grid), np.log(np.maximum(values, 1e-300))))
            sources[name] = sources.get(name, 0.0) + term
        return sources

    def shares_dbc(self, offset_hz):
        """Free-running phase noise by source group, dBc/Hz, at one offset."""
        offset = _positive(offset_hz, "offset")
        return {name: float(10 * np.log10(np.maximum(term[0], 1e-300) / offset ** 2))
                for name, term in self.source_terms([offset]).items()}

    def source_dbc(self, offset_hz):
        offset = _array(offset_hz, "offsets")
        return {name: 10 * np.log10(np.maximum(term, 1e-300) / offset ** 2)
                for name, term in self.terms(offset).items()}

    def free_running_dbc(self, offset_hz):
        offset = _array(offset_hz, "offsets")
        value = 10 * np.log10(sum(self.terms(offset).values()) / offset ** 2)
        return value if np.ndim(offset_hz) else float(value[0])


def node_terms(isf, white, flicker):
    """Terms of f^2 L(f) in Hz for one node, from its sensitivity and noise at the same phases.

    isf in rad/C, white and flicker in A^2/Hz, sampled evenly over the cycle; flicker is
    the density at the offset less the white level. The white term is
    mean(Gamma_eff^2) / (2 (2 pi)^2), the flicker term the same with the cycle's mean of
    Gamma_eff in place of its rms (ISF in real topologies, effective ISF
    Gamma_eff = Gamma alpha, and [P1] Eq. (23) with c0 = 2 mean(Gamma_eff)).
    """
    isf = _array(isf, "isf")
    white = _array(white, "white noise")
    flicker = _array(flicker, "flicker noise")
    if not isf.size == white.size == flicker.size:
        raise ValueError("isf and noise must be sampled at the same phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")

    # A one-sided density S makes the phase a random walk whose variance grows as
    # mean(Gamma^2) S t / 2, so L = mean(Gamma^2) S / (2 w^2). This is the tuning-line
    # page's S_phi = Gamma_rms^2 S / (q_max^2 w^2) with L = S_phi / 2; the ISF page's
    # [P1] Eq. (21) prints 4 w^2, which its own Eq. (23) and (24) do not share.
    scale = 1 / (2 * (2 * math.pi) ** 2)
    white_term = scale * float(np.mean(isf ** 2 * white))
    flicker_term = scale * float(np.mean(isf * np.sqrt(flicker))) ** 2
    return white_term, flicker_term


# ----------------------------------------------------------------------------
# Locked phase noise and jitter
# ----------------------------------------------------------------------------

def injection_corner_hz(beta, f_ref):
    """Corner of the injection's high-pass on the ring's noise, -ln(1 - beta) fref / (2 pi)."""
    beta = float(beta)
    if not (math.isfinite(beta) and 0 < beta < 1):
        raise ValueError(f"beta must lie between 0 and 1: {beta!r}")
    return -math.log(1 - beta) * _positive(f_ref, "reference frequency") / (2 * math.pi)


def crystal_dbc(offsets_hz):
    """The assumed crystal reference at 50 MHz, in dBc/Hz."""
    offset = _array(offsets_hz, "offsets")
    if np.any(offset <= 0):
        raise ValueError("offsets must be positive")
    return 10 * np.log10(10 ** (CRYSTAL_1KHZ / 10) * 1e3 / offset + 10 ** (CRYSTAL_FLOOR / 10))


def locked_dbc(ring, beta, f_ref, ratio, offsets_hz):
    """Phase noise of the locked output by source, in dBc/Hz (estimate).

    The injection removes a share beta of the ring's phase error every reference period,
    a first-order high-pass on the ring's noise with the corner above. The reference's
    noise reaches the output times N^2 through the complementary low-pass.
    """
    offset, high_pass, reference = _injection_paths(beta, f_ref, ratio, offsets_hz)
    return {"ring": ring.free_running_dbc(offset) + 10 * np.log10(high_pass), "reference": reference}


def locked_sources_dbc(ring, beta, f_ref, ratio, offsets_hz):
    """Phase noise of the locked output by source group and the reference, dBc/Hz (estimate)."""
    offset, high_pass, reference = _injection_paths(beta, f_ref, ratio, offsets_hz)
    sources = {name: 10 * np.log10(np.maximum(term, 1e-300) / offset ** 2 * high_pass)
               for name, term in ring.source_terms(offset).items()}
    sources["reference"] = reference
    return sources


def _injection_paths(beta, f_ref, ratio, offsets_hz):
    """Offsets, the injection's high-pass on the ring, and the reference through its low-pass in dBc/Hz."""
    offset = _array(offsets_hz, "offsets")
    if np.any(offset <= 0):
        raise ValueError("offsets must be positive")
    ratio = _positive(ratio, "ratio")
    corner = injection_corner_hz(beta, f_ref)
    high_pass = offset ** 2 / (offset ** 2 + corner ** 2)
    low_pass = corner ** 2 / (offset ** 2 + corner ** 2)
    return offset, high_pass, crystal_dbc(offset) + 20 * math.log10(ratio) + 10 * np.log10(low_pass)


def device_totals(names):
    """Names of whole devices among ngspice's noise vectors, each without its parts.

    ngspice names a device's vector onoise_DEVICE or onoise.DEVICE and its parts DEVICE
    with a suffix after an underscore or a dot (_thermal, .id, .1overf), so a name whose
    stem before its last separator is itself a device is a part.
    """
    devices = {name[len("onoise") + 1:] for name in names
               if name[:len("onoise") + 1] in ("onoise_", "onoise.") and name != "onoise_spectrum"}
    parts = {name for name in devices
             if any(name.rsplit(separator, 1)[0] in devices for separator in "._" if separator in name)}
    return sorted(devices - parts)


def source_group(device):
    """Group of one noise source by its instance path, as ngspice names it (m.xheader.xmor1.m...)."""
    parts = device.lower().split(".")
    if len(parts) < 2 or not parts[0]:
        raise ValueError(f"not a device path: {device!r}")
    group = GROUPS.get(parts[1])
    if group is None:
        return OTHER_GROUP
    if parts[1] == "xheader":
        if parts[0] not in HEADER_ELEMENTS:
            raise ValueError(f"current source device {device} is neither a MOS device nor the filter's resistor")
        return HEADER_ELEMENTS[parts[0]]
    return group


def grouped_spectra(names, columns):
    """Power spectra (A^2/Hz) summed by source group, from one noise run's vectors (A/sqrt(Hz)).

    The groups must add up to onoise_spectrum within SHARE_CHECK, or a source was lost.
    """
    index = {name: position for position, name in enumerate(names)}
    if "onoise_spectrum" not in index:
        raise ValueError("no onoise_spectrum among the noise vectors")
    groups = {}
    for device in device_totals(names):
        name = "onoise_" + device if "onoise_" + device in index else "onoise." + device
        power = columns[index[name]] ** 2
        group = source_group(device)
        groups[group] = groups.get(group, 0.0) + power
    if not groups:
        raise ValueError("the noise run gave no device's contribution")
    total = columns[index["onoise_spectrum"]] ** 2
    summed = sum(groups.values())
    if np.any(np.abs(summed - total) > SHARE_CHECK * total):
        raise ValueError("the devices' noise does not add up to the total")
    return groups


def read_raw(path):
    """Vector names and real columns of an ngspice binary raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"no noise output {Path(path).name}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{Path(path).name}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + position].split()[1] for position in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{Path(path).name}: garbled raw header") from None
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise BenchError(f"{Path(path).name}: complex data, not a noise spectrum")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points or points < 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"{Path(path).name}: {values.size} values for {count} vectors of {points} points")
    return names, values.reshape(points, count).T


def filter_instance(netlist_text):
    """Model and parameters of the gate filter's resistor (XRF) in the current source's netlist."""
    found = re.findall(r"(?im)^XRF\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_\w+)\s+([^$\n]*)", netlist_text)
    if len(found) != 1:
        raise BenchError(f"the netlist holds {len(found)} gate filter resistors XRF, not one")
    return found[0][0], found[0][1].strip()


def header_temperature(header_text):
    found = re.findall(r"(?m)^\.temp\s+(\S+)", header_text)
    if len(found) != 1:
        raise BenchError("the corner header has no single .temp line")
    return float(found[0])


def body_factor(ohms, heads, temperature):
    """Whole resistor's thermal noise over its heads', from its resistance and the heads' density (V^2/Hz).

    The kit's poly resistor has a behavioural body, which ngspice's .noise leaves
    noiseless, between two linear heads. All three are in one series branch, so the
    body's 4kTR reaches any output as the heads' noise does, scaled by resistance.
    """
    kelvin = temperature + 273.15
    if not (ohms > 0 and heads > 0 and kelvin > 0) or not all(map(math.isfinite, (ohms, heads, kelvin))):
        raise ValueError("resistance, head noise and temperature must be positive")
    head_ohms = heads / (4 * BOLTZMANN * kelvin)
    if head_ohms >= ohms:
        raise ValueError(f"the heads' {head_ohms:.4g} ohm are not below the resistor's {ohms:.4g} ohm")
    return ohms / head_ohms


def filter_body_run(env):
    """The gate filter resistor's resistance (ohm), its heads' noise (V^2/Hz) and the factor of body_factor."""
    model_name, parameters = filter_instance(Path(env.netlist).read_text())
    temperature = header_temperature(Path(env.header).read_text())
    lines = ["weldclk gate filter resistor's resistance and head noise",
             f".include {env.header}",
             "Vsub    sub  0  0",
             f"Iprobe  0    a  dc {FILTER_PROBE:g} ac 1",
             f"XRF     a    0  sub  {model_name}  {parameters}",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=12",
             "op",
             "wrdata ohms.txt v(a)",
             f"noise v(a) iprobe dec 1 {NOISE_START:g} {10 * NOISE_START:g} 1",
             "setplot noise1",
             "write heads.raw",
             "wrdata wave.txt onoise_spectrum",
             ".endc",
             ".end"]
    folder = run_deck(env, "noise_filter", lines, minutes=FREE_MINUTES)
    try:
        ohms = float((folder / "ohms.txt").read_text().split()[-1]) / FILTER_PROBE
    except (OSError, ValueError, IndexError):
        raise BenchError("run noise_filter: no resistance in ohms.txt") from None
    names, columns = read_raw(folder / "heads.raw")
    index = {name: position for position, name in enumerate(names)}
    heads = 0.0
    for device in device_totals(names):
        name = "onoise_" + device if "onoise_" + device in index else "onoise." + device
        heads += float(columns[index[name]][0]) ** 2
    try:
        factor = body_factor(ohms, heads, temperature)
    except ValueError as error:
        raise BenchError(f"run noise_filter: {error}") from None
    return ohms, heads, factor


def total_dbc(parts):
    """Power sum of uncorrelated sources, each in dBc/Hz on the same offsets."""
    arrays = [_array(part, "source") for part in parts]
    if not arrays or len({array.size for array in arrays}) != 1:
        raise ValueError("sources must be given on the same offsets")
    return 10 * np.log10(sum(10 ** (array / 10) for array in arrays))


def integrated_jitter_ps(offsets_hz, dbc_per_hz, f_out, low=JITTER_LOW, high=JITTER_HIGH):
    """Rms jitter in ps from single-sideband phase noise integrated from low to high (estimate).

    Between given offsets the density is taken as a power law, which is exact for the
    1/f^2 and 1/f^3 parts. Both sidebands count: phi_rms^2 = 2 int L df.
    """
    offset = _array(offsets_hz, "offsets", 2)
    level = _array(dbc_per_hz, "phase noise", 2)
    if offset.size != level.size:
        raise ValueError(f"{offset.size} offsets for {level.size} levels")
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise ValueError("offsets must be positive and increasing")
    f_out = _positive(f_out, "output frequency")
    low, high = _positive(low, "low limit"), _positive(high, "high limit")
    if not (low < high and offset[0] <= low * (1 + 1e-9) and high * (1 - 1e-9) <= offset[-1]):
        raise ValueError(f"offsets {offset[0]:.3g} to {offset[-1]:.3g} Hz do not cover {low:.3g} to {high:.3g} Hz")
    low, high = max(low, offset[0]), min(high, offset[-1])

    # cut the grid at the limits, interpolating on log scales
    log_f, log_l = np.log(offset), level * math.log(10) / 10
    inside = (offset > low) & (offset < high)
    grid = np.concatenate([[low], offset[inside], [high]])
    density = np.exp(np.interp(np.log(grid), log_f, log_l))

    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], density[:-1], density[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * f_out) * 1e12


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _pwl_pulses(name, node, pulses):
    """A bench current source into node, triangular pulses given as (centre, width, charge)."""
    points = ["0 0"]
    for centre, width, charge in pulses:
        peak = 2 * charge / width
        points += [f"{centre - width / 2:.9e} 0", f"{centre:.9e} {peak:.6e}", f"{centre + width / 2:.9e} 0"]
    return [f"I{name}  0  {node}  PWL(" + " ".join(points) + ")"]


def ring_deck(env, title, codes, settle=1):
    """The ring with the injection off, on its own bias, DAC, pulse generator and loads.

    The buffer and divider stay on the ring, since they move both its frequency and its
    noise (Circuit implementation, voltage-controlled oscillator, section 5.3.1).
    """
    lines = deck_head(env, title)
    lines += ["Vref_src  ref  0  0"]
    lines += static_controls(codes.bits(inj_en=0, settle=settle))
    lines += oscillator_blocks()
    lines += ["Xdiv     vdd 0 tapp tapn inj r0 r1 r2 r3 r4 div_out  weldclk_divider",
              "Xdiv_in  div_out 0 0 vdrv vdrv div_in  sky130_fd_sc_hd__buf_1",
              "Xbuf     vdd 0 outp outn clk_out  weldclk_buffer",
              "Ctree    clk_out 0 180f"]
    return lines + ring_start(env)


def differential_edges(folder):
    names = [f"v({RING_NODES[KICKED_NODE]})", f"v({RING_NODES[PAIR_NODE]})"]
    time, wave = measure.read_wrdata(folder / "wave.txt", names)
    return time, wave, measure.crossings(time, wave[names[0]] - wave[names[1]], 0.0, "rise")


def free_cycle(env, codes):
    """Period and one settled cycle of the ring's node voltages, from a run with the start kick only."""
    nets = dict(RING_NODES, rail=RAIL)
    vectors = [f"v({net})" for net in nets.values()]
    stop = (SETTLE_CYCLES + PERIOD_CYCLES + 2) * codes.t_out * 1.3
    lines = ring_deck(env, "weldclk noise free-running cycle", codes)
    folder = run_deck(env, "noise_cycle", lines + transient(stop, codes.t_out / STEPS, vectors), minutes=FREE_MINUTES)
    _, _, edges = differential_edges(folder)
    time, wave = measure.read_wrdata(folder / "wave.txt", vectors)
    if edges.size < SETTLE_CYCLES + PERIOD_CYCLES:
        raise BenchError(f"run noise_cycle: {edges.size} ring edges, fewer than {SETTLE_CYCLES + PERIOD_CYCLES}")
    settled = edges[SETTLE_CYCLES - 1:]
    period = float(np.mean(np.diff(settled[-PERIOD_CYCLES - 1:])))
    start = settled[-2]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = {node: np.interp(start + phases * period, time, wave[f"v({net})"]) for node, net in nets.items()}
    return period, float(settled[-1]), phases, points


def kick_times(last_edge, period):
    """Node kicks evenly over the cycle, then rail kicks, KICK_SPACING cycles apart."""
    count = NODE_KICKS + RAIL_KICKS
    slots = last_edge + period * KICK_SPACING * (1 + np.arange(count))
    share = np.concatenate([np.arange(NODE_KICKS) / NODE_KICKS, (np.arange(RAIL_KICKS) + 0.5) / RAIL_KICKS])
    times = slots + share * period
    return times[:NODE_KICKS], times[NODE_KICKS:]


def rail_charges():
    """Charge of each rail kick, alternating in sign.

    One rail kick advances every later edge by 0.8 % of a period at tt, and kicks of one
    sign walked the last of them onto the next edge. With alternate signs the walk stays
    within one kick's shift.
    """
    return RAIL_CHARGE * (-1.0) ** np.arange(RAIL_KICKS)


def isf_run(env, codes, period, last_edge):
    """Edge shifts of the kicked node and the rail, in s per C, against phase.

    Each kick's phase shift is 2 pi f0 times its edge shift, and Gamma / q_max is that
    shift over the kick's charge (ISF in real topologies, CMOS ring stage,
    delta phi = Gamma delta q / q_max).
    """
    node_kicks, rail_kicks = kick_times(last_edge, period)
    stop = rail_kicks[-1] + (AFTER_FIRST + AFTER_EDGES + 2) * period
    lines = ring_deck(env, "weldclk noise impulse sensitivity", codes)
    lines += _pwl_pulses("kick_node", RING_NODES[KICKED_NODE], [(t, KICK_WIDTH, NODE_CHARGE) for t in node_kicks])
    charges = rail_charges()
    lines += _pwl_pulses("kick_rail", RAIL, [(t, KICK_WIDTH, q) for t, q in zip(rail_kicks, charges)])
    vectors = [f"v({RING_NODES[KICKED_NODE]})", f"v({RING_NODES[PAIR_NODE]})"]
    folder = run_deck(env, "noise_isf", lines + transient(stop, period / STEPS, vectors), minutes=RUN_MINUTES)
    _, _, edges = differential_edges(folder)

    node_shift, node_phase = kick_shifts(edges, node_kicks, lead=KICK_WIDTH / 2)
    rail_shift, _ = kick_shifts(edges, rail_kicks, lead=KICK_WIDTH / 2)

    # edge scatter about a quadratic, the last cycles before the first kick
    quiet = edges[edges < node_kicks[0] - KICK_WIDTH / 2][-QUIET_EDGES:]
    if quiet.size < QUIET_EDGES:
        raise BenchError("run noise_isf: too few quiet edges before the first kick")
    index = np.arange(quiet.size)
    residual = quiet - np.polyval(np.polyfit(index, quiet, 2), index)
    return node_shift / NODE_CHARGE, node_phase, rail_shift / charges, float(np.std(residual))


def noise_run(env, codes, points):
    """Noise current into the kicked node and into the rail at each bias point, A^2/Hz against frequency.

    Every ring node and the rail are held by a source at the point's voltages, so each
    held node's source takes the noise current of the devices on it. KLU is left off
    because it breaks .noise.
    """
    # settle low from the start, so that the current source's filter is in the noise
    lines = ring_deck(env, "weldclk noise device noise at the cycle's bias points", codes, settle=0)
    nets = dict(RING_NODES, rail=RAIL)
    for node, net in nets.items():
        ac = " ac 1" if node == KICKED_NODE else ""
        lines.append(f"Vhold_{node}  {net}  0  dc {points[node][0]:.6f}{ac}")
    lines += [f"Hsense_node  sense_node  0  Vhold_{KICKED_NODE}  1",
              "Hsense_rail  sense_rail  0  Vhold_rail  1",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12"]
    analysis = 0
    for index in range(len(points[KICKED_NODE])):
        for node in nets:
            lines.append(f"alter vhold_{node} dc = {points[node][index]:.6f}")
        for output in ("node", "rail"):
            analysis += 1
            # The rail's run keeps every device's part (pts_per_summary), for the shares.
            summary = " 1" if output == "rail" else ""
            lines += [f"noise v(sense_{output}) vhold_{KICKED_NODE} dec {NOISE_PER_DEC} {NOISE_START:g} {NOISE_STOP:g}"
                      + summary,
                      f"setplot noise{2 * analysis - 1}",
                      f"wrdata noise_{output}_{index}.txt onoise_spectrum"]
            if summary:
                lines.append(f"write noise_rail_{index}.raw")
    # run_deck takes a missing wave.txt for a failed run
    lines += ["wrdata wave.txt onoise_spectrum", ".endc", ".end"]
    folder = run_deck(env, "noise_sources", lines, minutes=FREE_MINUTES)

    spectra = {"node": [], "rail": []}
    groups = []
    for index in range(len(points[KICKED_NODE])):
        for output in spectra:
            frequency, density = read_noise(folder / f"noise_{output}_{index}.txt")
            spectra[output].append(density ** 2)
        names, columns = read_raw(folder / f"noise_rail_{index}.raw")
        if names[0] != "frequency" or not np.allclose(columns[0], frequency, rtol=1e-6):
            raise BenchError(f"noise_rail_{index}.raw: not on the frequencies of its spectrum")
        try:
            groups.append(grouped_spectra(names, columns))
        except ValueError as error:
            raise BenchError(f"noise_rail_{index}.raw: {error}") from None
    spectra = {output: np.array(values) for output, values in spectra.items()}
    names = sorted({name for group in groups for name in group})
    spectra["groups"] = {name: np.array([group.get(name, np.zeros(frequency.size)) for group in groups])
                         for name in names}
    return frequency, spectra


def read_noise(path):
    """Frequency and onoise_spectrum (V/sqrt(Hz), here A/sqrt(Hz)) from a wrdata file."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"no noise output {path.name}: {error}") from None
    if not rows or [name.lower() for name in rows[0]] != ["frequency", "onoise_spectrum"]:
        raise BenchError(f"{path.name}: not a frequency and onoise_spectrum table")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path.name}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: fewer than two finite rows")
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# Ring noise at one corner
# ----------------------------------------------------------------------------

def ring_noise(env, codes):
    """Free-running phase noise of the ring at the codes' setting and the corner of env (estimate).

    The kicked node stands for all eight ring nodes: the stages are alike, so each node's
    effective sensitivity is the kicked node's shifted in time, with the same rms and mean.
    The white level of a node is its density at the top of the noise analysis, near the
    carrier. The ring's PMOS noise reaches both its node and the rail, and is counted at
    both without their correlation.
    """
    period, last_edge, bias_phases, points = free_cycle(env, codes)
    frequency = 1 / period
    node_shift, node_phase, rail_shift, scatter = isf_run(env, codes, period, last_edge)
    if scatter > 0.05 * np.max(np.abs(node_shift)):
        raise BenchError(f"run noise_isf: edge scatter of {scatter * 1e12:.3f} ps is not small beside the shifts")
    gap = np.max(np.diff(np.append(np.sort(node_phase), np.min(node_phase) + 1)))
    if gap > 3 / NODE_KICKS:
        raise BenchError(f"run noise_isf: the kicks leave {gap:.2f} of the cycle with no sample")
    node_isf = 2 * math.pi * frequency * node_shift
    rail_isf = 2 * math.pi * frequency * float(np.mean(rail_shift))
    isf_rms, isf_dc = isf_moments(node_phase, node_isf)
    offsets, spectra = noise_run(env, codes, points)

    # node noise carried from the bias points to the kick phases
    def at_kicks(values):
        return periodic_interp(node_phase, bias_phases, values)

    white = spectra["node"][:, -1]
    nodes = len(RING_NODES)
    white_term, _ = node_terms(node_isf, at_kicks(white), np.zeros(node_isf.size))
    flicker = []
    for column in range(offsets.size):
        low = np.maximum(spectra["node"][:, column] - white, 0.0)
        flicker.append(nodes * node_terms(node_isf, at_kicks(white), at_kicks(low))[1])
    # The rail is slow beside the carrier, so its noise takes the conversion-gain route,
    # S_phi = K^2 S / f^2 with K = rail_isf / (2 pi) in Hz/A and L = S_phi / 2
    # (Tuning-line and supply-pushing phase noise, step 2).
    gain = (rail_isf / (2 * math.pi)) ** 2 / 2
    rail = gain * np.mean(spectra["rail"], axis=0)
    groups = {name: gain * np.mean(values, axis=0) for name, values in spectra["groups"].items()}

    # filter resistor's body, which .noise leaves out
    if FILTER_GROUP not in groups:
        raise BenchError("run noise_sources: no noise from the gate filter resistor's heads")
    filter_ohms, _, factor = filter_body_run(env)
    rail = rail + (factor - 1) * groups[FILTER_GROUP]
    groups[FILTER_GROUP] = factor * groups[FILTER_GROUP]

    return RingNoise(frequency, isf_rms, isf_dc, rail_isf, nodes * white_term, offsets, np.array(flicker), rail,
                     edge_scatter=scatter, shift_max=float(np.max(np.abs(node_shift)) * NODE_CHARGE),
                     rail_groups=groups, rail_voltage=float(np.mean(points["rail"])), filter_ohms=filter_ohms,
                     filter_factor=factor)
