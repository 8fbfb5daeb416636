# ----------------------------------------------------------------------------
# loop_cases.py  tracking logic closed around the loop model
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import RisingEdge, Timer

import math

from weldclk.model import F_REF, Parameters, Plant, RingTable, plan_tables, ring_landing, ring_slopes

# ----------------------------------------------------------------------------
# Register map and fields
# ----------------------------------------------------------------------------

CTRL, STATUS, CODES, LOCKCFG, ID, SLOPE = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14

IDLE, SETTLE, TRACK, TRIM, BAND, CODE, OFFSET, FAIL = range(8)
SEARCHES = (TRIM, BAND, CODE, OFFSET)

PERIOD_NS    = 20
SEARCH_CAP   = 1.25
BIAS_WAIT    = 100
SETTLE_WAIT  = 64
LANDING_SLIP = 28                  # codes a drifted band offset reloads off
RIPPLE_PP    = 10e-3               # V
RIPPLE_HZ    = 1e6
RAMP_CYCLES  = 60000

# Cases whose failed checks are listed as misses and not counted as failures
LISTED_MISSES = ()


def ctrl_word(ratio, start=True, preset=False, inject=True, hold=False, pw=1, shift=1, enable=True,
              lock_shift=4):
    return (int(enable) | int(start) << 1 | int(preset) << 2 | int(inject) << 3 | int(hold) << 4
            | ratio << 8 | pw << 16 | shift << 20 | lock_shift << 22)


def lockcfg_word(lock_cycles=32, recheck=10, reach=3):
    return lock_cycles | recheck << 8 | reach << 12


def codes_word(trim, band, code):
    return code | band << 12 | trim << 16


def slope_word(pair, down, slope):
    return (slope & 0xFF) | pair << 8 | int(down) << 11 | 1 << 15


class Sample:
    """The wrapper's output word, decoded."""

    def __init__(self, word):
        self.code     = word & 0x1FF
        self.band     = word >> 9 & 7
        self.trim     = word >> 12 & 7
        self.inj_en   = word >> 15 & 1
        self.lock     = word >> 16 & 1
        self.lol      = word >> 17 & 1
        self.cal_fail = word >> 18 & 1
        self.state    = word >> 19 & 7
        self.bias_en  = word >> 22 & 1
        self.parked   = word >> 23 & 1
        self.ratio    = word >> 24 & 31
        self.settle   = word >> 29 & 1


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    """Steps the model once a reference period, 1 ns after the rising edge."""

    def __init__(self, dut):
        self.dut = dut
        self.params = Parameters.nominal()
        self.plant = None
        self.failures = 0
        self.missed = 0
        self.cases = 0
        self.current = None
        self.cycles = 0
        self.peak = 0.0
        self.highest = 0.0
        self.fire = 0
        self.now = None
        self.history = []

    # ---- checks -----------------------------------------------------------

    def case(self, name):
        self.cases += 1
        self.current = name
        self.dut._log.info("case %d: %s", self.cases, name)

    def check(self, condition, what):
        if not condition:
            if self.current in LISTED_MISSES:
                self.missed += 1
                self.dut._log.warning("MISS (listed) cycle %d: %s", self.cycles, what)
            else:
                self.failures += 1
                self.dut._log.error("FAIL cycle %d: %s", self.cycles, what)
        return condition

    # ---- one reference period ---------------------------------------------

    async def step(self):
        dut = self.dut
        now = Sample(dut.outputs.value.to_unsigned())
        self.now = now
        if self.plant is not None:
            early, edges = self.plant.cycle(now.trim, now.band, now.code, now.inj_en, now.ratio)
            if now.state in SEARCHES:
                self.peak = max(self.peak, self.plant.frequency / (now.ratio * F_REF))
                self.highest = max(self.highest, self.peak)
            if len(edges) > 3:
                self.check(False, f"{len(edges)} div_out edges in one period")
                edges = edges[:3]
            delays = [max(0, round(time * 1e12) - 1000) for time in edges] + [0, 0, 0]
            dut.early.value = early
            dut.edge_count.value = len(edges)
            dut.edge0_ps.value = delays[0]
            dut.edge1_ps.value = delays[1]
            dut.edge2_ps.value = delays[2]
            self.fire ^= 1
            dut.fire.value = self.fire
        await Timer(PERIOD_NS, unit="ns")
        self.cycles += 1
        return now

    async def run(self, cycles, until=None):
        """Steps up to `cycles` periods; returns the periods taken when `until` holds, else None."""
        for taken in range(cycles):
            now = await self.step()
            if until is not None and until(now):
                return taken
        return None

    # ---- APB3 ---------------------------------------------------------------

    async def write(self, address, data):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await self.step()
        dut.penable.value = 1
        await self.step()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        await self.step()

    async def read(self, address):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await self.step()
        data = dut.prdata.value.to_unsigned()
        dut.penable.value = 1
        await self.step()
        dut.psel.value = 0
        dut.penable.value = 0
        return data

    # ---- sequences ----------------------------------------------------------

    async def start(self, ratio, seed, preset=None, push=0.0, params=None):
        """A fresh ring and a start request; preset = (trim, band, code)."""
        await self.write(CTRL, ctrl_word(ratio, start=False, enable=False))
        await self.write(STATUS, 0x6)
        self.plant = Plant(params or self.params, seed=seed, ratio=ratio)
        if push:
            self.plant.push(push)
        self.peak = 0.0
        if preset is not None:
            await self.write(CODES, codes_word(*preset))
        await self.write(CTRL, ctrl_word(ratio, preset=preset is not None))

    async def load_slopes(self, up, down):
        for pair in range(7):
            await self.write(SLOPE, slope_word(pair, False, round(up[pair])))
            await self.write(SLOPE, slope_word(pair, True, round(down[pair])))

    async def until_lock(self, limit):
        return await self.run(limit, until=lambda now: now.lock)

    async def held_lock(self, cycles):
        """Periods out of `cycles` with lock low."""
        low = 0
        for _ in range(cycles):
            now = await self.step()
            low += 1 - now.lock
        return low

    async def drift_to_hop(self, rate, limit):
        """Pushes the ring by `rate` a period until the band changes; (cycles, periods with lock low)."""
        band, low = self.now.band, 0
        for cycle in range(limit):
            self.plant.push(rate)
            now = await self.step()
            low += 1 - now.lock
            if now.band != band or now.state != TRACK:
                return cycle, low
        return None, low

    def code_step(self):
        now = self.now
        return self.plant.params.table.code_step(now.trim, now.band, now.code)


