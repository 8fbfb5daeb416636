# ----------------------------------------------------------------------------
# modelbench.py  model parameters at one corner, then the model's figures
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from weldclk import measure, model, ringbench
from weldclk.decks import FREE_SKIP, ROOT, BenchError, Codes, Environment, code_step_run, preset_codes
from weldclk.model import CODE_MAX, F_REF, RATIOS, T_REF, Loop, ModelError, Parameters
from weldclk.phasestep import centred_aim, code_slope, strengths_run

try:
    from weldclk import noise
except ImportError:
    noise = None

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

FINE_CODES        = (320,)
TEMPERATURES      = (-40.0, 27.0, 125.0)
TEMPERATURE_BANDS = (0, 4, 7)
SUPPLY_STEP       = 0.05
PULSE_WIDTHS      = range(4)
# pw 0 goes last: at ff its beta is near 0.05, and its start-up would still be moving
# when the next pw took over.
STRENGTH_ORDER    = (3, 2, 1, 0)
ENABLE_AT         = 100e-9
START_RUN         = 12e-6
START_SETTLED     = 0.02
START_NETS        = ("vdd", "vss", "en", "settle", "boost", "t0", "t1", "t2", "ib_ring", "ib_dac", "ib_pulse", "d0", "d1",
                     "d2", "d3", "d4", "d5", "s0", "s1", "s2", "idac", "rail", "rail_det")

# first runs of the other ring benches, sized about the base table's frequency
# The table's own corner can be 125 C, and -40 C then runs about 20 % slower.
TEMPERATURE_SPREAD = 1.3
SUPPLY_SPREAD      = 1.1

RIPPLE_PP         = 10e-3
RIPPLE_HZ         = 1e6
RIPPLE_CODES      = 2.55
REACH_FIELD_MAX   = 31
JITTER_LOW        = 10e3
JITTER_HIGH       = 25e6

LOCK_SEEDS        = 8
LOCK_RUN          = 750
COLD_STARTS       = 64
COLD_LIMIT        = 1000000
COLD_HOLD         = 1024
LONG_CYCLES       = 500000
WANDER_CYCLES     = 1 << 15
SEED              = 1

# code step of the lag run
# The settled line takes the 40 ns after LAG_SETTLED. Another 40 ns of run moved the lag
# by under 0.2 % at tt, ss and ff.
LAG_CODES         = 32
LAG_AT            = 60e-9
LAG_SETTLED       = 80e-9
LAG_RUN           = 120e-9

# ----------------------------------------------------------------------------
# Figures of the model
# ----------------------------------------------------------------------------

def integrated_rms(series, sample_rate, low, high):
    """Rms of a uniformly sampled series inside low to high, from its spectrum."""
    values = np.asarray(series, dtype=float)
    if values.size < 16 or not np.all(np.isfinite(values)):
        raise ModelError("the series is too short or not finite")
    values = values - values.mean()
    spectrum = np.fft.rfft(values)
    frequencies = np.fft.rfftfreq(values.size, 1 / sample_rate)
    power = 2 * np.abs(spectrum) ** 2 / values.size ** 2
    if values.size % 2 == 0:
        power[-1] /= 2
    inside = (frequencies >= low) & (frequencies <= high)
    return float(math.sqrt(power[inside].sum()))


def edge_errors(trace, beta, ratio):
    """Least and greatest error of the output edges in each period, s (positive is early)."""
    error = np.asarray(trace.error)
    drift = np.asarray(trace.drift)
    corrected = (1 - beta) * error
    reach = drift * (ratio - 1) / ratio
    return corrected + np.minimum(reach, 0), corrected + np.maximum(reach, 0), corrected + reach / 2


def preset(params, ratio):
    return params.table.nearest(ratio * F_REF / 1e6)


def locked_loop(params, ratio, seed, record=True, limit=5000):
    """A loop started from preset codes and run to lock, its ring current settled.

    These runs measure tracking, so the ring starts at its final current: with the bias
    wait cut to one cycle the start-up transient would otherwise fall inside the
    measurement.
    """
    quick = dataclasses.replace(params, bias_wait_cycles=1, startup=None)
    loop = Loop(quick, seed, ratio, preset=preset(params, ratio), record=record)
    if loop.run_until_lock(limit) is None:
        raise ModelError(f"no lock from preset codes at N = {ratio}")
    return loop


class LostLock(ModelError):
    """The loop lost lock and restarted its cold start during a measurement."""


def still_tracking(loop, what):
    if loop.logic.state != model.TRACK or loop.logic.restarts:
        raise LostLock(f"{what}: the loop lost lock and restarted its cold start")


def injection_range(params, logic):
    """Drift a period that the injection can hold at the logic's setting, s: reach codes of drift."""
    return params.reach * params.table.code_step(logic.trim, logic.band, logic.code) * T_REF


