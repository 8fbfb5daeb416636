# ----------------------------------------------------------------------------
# model.py  behavioural loop model, one step a reference period
# ----------------------------------------------------------------------------

import bisect
import math
import re
from dataclasses import dataclass, field

import numpy as np

from weldclk import measure

F_REF        = 50e6
T_REF        = 1.0 / F_REF
TRIMS        = range(8)
BANDS        = range(8)
CODE_MAX     = 511
CENTRE_BAND  = 4
CENTRE_CODE  = 126
RATIOS       = range(8, 17)
BIAS_WAIT    = 100

# plan values, used by Parameters.nominal()
PLAN_CENTRE_MHZ    = 566.0
PLAN_TRIM_STEP     = 1.17
PLAN_BAND_STEP     = 1.12
PLAN_FINE_RANGE    = 1.25
PLAN_KPUSH_MHZ_V   = 200.0
PLAN_BETA          = 0.6
PLAN_RING_DBC_1MHZ = -95.0
# The plan gives no temperature slope. A starved ring slows as it warms, and
# 0.1 %/K is the value assumed here for tests only.
NOMINAL_SLOPE_PER_K = -1e-3


# The plan's ring over temperature at trim 2, band 4 (tt), for tests of band hops
PLAN_SPEEDUP_HOT   = 1.18                                  # 125 C over -40 C at fixed codes
PLAN_STEP_PCT      = {-40.0: 0.0489, 27.0: 0.0464, 125.0: 0.0442}
PLAN_BAND_4_TO_7   = {-40.0: 1.396, 27.0: 1.352, 125.0: 1.307}


class ModelError(ValueError):
    """A parameter that is missing, garbled or out of any plausible range."""