class SettleWatch:
    """Checks settle over a cold start: high from the start to the end of the trim search,
    then low, with the band search SETTLE_WAIT cycles after the fall."""

    def __init__(self):
        self.errors = []
        self.fell = None
        self.wait = None
        self.cycle = 0

    def see(self, now):
        self.cycle += 1
        if self.fell is None:
            if now.settle:
                if now.state not in (SETTLE, TRIM):
                    self.errors.append(f"settle high in state {now.state}")
            elif now.state in (SETTLE, TRIM):
                self.fell = self.cycle
                if now.state != TRIM:
                    self.errors.append(f"settle fell in state {now.state}")
            else:
                self.errors.append(f"settle low in state {now.state} before the trim search ended")
                self.fell = self.cycle
        else:
            if now.settle:
                self.errors.append(f"settle high again in state {now.state}")
            if self.wait is None and now.state != TRIM:
                self.wait = self.cycle - self.fell
                if now.state != BAND:
                    self.errors.append(f"state {now.state} after the filter's wait")
        return False

    def verdict(self):
        if self.fell is None or self.wait is None:
            return False, f"settle fell at {self.fell}, band search after {self.wait}"
        if self.wait != SETTLE_WAIT:
            self.errors.append(f"band search {self.wait} cycles after settle fell")
        return not self.errors, "; ".join(self.errors[:3])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

async def preset_start(bench):
    bench.case("preset start at N = 16: settle over the bias wait, injection 64 cycles later")
    preset = bench.params.table.nearest(16 * F_REF / 1e6)
    await bench.start(16, seed=1, preset=preset)
    high = low = 0
    now = bench.now
    while now.state == SETTLE and high + low < 1000:
        bench.check(not (now.settle and low), "settle high again after it fell")
        bench.check(not now.inj_en, "injection on in the wait")
        high += now.settle
        low += 1 - now.settle
        now = await bench.step()
    bench.check(high == BIAS_WAIT and low == SETTLE_WAIT,
                f"settle high {high} cycles, then low {low} cycles before tracking")
    bench.check(now.state == TRACK and now.inj_en and not now.settle, "tracking with the injection on")
    taken = await bench.until_lock(5000)
    bench.check(taken is not None, f"no lock from preset {preset}")
    if taken is not None:
        bench.dut._log.info("  lock %d cycles after the start write", taken)
    low = await bench.held_lock(2000)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} of 2000 cycles")