def lock_time(params, ratio, seeds, cycles=LOCK_RUN):
    """Longest time from the start request with preset codes to lock with the ring inside the injection range, s.

    The ring's frequency after enable follows params.startup. The time counts from the
    start request to the last cycle that was not both locked and in range, so a lock
    taken while the bias still moves the ring out of range does not count.
    """
    worst = 0
    for seed in seeds:
        loop = Loop(params, seed, ratio, preset=preset(params, ratio))
        inside_from = None
        while loop.cycles < cycles:
            loop.step()
            logic = loop.logic
            inside = (logic.state == model.TRACK and logic.lock
                      and abs(loop.plant.drift) <= injection_range(params, logic))
            if not inside:
                inside_from = None
            elif inside_from is None:
                inside_from = loop.cycles
        if inside_from is None:
            return math.inf
        worst = max(worst, inside_from)
    return worst * T_REF


def in_range_time(params, codes):
    """Time after enable from which the free ring at fixed codes stays inside the injection range, s."""
    if params.startup is None:
        return 0.0
    times, factors = params.startup
    reach = params.reach * params.table.code_step(*codes)
    outside = np.flatnonzero(np.abs(factors - 1) > reach)
    if not outside.size:
        return 0.0
    if outside[-1] == factors.size - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def code_response(params, ratio, amplitude, frequency, seed=SEED):
    """Code swing over the swing of a sinusoidal frequency disturbance, both in codes."""
    loop = locked_loop(params, ratio, seed)
    logic = loop.logic
    lsb = params.table.code_step(logic.trim, logic.band, logic.code)
    for _ in range(200):
        loop.step()
    periods = max(4, math.ceil(2000 * frequency * T_REF))
    cycles = round(periods / (frequency * T_REF))
    settle = round(1 / (frequency * T_REF))
    codes = []
    for k in range(settle + cycles):
        phase = 2 * math.pi * frequency * k * T_REF
        loop.step(push=amplitude * lsb * math.sin(phase))
        if k >= settle:
            codes.append(logic.code + 512 * logic.band)
    still_tracking(loop, f"code response at {frequency / 1e3:.0f} kHz")
    k = np.arange(settle, settle + cycles)
    phase = 2 * math.pi * frequency * k * T_REF
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    fit, *_ = np.linalg.lstsq(basis, np.array(codes, dtype=float), rcond=None)
    return math.hypot(fit[0], fit[1]) / amplitude


def tracking_bandwidth(params, ratio, amplitude, low=10e3, high=20e6, steps=14):
    """Disturbance frequency at which the code follows 1/sqrt(2) of it (Hz), and those that broke lock.

    A disturbance that breaks lock is one that the code does not follow.
    """
    target = 1 / math.sqrt(2)
    lost = []

    def follows(frequency):
        try:
            return code_response(params, ratio, amplitude, frequency) >= target
        except LostLock:
            lost.append(frequency)
            return False

    if not follows(low):
        raise ModelError(f"the code does not follow a {amplitude} code disturbance even at {low / 1e3:.0f} kHz")
    if follows(high):
        return high, lost
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if follows(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), lost


def supply_jitter(params, ratio, ripple_pp, ripple_hz, periods=10, seed=SEED):
    """Peak-to-peak error of the output edges under supply ripple, s."""
    quiet = dataclasses.replace(params, ring_jitter=0.0)
    loop = locked_loop(quiet, ratio, seed)
    settle = round(3 / (ripple_hz * T_REF))
    cycles = round(periods / (ripple_hz * T_REF))
    for k in range(settle + cycles):
        loop.step(supply=ripple_pp / 2 * math.sin(2 * math.pi * ripple_hz * k * T_REF))
    still_tracking(loop, "supply ripple")
    trace = loop.trace
    start = len(trace.error) - cycles
    least, greatest, _ = edge_errors(trace, loop.plant.beta, ratio)
    return float(greatest[start:].max() - least[start:].min())


def wander(params, ratio, cycles=WANDER_CYCLES, seed=SEED):
    """Rms of the FTL's own wander of the output edges, 10 kHz to 25 MHz, noiseless, s."""
    quiet = dataclasses.replace(params, ring_jitter=0.0)
    loop = locked_loop(quiet, ratio, seed)
    for _ in range(512):
        loop.step()
    start = len(loop.trace.error)
    for _ in range(cycles):
        loop.step()
    still_tracking(loop, "wander")
    _, _, mean = edge_errors(loop.trace, loop.plant.beta, ratio)
    return integrated_rms(mean[start:], F_REF, JITTER_LOW, JITTER_HIGH)


def cold_starts(params, ratios, count, seed=SEED):
    """Failed cold starts, the longest time to lock (s) and the highest search frequency over N fref."""
    failures, longest, highest = [], 0, 0.0
    for ratio in ratios:
        for index in range(count):
            loop = Loop(params, seed * 100003 + ratio * 1009 + index, ratio)
            cycles = loop.run_until_lock(COLD_LIMIT)
            highest = max(highest, loop.highest)
            if cycles is None:
                failures.append((ratio, index, model.STATE_NAMES[loop.logic.state]))
                continue
            for _ in range(COLD_HOLD):
                loop.step()
                if not loop.logic.lock:
                    break
            if not loop.logic.lock or loop.logic.lol:
                failures.append((ratio, index, "lost"))
                continue
            longest = max(longest, cycles)
    return failures, longest * T_REF, highest


