# ----------------------------------------------------------------------------
# loop_cases.py  tracking logic closed around the loop model
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import RisingEdge, Timer

from weldclk.model import F_REF, Parameters, Plant

# ----------------------------------------------------------------------------
# Register map and fields
# ----------------------------------------------------------------------------

CTRL, STATUS, CODES, LOCKCFG, ID = 0x00, 0x04, 0x08, 0x0C, 0x10

IDLE, SETTLE, TRACK, TRIM, BAND, CODE, OFFSET, FAIL = range(8)
SEARCHES = (TRIM, BAND, CODE, OFFSET)

PERIOD_NS  = 20
SEARCH_CAP = 1.25


def ctrl_word(ratio, start=True, preset=False, inject=True, hold=False, pw=1, shift=1, enable=True):
    return (int(enable) | int(start) << 1 | int(preset) << 2 | int(inject) << 3 | int(hold) << 4
            | ratio << 8 | pw << 16 | shift << 20)


def codes_word(trim, band, code):
    return code | band << 12 | trim << 16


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
        self.cases = 0
        self.cycles = 0
        self.peak = 0.0
        self.highest = 0.0
        self.fire = 0
        self.now = None
        self.history = []

    # ---- checks -----------------------------------------------------------

    def case(self, name):
        self.cases += 1
        self.dut._log.info("case %d: %s", self.cases, name)

    def check(self, condition, what):
        if not condition:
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

    async def start(self, ratio, seed, preset=None, push=0.0):
        """A fresh ring and a start request; preset = (trim, band, code)."""
        await self.write(CTRL, ctrl_word(ratio, start=False, enable=False))
        await self.write(STATUS, 0x6)
        self.plant = Plant(self.params, seed=seed, ratio=ratio)
        if push:
            self.plant.push(push)
        self.peak = 0.0
        if preset is not None:
            await self.write(CODES, codes_word(*preset))
        await self.write(CTRL, ctrl_word(ratio, preset=preset is not None))

    async def until_lock(self, limit):
        return await self.run(limit, until=lambda now: now.lock)

    async def held_lock(self, cycles):
        """Periods out of `cycles` with lock low."""
        low = 0
        for _ in range(cycles):
            now = await self.step()
            low += 1 - now.lock
        return low


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

async def preset_start(bench):
    bench.case("preset start at N = 16")
    preset = bench.params.table.nearest(16 * F_REF / 1e6)
    await bench.start(16, seed=1, preset=preset)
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
    await bench.write(LOCKCFG, 0x0720)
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

    # A drift that the parked code cannot follow brings tracking back.
    await bench.run(2000, until=lambda now: now.parked)
    plant.push(-0.004)
    resumed = await bench.run(200, until=lambda now: not now.parked)
    bench.check(resumed is not None and resumed < 40, f"tracking resumed after {resumed} cycles")
    low = await bench.held_lock(3000)
    bench.check(low == 0 and not bench.now.lol, f"lock low in {low} cycles after the drift")
    await bench.write(LOCKCFG, 0x0A20)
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
    taken = await bench.until_lock(limit)
    ok = bench.check(taken is not None, f"no lock within {limit} cycles, state {bench.now.state}")
    bench.check(bench.peak <= SEARCH_CAP, f"a search step ran at {bench.peak:.3f} N fref")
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


async def pushed_out(bench, ratio, limit):
    bench.case("ring pushed out of lock and recovery")
    bench.plant.push(0.05)
    dropped = await bench.run(2000, until=lambda now: not now.lock)
    bench.check(dropped is not None, "lock held with the ring 5 % fast")
    restarted = await bench.run(2000, until=lambda now: now.state == TRIM)
    bench.check(restarted is not None and bench.now.lol, "no loss of lock and restart")
    status = await bench.read(STATUS)
    bench.check(status >> 1 & 1, f"STATUS {status:#x} without lol")
    taken = await bench.until_lock(limit)
    bench.check(taken is not None and bench.peak <= SEARCH_CAP,
                f"no relock at N = {ratio}, search peak {bench.peak:.3f}")
    bench.dut._log.info("  lock lost %s cycles after the push, locked again %s cycles after the restart",
                        dropped, taken)
    await bench.write(STATUS, 0x2)
    bench.check(not bench.now.lol, "lol not cleared by writing 1")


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

    await preset_start(bench)
    await hold_mode(bench)
    await hold_fast_ring(bench, 16, limit=600000)
    if await cold_start(bench, 16, seed=2, limit=600000):
        await band_hop(bench)
        await pushed_out(bench, 16, limit=600000)
        await ratio_write(bench, limit=600000)
    else:
        for name in ("band hop under a drifting ring", "ring pushed out of lock and recovery",
                     "ratio write while locked"):
            bench.case(name)
            bench.check(False, "not run, the cold start before it failed")
    await cold_start(bench, 12, seed=3, limit=600000)
    await cold_start(bench, 8, seed=4, limit=900000)
    await calibration_fails(bench)

    print(f"cycles = {bench.cycles}")
    print(f"search_peak = {bench.highest:.4f}")
    print(f"failures = {bench.failures}")
    print(f"cases = {bench.cases}")