async def park_lengths(bench, cycles):
    """Lengths of the parks that end within `cycles`, and the periods with lock low."""
    lengths, low, length = [], 0, None
    for _ in range(cycles):
        now = await bench.step()
        low += 1 - now.lock
        if now.parked:
            length = 1 if length is None else length + 1
        elif length is not None:
            lengths.append(length)
            length = None
    return lengths, low


async def hold_mode(bench):
    bench.case("hold mode with its recheck")
    await bench.write(CTRL, ctrl_word(16, start=False, preset=True, hold=True))

    # The parked code leaves a residual error, so equal runs end most parks.
    lengths, low = await park_lengths(bench, 5000)
    bench.dut._log.info("  5000 cycles in hold at recheck 10: %d parks, longest %d cycles",
                        len(lengths), max(lengths, default=0))
    bench.check(lengths and max(lengths) <= 1024, f"parks {lengths}")
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles in hold")

    # With the ring trimmed onto the parked code, a recheck of 128 cycles
    # ends parks that no equal run ends first.
    await bench.write(LOCKCFG, lockcfg_word(recheck=7))
    await bench.run(2000, until=lambda now: not now.parked)
    taken = await bench.run(2000, until=lambda now: now.parked)
    bench.check(taken is not None, "no park")
    plant = bench.plant
    plant.push(bench.now.ratio * F_REF / plant.frequency_hz(*parked_setting(bench)) - 1)
    lengths, low = await park_lengths(bench, 3000)
    bench.dut._log.info("  3000 cycles in hold at recheck 7: park lengths %s", lengths)
    bench.check(lengths and max(lengths) <= 128 and lengths.count(128) >= 2,
                f"parks {lengths} against a recheck of 128")
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles in hold")

    # A drift of 2 codes, inside the reach, that the parked code cannot follow
    # brings tracking back.
    await bench.run(2000, until=lambda now: now.parked)
    plant.push(-2 * bench.code_step())
    resumed = await bench.run(200, until=lambda now: not now.parked)
    bench.check(resumed is not None and resumed < 40, f"tracking resumed after {resumed} cycles")
    low = await bench.held_lock(3000)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles after the drift")
    await bench.write(LOCKCFG, lockcfg_word())
    await bench.write(CTRL, ctrl_word(16, start=False, preset=True))


def parked_setting(bench):
    now = bench.now
    return now.trim, now.band, now.code


async def hold_fast_ring(bench, ratio, limit):
    bench.case("ring held fast in hold mode")
    await bench.write(CTRL, ctrl_word(ratio, start=False, preset=True, hold=True))
    parked = await bench.run(2000, until=lambda now: now.parked)
    bench.check(parked is not None and bench.now.lock, "not parked with lock before the push")

    # A ring this far out still gives one div_out edge a period, so only the
    # decisions can show it.
    bench.plant.push(0.05)
    resumed = await bench.run(200, until=lambda now: not now.parked)
    bench.check(resumed is not None and bench.now.lock, f"park left after {resumed} cycles with lock low")
    lowest, parks, was_parked = bench.now.code, 0, False
    dropped = None
    for cycle in range(3000):
        now = await bench.step()
        parks += int(now.parked and not was_parked)
        was_parked = now.parked
        if not now.lock:
            dropped = cycle
            break
        lowest = min(lowest, now.code)
    bench.check(dropped is not None,
                f"lock held 3000 cycles after the resume, {parks} parks, code down to {lowest} "
                f"in band {bench.now.band}")
    bench.dut._log.info("  park left %s cycles after the push, lock lost %s cycles later",
                        resumed, dropped)
    if dropped is None:
        await bench.write(CTRL, ctrl_word(ratio, start=False, preset=True))
        return

    restarted = await bench.run(10, until=lambda now: now.state == TRIM)
    bench.check(restarted is not None and bench.now.lol and not bench.now.inj_en,
                f"state {bench.now.state}, lol {bench.now.lol} after the drop")
    bench.peak = 0.0
    taken = await bench.until_lock(limit)
    bench.check(taken is not None and bench.peak <= SEARCH_CAP,
                f"no relock at N = {ratio}, search peak {bench.peak:.3f}")
    bench.dut._log.info("  locked again %s cycles after the restart", taken)
    await bench.write(STATUS, 0x2)
    await bench.write(CTRL, ctrl_word(ratio, start=False, preset=True))