def long_run(params, ratio, cycles, start_temp, end_temp, seed=SEED, hold=False):
    """Losses of lock while the temperature ramps, with the ripple on; also the band hops."""
    loop = Loop(dataclasses.replace(params, hold=hold), seed, ratio)
    loop.plant.temperature = start_temp
    if loop.run_until_lock(COLD_LIMIT) is None:
        return 1, 0
    logic = loop.logic
    unlocks, hops = 0, 0
    start = loop.cycles
    while loop.cycles - start < cycles:
        k = loop.cycles - start
        was_locked, restarts, band = logic.lock, logic.restarts, logic.band
        loop.step(supply=RIPPLE_PP / 2 * math.sin(2 * math.pi * RIPPLE_HZ * k * T_REF),
                  temperature=start_temp + (end_temp - start_temp) * k / cycles)
        if (was_locked and not logic.lock) or (not was_locked and logic.restarts > restarts):
            unlocks += 1
        if logic.state == model.TRACK and logic.band != band:
            hops += 1
    return unlocks, hops


# ----------------------------------------------------------------------------
# Headers for other temperatures, supplies and the slow corner
# ----------------------------------------------------------------------------

def header_variant(text, temp=None, vdd=None, process=None, res=None, cap=None):
    """The corner header with its temperature, supply or process replaced; every replacement must hit."""
    rules = []
    if temp is not None:
        rules.append((r"(?m)^\.temp\s+\S+", f".temp {temp:g}"))
    if vdd is not None:
        rules.append((r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:.4f}"))
    if process is not None:
        rules.append((r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice"))
        rules.append((r"corners/\w+\.spice", f"corners/{process}.spice"))
        rules.append((r"corners/\w+/specialized_cells", f"corners/{process}/specialized_cells"))
    if res is not None:
        rules.append((r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice"))
    if cap is not None:
        rules.append((r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice"))
    if res is not None or cap is not None:
        rules.append((r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                      lambda match: f"rescap/res_{res}__cap_{cap}{match[1] or ''}.spice"))
    for pattern, replacement in rules:
        text, hits = re.subn(pattern, replacement, text)
        if not hits:
            raise BenchError(f"the corner header has no line for {pattern!r}")
    return text


def write_header(folder, name, text):
    path = Path(folder) / f"{name}_header.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

class ScaledBench(ringbench.Bench):
    """A ring bench at another temperature or supply, its runs sized from the base bench.

    Each guess is the base bench's own for the setting, times the ratio of the two benches
    at the measured setting nearest it in band and code. Only the first run takes the
    wider spread, which the run's length and step grow with.
    """

    def __init__(self, folder, header, netlist, base, first_spread):
        super().__init__(folder, header, netlist)
        self.base, self.first_spread = base, first_spread

    def guess(self, trim, band, code, vdd=None):
        if vdd is not None:
            return super().guess(trim, band, code, vdd)
        estimate, spread = self.base.guess(trim, band, code)
        shared = [key for key in self.results if key in self.base.results]
        if not shared:
            return estimate, max(spread, self.first_spread)
        nearest = min(shared, key=lambda key: (abs(key[0] - trim), abs(key[1] - band), abs(key[2] - code), key))
        return estimate * self.results[nearest][0] / self.base.results[nearest][0], spread


def ring_table(bench):
    """Trim centres around 566 MHz and at both ends, band ends at the trim nearest it, two codes in between."""
    centres = {}
    trim = ringbench.next_trim(centres)
    while trim is not None:
        centres[trim] = bench.frequency_mhz(trim, model.CENTRE_BAND, model.CENTRE_CODE)
        trim = ringbench.next_trim(centres)
    reference = ringbench.choose_trim(centres)
    for trim in (model.TRIMS[0], model.TRIMS[-1]):
        centres[trim] = bench.frequency_mhz(trim, model.CENTRE_BAND, model.CENTRE_CODE)
    lowest, highest = bench.band_table(reference)
    fine = {0: lowest[model.CENTRE_BAND], CODE_MAX: highest[model.CENTRE_BAND],
            model.CENTRE_CODE: centres[reference]}
    for code in FINE_CODES:
        fine[code] = bench.frequency_mhz(reference, model.CENTRE_BAND, code)
    return model.RingTable(centres, reference, lowest, highest, fine)


def temperature_points(bench, trim):
    """Band ends at the temperature of the bench's header, for model.table_at."""
    return {(band, code): bench.frequency_mhz(trim, band, code) for band in TEMPERATURE_BANDS for code in (0, CODE_MAX)}


def current_exponent(bench, trim):
    """Exponent alpha of f = k I^alpha from the ring's supply current at band 4, codes 0 and 511."""
    low = bench.results[trim, model.CENTRE_BAND, 0]
    high = bench.results[trim, model.CENTRE_BAND, CODE_MAX]
    if not (low[1] > 0 and high[1] > low[1] and high[0] > low[0]):
        raise BenchError("the ring's current does not rise with the code at band 4")
    return math.log(high[0] / low[0]) / math.log(high[1] / low[1])


def setting_for(bench, table, target_mhz):
    """Codes nearest the target: the table's guess, then one secant step on the transistor ring."""
    trim, band, code = table.nearest(target_mhz)
    measured = bench.frequency_mhz(trim, band, code)
    slope = table.mhz(trim, band, min(code + 8, CODE_MAX)) - table.mhz(trim, band, max(code - 8, 0))
    slope /= min(code + 8, CODE_MAX) - max(code - 8, 0)
    better = int(min(CODE_MAX, max(0, round(code + (target_mhz - measured) / slope))))
    if better != code:
        bench.frequency_mhz(trim, band, better)
    return trim, band, better


def code_lag(env, codes):
    """Time constant from a code change to the ring's frequency, from a free run with a code step.

    The step is small, so that the header's gain stays near the operating point's.
    """
    after = codes.with_code(codes.code - LAG_CODES if codes.code >= LAG_CODES else codes.code + LAG_CODES)
    edges = code_step_run(env, "code_lag", codes, after, LAG_AT, LAG_AT + LAG_RUN)
    return measure.frequency_lag(edges[edges > FREE_SKIP], LAG_AT, LAG_AT + LAG_SETTLED)


def detector_offset(env, kit_cells):
    """Timing offset of the transistor detector, s, by the detector bench's bisection."""
    deck = (ROOT / "benches/detector.sp").read_text().splitlines()
    lines = [deck[0], f".include {env.header}", f".include {env.netlist}", f".include {kit_cells}"] + deck[1:]
    folder = env.folder / "detector"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"detector run failed, exit {done.returncode}")
    try:
        return ringbench.read_measure(log, "offset_ps") * 1e-12
    except ValueError as error:
        raise BenchError(f"detector run: {error}") from None


def ring_start(env, kit_cells, codes, rail_v):
    """Header current into the ring's rail after enable, as the logic drives a preset start.

    The bias, DAC and current source are transistors, with settle and boost high through
    the bias wait. The rail is held at the ring's own mean rail voltage, so the current is the
    ring's, and its times are given from the enable edge. Returns times, the current and
    its operating point.
    """
    bits = codes.bits(inj_en=0)
    settle_end = ENABLE_AT + model.BIAS_WAIT * T_REF
    lines = [f"* weldclk ring current after enable, trim {codes.trim} code {codes.code}",
             f".include {env.header}", f".include {env.netlist}", f".include {kit_cells}",
             "Vsupply  vdd     0  {vdd}",
             f"Ven      en_src  0  dc {{vdd}}  pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + 0.1e-9:.4e} {{vdd}})",
             f"Vsettle  settle_src  0  dc 0  pwl(0 {{vdd}} {settle_end:.4e} {{vdd}} {settle_end + 0.1e-9:.4e} 0)",
             f"Vboost   boost_src   0  dc 0  pwl(0 {{vdd}} {settle_end:.4e} {{vdd}} {settle_end + 0.1e-9:.4e} 0)",
             f"Vrail    rail    0  {rail_v:.4f}",
             f"Vrail_det  rail_det  0  {rail_v:.4f}"]
    for name in ("en", "settle", "boost", "t0", "t1", "t2", "d0", "d1", "d2", "d3", "d4", "d5", "s0", "s1", "s2"):
        if name not in ("en", "settle", "boost"):
            lines.append(f"V{name}  {name}_src  0  {'{vdd}' if bits[name] else '0'}")
        lines.append(f"Xbuf_{name}  {name}_src  0 0 vdd vdd  {name}  sky130_fd_sc_hd__buf_2")
    # Gear, because trap rings point to point on the header's branch current here.
    netlist = env.netlist.read_text()
    lines += [instance(netlist, "weldclk_bias", "Xbias"), instance(netlist, "weldclk_dac", "Xdac"),
              instance(netlist, "weldclk_header", "Xheader"),
              "xlpulse  ib_pulse ib_pulse 0 0  sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58",
              ".options method=gear",
              f".tran 2n {START_RUN:.4e} 0 10n",
              ".control", "op", "let final_ua = abs(i(vrail)) * 1e6", "echo \"final_ua = $&final_ua\"",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
              "wrdata wave.txt i(vrail)", ".endc", ".end"]
    folder = env.folder / "ring_start"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or not (folder / "wave.txt").is_file():
        raise BenchError("ring current start-up run failed")
    try:
        final = ringbench.read_measure(log, "final_ua") * 1e-6
    except ValueError as error:
        raise BenchError(f"ring current start-up run: {error}") from None
    times, waves = measure.read_wrdata(folder / "wave.txt", ["i(vrail)"])
    return times - ENABLE_AT, np.abs(waves["i(vrail)"]), abs(final)


def instance(netlist, subckt, name):
    """An instance of a block with each port on the net of its own name, vss on ground."""
    found = re.search(rf"(?im)^\.subckt\s+{subckt}\s+(.*)$", netlist)
    if not found:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    ports = found[1].split()
    unknown = [port for port in ports if port not in START_NETS]
    if unknown:
        raise BenchError(f"{subckt} has ports that the start-up run does not drive: {', '.join(unknown)}")
    return f"{name}  " + " ".join("0" if port == "vss" else port for port in ports) + f"  {subckt}"


def start_factors(times, current, final, alpha):
    """The ring's frequency over its final value after enable, from its current as f = k I^alpha."""
    times, current = np.asarray(times, dtype=float), np.asarray(current, dtype=float)
    if times.size < 2 or times.size != current.size or not (final > 0 and alpha > 0):
        raise BenchError("the start-up run gave no usable current")
    after = times >= 0
    share = np.maximum(current[after], 1e-6 * final) / final
    return times[after], share ** alpha


def settle_time(times, values, start, final, tolerance=START_SETTLED):
    """Time after start at which values last leave tolerance of the final value."""
    times, values = np.asarray(times), np.asarray(values)
    if not final > 0:
        raise BenchError("the run has no operating current")
    outside = np.flatnonzero(np.abs(values - final) > tolerance * final)
    if outside.size and outside[-1] == values.size - 1:
        raise BenchError("the current had not settled by the end of its run")
    if not outside.size:
        return 0.0
    return float(times[outside[-1] + 1] - start)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Figures(dict):
    """Printed figures by name, and the runs that could not give theirs."""

    def __init__(self):
        super().__init__()
        self.problems = []

    def show(self, name, value, digits, about=""):
        self[name] = float(value)
        print(f"{name} = {value:.{digits}f}" + (f"   {about}" if about else ""), flush=True)


def measure_parameters(env, figures):
    """Every block figure the model needs, run at this corner."""
    folder = env.folder
    header_text = env.header.read_text()
    bench = ringbench.Bench(folder / "ring", env.header, env.netlist)
    table = ring_table(bench)
    reference = table.reference_trim
    figures.show("table_reference_trim", reference, 0, "ring bench, trim centred nearest 566 MHz")
    for trim in sorted(table.trim_mhz):
        figures.show(f"trim_{trim}_centre_mhz", table.trim_mhz[trim], 2, "ring bench, band 4, code 126")
    for band in model.BANDS:
        figures.show(f"band_{band}_code_0_mhz", table.band_low_mhz[band], 2, "ring bench")
        figures.show(f"band_{band}_code_{CODE_MAX}_mhz", table.band_high_mhz[band], 2, "ring bench")
    for code in (model.CENTRE_CODE,) + FINE_CODES:
        figures.show(f"band_4_code_{code}_mhz", bench.frequency_mhz(reference, 4, code), 2, "ring bench")
    alpha = current_exponent(bench, reference)
    figures.show("ring_current_exponent", alpha, 3, "ring bench, f = k I^alpha from band 4, codes 0 and 511")

    # supply pushing at 800 MHz
    fast = setting_for(bench, table, 800.0)
    nominal = bench.frequency_mhz(*fast)
    swing = {}
    for sign in (-1, 1):
        vdd = env.vdd * (1 + sign * SUPPLY_STEP)
        header = write_header(folder, f"vdd_{vdd:.3f}", header_variant(header_text, vdd=vdd))
        other = ScaledBench(folder / f"ring_vdd_{vdd:.3f}", header, env.netlist, bench, SUPPLY_SPREAD)
        swing[sign] = other.frequency_mhz(*fast)
    kpush = (swing[1] - swing[-1]) / (2 * SUPPLY_STEP * env.vdd)
    figures.show("kpush_setting_mhz", nominal, 2, f"ring bench, trim {fast[0]} band {fast[1]} code {fast[2]}")
    figures.show("kpush_mhz_per_v", kpush, 1, f"ring bench at {nominal:.0f} MHz, supply {100 * SUPPLY_STEP:.0f} % "
                 "either way")
    figures.show("kpush_per_volt", kpush / nominal, 5, "relative, 1/V")

    # ring table at the other temperatures
    here = float(os.environ["SIGNOFF_TEMP"])
    figures.show("table_temp_c", here, 1)
    figures.show(f"band_4_step_pct_at_{here:g}c".replace("-", "m"), lsb_pct(table), 4,
                 "ring bench, mean step of one code at band 4")
    for temp in TEMPERATURES:
        if abs(temp - here) < 1:
            continue
        header = write_header(folder, f"temp_{temp:g}", header_variant(header_text, temp=temp))
        other = ScaledBench(folder / f"ring_temp_{temp:g}", header, env.netlist, bench, TEMPERATURE_SPREAD)
        points = temperature_points(other, reference)
        label = f"{temp:g}".replace("-", "m")
        for (band, code), value in sorted(points.items()):
            figures.show(f"t{label}c_band_{band}_code_{code}_mhz", value, 2, f"ring bench at {temp:g} C, trim {reference}")
        moved = model.table_at(table, points)
        figures.show(f"band_4_step_pct_at_{label}c", lsb_pct(moved), 4,
                     f"ring bench at {temp:g} C, mean step of one code at band 4")

    # injection strength at every pulse width
    # The loop deck's ring runs some percent apart from the ring bench's, which at ss
    # puts 800 MHz in another band, so its codes come from its own free runs. A pw
    # whose recovery cannot be fitted is left out of the model and counted in
    # injection_fits_failed, whose row fails, so the rows never pass on the rest.
    aimed, points = preset_codes(env, 800e6, 16)
    measured = {code: value for code, value, _ in points}
    if aimed.code in measured:
        figures.show("phase_step_ring_mhz", measured[aimed.code] / 1e6, 2, f"loop deck's free-running ring, "
                     f"trim {aimed.trim} band {aimed.band} code {aimed.code}")
    try:
        slope = code_slope([(code, value / 1e6) for code, value in measured.items()], aimed.code)
        centred, aim = centred_aim(env, aimed, slope)
        aimed = Codes(centred.trim, centred.band, centred.code, 16)
    except BenchError as error:
        centred = None
        figures.problems.append(f"injection strength not measured: {error}")
        print(figures.problems[-1])
    if centred is not None:
        try:
            found, unfitted, _ = strengths_run(env, centred, aim, STRENGTH_ORDER)
        except BenchError as error:
            found, unfitted = {}, {pw: str(error) for pw in STRENGTH_ORDER}
        order = " ".join(map(str, STRENGTH_ORDER))
        for pw in PULSE_WIDTHS:
            if pw not in found:
                print(f"injection strength at pw {pw} not measured: {unfitted[pw]}")
                continue
            beta, null = found[pw]
            figures[f"injection_beta_pw{pw}"] = float(beta)
            figures.show("injection_beta", beta, 3, f"phase-step block bench, pw {pw}, N = 16, one settled run "
                         f"with pw switched in the order {order}")
            figures.show(f"injection_null_pw{pw}_ps", null * 1e12, 1, "phase-step block bench, null after the "
                         "pulse centre")
        figures.show("injection_fits_failed", len(unfitted), 0, "phase-step block bench, pulse widths whose "
                     "recovery could not be fitted" + (": pw " + " ".join(map(str, sorted(unfitted)))
                                                        if unfitted else ""))

    # code to frequency
    figures.show("code_lag_ns", code_lag(env, aimed) * 1e9, 2, f"free run stepped by {LAG_CODES} codes at "
                 f"trim {aimed.trim} band {aimed.band} code {aimed.code}")

    # detector offset
    kit_cells = folder / "model_kit_cells.spice"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / ringbench.KIT_CELLS
    kit_cells.write_text(ringbench.kit_cell_text(env.netlist.read_text(),
                                                 ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__dfxtp_1",
                                                  "sky130_fd_sc_hd__buf_2"], library))
    figures.show("detector_offset_ps", detector_offset(env, kit_cells) * 1e12, 2,
                 "transistor detector, nominal devices, bisection of the detector bench")

    # ring noise, its white part as the model's jitter a period
    figures.ring_noise = None
    rail_v = None
    try:
        if noise is None:
            raise BenchError("no noise module")
        ring = noise.ring_noise(env, aimed)
        rail_v = ring.rail_voltage
        figures.show("filter_resistor_mohm", ring.filter_ohms / 1e6, 3, "kit resistor XRF at the corner, op point")
        figures.show("filter_body_over_heads_db", 10 * math.log10(ring.filter_factor), 1,
                     "4kTR of the whole resistor over its heads' .noise, the body being noiseless in ngspice")
        figures.show("ring_free_dbc_1mhz", ring.free_running_dbc(1e6), 1,
                     f"estimate, ISF and .noise, free-running at {ring.frequency / 1e6:.0f} MHz")
        white = 10 * math.log10(ring.white / 1e12)
        figures.show("ring_jitter_ps", model.period_jitter(white, 1e6, ring.frequency, T_REF) * 1e12, 3,
                     "estimate, white part of the free-running ring over one reference period")
        figures.ring_noise = ring
    except (BenchError, ValueError, RuntimeError) as error:
        # The noise rows then go unmeasured, and the long runs take the plan's budget.
        print(f"ring noise not measured: {error}; the model's ring jitter is the plan's -95 dBc/Hz budget")
        figures["ring_jitter_ps"] = model.period_jitter(model.PLAN_RING_DBC_1MHZ, 1e6, 800e6, T_REF) * 1e12

    # ring current after enable, on the rail voltage of the noise run's cycle
    figures.startup = None
    if rail_v is None:
        figures.problems.append("ring current after enable not measured: no rail voltage from the noise run")
        print(figures.problems[-1])
    else:
        times, current, final = ring_start(env, kit_cells, aimed, rail_v)
        figures.show("ring_rail_v", rail_v, 3, "mean rail voltage over the noise run's cycle, held in the start-up run")
        figures.show("ring_current_start_us", settle_time(times, current, 0.0, final) * 1e6, 3,
                     f"header current into the rail from enable to {100 * START_SETTLED:g} % of its final value, "
                     f"trim {aimed.trim} code {aimed.code}")
        figures.startup = start_factors(times, current, final, alpha)
    return aimed


def lsb_pct(table):
    """Mean step of one code at band 4 and the reference trim, in % of frequency."""
    trim = table.reference_trim
    ratio = table.mhz(trim, model.CENTRE_BAND, CODE_MAX) / table.mhz(trim, model.CENTRE_BAND, 0)
    return 100 * (ratio ** (1 / CODE_MAX) - 1)


def run_model(params, figures, sections):
    for section in sections:
        try:
            section(params, figures)
        except ModelError as error:
            figures.problems.append(f"{section.__name__} not measured: {error}")
            print(figures.problems[-1], flush=True)


def gear_note(params):
    return f"fine gear, lock_shift {params.lock_shift}, reach {params.reach} codes"


def no_reach(params):
    """The parameters with LOCKCFG.reach at its field's largest value, which leaves the loss-of-lock rule idle."""
    return dataclasses.replace(params, reach=REACH_FIELD_MAX)


def lock_figures(params, figures):
    if params.startup is None:
        raise ModelError("no ring frequency after enable")
    codes = preset(params, 16)
    figures.show("ring_in_range_us", in_range_time(params, codes) * 1e6, 3,
                 f"model, ring at fixed codes from enable into {params.reach} codes of its final frequency, N = 16")
    worst = max(lock_time(params, ratio, range(LOCK_SEEDS)) for ratio in RATIOS)
    figures.show("lock_time_us", worst * 1e6, 3, f"model, preset codes, {LOCK_SEEDS} phases at every N, "
                 f"bias wait {params.bias_wait_cycles} and filter {model.SETTLE_WAIT} cycles, "
                 "until locked with the ring inside the injection range")


def bandwidth_figures(params, figures):
    """Bandwidths at the reset reach of 3 codes and at the ripple's 2.55 codes, in the fine gear.

    Both run with LOCKCFG.reach at 31, which leaves the loss-of-lock rule idle. Near the
    -3 dB point a bang-bang loop's run of equal decisions moves the code about 1.75 times
    the disturbance's amplitude, so at the reset reach the rule would end the run and
    the figure would measure the rule, not the code's tracking.
    """
    idle = no_reach(params)
    for name, amplitude in (("ftl_bandwidth_khz", float(params.reach)), ("ftl_bandwidth_ripple_khz", RIPPLE_CODES)):
        value, lost = tracking_bandwidth(idle, 16, amplitude)
        if lost:
            raise ModelError(f"{name}: lock fell at {min(lost) / 1e3:.1f} kHz with the loss-of-lock rule idle")
        figures.show(name, value / 1e3, 1, f"model, {amplitude:g}-code disturbance, fine gear, "
                     f"lock_shift {params.lock_shift}, LOCKCFG.reach {REACH_FIELD_MAX} (loss-of-lock rule idle)")


def ripple_figures(params, figures):
    note = f"model, 10 mV pp at 1 MHz, 800 MHz, {gear_note(params)}"
    try:
        value = supply_jitter(params, 16, RIPPLE_PP, RIPPLE_HZ)
    except LostLock:
        figures.show("supply_ripple_unlocks", 1, 0, note)
        raise
    figures.show("supply_ripple_unlocks", 0, 0, note)
    figures.show("supply_jitter_pp_ps", value * 1e12, 1, note)


def cold_start_figures(params, figures):
    failures, longest, highest = cold_starts(params, RATIOS, COLD_STARTS)
    for ratio, index, state in failures[:10]:
        print(f"cold start N {ratio} run {index} failed in {state}")
    figures.show("cold_start_failures", len(failures), 0, f"model, {COLD_STARTS} starts at every N 8 to 16")
    figures.show("cold_start_us", longest * 1e6, 1, "model, longest cold start to lock")
    figures.show("search_highest_over_target", highest, 3, "model, highest search frequency over N fref")


def long_run_figures(params, figures):
    runs = ((16, -40, 125, False), (8, 125, -40, False), (16, -40, 125, True))
    unlocks = 0
    for ratio, start, end, hold in runs:
        lost, hops = long_run(params, ratio, LONG_CYCLES, start, end, hold=hold)
        mode = "hold" if hold else "tracking"
        print(f"long run N {ratio} {start} to {end} C {mode}: {lost} losses of lock, {hops} band hops")
        unlocks += lost
    figures.show("long_run_unlocks", unlocks, 0, "model, 10 ms ramps over -40 to 125 C, N 16 up (tracking and "
                 f"hold) and N 8 down, ripple on, ring tables at three temperatures, {gear_note(params)}")


def wander_figures(params, figures):
    figures.show("ftl_wander_rms_ps", wander(params, 16) * 1e12, 3,
                 f"model, noiseless, 10 kHz to 25 MHz, 800 MHz, pw {params.pw}, {gear_note(params)}")
    # The logic holds a coarse run to twice the reach, which lock_shift alone does not give.
    coarse = dataclasses.replace(no_reach(params), lock_shift=params.track_shift)
    figures.show("ftl_wander_coarse_rms_ps", wander(coarse, 16) * 1e12, 3,
                 f"model, as above in the coarse gear, track_shift {params.track_shift}, "
                 f"LOCKCFG.reach {REACH_FIELD_MAX} (loss-of-lock rule idle)")


def noise_figures(params, figures, folder=None):
    ring = figures.ring_noise
    if ring is None or "ftl_wander_rms_ps" not in figures:
        print("jitter_rms_ps and phase_noise_1mhz_dbc not given: no ring noise")
        return

    # free-running shares at 1 MHz
    shares = ring.shares_dbc(1e6)
    for name, value in shares.items():
        figures.show(f"share_{noise.SOURCE_NAMES[name]}_dbc_1mhz", value, 1,
                     f"estimate, free-running at {ring.frequency / 1e6:.0f} MHz, {name}")
    if "bias core" not in shares:
        raise BenchError("the noise run gave no share for the bias core")
    figures.show("bias_below_ring_db", shares["ring devices"] - shares["bias core"], 1,
                 "estimate, ring devices' share over the bias core's at 1 MHz")

    # locked, by source
    offsets = np.logspace(math.log10(JITTER_LOW), math.log10(JITTER_HIGH), 400)
    beta = params.beta[params.pw]
    sources = noise.locked_sources_dbc(ring, beta, F_REF, 16, offsets)
    total = 0.0
    for name, dbc in sources.items():
        value = noise.integrated_jitter_ps(offsets, dbc, 16 * F_REF, low=JITTER_LOW, high=JITTER_HIGH)
        figures.show(f"jitter_{noise.SOURCE_NAMES[name]}_ps", value, 3, f"estimate, 10 kHz to 25 MHz at 800 MHz, {name}")
        total += value ** 2
    total += figures["ftl_wander_rms_ps"] ** 2
    figures.show("jitter_rms_ps", math.sqrt(total), 3,
                 "estimate, every source, reference and FTL wander in the fine gear, 800 MHz")
    at_1mhz = sum(10 ** (np.interp(6.0, np.log10(offsets), dbc) / 10) for dbc in sources.values())
    figures.show("phase_noise_1mhz_dbc", 10 * math.log10(at_1mhz), 2, "estimate, locked, 800 MHz")

    # spectra for the phase-noise plot
    if folder is not None:
        names = list(sources)
        rows = np.column_stack([offsets] + [sources[name] for name in names] +
                               [noise.total_dbc(sources.values())])
        columns = ["offset_hz"] + [noise.SOURCE_NAMES[name] + "_dbc_per_hz" for name in names] + ["total_dbc_per_hz"]
        np.savetxt(Path(folder) / "phase_noise.txt", rows, fmt="%.6g",
                   header="written by weldclk.modelbench, estimate at 800 MHz\n" + " ".join(columns))


def main():
    env = Environment.from_signoff()
    figures = Figures()
    measure_parameters(env, figures)
    measured = [pw for pw in PULSE_WIDTHS if f"injection_beta_pw{pw}" in figures]
    if not measured:
        raise BenchError("; ".join(figures.problems))
    weakest = min(measured, key=lambda pw: figures[f"injection_beta_pw{pw}"])
    params = Parameters.from_figures(figures, pw=weakest, startup=figures.startup)
    figures.show("model_pw", weakest, 0, "pulse width with the weakest injection, used by the model")
    # Cold starts go last, because a start that never locks runs to COLD_LIMIT.
    started = time.process_time()
    run_model(params, figures, (lock_figures, bandwidth_figures, ripple_figures, wander_figures, long_run_figures))
    try:
        noise_figures(params, figures, env.folder)
    except (BenchError, ValueError) as error:
        figures.problems.append(f"noise shares not measured: {error}")
        print(figures.problems[-1], flush=True)
    run_model(params, figures, (cold_start_figures,))
    figures.show("model_cpu_s", time.process_time() - started, 1)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures.show("cpu_minutes", sum(usage.ru_utime + usage.ru_stime for usage in used) / 60, 1,
                 "ngspice and the model, all runs of this bench")
    if figures.problems:
        raise BenchError("; ".join(figures.problems))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