def _finite(value, name, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    return value


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------

@dataclass
class RingTable:
    """Measured f(trim, band, code) in MHz.

    Bands and fine codes are measured at one trim. Another trim scales that
    table by the ratio of its centre (band 4, code 126) to the measured trim's.
    Between measured codes the frequency is linear in the code, because the
    fine DAC adds current linearly.
    """
    trim_mhz: dict
    reference_trim: int
    band_low_mhz: list
    band_high_mhz: list
    fine_mhz: dict

    def __post_init__(self):
        if self.reference_trim not in TRIMS:
            raise ModelError(f"no trim {self.reference_trim}")
        if not self.trim_mhz:
            raise ModelError("no trim centre measured")
        centres = {}
        for trim, value in self.trim_mhz.items():
            if trim not in TRIMS:
                raise ModelError(f"no trim {trim}")
            centres[trim] = _finite(value, f"trim {trim} centre", 1.0, 1e5)
        if self.reference_trim not in centres:
            raise ModelError(f"the reference trim {self.reference_trim} has no centre")
        order = sorted(centres)
        for low, high in zip(order, order[1:]):
            if not centres[high] > centres[low]:
                raise ModelError(f"frequency does not rise from trim {low} to trim {high}")
        if len(self.band_low_mhz) != len(BANDS) or len(self.band_high_mhz) != len(BANDS):
            raise ModelError(f"need {len(BANDS)} bands at code 0 and code {CODE_MAX}")
        low = [_finite(value, f"band {band} code 0", 1.0, 1e5) for band, value in enumerate(self.band_low_mhz)]
        high = [_finite(value, f"band {band} code {CODE_MAX}", 1.0, 1e5)
                for band, value in enumerate(self.band_high_mhz)]
        for band in BANDS:
            if not high[band] > low[band]:
                raise ModelError(f"band {band}: code {CODE_MAX} must run faster than code 0")
        codes = sorted(self.fine_mhz)
        if len(codes) < 2 or codes[0] != 0 or codes[-1] != CODE_MAX:
            raise ModelError(f"the fine curve needs codes 0 and {CODE_MAX}")
        fine = [_finite(self.fine_mhz[code], f"fine code {code}", 1.0, 1e5) for code in codes]
        if any(b <= a for a, b in zip(fine, fine[1:])):
            raise ModelError("the fine curve does not rise with the code")

        # trim scale, geometric between measured trims and by the nearest step beyond
        known = np.array(order, dtype=float)
        logs = np.log([centres[trim] for trim in order])
        if len(order) == 1:
            step = math.log(PLAN_TRIM_STEP)
            scale = [math.exp(logs[0] + step * (trim - order[0])) for trim in TRIMS]
        else:
            first = (logs[1] - logs[0]) / (known[1] - known[0])
            last = (logs[-1] - logs[-2]) / (known[-1] - known[-2])
            scale = []
            for trim in TRIMS:
                if trim < order[0]:
                    scale.append(math.exp(logs[0] + first * (trim - order[0])))
                elif trim > order[-1]:
                    scale.append(math.exp(logs[-1] + last * (trim - order[-1])))
                else:
                    scale.append(math.exp(float(np.interp(trim, known, logs))))
        self._trim_scale = [value / centres[self.reference_trim] for value in scale]
        self._centres = scale

        # fine shape 0 to 1 over the code range, from the measured band
        shape = np.interp(np.arange(CODE_MAX + 1), codes, fine)
        self._shape = ((shape - shape[0]) / (shape[-1] - shape[0])).tolist()
        self._low = low
        self._span = [h - l for l, h in zip(low, high)]

    def mhz(self, trim, band, code):
        return self._trim_scale[trim] * (self._low[band] + self._span[band] * self._shape[code])

    def centre_mhz(self, trim):
        return self._centres[trim]

    def code_step(self, trim, band, code):
        """Relative frequency step of one code at this setting."""
        upper = min(code + 1, CODE_MAX)
        lower = upper - 1
        return self.mhz(trim, band, upper) / self.mhz(trim, band, lower) - 1

    def nearest(self, target_mhz):
        """The setting whose frequency lies nearest the target, preferring the trim nearest the centre."""
        best = None
        for trim in TRIMS:
            for band in BANDS:
                low, high = self.mhz(trim, band, 0), self.mhz(trim, band, CODE_MAX)
                if not low <= target_mhz <= high:
                    continue
                codes = np.array([self.mhz(trim, band, code) for code in range(CODE_MAX + 1)])
                code = int(np.argmin(abs(codes - target_mhz)))
                score = (abs(math.log(target_mhz / self.centre_mhz(trim))), abs(code - 255))
                if best is None or score < best[0]:
                    best = (score, (trim, band, code))
        if best is None:
            raise ModelError(f"no setting reaches {target_mhz:.1f} MHz")
        return best[1]


def table_at(base, points):
    """The base table moved to another temperature by runs at its reference trim.

    points maps (band, code) to the frequency measured there, at codes 0 and 511 of at
    least two bands. Each band's ends take the measured ratio to the base table,
    interpolated over the bands on a log scale; codes between take it in proportion to
    the fine shape, and every trim the ratio at band 4, code 126.
    """
    ratios = {}
    for (band, code), value in points.items():
        if band not in BANDS or code not in (0, CODE_MAX):
            raise ModelError(f"no table point at band {band}, code {code}")
        value = _finite(value, f"band {band} code {code}", 1.0, 1e5)
        ratios[band, code] = math.log(value / base.mhz(base.reference_trim, band, code))
    ends = {}
    for code in (0, CODE_MAX):
        bands = sorted(band for band, end in ratios if end == code)
        if len(bands) < 2:
            raise ModelError(f"need two bands at code {code} to move the table")
        ends[code] = [float(np.interp(band, bands, [ratios[b, code] for b in bands])) for band in BANDS]
    shape = base._shape

    def moved(band, code):
        return math.exp(ends[0][band] + (ends[CODE_MAX][band] - ends[0][band]) * shape[code])

    centre = moved(CENTRE_BAND, CENTRE_CODE)
    return RingTable({trim: value * centre for trim, value in base.trim_mhz.items()}, base.reference_trim,
                     [value * moved(band, 0) for band, value in enumerate(base.band_low_mhz)],
                     [value * moved(band, CODE_MAX) for band, value in enumerate(base.band_high_mhz)],
                     {code: value * moved(CENTRE_BAND, code) for code, value in base.fine_mhz.items()})


def plan_tables(base):
    """The base table, taken as 27 C, with copies at -40 and 125 C that move as the plan's ring.

    At fixed codes the ring runs PLAN_SPEEDUP_HOT faster at 125 C than at -40 C, and its
    code step and band ratio move in proportion to PLAN_STEP_PCT and PLAN_BAND_4_TO_7.
    """
    trim = base.reference_trim
    fine_log = math.log(base.mhz(trim, CENTRE_BAND, CODE_MAX) / base.mhz(trim, CENTRE_BAND, 0))
    tables = {27.0: base}
    for temp in (-40.0, 125.0):
        overall = math.log(PLAN_SPEEDUP_HOT) * (temp - 27.0) / 165.0
        per_band = math.log(PLAN_BAND_4_TO_7[temp] / PLAN_BAND_4_TO_7[27.0]) / 3
        fine = fine_log * (PLAN_STEP_PCT[temp] / PLAN_STEP_PCT[27.0] - 1)
        points = {}
        for band in (0, CENTRE_BAND, 7):
            for code in (0, CODE_MAX):
                share = code / CODE_MAX - CENTRE_CODE / CODE_MAX
                factor = math.exp(overall + per_band * (band - CENTRE_BAND) + fine * share)
                points[band, code] = base.mhz(trim, band, code) * factor
        tables[temp] = table_at(base, points)
    return tables


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    table: RingTable
    kpush_per_volt: float                     # df/f per volt of supply
    temperature: float                        # C, where the table was measured
    temperature_points: dict                  # C -> frequency relative to the table's temperature
    beta: dict                                # pw -> injection strength
    pw: int = 1
    detector_offset: float = 0.0              # s, early when div_out leads det_clk by more than -offset
    ring_jitter: float = 0.0                  # s rms, free-running ring over one reference period
    code_lag: float = 0.0                     # s, time constant from a code change to the ring's frequency
    bias_wait_cycles: int = BIAS_WAIT
    lock_cycles: int = 32
    track_shift: int = 1
    lock_shift: int = 4
    reach: int = 3                            # codes
    slopes_up: tuple = None                   # landing move in 1/1024 code a code of travel, against it
    slopes_down: tuple = None                 # the same, with it
    hold: bool = False
    recheck: int = 10
    tables: dict = None                       # C -> RingTable, in place of temperature_points
    startup: tuple = None                     # (s after enable, frequency over its final value)

    def __post_init__(self):
        if not isinstance(self.table, RingTable):
            raise ModelError("table is not a RingTable")
        self.kpush_per_volt = _finite(self.kpush_per_volt, "kpush_per_volt", -10, 10)
        self.temperature = _finite(self.temperature, "temperature", -60, 160)
        if not self.temperature_points:
            raise ModelError("no temperature point")
        points = {_finite(temp, "temperature point", -60, 160): _finite(value, f"frequency at {temp} C", 0.2, 5)
                  for temp, value in self.temperature_points.items()}
        self.temperature_points = points
        self._temps = sorted(points)
        self._factors = [points[temp] for temp in self._temps]
        if not self.beta:
            raise ModelError("no injection strength")
        self.beta = {int(pw): _finite(value, f"beta at pw {pw}", 0.01, 0.99) for pw, value in self.beta.items()}
        if self.pw not in self.beta:
            raise ModelError(f"no injection strength at pw {self.pw}")
        self.detector_offset = _finite(self.detector_offset, "detector_offset", -1e-9, 1e-9)
        self.ring_jitter = _finite(self.ring_jitter, "ring_jitter", 0, 1e-9)
        self.code_lag = _finite(self.code_lag, "code_lag", 0, 1e-6)
        if not (isinstance(self.bias_wait_cycles, int) and self.bias_wait_cycles >= 1):
            raise ModelError(f"bias_wait_cycles must be a positive count: {self.bias_wait_cycles!r}")
        if self.track_shift not in range(4):
            raise ModelError(f"track_shift {self.track_shift} is not 0 to 3")
        if self.lock_shift not in range(8):
            raise ModelError(f"lock_shift {self.lock_shift} is not 0 to 7")
        if self.reach not in range(32):
            raise ModelError(f"reach {self.reach} is not 0 to 31 codes")
        for name, reset in (("slopes_up", SLOPE_UP_RESET), ("slopes_down", SLOPE_DOWN_RESET)):
            values = tuple(reset if getattr(self, name) is None else getattr(self, name))
            if len(values) != 7 or any(isinstance(value, bool) or value not in range(-128, 128) for value in values):
                raise ModelError(f"{name} must be seven whole numbers from -128 to 127: {values!r}")
            setattr(self, name, values)
        if self.tables is not None:
            if not self.tables:
                raise ModelError("no ring table in tables")
            tables = {}
            for temp, table in self.tables.items():
                if not isinstance(table, RingTable):
                    raise ModelError(f"the table at {temp} C is not a RingTable")
                tables[_finite(temp, "table temperature", -60, 160)] = table
            self.tables = tables
            self._table_temps = sorted(tables)
        if self.startup is not None:
            times, factors = (np.asarray(values, dtype=float) for values in self.startup)
            if times.ndim != 1 or times.size < 2 or times.size != factors.size:
                raise ModelError("the start-up trajectory needs times and factors of one length")
            if not (np.all(np.isfinite(times)) and np.all(np.isfinite(factors))):
                raise ModelError("the start-up trajectory is not finite")
            if np.any(np.diff(times) <= 0) or np.any(factors <= 0):
                raise ModelError("the start-up trajectory needs rising times and positive factors")
            self.startup = (times, factors)
            self._startup_end, self._startup_last = float(times[-1]), float(factors[-1])

    @classmethod
    def nominal(cls, **changes):
        """Typical-corner values from the frequency plan, for tests."""
        low4 = PLAN_CENTRE_MHZ / (1 + (PLAN_FINE_RANGE - 1) * CENTRE_CODE / CODE_MAX)
        lows = [low4 * PLAN_BAND_STEP ** (band - CENTRE_BAND) for band in BANDS]
        table = RingTable(
            trim_mhz={trim: PLAN_CENTRE_MHZ * PLAN_TRIM_STEP ** (trim - 4) for trim in TRIMS},
            reference_trim=4,
            band_low_mhz=lows,
            band_high_mhz=[low * PLAN_FINE_RANGE for low in lows],
            fine_mhz={0: lows[CENTRE_BAND], CODE_MAX: lows[CENTRE_BAND] * PLAN_FINE_RANGE})
        values = dict(
            table=table,
            kpush_per_volt=PLAN_KPUSH_MHZ_V / 800.0,
            temperature=27.0,
            temperature_points={27.0: 1.0, 125.0: 1 + NOMINAL_SLOPE_PER_K * 98},
            beta={pw: PLAN_BETA for pw in range(4)},
            ring_jitter=period_jitter(PLAN_RING_DBC_1MHZ, 1e6, 800e6, T_REF))
        values.update(changes)
        return cls(**values)

    @classmethod
    def from_figures(cls, figures, **settings):
        """Parameters from the model bench's printed figures (name -> number)."""
        def get(name, low=-math.inf, high=math.inf):
            if name not in figures:
                raise ModelError(f"figure {name} is missing")
            return _finite(figures[name], name, low, high)

        reference = int(get("table_reference_trim", 0, 7))
        trims = {trim: get(f"trim_{trim}_centre_mhz") for trim in TRIMS if f"trim_{trim}_centre_mhz" in figures}
        fine = {}
        for name in figures:
            if name.startswith("band_4_code_") and name.endswith("_mhz"):
                fine[int(name[len("band_4_code_"):-len("_mhz")])] = get(name)
        table = RingTable(trims, reference,
                          [get(f"band_{band}_code_0_mhz") for band in BANDS],
                          [get(f"band_{band}_code_{CODE_MAX}_mhz") for band in BANDS], fine)
        temperature = get("table_temp_c", -60, 160)
        points = {temperature: 1.0}
        for name in figures:
            if name.startswith("temp_factor_at_") and name.endswith("_c"):
                points[float(name[len("temp_factor_at_"):-2].replace("m", "-"))] = get(name)
        moved = {}
        for name in figures:
            found = re.fullmatch(r"t(m?\d+)c_band_(\d)_code_(\d+)_mhz", name)
            if found:
                temp = float(found[1].replace("m", "-"))
                moved.setdefault(temp, {})[int(found[2]), int(found[3])] = get(name)
        tables = None
        if moved:
            tables = {temperature: table}
            for temp, at in moved.items():
                tables[temp] = table_at(table, at)
                points[temp] = tables[temp].mhz(reference, CENTRE_BAND, CENTRE_CODE) / table.mhz(
                    reference, CENTRE_BAND, CENTRE_CODE)
        beta = {pw: get(f"injection_beta_pw{pw}") for pw in range(4) if f"injection_beta_pw{pw}" in figures}
        values = dict(table=table, kpush_per_volt=get("kpush_per_volt"), temperature=temperature,
                      temperature_points=points, beta=beta,
                      detector_offset=get("detector_offset_ps", -1000, 1000) * 1e-12,
                      ring_jitter=get("ring_jitter_ps", 0, 1000) * 1e-12,
                      code_lag=get("code_lag_ns", 0, 1000) * 1e-9, tables=tables)
        values.update(settings)
        return cls(**values)

    def mhz(self, trim, band, code, temp):
        """The ring's frequency at a temperature, MHz.

        With tables at several temperatures the frequency is interpolated between them
        on a log scale, and extrapolated from the nearest two beyond them.
        """
        if self.tables is None:
            return self.table.mhz(trim, band, code) * self.temperature_factor(temp)
        temps = self._table_temps
        if len(temps) == 1:
            return self.tables[temps[0]].mhz(trim, band, code)
        index = min(max(bisect.bisect_left(temps, temp), 1), len(temps) - 1)
        low, high = temps[index - 1], temps[index]
        share = (temp - low) / (high - low)
        below = self.tables[low].mhz(trim, band, code)
        above = self.tables[high].mhz(trim, band, code)
        return below * (above / below) ** share

    def startup_factor(self, time):
        """The ring's frequency at a time after enable over its final value."""
        if self.startup is None:
            return 1.0
        # Past the trajectory np.interp holds its last value, so skip it there.
        if time >= self._startup_end:
            return self._startup_last
        times, factors = self.startup
        return float(np.interp(time, times, factors))

    def temperature_factor(self, temp):
        temps, factors = self._temps, self._factors
        if len(temps) == 1:
            return factors[0]
        if temp <= temps[0]:
            slope = (factors[1] - factors[0]) / (temps[1] - temps[0])
            return factors[0] + slope * (temp - temps[0])
        if temp >= temps[-1]:
            slope = (factors[-1] - factors[-2]) / (temps[-1] - temps[-2])
            return factors[-1] + slope * (temp - temps[-1])
        return float(np.interp(temp, temps, factors))


def read_figures(text):
    """Figures from `name = number` lines; any other line that names a figure is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "=" not in line:
            continue
        name, _, rest = line.partition("=")
        name = name.strip()
        if not name.isidentifier():
            raise ModelError(f"line {number}: no figure name in {line!r}")
        words = rest.split()
        if not words:
            raise ModelError(f"line {number}: {name} has no value")
        try:
            value = float(words[0])
        except ValueError:
            raise ModelError(f"line {number}: {name} is not a number: {words[0]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"line {number}: {name} is not finite")
        figures[name] = value
    return figures


def period_jitter(dbc_per_hz, offset_hz, f_out, period):
    """Jitter of a free-running oscillator accumulated over one period, from white-FM phase noise."""
    c = 10 ** (dbc_per_hz / 10) * offset_hz ** 2 / f_out ** 2
    return math.sqrt(c * period)


def ring_landing(params, trim, band, up, temp):
    """Code of the band above (up) or below whose frequency matches this band's rail, by interpolation."""
    rail = CODE_MAX if up else 0
    other = band + 1 if up else band - 1
    target = params.mhz(trim, band, rail, temp)
    codes = np.array([params.mhz(trim, other, code, temp) for code in range(CODE_MAX + 1)])
    return float(np.interp(target, codes, np.arange(CODE_MAX + 1)))


def ring_slopes(params, trim, cold=-40.0, hot=125.0):
    """Each pair's landing move over the code's travel from cold to hot, for the slope registers.

    The travel is the code's move in the hop's own band that holds the frequency of its
    rail at cold when the ring is at hot. Returns (up, down), seven slopes each in 1/1024
    code a code, positive when the landing moves as the logic applies it.
    """
    slopes = ([], [])
    for pair in range(7):
        for up, values in ((True, slopes[0]), (False, slopes[1])):
            band = pair if up else pair + 1
            rail = CODE_MAX if up else 0
            moved = ring_landing(params, trim, band, up, hot) - ring_landing(params, trim, band, up, cold)
            step = params.mhz(trim, band, 256, hot) / params.mhz(trim, band, 255, hot) - 1
            travel = math.log(params.mhz(trim, band, rail, cold) / params.mhz(trim, band, rail, hot)) / step
            values.append(1024 * (-moved if up else moved) / travel)
    return slopes


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def inject(error, beta):
    """Error left on the ring's edge by one pulse."""
    return (1 - beta) * error


def step_response(beta, step, cycles):
    """Movement of the injected edge against the old reference grid after a reference step."""
    error = step
    moved = []
    for _ in range(cycles):
        error = inject(error, beta)
        moved.append(step - error)
    return np.array(moved)


# ----------------------------------------------------------------------------
# Supply ripple with the code held
# ----------------------------------------------------------------------------

RIPPLE_SETTLE = 500


def ripple_errors(beta, kpush, ratio, ripple_pp, ripple_hz, cycles):
    """Injected-edge error e and free drift d of each reference period under a sine ripple, s.

    kpush is the ring's pushing in Hz/V. Each period the free ring runs N cycles at the
    frequency that the mean supply v of the period pushes it to, and the pulse then removes
    beta of the error:

        d[k]     = N / (N fref + kpush v[k]) - T_REF
        e[k + 1] = (1 - beta) (e[k] + d[k])
    """
    beta = _finite(beta, "beta", 0.01, 0.99)
    kpush = _finite(kpush, "kpush", -1e11, 1e11)
    ripple_pp = _finite(ripple_pp, "ripple_pp", 0, 1)
    ripple_hz = _finite(ripple_hz, "ripple_hz", 1.0, F_REF / 2)
    if not (isinstance(ratio, int) and ratio >= 1):
        raise ModelError(f"ratio must be a positive count: {ratio!r}")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise ModelError(f"cycles must be a positive count: {cycles!r}")

    omega = 2 * math.pi * ripple_hz
    start = np.arange(cycles) * T_REF
    supply = ripple_pp / 2 * (np.cos(omega * start) - np.cos(omega * (start + T_REF))) / (omega * T_REF)
    drift = ratio / (ratio * F_REF + kpush * supply) - T_REF
    error = np.zeros(cycles)
    for k in range(cycles - 1):
        error[k + 1] = inject(error[k] + drift[k], beta)
    return error, drift


def ripple_lines(beta, kpush, ratio, ripple_pp, ripple_hz, periods=2):
    """Amplitude of the ripple's line in the drift, the natural edge, the corrected edge and every edge, s.

    The natural edge is e[k] + d[k], where the pulse finds the ring, and edge j of period k
    comes j d[k] / N after that period's corrected edge.
    """
    length = round(periods / (ripple_hz * T_REF))
    if length < 1:
        raise ModelError(f"{periods} periods of the ripple are shorter than a reference period")
    error, drift = ripple_errors(beta, kpush, ratio, ripple_pp, ripple_hz, RIPPLE_SETTLE + length)
    error, drift = error[RIPPLE_SETTLE:], drift[RIPPLE_SETTLE:]
    start = (RIPPLE_SETTLE + np.arange(length)) * T_REF

    def line(times, values):
        return measure.sine_fit(times, values, ripple_hz)[0]

    share = np.arange(ratio) / ratio
    every = line((start[:, None] + share * T_REF).ravel(), (error[:, None] + drift[:, None] * share).ravel())
    return {"drift": line(start, drift), "natural": line(start, error + drift),
            "corrected": line(start, error), "every": every}


# ----------------------------------------------------------------------------
# Ring, injection, divider and detector
# ----------------------------------------------------------------------------

class Plant:
    """The analog side, stepped one reference period at a time.

    The ring's phase is counted in its own cycles, with tapp rising at whole
    numbers and falling at halves. The short pulls either crossing, so a pulse
    acts on the error to the nearest half cycle. The divider's terminal counts
    lie on a grid of ratio cycles, which each reload puts on the injected edge.
    """

    def __init__(self, params, seed, ratio=16):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.ratio = ratio
        self.beta = params.beta[params.pw]
        self.temperature = params.temperature
        self.supply = 0.0
        self.pushed = 0.0
        self.cycles = 0
        self.phase = float(self.random.uniform(0.0, 1.0))
        self.grid = math.floor(self.phase) + 1.0 + int(self.random.integers(0, ratio))
        self.counted = self.phase
        self.error = 0.0
        self.drift = 0.0
        self.frequency = 0.0
        self.code_hz = None

    def push(self, df_over_f):
        """A lasting change of the free-running frequency."""
        self.pushed = (1 + self.pushed) * (1 + df_over_f) - 1

    def setting_hz(self, trim, band, code):
        return self.params.mhz(trim, band, code, self.temperature) * 1e6

    def frequency_hz(self, trim, band, code):
        return self.setting_hz(trim, band, code) * self.factor()

    def factor(self):
        params = self.params
        return ((1 + self.pushed) * (1 + params.kpush_per_volt * self.supply)
                * params.startup_factor(self.cycles * T_REF))

    def mean_frequency(self, trim, band, code):
        """Mean frequency over the coming reference period, the code's part lagging by code_lag.

        The code's frequency f_c follows its setting f_s as f_s + (f_c - f_s) exp(-t / lag),
        while supply, push and the bias start act at once.
        """
        setting = self.setting_hz(trim, band, code)
        lag = self.params.code_lag
        if self.code_hz is None or lag == 0.0:
            self.code_hz = setting
            return setting * self.factor()
        decay = math.exp(-T_REF / lag)
        mean = setting + (self.code_hz - setting) * lag / T_REF * (1 - decay)
        self.code_hz = setting + (self.code_hz - setting) * decay
        return mean * self.factor()

    def _next_point(self, after):
        """First grid point above the phase `after`."""
        steps = math.floor((after - self.grid) / self.ratio) + 1
        return self.grid + steps * self.ratio

    def cycle(self, trim, band, code, inj_en, ratio):
        """One reference period: early, and the div_out rising edges in s after the reference edge."""
        f = self.mean_frequency(trim, band, code)
        self.frequency = f
        if ratio != self.ratio:
            self.grid = self._next_point(self.counted)
            self.ratio = ratio
        edges = []

        # Injection at the reference edge
        start = self.phase
        null = round(2 * start) / 2
        if inj_en:
            self.error = (start - null) / f
            self.phase = null + inject(start - null, self.beta)

        # Detector: div_out stays high for half its period after a terminal count
        ahead = self.phase + self.params.detector_offset * f - self.grid
        early = int(ahead % self.ratio < self.ratio / 2)

        # A terminal count at or just after the injected edge still fires, and the
        # reload one edge later puts the grid on the injected edge.
        if inj_en:
            last_old = null + 0.5
            point = self._next_point(self.counted)
            while point <= last_old:
                edges.append(max(point - self.phase, 0.0) / f)
                self.counted = point
                point += self.ratio
            self.grid = null
            self.counted = max(self.counted, last_old)

        # Free run to the next reference edge
        jitter = self.params.ring_jitter
        advance = f * T_REF + (f * jitter * self.random.standard_normal() if jitter else 0.0)
        end = self.phase + advance
        point = self._next_point(self.counted)
        while point <= end:
            edges.append((point - self.phase) / f)
            self.counted = point
            point += self.ratio
        self.drift = T_REF - ratio / f
        self.phase = end
        self.cycles += 1
        return early, edges

    def advance(self, trim, band, code, ratio, cycles):
        """Whole reference periods with the injection off; the number of div_out edges in them."""
        f = self.frequency_hz(trim, band, code)
        self.code_hz = self.setting_hz(trim, band, code)
        self.frequency = f
        if ratio != self.ratio:
            self.grid = self._next_point(self.counted)
            self.ratio = ratio
        jitter = self.params.ring_jitter
        advance = f * T_REF * cycles
        if jitter:
            advance += f * jitter * math.sqrt(cycles) * self.random.standard_normal()
        end = self.phase + advance
        first = self._next_point(self.counted)
        count = 0 if first > end else int((end - first) // self.ratio) + 1
        if count:
            self.counted = first + (count - 1) * self.ratio
        self.drift = T_REF - ratio / f
        self.phase = end
        self.cycles += cycles
        return count


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

IDLE, SETTLE, TRACK, TRIM, BAND, CODE, OFFSET, FAIL = range(8)
STATE_NAMES = ("IDLE", "SETTLE", "TRACK", "TRIM", "BAND", "CODE", "OFFSET", "FAIL")
SEARCHES = (TRIM, BAND, CODE, OFFSET)

WINDOW_COARSE      = 128
WINDOW_FINE        = 256
WINDOW_OFFSET      = 2048
WINDOW_SETTLE      = 8
OFFSET_FINE        = 512          # x N, reference and last two trials of a landing search
BAND_LIMIT         = 135          # 128 x sqrt(1.12)
VERIFY_LOW         = 250
VERIFY_HIGH        = 262
LAND_UP_NOMINAL    = 251
LAND_DOWN_NOMINAL  = 260
CLIMB_BIT          = 4
CLIMB_LAST         = CODE_MAX + 1 - (1 << CLIMB_BIT)
MISS_STEP          = 8 * 16
HOP_BLANK          = 64
LOCK_RUN           = 16
HOLD_RUN           = 16
HOLD_SAMPLES       = 64
SETTLE_WAIT        = 64
MOVED_MAX          = 0x3FF
FINE_SHIFT_MAX     = 4
COUNT_CYCLES       = 128
COUNT_LOW          = 127
COUNT_HIGH         = 129
ACCUMULATOR_MAX    = 0x1FFF
SLOPE_SHIFT        = 10
HOP_GEAR_OFFSET    = 1
# the middle of ring_slopes over the tt, ss and ff ring tables, pairs 0 to 6
SLOPE_UP_RESET     = (22, 24, 27, 29, 84, 95, 110)
SLOPE_DOWN_RESET   = (24, 26, 27, 31, 77, 91, 108)


def round_code(accumulator):
    """The 9.4 accumulator rounded half up, 512 held at the top code."""
    return min(CODE_MAX, (accumulator + 8) >> 4)


def code_of(sixteenths):
    """A landing in sixteenths, rounded half up and saturated to a code."""
    return min(CODE_MAX, max(sixteenths + 8, 0) >> 4)


class Logic:
    """The tracking logic's algorithm, as the register-transfer logic runs it.

    Searches are taken a count window at a time (window_result); tracking and
    hold one decision a reference cycle (clock).
    """

    def __init__(self, params, ratio=16):
        self.params = params
        self.ratio = ratio
        self.track_shift = params.track_shift
        self.lock_shift = params.lock_shift
        self.reach = params.reach
        self.slopes_up = list(params.slopes_up)
        self.slopes_down = list(params.slopes_down)
        self.lock_cycles = params.lock_cycles
        self.hold = params.hold
        self.recheck = params.recheck
        self.ctrl_inj_en = 1
        self.state = IDLE
        self.trim, self.band, self.code = 4, 4, 126
        self.accumulator = 126 * 16
        self.inj_en = 0
        self.settle = 0
        self.filter_wait = 0
        self.lock = 0
        self.lol = 0
        self.cal_fail = 0
        self.restarts = 0
        self.land_up = [LAND_UP_NOMINAL] * 7
        self.land_down = [LAND_DOWN_NOMINAL] * 7
        self.window = WINDOW_COARSE
        self._tracking_reset()

    def _tracking_reset(self):
        self.travel_base = self.accumulator
        self.blank = 0
        self.run = 0
        self.moved = 0
        self.coarse = 0
        self.learn = None
        self.last_early = 0
        self.lock_count = 0
        self.lock_base = 0
        self.track_cycle = 0
        self.track_edges = 0
        self.lock_seen = 0
        self.parked = 0
        self.hold_samples = 0
        self.hold_sum = 0
        self.recheck_count = 0
        self.swing_end = 0
        self.swing_seen = 0
        self.residue = 0
        self.dither_code = self.code

    # ---- start ------------------------------------------------------------

    def start(self, preset=None):
        """Start request; preset = (trim, band, code) tracks from those codes after the bias wait."""
        self.state = SETTLE
        self.settle = 1
        self.filter_wait = 0
        self.inj_en = 0
        self.lock = 0
        self.lock_count = 0
        self.lock_base = 0
        self.parked = 0
        self.wait = 0
        self.preset = preset is not None
        if preset is not None:
            self.trim, self.band, self.code = preset
            self.accumulator = self.code * 16
            self.land_up = [LAND_UP_NOMINAL] * 7
            self.land_down = [LAND_DOWN_NOMINAL] * 7

    def settle_cycles(self):
        return self.params.bias_wait_cycles

    def settled(self):
        """End of the bias wait.

        A preset start drops settle here and tracks after the filter's wait; a cold
        start keeps settle through the trim search.
        """
        if self.preset:
            self.settle = 0
            self.filter_wait = SETTLE_WAIT
        else:
            self._enter_trim()

    def filtered(self):
        """End of the filter's wait after settle falls: tracking from preset codes, or the band search."""
        self.filter_wait = 0
        if self.state == SETTLE:
            self._enter_track()
        elif self.state == TRIM:
            self.state = BAND
            self.band, self.code = 0, 256

    def _enter_trim(self):
        self.state = TRIM
        self.settle = 1
        self.filter_wait = 0
        self.inj_en = 0
        self.lock = 0
        self.lock_count = 0
        self.parked = 0
        self.trim, self.band, self.code = 0, CENTRE_BAND, CENTRE_CODE
        self.accumulator = CENTRE_CODE * 16
        self.window = WINDOW_COARSE

    def _enter_track(self):
        self.state = TRACK
        self.settle = 0
        self.inj_en = self.ctrl_inj_en
        self._tracking_reset()

    # ---- searches ---------------------------------------------------------

    def window_cycles(self):
        """Cycles that one count window takes, its request and settling included."""
        return 1 + WINDOW_SETTLE + self.window

    def _search(self, keep):
        """One bit of a binary search: the trial if it is kept, else the base."""
        result = self.code if keep else self.base
        return result, self.bit == 0

    def _next_trial(self, result):
        self.base = result
        self.bit -= 1
        self.code = result | (1 << self.bit)

    def window_result(self, count):
        state = self.state
        if state == TRIM:
            if count >= WINDOW_COARSE or self.trim == 7:
                self.settle = 0
                self.filter_wait = SETTLE_WAIT
            else:
                self.trim += 1

        elif state == BAND:
            accept = count <= BAND_LIMIT
            if accept and self.band != 7:
                self.band += 1
            else:
                choice = self.band if (accept or self.band == 0) else self.band - 1
                self.state = CODE
                self.search_band = self.band = choice
                self.code, self.base, self.bit = 256, 0, 8
                self.limit = self.window = WINDOW_COARSE

        elif state == CODE:
            if self.bit == 9:
                if VERIFY_LOW <= count <= VERIFY_HIGH:
                    self.state = OFFSET
                    self.pair_down, self.pair_reference, self.pair_band = False, True, 0
                    self.band, self.code = 0, CODE_MAX
                    self.window = OFFSET_FINE * self.ratio
                    self.land_up = [LAND_UP_NOMINAL] * 7
                    self.land_down = [LAND_DOWN_NOMINAL] * 7
                else:
                    self.state = FAIL
                    self.cal_fail = 1
                    self.inj_en = 0
                    self.settle = 0
                return
            result, last = self._search(count <= self.limit)
            if last:
                self.search_code = self.code = result
                self.bit = 9
                self.window = WINDOW_FINE
            else:
                self._next_trial(result)
                self.window = self.limit = WINDOW_FINE if self.bit <= 1 else WINDOW_COARSE

        elif state == OFFSET:
            self._offset_result(count)

    def _offset_result(self, count):
        up_last = 6 if self.search_band == 7 else self.search_band
        down_last = 7 if self.search_band == 7 else self.search_band + 1
        fine = OFFSET_FINE * self.ratio
        if self.pair_reference:
            self.pair_reference = False
            self.limit = count
            self.base, self.bit = 0, 8
            self.climb = False
            self.band = self.pair_band - 1 if self.pair_down else self.pair_band + 1
            self.code = 256
            self.window = WINDOW_OFFSET
            return

        # A count over a shorter window than the reference's is scaled to it.
        keep = count * fine <= self.limit * self.window

        # An up search climbs from a kept code 256 in steps of 16 codes, so
        # no trial runs far above the reference, which may lie near 1.25 N fref.
        if not self.pair_down and keep and (self.climb or self.bit == 8) and self.code < CLIMB_LAST:
            self.climb = True
            self.base, self.bit = self.code, CLIMB_BIT
            self.code += 1 << CLIMB_BIT
            return
        self.climb = False
        result, last = self._search(keep)
        if not last:
            self._next_trial(result)
            self.window = fine if self.bit <= 1 else WINDOW_OFFSET
            return

        # Pairs above the last one measured copy its landing code.
        for index in range(7):
            if not self.pair_down and index >= self.pair_band:
                self.land_up[index] = result
            if self.pair_down and index >= self.pair_band - 1:
                self.land_down[index] = result
        if self.pair_down and self.pair_band == down_last:
            self.band, self.code = self.search_band, self.search_code
            self.accumulator = self.code * 16
            self._enter_track()
            return
        next_down = self.pair_down or self.pair_band == up_last
        self.pair_band = self.pair_band + 1 if (self.pair_down or self.pair_band != up_last) else 1
        self.pair_down = next_down
        self.pair_reference = True
        self.band = self.pair_band
        self.code = 0 if next_down else CODE_MAX
        self.window = fine

    # ---- tracking and hold ------------------------------------------------

    def fine_gear(self):
        return bool(self.lock and not self.coarse)

    def dac_code(self):
        """The DAC's input: the code, or in the fine gear the sigma-delta of the accumulator."""
        if self.state == TRACK and self.fine_gear():
            return self.dither_code
        return self.code

    def step_units(self):
        """This decision's step in sixteenths of a code, by gear."""
        fine_shift = min(self.lock_shift, FINE_SHIFT_MAX)
        if not self.lock:
            return 16 >> self.track_shift
        if self.coarse:
            return 16 >> max(fine_shift - HOP_GEAR_OFFSET, self.track_shift)
        return 16 >> fine_shift

    def clock(self, early, edges):
        """One decision: early and the div_out edges sampled on the falling reference edge."""
        miss = edges == 0
        parked = self.parked
        band, code, accumulator = self.band, self.code, self.accumulator

        # accumulator step, band hop and rails
        step = self.step_units()
        rails = self.blank == 0 and not parked and not miss
        at_top = rails and code == CODE_MAX and not early
        at_bottom = rails and code == 0 and early
        hop_up = at_top and band != 7
        hop_down = at_bottom and band != 0
        hop = hop_up or hop_down
        rail_lost = (at_top and band == 7) or (at_bottom and band == 0)
        if miss:
            stepped = min(accumulator + MISS_STEP, ACCUMULATOR_MAX)
        elif early:
            stepped = max(accumulator - step, 0)
        else:
            stepped = min(accumulator + step, ACCUMULATOR_MAX)
        # Every landing moves with the code's travel since tracking began, by its pair's
        # slope, down for a hop up and up for a hop down.
        travel = accumulator - self.travel_base
        if hop_up:
            landing = self.land_up[band] * 16 - ((self.slopes_up[band] * travel) >> SLOPE_SHIFT)
            accumulator_next = min(max(accumulator - CODE_MAX * 16 + landing, 0), ACCUMULATOR_MAX)
            band_next = band + 1
        elif hop_down:
            landing = self.land_down[band - 1] * 16 + ((self.slopes_down[band - 1] * travel) >> SLOPE_SHIFT)
            accumulator_next = min(max(accumulator + landing, 0), ACCUMULATOR_MAX)
            band_next = band - 1
        else:
            accumulator_next, band_next = stepped, band

        # runs of equal decisions, by count and by the code they moved
        turned = self.run == 0 or early != self.last_early
        # Lock rises only where the decisions turn, so never on a code still slewing.
        turned_now = not miss and self.run != 0 and early != self.last_early
        if miss:
            run_next = self.run
        elif turned:
            run_next = 1
        else:
            run_next = min(self.run + 1, 511)
        if parked:
            moved_next = 0
        elif miss:
            moved_next = self.moved
        elif turned:
            moved_next = step
        else:
            moved_next = min(self.moved + step, MOVED_MAX)
        # The coarse gear's limit cycle swings the code about 1.75 codes either side of the
        # ring's own setting, so its runs are held to twice the reach.
        coarse = not self.lock or self.coarse
        limit = (self.reach << 5) if coarse else (self.reach << 4)
        range_lost = self.lock and not parked and not hop and moved_next > limit
        hold_resume = parked and run_next >= HOLD_RUN
        within_reach = moved_next <= limit
        good = edges == 1 and not hop and run_next < LOCK_RUN and within_reach and self.ctrl_inj_en

        # Lock rises at a turn, an end of the coarse gear's limit cycle; the fine gear
        # starts from the middle of this turn and the one before, when the two lie
        # within twice the reach (a coarse run's limit).
        swing_near = self.swing_seen and abs(self.swing_end - accumulator) <= (self.reach << 5)
        swing_mid = (self.swing_end + accumulator) >> 1

        # The coarse gear after a hop lasts until the pair's landing is learned, at the
        # first alternation after the blanking.
        alternated = not miss and not hop and early != self.last_early
        learned = self.learn is not None and self.blank == 0 and alternated
        # The landing learned is the middle of the last swing, where the fine gear starts.
        middle = swing_mid if swing_near else accumulator

        # hold
        hold_gather = self.hold and self.lock and not parked
        settled = run_next < HOLD_RUN
        hold_park = hold_gather and settled and self.hold_samples == HOLD_SAMPLES - 1 and not hop
        hold_total = self.hold_sum + code
        recheck_due = parked and self.recheck_count == (1 << self.recheck) - 1

        # divider count over 128 cycles
        track_total = self.track_edges + edges
        count_bad = self.track_cycle == COUNT_CYCLES - 1 and not COUNT_LOW <= track_total <= COUNT_HIGH
        lose = rail_lost or range_lost or (count_bad and (self.lock or self.lock_seen))

        # register updates
        self.inj_en = self.ctrl_inj_en
        self.last_early = early
        self.band = band_next
        self.blank = HOP_BLANK if hop else max(self.blank - 1, 0)
        if hop:
            self.coarse = 1
            self.learn = (1 if hop_up else -1, band)
            self.travel_base += accumulator_next - accumulator
        else:
            if learned:
                # stored as the landing at zero travel
                self.coarse = 0
                direction, start = self.learn
                moved = middle - self.travel_base
                if direction > 0:
                    self.land_up[start] = code_of(middle + ((self.slopes_up[start] * moved) >> SLOPE_SHIFT))
                else:
                    self.land_down[start - 1] = code_of(
                        middle - ((self.slopes_down[start - 1] * moved) >> SLOPE_SHIFT))
                self.learn = None
        if parked and not miss:
            if recheck_due or hold_resume or not self.hold:
                self.parked = 0
                self.hold_samples = 0
                self.hold_sum = 0
            self.recheck_count += 1
        elif hold_park:
            self.parked = 1
            self.recheck_count = 0
            self.accumulator = hold_total >> 2
            self.code = min(CODE_MAX, (hold_total >> 6) + ((hold_total >> 5) & 1))
        else:
            self.parked = 0
            self.accumulator = middle if learned else accumulator_next
            self.code = round_code(self.accumulator)
            # A hop or a run of equal decisions starts the mean again, so a park never mixes
            # the codes of two bands and a ring out of the injection range runs on to the limit.
            if hold_gather and settled and not hop:
                self.hold_samples += 1
                self.hold_sum = hold_total
            else:
                self.hold_samples = 0
                self.hold_sum = 0
        # sigma-delta of the fraction, one cycle behind the accumulator
        total = self.residue + (accumulator & 15)
        self.residue = total & 15
        self.dither_code = min((accumulator >> 4) + (total >> 4), CODE_MAX)

        if hop:
            self.swing_seen = 0
        elif turned_now and not parked:
            self.swing_end, self.swing_seen = accumulator, 1
        self.run = 0 if (hop or hold_resume or hold_park) else run_next
        self.moved = 0 if (hop or hold_resume or hold_park) else moved_next

        if self.track_cycle == COUNT_CYCLES - 1:
            self.track_edges = 0
            self.lock_seen = self.lock
        else:
            self.track_edges = min(track_total, 255)
            if self.lock:
                self.lock_seen = 1
        self.track_cycle = (self.track_cycle + 1) % COUNT_CYCLES

        if lose:
            self.lol = 1
            self.restarts += 1
            self._enter_trim()
        elif miss or not self.ctrl_inj_en:
            self.lock = 0
            self.lock_count = 0
        elif good:
            if self.lock_count == 0:
                self.lock_base = code
            self.lock_count = min(self.lock_count + 1, 255)
            if self.lock_count >= self.lock_cycles and (self.lock or turned_now):
                # A slipping ring walks the code one way over the window, so lock
                # also needs the code back within the reach of the window's start.
                if self.lock or abs(code - self.lock_base) <= self.reach:
                    if not self.lock:
                        self.moved = 0
                        # The divider count restarts, so no window judged in lock
                        # holds a slip of the acquisition before it.
                        self.track_cycle, self.track_edges = 0, 0
                        if swing_near:
                            self.accumulator = swing_mid
                            self.code = round_code(swing_mid)
                    self.lock = 1
                else:
                    self.lock_count = 0
        else:
            self.lock_count = 0


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

@dataclass
class Trace:
    code: list = field(default_factory=list)
    band: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    error: list = field(default_factory=list)
    drift: list = field(default_factory=list)


class Loop:
    """Plant and logic together, with the supply, temperature and a push set each cycle.

    The bias wait and every search window run in one step of the plant, because
    the codes stay put and only the count of div_out edges reaches the logic.
    """

    def __init__(self, params, seed, ratio=16, preset=None, record=False):
        self.plant = Plant(params, seed, ratio)
        self.logic = Logic(params, ratio)
        self.ratio = ratio
        self.carry = 0
        self.cycles = 0
        self.highest = 0.0
        self.trace = Trace() if record else None
        self.logic.start(preset)

    def step(self, supply=None, temperature=None, push=None):
        """One reference cycle of tracking, or one whole bias wait or search window."""
        plant, logic = self.plant, self.logic
        if push is not None:
            plant.pushed = push
        if supply is not None:
            plant.supply = supply
        if temperature is not None:
            plant.temperature = temperature
        setting = (logic.trim, logic.band, logic.dac_code())

        if logic.filter_wait:
            cycles = logic.filter_wait
            plant.advance(*setting, self.ratio, cycles)
            self.carry = 0
            self.cycles += cycles
            logic.filtered()
            return 0, 0

        if logic.state == SETTLE:
            cycles = logic.settle_cycles()
            plant.advance(*setting, self.ratio, cycles)
            self.carry = 0
            self.cycles += cycles
            logic.settled()
            return 0, 0

        if logic.state in SEARCHES:
            self.highest = max(self.highest, plant.frequency_hz(*setting) / (self.ratio * F_REF))
            plant.advance(*setting, self.ratio, 1 + WINDOW_SETTLE)
            count = plant.advance(*setting, self.ratio, logic.window)
            self.carry = 0
            self.cycles += logic.window_cycles()
            logic.window_result(count)
            return 0, count

        if logic.state != TRACK:
            self.cycles += 1
            return 0, 0

        early, edges = plant.cycle(*setting, logic.inj_en, self.ratio)
        late = sum(1 for time in edges if time >= T_REF / 2)
        sampled = self.carry + len(edges) - late
        self.carry = late
        logic.clock(early, sampled)
        self.cycles += 1
        if self.trace is not None:
            trace = self.trace
            trace.code.append(logic.code)
            trace.band.append(logic.band)
            trace.lock.append(logic.lock)
            trace.error.append(plant.error)
            trace.drift.append(plant.drift)
        return early, sampled

    def run_until_lock(self, limit):
        """Cycles from the start request to lock, or None."""
        while self.cycles < limit:
            self.step()
            if self.logic.lock:
                return self.cycles
            if self.logic.state == FAIL:
                return None
        return None