async def cold_start(bench, ratio, seed, limit):
    bench.case(f"cold start at N = {ratio}")
    await bench.start(ratio, seed=seed)
    watch = SettleWatch()
    watch.see(bench.now)
    taken = await bench.run(limit, until=lambda now: watch.see(now) or now.lock)
    ok = bench.check(taken is not None, f"no lock within {limit} cycles, state {bench.now.state}")
    bench.check(bench.peak <= SEARCH_CAP, f"a search step ran at {bench.peak:.3f} N fref")
    settled, errors = watch.verdict()
    bench.check(settled, f"settle sequence: {errors}")
    if ok:
        now = bench.now
        bench.dut._log.info("  lock after %d cycles at trim %d band %d code %d, search peak %.3f N fref",
                            taken, now.trim, now.band, now.code, bench.peak)
        low = await bench.held_lock(2000)
        bench.check(low == 0 and not bench.now.lol, f"lock low in {low} of 2000 cycles")
    return ok


async def band_hop(bench):
    bench.case("band hop under a drifting ring")
    band = bench.now.band
    lost = 0
    hopped = None
    for cycle in range(60000):
        bench.plant.push(-1e-5)
        now = await bench.step()
        lost += 1 - now.lock
        if now.band != band:
            hopped = cycle
            break
    bench.check(hopped is not None and bench.now.band == band + 1,
                f"band {bench.now.band} after the drift, started in {band}")
    bench.check(lost == 0 and not bench.now.lol, f"lock low in {lost} cycles before the hop")
    low = await bench.held_lock(2000)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} of 2000 cycles after the hop")


async def push_to_restart(bench, codes, bound, wait, restart_wait=None):
    """Push a locked ring by codes; lock must fall within bound cycles. Returns the
    cycles to the fall and to the restart of the trim search."""
    bench.check(bench.now.lock, "not locked before the push")
    bench.plant.push(codes * bench.code_step())
    dropped = await bench.run(wait, until=lambda now: not now.lock)
    bench.check(dropped is not None and dropped <= bound, f"lock fell {dropped} cycles after a {codes}-code push")
    restarted = await bench.run(restart_wait or wait, until=lambda now: now.state == TRIM)
    return dropped, restarted


async def pushed_out(bench, ratio, limit):
    bench.case("ring pushed 10 codes, past the reach in the fine gear, and recovery")
    # the reach's 48 fine steps of 1/16 code, and 16 cycles for the slip to show
    dropped, restarted = await push_to_restart(bench, 10, 3 * 16 + 16, 2000)
    bench.check(restarted is not None and bench.now.lol and bench.now.settle,
                "no loss of lock and restart with settle on")
    status = await bench.read(STATUS)
    bench.check(status >> 1 & 1, f"STATUS {status:#x} without lol")
    taken = await bench.until_lock(limit)
    bench.check(taken is not None and bench.peak <= SEARCH_CAP,
                f"no relock at N = {ratio}, search peak {bench.peak:.3f}")
    bench.dut._log.info("  lock lost %s cycles after the push, locked again %s cycles after the restart",
                        dropped, taken)
    await bench.write(STATUS, 0x2)
    bench.check(not bench.now.lol, "lol not cleared by writing 1")


async def inside_reach(bench):
    bench.case("a 2-code disturbance, inside the reach, keeps lock in the fine gear")
    bench.check(bench.now.lock, "not locked before the push")
    step = bench.code_step()
    codes = []
    for _ in range(500):
        codes.append((await bench.step()).code)
    before = sum(codes) / len(codes)
    bench.plant.push(2 * step)
    low = await bench.held_lock(1500)
    codes = []
    for _ in range(500):
        now = await bench.step()
        codes.append(now.code)
        low += 1 - now.lock
    after = sum(codes) / len(codes)
    bench.dut._log.info("  mean code %.2f before and %.2f after a push of 2 codes", before, after)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles after the push")
    bench.check(1.0 <= before - after <= 3.0, f"mean code moved {before - after:.2f} codes")
    bench.plant.push(-2 * step)
    low = await bench.held_lock(2000)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles after the push back")


async def temperature_ramp(bench):
    bench.case("lock held through a -40 to 125 C ramp in the fine gear")
    plant = bench.plant
    start = plant.temperature

    # A ring pushed 130 codes fast first puts both band edges inside the ramp.
    step = bench.code_step()
    for _ in range(10000):
        plant.push(130 * step / 10000)
        await bench.step()
    legs = ((start, -40.0, 40000), (-40.0, 125.0, 200000), (125.0, start, 60000))
    low, hops, band = 0, 0, bench.now.band
    lowest = highest = bench.now.code
    for first, last, cycles in legs:
        for cycle in range(cycles):
            plant.temperature = first + (last - first) * (cycle + 1) / cycles
            now = await bench.step()
            low += 1 - now.lock
            if now.lol or now.state != TRACK:
                break
            lowest, highest = min(lowest, now.code), max(highest, now.code)
            if now.band != band:
                hops += 1
                band = now.band
                bench.dut._log.info("  hop to band %d at %.1f C, code %d", band, plant.temperature, now.code)
        if bench.now.lol or bench.now.state != TRACK:
            break
    bench.dut._log.info("  ramp: %d hops, codes %d to %d, lock low in %d cycles, ended at %.1f C",
                        hops, lowest, highest, low, plant.temperature)
    held = bench.check(low == 0 and not bench.now.lol and bench.now.state == TRACK,
                       f"lock low in {low} cycles, lol {bench.now.lol}, state {bench.now.state} "
                       f"at {plant.temperature:.1f} C")
    bench.check(hops >= 2, f"{hops} band hops over the ramp")

    # The next cases start locked at the start temperature and without the push.
    if held:
        for _ in range(10000):
            plant.push(-130 * step / 10000)
            await bench.step()
    else:
        plant.temperature = start
        plant.push(1 / (1 + 130 * step) - 1)
        taken = await bench.until_lock(600000)
        bench.check(taken is not None, "no lock again after the ramp")
        await bench.write(STATUS, 0x2)


def drifted_parameters(landing_up):
    """The nominal ring with a fine range that puts the up landing on `landing_up`."""
    base = Parameters.nominal().table
    lows = base.band_low_mhz
    step = lows[5] / lows[4]
    share = landing_up / 511
    span = (1 - share) / (1 / step - share)
    table = RingTable(trim_mhz=base.trim_mhz, reference_trim=base.reference_trim, band_low_mhz=lows,
                      band_high_mhz=[low * span for low in lows],
                      fine_mhz={0: base.fine_mhz[0], 511: base.fine_mhz[0] * span})
    return Parameters.nominal(table=table)


def top_setting(table, ratio):
    """A setting below band 7 that runs at N fref between codes 400 and 490."""
    target = ratio * F_REF / 1e6
    for trim in range(8):
        for band in range(7):
            for code in range(400, 491):
                if abs(table.mhz(trim, band, code) / target - 1) < 2.5e-4:
                    return trim, band, code
    raise ValueError(f"no setting near the top of a band reaches {target} MHz")


async def landing_learned(bench):
    """(landed, learned) of the hop that just happened, once the decisions alternate again."""
    landed, band = bench.now.code, bench.now.band
    waited = await bench.run(400, until=lambda now: not bench.dut.dut.relearn.value)
    learned = bench.dut.dut.land_up[band - 1].value.to_unsigned()
    return landed, learned, waited


async def drifted_hop_lost(bench):
    bench.case("a band hop 28 codes off, past the reach in the hop gear, drops lock")
    params = drifted_parameters(251 - LANDING_SLIP)
    setting = top_setting(params.table, 16)
    await bench.start(16, seed=5, preset=setting, params=params)
    taken = await bench.until_lock(5000)
    bench.check(taken is not None, f"no lock from {setting}")
    hopped, low = await bench.drift_to_hop(-1e-5, 40000)
    bench.check(hopped is not None and low == 0 and bench.now.state == TRACK,
                f"hop after {hopped} cycles, lock low in {low}")
    dropped = await bench.run(200, until=lambda now: not now.lock)
    restarted = await bench.run(200, until=lambda now: now.state == TRIM)
    bench.dut._log.info("  lock fell %s cycles after the hop", dropped)
    # twice the reach in the hop gear's 1/8-code steps, and 16 cycles for the slip to show
    bench.check(dropped is not None and dropped <= 2 * 3 * 8 + 16, f"lock fell {dropped} cycles after the hop")
    bench.check(restarted is not None and bench.now.lol, "no loss of lock and restart")
    await bench.write(CTRL, ctrl_word(16, start=False, enable=False))


async def drifted_hop_learned(bench):
    bench.case("a band hop 28 codes off learns its landing, the next hop lands within 2 codes")
    params = drifted_parameters(251 - LANDING_SLIP)
    setting = top_setting(params.table, 16)
    await bench.write(LOCKCFG, lockcfg_word(reach=31))
    await bench.start(16, seed=6, preset=setting, params=params)
    taken = await bench.until_lock(5000)
    bench.check(taken is not None, f"no lock from {setting}")
    low_total = 0
    results = []
    for rate in (-1e-5, 1e-5, -1e-5):
        hopped, low = await bench.drift_to_hop(rate, 60000)
        low_total += low
        if not bench.check(hopped is not None and bench.now.state == TRACK, f"no hop at {rate:g} a period"):
            break
        if rate < 0:
            landed, learned, waited = await landing_learned(bench)
            results.append((landed, learned))
            bench.dut._log.info("  up hop landed on %d, learned %d after %s cycles", landed, learned, waited)
    low_total += await bench.held_lock(1000)
    bench.check(low_total == 0 and not bench.now.lol, f"lock low in {low_total} cycles, lol {bench.now.lol}")
    if bench.check(len(results) == 2, f"{len(results)} up hops"):
        (first, learned), (second, relearned) = results
        bench.check(first - learned >= LANDING_SLIP - 4, f"first landing {first}, learned {learned}")
        bench.check(abs(second - learned) <= 2 and abs(relearned - learned) <= 2,
                    f"second landing {second} against {learned}, learned again {relearned}")
    await bench.write(LOCKCFG, lockcfg_word())
    await bench.write(CTRL, ctrl_word(16, start=False, enable=False))


def plan_parameters():
    """The nominal ring moved over temperature as the plan's ring, and its own slopes."""
    params = Parameters.nominal(tables=plan_tables(Parameters.nominal().table))
    return params, ring_slopes(params, params.table.reference_trim)


async def first_hop_after_ramp(bench, start, end, seed, limit):
    bench.case(f"first hop after a cold start at {start:g} C and a ramp to {end:g} C keeps lock")
    params, (up, down) = plan_parameters()
    await bench.load_slopes(up, down)
    await bench.start(16, seed=seed, params=params)
    bench.plant.temperature = start
    taken = await bench.until_lock(limit)
    if not bench.check(taken is not None, f"no lock at {start:g} C"):
        return
    band, low, temp = bench.now.band, 0, start
    for cycle in range(RAMP_CYCLES):
        temp = start + (end - start) * (cycle + 1) / RAMP_CYCLES
        bench.plant.temperature = temp
        now = await bench.step()
        low += 1 - now.lock
        if now.band != band or now.state != TRACK:
            break
    hopped = bench.check(bench.now.band == band + (1 if end < start else -1) and bench.now.state == TRACK,
                         f"band {bench.now.band} from {band}, state {bench.now.state} at {temp:.1f} C")
    if hopped:
        ring = ring_landing(params, bench.now.trim, band, end < start, temp)
        bench.dut._log.info("  hop from band %d at %.1f C landed on %d, the ring's landing %.1f",
                            band, temp, bench.now.code, ring)
        bench.check(abs(bench.now.code - ring) <= 3, f"landed {bench.now.code - ring:+.1f} codes off")
    low += await bench.held_lock(2000)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles, lol {bench.now.lol}")
    await bench.write(CTRL, ctrl_word(16, start=False, enable=False))
    await bench.load_slopes([0] * 7, [0] * 7)


async def ripple_fine_gear(bench):
    bench.case("10 mV of ripple at 1 MHz at 200 MHz/V keeps lock in the fine gear")
    bench.check(bench.now.lock, "not locked before the ripple")
    plant, low, fine = bench.plant, 0, 0
    for cycle in range(3000):
        plant.supply = RIPPLE_PP / 2 * math.sin(2 * math.pi * RIPPLE_HZ * cycle / F_REF)
        now = await bench.step()
        low += 1 - now.lock
        fine += int(now.lock and not bench.dut.dut.relearn.value)
    plant.supply = 0.0
    bench.dut._log.info("  pushing %.0f MHz/V, lock low in %d of 3000 cycles", plant.params.kpush_per_volt * 800, low)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles under the ripple")
    bench.check(fine == 3000, f"fine gear in {fine} of 3000 cycles")


async def one_code_past_reach(bench, ratio, limit):
    bench.case("a ring one code past the reach loses lock")
    dropped, restarted = await push_to_restart(bench, 4, 3 * 16 + 32, 400, 200)
    bench.check(restarted is not None and bench.now.lol, "no loss of lock and restart")
    bench.dut._log.info("  lock lost %s cycles after a push of 4 codes", dropped)
    bench.plant.push(1 / (1 + 4 * bench.code_step()) - 1)
    taken = await bench.until_lock(limit)
    bench.check(taken is not None, "no lock again after the push")
    await bench.write(STATUS, 0x2)


async def ratio_write(bench, limit):
    bench.case("ratio write while locked")
    bench.check(bench.now.lock, "not locked before the ratio write")
    await bench.write(CTRL, ctrl_word(12, start=False))
    bench.check(bench.now.state == TRIM and not bench.now.lock and not bench.now.inj_en,
                f"state {bench.now.state} after the ratio write")
    bench.peak = 0.0
    taken = await bench.until_lock(limit)
    bench.check(taken is not None and bench.now.ratio == 12, "no lock at N = 12")
    bench.dut._log.info("  locked at N = 12 %s cycles after the write", taken)
    bench.check(bench.peak <= SEARCH_CAP, f"a search step ran at {bench.peak:.3f} N fref")


async def calibration_fails(bench):
    bench.case("calibration that cannot succeed")
    await bench.start(16, seed=9, push=-0.5)
    failed = await bench.run(20000, until=lambda now: now.state == FAIL)
    now = bench.now
    bench.check(failed is not None, f"state {now.state}, not FAIL")
    bench.check(now.cal_fail and not now.inj_en and not now.lock, "cal_fail low or injection on")
    status = await bench.read(STATUS)
    bench.check(status >> 4 & 7 == FAIL and status >> 2 & 1, f"STATUS {status:#x}")


# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

@cocotb.test()
async def loop_cases(dut):
    bench = Bench(dut)
    dut.rst_n.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "early", "fire", "edge_count",
                 "edge0_ps", "edge1_ps", "edge2_ps"):
        getattr(dut, name).value = 0
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")

    # The nominal ring keeps its landings over temperature, so its slopes are 0.
    await bench.load_slopes([0] * 7, [0] * 7)
    await preset_start(bench)
    await hold_mode(bench)
    await hold_fast_ring(bench, 16, limit=600000)
    if await cold_start(bench, 16, seed=2, limit=600000):
        await band_hop(bench)
        await inside_reach(bench)
        await temperature_ramp(bench)
        await ripple_fine_gear(bench)
        await one_code_past_reach(bench, 16, limit=600000)
        await pushed_out(bench, 16, limit=600000)
        await ratio_write(bench, limit=600000)
    else:
        for name in ("band hop under a drifting ring", "a disturbance inside the reach",
                     "a -40 to 125 C ramp", "ripple in the fine gear", "a ring one code past the reach",
                     "ring pushed past the reach", "ratio write while locked"):
            bench.case(name)
            bench.check(False, "not run, the cold start before it failed")
    await cold_start(bench, 12, seed=3, limit=600000)
    await cold_start(bench, 8, seed=4, limit=900000)
    await drifted_hop_lost(bench)
    await drifted_hop_learned(bench)
    await first_hop_after_ramp(bench, -40.0, 125.0, seed=7, limit=600000)
    await first_hop_after_ramp(bench, 125.0, -40.0, seed=8, limit=600000)
    await calibration_fails(bench)

    print(f"cycles = {bench.cycles}")
    print(f"search_peak = {bench.highest:.4f}")
    print(f"failures = {bench.failures}")
    print(f"missed_checks = {bench.missed}")
    print(f"cases = {bench.cases}")
