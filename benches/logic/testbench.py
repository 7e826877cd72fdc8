"""cocotb cases for the logic around the plant, and the reset test."""

import heapq
import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, SimTimeoutError, Timer, with_timeout

import plan as case_plan
import plant as plant_model
from sahclk import search

CORNERS = os.environ.get("LOGIC_CORNERS", "tt ss_hot ff_cold").split()
ONLY = os.environ.get("LOGIC_CASES", "").split()
BUILD = os.environ.get("LOGIC_BUILD", "default")
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
LOCK_TIME = 30e-6
HOLD_WINDOWS = 10
STARTUP_CYCLES = 48
BAND_SETTLE_CYCLES = 48
SETTLE_CYCLES = 4
ACQUIRE_ATTEMPTS = 3

CTRL, STATUS, ILFD_CODE, BAND_CODE, ILFD_COUNT, BAND_COUNT, LOL_COUNT = range(7)
ENABLE, MANUAL, AUTO_RELOCK = 1, 2, 4
LOCKED, BUSY, ILFD_FAIL, BAND_FAIL, VCO_FAIL, LOST_LOCK, ACQUIRE_FAIL = (1 << bit for bit in range(7))
FLAGS = {"ilfd_fail": ILFD_FAIL, "band_fail": BAND_FAIL, "vco_fail": VCO_FAIL, "acquire_fail": ACQUIRE_FAIL}
ALL_FLAGS = ILFD_FAIL | BAND_FAIL | VCO_FAIL | LOST_LOCK | ACQUIRE_FAIL

OUTPUTS = ["prdata", "bias_en", "vco_en", "inj_en", "pfd_en", "vctrl_hold", "ilfd_trim", "band", "locked"]
CONTROLS = ("bias_en", "vco_en", "inj_en", "pfd_en", "vctrl_hold")

# The analog controls the sequencer may give, by step
STEPS = {(0, 0, 0, 0, 1): "idle", (1, 0, 0, 0, 1): "startup", (1, 0, 1, 0, 1): "divider search",
         (1, 1, 1, 0, 1): "band search or park", (1, 1, 1, 1, 0): "acquire or track"}


def picoseconds(seconds):
    return int(round(seconds * 1e12))


class Harness:
    """Clocks the logic from the plant: ref at its own rate, fb and phase_ok from the plant's state."""

    def __init__(self, dut, plant, fref):
        self.dut, self.plant, self.fref = dut, plant, fref
        self.now = 0
        self.origin = 0
        self.events = []
        self.order = 0
        self.reference_running = True
        self.reference_edges = 0
        self.fb_edges = 0
        self.last_fb = None
        self.next_fb = None
        self.locked = []
        self.fb_edit = None

    def schedule(self, time, kind, value=None):
        self.order += 1
        heapq.heappush(self.events, (self.origin + picoseconds(time), self.order, kind, value))

    def read(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in
                ("bias_en", "vco_en", "inj_en", "pfd_en", "vctrl_hold", "ilfd_trim", "band", "locked")}

    def note_locked(self, time, value):
        if not self.locked or self.locked[-1][1] != value:
            self.locked.append((time, value))

    def fb_phase(self, time):
        if self.last_fb is None or self.next_fb is None or self.next_fb <= self.last_fb:
            return float(self.fb_edges)
        return self.fb_edges + min(max((time - self.last_fb) / (self.next_fb - self.last_fb), 0.0), 1.0)

    def stop_reference(self):
        self.reference_running = False

    def start_reference(self):
        self.reference_running = True
        self.schedule((self.now - self.origin) * 1e-12 + 1 / self.fref, "ref_rise")

    def edit_fb(self, extra):
        """At the next fb edge, swallow it (-1) or add one half a cycle later (+1), for the logic only."""
        self.fb_edit = extra

    async def run(self):
        # Times count from the case's start, so a case runs the same wherever it falls in the run
        dut, period = self.dut, 1 / self.fref
        self.schedule(period / 4, "ref_rise")
        self.schedule(period / 3, "fb_rise")
        while True:
            time_ps, _, kind, value = heapq.heappop(self.events)
            if time_ps > self.now:
                await Timer(time_ps - self.now, "ps")
                self.now = time_ps
            time = (time_ps - self.origin) * 1e-12

            if kind == "ref_rise":
                if not self.reference_running:
                    continue
                dut.ref_clk.value = 1
                state = self.read()
                self.plant.controls(time, state["vco_en"], state["vctrl_hold"])
                self.reference_edges += 1
                ok = self.plant.reference_edge(self.fb_phase(time), state["band"], self.reference_edges, state["pfd_en"])
                self.note_locked(time, state["locked"])
                self.schedule(time + plant_model.PHASE_DELAY, "phase_ok", int(ok))
                self.schedule(time + period / 2, "ref_fall")
                self.schedule(time + period, "ref_rise")
            elif kind == "ref_fall":
                dut.ref_clk.value = 0
            elif kind == "phase_ok":
                dut.phase_ok.value = value
            elif kind == "fb_rise":
                state = self.read()
                self.note_locked(time, state["locked"])
                if not self.reference_running:
                    self.plant.reference_stopped()
                frequency = self.plant.feedback(time, state["bias_en"], state["vco_en"], state["inj_en"],
                                                state["ilfd_trim"], state["band"])
                if frequency <= 0:
                    self.last_fb = self.next_fb = None
                    self.schedule(time + 50e-9, "fb_rise")
                    continue
                cycle = 1 / frequency
                edit, self.fb_edit = self.fb_edit, None
                if edit != -1:
                    dut.fb_clk.value = 1
                    self.schedule(time + cycle / 2, "fb_fall")
                if edit == 1:
                    self.schedule(time + 0.6 * cycle, "fb_extra_rise")
                    self.schedule(time + 0.8 * cycle, "fb_fall")
                self.fb_edges += 1
                self.last_fb, self.next_fb = time, time + cycle + self.plant.jitter()
                self.schedule(self.next_fb, "fb_rise")
            elif kind == "fb_extra_rise":
                dut.fb_clk.value = 1
            elif kind == "fb_fall":
                dut.fb_clk.value = 0


class Case:
    """One case: its harness, the bus, the monitors, and the checks it has failed."""

    def __init__(self, dut, planned):
        self.dut, self.planned = dut, planned
        self.corner, self.name, self.fref = planned.corner, planned.name, planned.fref
        self.params = plant_model.Parameters(planned.corner)
        self.plant = plant_model.Plant(self.params, planned.fref, **planned.options)
        self.harness = Harness(dut, self.plant, planned.fref)
        self.failures = []
        self.figures = {}
        self.tasks = []
        self.steps = []
        self.enabled_at = 0.0

    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ref_clk", "fb_clk"):
            getattr(dut, name).value = 0
        dut.phase_ok.value = 1
        dut.rst_n.value = 0
        await Timer(40, "ns")
        dut.rst_n.value = 1
        await Timer(10, "ns")
        self.harness.now = self.harness.origin = cocotb.simtime.get_sim_time("ps")
        self.tasks = [cocotb.start_soon(self.harness.run()), cocotb.start_soon(self.watch_gray()),
                      cocotb.start_soon(self.watch_controls())]
        await self.cycles(4)

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def watch_gray(self):
        """Assertion: the fb count changes exactly one bit an fb edge once it has started."""
        dut, previous, moving, reported = self.dut, None, False, False
        while True:
            await RisingEdge(dut.fb_clk)
            await ReadOnly()
            value = int(dut.u_gray_counter.gray.value)
            if previous is not None:
                changed = bin(value ^ previous).count("1")
                moving = moving or changed > 0
                if (changed > 1 or (moving and changed == 0)) and not reported:
                    self.failures.append(f"the fb count went from {previous:04b} to {value:04b} on one edge")
                    reported = True
            previous = value

    async def watch_controls(self):
        """Assertion: the analog controls always form one of the sequencer's steps, recorded as runs."""
        dut, reported = self.dut, False
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            controls = tuple(int(getattr(dut, name).value) for name in CONTROLS)
            step = STEPS.get(controls)
            if step is None and not reported:
                self.failures.append(f"controls {dict(zip(CONTROLS, controls))} belong to no step")
                reported = True
            if self.steps and self.steps[-1][0] == step:
                self.steps[-1][1] += 1
            else:
                self.steps.append([step, 1, self.time, int(dut.band.value), int(dut.ilfd_trim.value)])

    def step_runs(self, step, since=0.0):
        return [length for name, length, start, *_ in self.steps if name == step and start >= since]

    @property
    def time(self):
        return (cocotb.simtime.get_sim_time("ps") - self.harness.origin) * 1e-12

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 1, 1
        dut.paddr.value, dut.pwdata.value = address, data
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 1, 0, address
        await Timer(1, "ns")
        value = int(dut.prdata.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value = 0, 0
        return value

    async def enable(self, control=ENABLE | AUTO_RELOCK):
        await self.write(CTRL, control)
        self.enabled_at = self.time

    async def wait_for(self, condition, limit):
        """Reference cycles until condition() holds, or None after limit seconds."""
        end = self.time + limit
        while self.time < end:
            if condition():
                return self.time
            await RisingEdge(self.dut.ref_clk)
        return None

    def check(self, ok, message):
        if not ok:
            self.failures.append(message)

    def locked_now(self):
        return int(self.dut.locked.value) == 1

    def lock_falls(self, start, end):
        return [time for time, value in self.harness.locked if start < time <= end and value == 0]

    def ever_locked(self, start=0.0):
        return any(value == 1 for time, value in self.harness.locked if time >= start)

    # Expected codes, from the project's own replay of the searches
    def divider_codes(self):
        ratio = lambda code: self.plant.divider(code) / 16 / self.fref
        return search.reachable_codes(ratio)[0]

    def band_codes(self):
        codes = set()
        # The first count may still see the varactor bias settle, a few tenths of a percent low
        for shift in (1.0, 0.997):
            ratio = lambda band: self.plant.oscillator(band, self.params.hold) * shift / 32 / self.fref
            codes.update(search.reachable_codes(ratio, window=128, target=128, bits=3)[0])
        return sorted(codes)

    async def lock(self, label="lock", limit=LOCK_TIME, since=None):
        """Wait for lock within limit, then check that it holds for ten windows."""
        since = self.enabled_at if since is None else since
        found = await self.wait_for(self.locked_now, since + limit - self.time)
        if found is None:
            status = await self.read(STATUS)
            self.check(False, f"{label}: no lock within {limit * 1e6:.0f} us (STATUS 0x{status:02x})")
            return False
        self.figures[f"{label}_us"] = round((found - since) * 1e6, 2)
        await self.cycles(32 * HOLD_WINDOWS)
        falls = self.lock_falls(found, self.time)
        self.check(not falls, f"{label}: locked fell {len(falls)} times in the ten windows after lock")
        return not falls

    async def codes(self):
        trim, band = await self.read(ILFD_CODE), await self.read(BAND_CODE)
        self.figures.update(trim=trim, band=band, ilfd_count=await self.read(ILFD_COUNT),
                            band_count=await self.read(BAND_COUNT))
        return trim, band

    async def flags(self):
        status = await self.read(STATUS)
        return {name for name, bit in FLAGS.items() if status & bit}

    async def status_matches_lock(self, label):
        """STATUS.locked read back against the lock output, which it must follow."""
        status = await self.read(STATUS)
        self.check(bool(status & LOCKED) == self.locked_now(),
                   f"{label}: STATUS.locked {bool(status & LOCKED)} while the lock output is {self.locked_now()}")


# Cases
# Step lengths in reference cycles: 4 settling cycles before each count, 64 for a trim count and
# 128 for a band count, and the oscillator's 48-cycle wait before the band search
DIVIDER_SEARCH = {6 * 68, 7 * 68}
BAND_SEARCH = {48 + 3 * 132, 48 + 5 * 132}


async def channel(case, band_counts=None):
    case.check(await case.read(CTRL) == AUTO_RELOCK, "CTRL after reset is not auto_relock alone")
    await case.status_matches_lock("before enable")
    await case.enable()
    if await case.lock():
        await case.status_matches_lock("in lock")
        trim, band = await case.codes()
        case.check(trim in case.divider_codes(), f"trim {trim} is not one the search can end on ({case.divider_codes()})")
        case.check(band in case.band_codes(), f"band {band} is not one the search can end on ({case.band_codes()})")
        startup = case.step_runs("startup", case.enabled_at)
        case.check(startup[:1] == [STARTUP_CYCLES], f"start-up ran {startup[:1]} cycles, not {STARTUP_CYCLES}")
        divider = case.step_runs("divider search", case.enabled_at)[:1]
        case.check(len(divider) == 1 and divider[0] in DIVIDER_SEARCH, f"the divider search ran {divider} cycles")
        band = case.step_runs("band search or park", case.enabled_at)[:1]
        allowed = BAND_SEARCH if band_counts is None else {48 + band_counts * 132}
        case.check(len(band) == 1 and band[0] in allowed, f"the band search ran {band} cycles, not one of {sorted(allowed)}")
    case.check(not await case.flags(), f"flags {await case.flags()}")


async def relock_after_one_bad_window(case, start):
    """locked falls at the bad window's end and rises after the next two, 64 cycles and the flag's three fb flops later."""
    cleared = await case.wait_for(lambda: not case.locked_now(), 3 * 32 / case.fref)
    case.check(cleared is not None, "locked still high two windows after the bad one began")
    if cleared is None:
        return
    case.figures["cleared_cycles"] = round((cleared - start) * case.fref)
    relocked = await case.wait_for(case.locked_now, 4 * 32 / case.fref)
    case.check(relocked is not None, "no lock again within four windows")
    if relocked is not None:
        cycles = round((relocked - cleared) * case.fref)
        case.figures["relock_cycles"] = cycles
        case.check(64 <= cycles <= 68, f"locked again {cycles} cycles after it fell, not two windows")


async def outside_channel(case):
    """A reference outside the channel, recorded as it happens: either lock with no flag, or one flag and the park.

    Inside the oscillator's reach the logic has no yardstick but the reference, so it may lock.
    """
    await case.enable()
    end = case.time + LOCK_TIME
    while case.time < end and not case.locked_now() and not await case.flags():
        await case.cycles(16)
    await case.codes()
    flags = await case.flags()
    case.figures["flags"] = " ".join(sorted(flags)) or "none"
    case.figures["outcome"] = "locked" if case.locked_now() else "parked" if flags else "neither"
    if case.locked_now():
        await case.lock()
        case.check(not flags, f"locked with flags {sorted(flags)}")
    else:
        case.check(len(flags) == 1, f"neither locked nor parked with one flag: {sorted(flags)}")
        case.check(not await case.read(STATUS) & BUSY, "busy while parked")


async def must_fail(case, expected=None, limit=60e-6):
    await case.enable()
    end = case.time + limit
    while case.time < end and not await case.flags():
        await case.cycles(64)
    flags = await case.flags()
    case.figures["flags"] = " ".join(sorted(flags)) or "none"
    case.check(bool(flags), "no failure flagged")
    if expected is not None:
        allowed = {expected} if isinstance(expected, str) else set(expected)
        case.check(len(flags) == 1 and flags <= allowed, f"flags {sorted(flags)}, not one of {sorted(allowed)} alone")
    if case.ever_locked():
        first = min(time for time, value in case.harness.locked if value == 1)
        case.check(False, f"locked was set {(first - case.enabled_at) * 1e6:.2f} us after enable")
    if flags:
        await case.cycles(8)
        dut = case.dut
        case.check(int(dut.vctrl_hold.value) == 1 and int(dut.pfd_en.value) == 0, "not parked with the line held")
        case.check(not await case.read(STATUS) & BUSY, "busy while parked")
    return flags


async def divider_fails(case):
    flags = await must_fail(case, "ilfd_fail")
    case.figures["trim"] = await case.read(ILFD_CODE)
    case.figures["ilfd_count"] = await case.read(ILFD_COUNT)

    # Parked until enable is written again; the flags clear by writing 1
    await case.cycles(256)
    case.check(int(case.dut.vctrl_hold.value) == 1 and not await case.read(STATUS) & BUSY, "left the park by itself")
    await case.write(STATUS, ALL_FLAGS)
    case.check(not await case.flags(), "flags did not clear on writing 1")
    case.plant.divider_scale = 1.0
    await case.enable()
    await case.lock("restart")
    return flags


async def confirm_count(case, short):
    """Code 63 counted short of 64: more than one short is ilfd_fail, one short is accepted."""
    await case.enable()
    found = await case.wait_for(lambda: case.steps[-1][0] == "band search or park", LOCK_TIME)
    case.check(found is not None, "the divider search did not end")
    await case.cycles(8)
    count = await case.read(ILFD_COUNT)
    trim = await case.read(ILFD_CODE)
    flags = await case.flags()
    case.figures.update(trim=trim, ilfd_count=count, flags=" ".join(sorted(flags)) or "none")
    case.check(trim == 63, f"the search ended on code {trim}, not 63")
    case.check(count in (64 - short, 65 - short), f"the confirming count is {count}, not {64 - short} or {65 - short}")
    case.check(("ilfd_fail" in flags) == (abs(count - 64) > 1), f"count {count} with flags {sorted(flags)}")
    if abs(count - 64) <= 1:
        await case.lock(since=case.enabled_at)


async def straddle(case, low_code):
    await channel(case)
    trim = case.figures.get("trim")
    if trim is None:
        return
    # The lowest code whose count reaches 64 sits between -1/64 and one trim step above the target
    centre = case.plant.divider(trim) / (16 * case.fref) - 1
    case.figures["centre_pct"] = round(100 * centre, 2)
    case.check(-1.6e-2 <= centre <= 1.2e-2, f"trim {trim} centres the divider {100 * centre:+.2f} % from the target")
    case.check(abs(trim - low_code - 0.5) <= 1.5, f"trim {trim} is not next to codes {low_code} and {low_code + 1}")


async def unlock(case, offset):
    await case.enable()
    if not await case.lock("first_lock"):
        return
    losses = await case.read(LOL_COUNT)
    start = case.time
    case.plant.unlock(offset)
    cleared = await case.wait_for(lambda: not case.locked_now(), 3 * 32 / case.fref)
    case.check(cleared is not None, "locked still high three windows after the divider unlocked")
    if cleared is not None:
        case.figures["cleared_cycles"] = round((cleared - start) * case.fref)
    await case.lock("relock", since=start)
    case.check(case.step_runs("divider search", start) != [], "no divider search after the loss")
    status = await case.read(STATUS)
    case.check(status & LOST_LOCK, "lost_lock not set")
    case.check(await case.read(LOL_COUNT) == losses + 1, "LOL_COUNT did not count the loss once")
    await case.write(STATUS, LOST_LOCK)
    case.check(not await case.read(STATUS) & LOST_LOCK, "lost_lock did not clear on writing 1")


async def relock_from_rail(case, rail, offset=-0.008):
    """A divider unlock with the line run to a rail: by the first band count the held line is back within a tenth of
    a count of the hold level, and the search ends on a band that it can end on from the hold level.

    The band itself is not compared with the first lock's, since the counts start at another phase of
    fb after a restart and the middle channel can end on either of two bands from the hold level alone.
    """
    await case.enable()
    if not await case.lock("first_lock"):
        return
    start = case.time
    case.plant.unlock(offset)
    case.plant.run_to_rail(rail)
    restarted = await case.wait_for(lambda: int(case.dut.vctrl_hold.value) == 1, 3 * 32 / case.fref)
    case.check(restarted is not None, "no restart within three windows after the divider unlocked")
    started = await case.wait_for(lambda: int(case.dut.vco_en.value) == 1, LOCK_TIME)
    case.check(started is not None, "the band search did not start after the loss")
    if restarted is None or started is None:
        return
    # The oscillator's wait and the settling step come before the first count
    await case.cycles(BAND_SETTLE_CYCLES + SETTLE_CYCLES)
    params, band = case.params, int(case.dut.band.value)
    error = case.plant.vctrl - params.hold
    tenth = 0.1 / 128 * params.oscillator(band, params.hold) / params.slope(band, params.hold)
    case.figures["line_error_mv"] = round(error * 1e3, 3)
    case.check(abs(error) < tenth, f"the line is {error * 1e3:.2f} mV from the hold level at the first band count, "
                                   f"more than a tenth of a count ({tenth * 1e3:.2f} mV)")
    await case.lock("relock", since=start)
    _, band = await case.codes()
    case.check(band in case.band_codes(), f"band {band} is not one the search can end on from the hold level ({case.band_codes()})")


async def loss_counted_once(case, offset):
    """With auto_relock off, one loss counts once however many bad windows follow, and nothing reruns."""
    await case.enable(ENABLE)
    if not await case.lock("first_lock"):
        return
    start = case.time
    case.plant.unlock(offset)
    await case.cycles(30 * 32)
    losses = await case.read(LOL_COUNT)
    status = await case.read(STATUS)
    case.figures["lol_count"] = losses
    case.check(losses == 1, f"LOL_COUNT is {losses} after one loss and 30 windows")
    case.check(status & LOST_LOCK and not status & LOCKED, f"STATUS 0x{status:02x} after the loss")
    case.check(not case.locked_now(), "locked high with the divider out of lock")
    case.check(case.step_runs("divider search", start) == [], "a search ran with auto_relock off")


async def lost_reference(case):
    await case.enable()
    if not await case.lock("first_lock"):
        return
    await FallingEdge(case.dut.ref_clk)
    case.harness.stop_reference()
    start = case.time
    fb_cycles = 0
    while fb_cycles < 40:
        await RisingEdge(case.dut.fb_clk)
        fb_cycles += 1
        if not case.locked_now() and "cleared_fb_cycles" not in case.figures:
            case.figures["cleared_fb_cycles"] = fb_cycles
    case.check(not case.locked_now(), "locked still high 40 fb cycles after the reference stopped")
    # Eight quiet fb cycles after the three flops that bring the reference into the fb domain, one
    # more for the lock flag's own flop, and one for the fb edge that falls on the last reference edge
    cleared = case.figures.get("cleared_fb_cycles", 99)
    case.check(12 <= cleared <= 13, f"locked cleared {cleared} fb cycles after the reference stopped, not 12 or 13")
    restarted = case.time
    case.harness.start_reference()
    await case.lock("relock", since=case.time)
    case.check(case.step_runs("divider search", restarted) != [], "no divider search after the reference returned")
    status = await case.read(STATUS)
    case.check(status & LOST_LOCK, "lost_lock not set")
    case.check(await case.read(LOL_COUNT) == 1, "LOL_COUNT did not count the loss once")


async def phase_slip_in_window(case):
    """One cycle of phase_ok low clears locked at its window's end, but is no loss of lock."""
    await case.enable()
    if not await case.lock("first_lock"):
        return
    await case.cycles(40)
    start = case.time
    case.plant.phase_bad_edges.add(case.harness.reference_edges + 1)
    await relock_after_one_bad_window(case, start)
    case.check(await case.read(LOL_COUNT) == 0, "one bad window counted as a loss of lock")
    case.check(case.step_runs("divider search", start) == [], "one bad window reran the searches")


async def count_off_by_one(case, extra):
    """One fb edge swallowed or added for the logic alone, so phase_ok stays good and only the count sees it."""
    await case.enable()
    if not await case.lock("first_lock"):
        return
    await case.cycles(40)
    start = case.time
    case.harness.edit_fb(extra)
    await relock_after_one_bad_window(case, start)
    case.check(await case.read(LOL_COUNT) == 0, "one bad window counted as a loss of lock")


async def dead_oscillator(case, offset):
    case.plant.vco_dead = True
    case.plant.dead_offset = offset
    await must_fail(case, "vco_fail")
    await case.cycles(32 * 16)
    case.check(not case.ever_locked(), "locked was set")
    case.figures["band_count"] = await case.read(BAND_COUNT)


async def acquisition_never_locks(case):
    """Acquisitions that time out on a middle band rerun both searches, and park after the third."""
    flags = await must_fail(case, "acquire_fail", limit=0.8 * case.planned.limit_cycles / case.fref)
    searches = case.step_runs("divider search", case.enabled_at)
    acquisitions = case.step_runs("acquire or track", case.enabled_at)
    case.figures.update(searches=len(searches), acquisitions=len(acquisitions))
    case.check(len(acquisitions) == ACQUIRE_ATTEMPTS, f"{len(acquisitions)} acquisitions, not {ACQUIRE_ATTEMPTS}")
    case.check(len(searches) == ACQUIRE_ATTEMPTS, f"{len(searches)} divider searches, not {ACQUIRE_ATTEMPTS}")
    band = await case.read(BAND_CODE)
    case.check(0 < band < 7, f"acquired on band {band}, an end band")
    return flags


async def timeouts_cleared_by_lock(case):
    """Two timeouts, a lock, a loss and one more timeout: the count of timeouts starts again at lock."""
    plant = case.plant
    plant.phase_never_ok = True
    await case.enable()
    found = await case.wait_for(lambda: len(case.step_runs("acquire or track", case.enabled_at)) == 3, 3 * LOCK_TIME)
    case.check(found is not None, "no third acquisition after two timeouts")
    plant.phase_never_ok = False
    if not await case.lock("first_lock", since=found):
        return
    start = case.time
    plant.unlock(-0.008)
    plant.phase_never_ok = True
    found = await case.wait_for(lambda: case.step_runs("divider search", start) != []
                                and case.steps[-1][0] == "divider search" and len(case.step_runs("acquire or track", start)) == 1,
                                3 * LOCK_TIME)
    case.check(found is not None, "no search again after the acquisition that followed the loss")
    plant.phase_never_ok = False
    await case.lock("relock", since=found)
    flags = await case.flags()
    case.check(not flags, f"flags {sorted(flags)} after one timeout that followed a lock")


async def loss_count_saturates(case):
    """256 losses of lock with auto_relock off, each ended by lock again: LOL_COUNT stops at 255."""
    await case.enable(ENABLE)
    if not await case.lock("first_lock"):
        return
    counts = []
    for loss in range(256):
        case.plant.phase_bad_edges.update(range(case.harness.reference_edges + 1, case.harness.reference_edges + 70))
        await case.cycles(70)
        found = await case.wait_for(case.locked_now, 4 * 32 / case.fref)
        if found is None:
            case.check(False, f"no lock again after loss {loss + 1}")
            return
        if loss in (0, 1, 2, 253, 254, 255):
            counts.append(await case.read(LOL_COUNT))
    case.figures["lol_counts"] = "/".join(map(str, counts))
    case.check(counts == [1, 2, 3, 254, 255, 255], f"LOL_COUNT read {counts} after losses 1, 2, 3, 254, 255 and 256")


async def writes_during_search(case):
    await case.enable()
    dut = case.dut
    # Halfway through the third step's count, so the search itself leaves the codes alone
    await case.cycles(STARTUP_CYCLES + 2 * 68 + 30)
    trim, band = int(dut.ilfd_trim.value), int(dut.band.value)
    status = await case.read(STATUS)
    case.check(status & BUSY, "busy not set during the divider search")
    await case.write(ILFD_CODE, trim ^ 7)
    await case.write(BAND_CODE, band ^ 6)
    await case.cycles(2)
    case.check(int(dut.ilfd_trim.value) == trim, "a write moved the trim code during its search")
    case.check(int(dut.band.value) == band, "a write moved the band code during the divider search")

    # In the band search's first count, which leaves band 3 alone for 128 cycles
    found = await case.wait_for(lambda: int(dut.vco_en.value) == 1, LOCK_TIME)
    case.check(found is not None, "the band search did not start")
    await case.cycles(48 + 30)
    trim, band = int(dut.ilfd_trim.value), int(dut.band.value)
    await case.write(BAND_CODE, band ^ 5)
    await case.write(ILFD_CODE, trim ^ 9)
    await case.cycles(2)
    case.check(int(dut.band.value) == band, "a write moved the band code during its search")
    case.check(int(dut.ilfd_trim.value) == trim, "a write moved the trim code during the band search")
    if await case.lock():
        trim, band = await case.codes()
        case.check(trim in case.divider_codes(), f"trim {trim} is not one the search can end on ({case.divider_codes()})")
        case.check(band in case.band_codes(), f"band {band} is not one the search can end on ({case.band_codes()})")


async def enable_dropped(case):
    """enable written 0 in the divider search, the band search and acquisition stops the loop each time."""
    dut = case.dut
    for step in ("divider search", "band search or park", "acquire or track"):
        await case.enable()
        found = await case.wait_for(lambda: case.steps[-1][0] == step, LOCK_TIME)
        case.check(found is not None, f"the {step} did not start")
        await case.cycles(20)
        await case.write(CTRL, AUTO_RELOCK)
        await case.cycles(4)
        controls = tuple(int(getattr(dut, name).value) for name in CONTROLS)
        case.check(controls == (0, 0, 0, 0, 1), f"controls {controls} after enable fell in the {step}")
        await case.cycles(200)
        case.check(case.steps[-1][0] == "idle" and case.steps[-1][1] >= 200, f"left idle after the {step}")
        case.check(not await case.read(STATUS) & BUSY, f"busy after enable fell in the {step}")
        case.check(not case.locked_now(), f"locked after enable fell in the {step}")
    await case.enable()
    if await case.lock():
        await case.codes()
    case.check(not await case.flags(), f"flags {await case.flags()}")


async def clear_meets_new_event(case):
    """Writing 1 to clear ilfd_fail in the very cycle that raises it leaves the flag set."""
    dut = case.dut
    await case.enable()
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 1, 0, STATUS
    end = case.time + 0.8 * case.planned.limit_cycles / case.fref
    busy_seen = False
    while case.time < end:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        busy = int(dut.prdata.value) & BUSY
        busy_seen = busy_seen or busy
        if busy_seen and not busy:
            break
    case.check(busy_seen and case.time < end, "the search never parked")
    # busy falls on the edge that raises the sequencer's flag, and the register takes it on the next
    await FallingEdge(dut.ref_clk)
    dut.pwrite.value, dut.pwdata.value = 1, ILFD_FAIL
    await FallingEdge(dut.ref_clk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    flags = await case.flags()
    case.figures["flags"] = " ".join(sorted(flags)) or "none"
    case.check(flags == {"ilfd_fail"}, f"flags {sorted(flags)} after a clear in the cycle of the event")
    await case.write(STATUS, ILFD_FAIL)
    case.check(not await case.flags(), "ilfd_fail did not clear on a later write")


async def manual(case):
    trim, band = min(case.divider_codes()), min(case.band_codes())
    await case.write(ILFD_CODE, trim)
    await case.write(BAND_CODE, band)
    await case.enable(ENABLE | MANUAL | AUTO_RELOCK)
    started = await case.wait_for(lambda: int(case.dut.vco_en.value) == 1, 80 / case.fref)
    case.check(started is not None, "the oscillator did not start within 80 cycles, so a search ran")
    await case.lock(limit=(48 + 3 * 256 + 32 * 4) / case.fref)
    case.check((await case.read(ILFD_CODE), await case.read(BAND_CODE)) == (trim, band), "written codes changed")
    case.check(int(case.dut.ilfd_trim.value) == trim and int(case.dut.band.value) == band, "outputs differ from the written codes")


BODIES = {
    "channel": channel, "outside_channel": outside_channel, "must_fail": must_fail, "divider_fails": divider_fails,
    "confirm_count": confirm_count, "straddle": straddle, "unlock": unlock, "relock_from_rail": relock_from_rail,
    "loss_counted_once": loss_counted_once,
    "lost_reference": lost_reference, "phase_slip_in_window": phase_slip_in_window,
    "count_off_by_one": count_off_by_one, "dead_oscillator": dead_oscillator,
    "acquisition_never_locks": acquisition_never_locks, "writes_during_search": writes_during_search,
    "enable_dropped": enable_dropped, "clear_meets_new_event": clear_meets_new_event, "manual": manual,
    "timeouts_cleared_by_lock": timeouts_cleared_by_lock, "loss_count_saturates": loss_count_saturates,
}


@cocotb.test()
async def reset_outputs(dut):
    """Every output known during and after reset, with the bus idle and both clocks running."""
    unknown = set()
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ref_clk", "fb_clk", "phase_ok"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0

    def look():
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    await Timer(20, "ns")
    look()
    dut.rst_n.value = 1
    for cycle in range(40):
        dut.ref_clk.value = 1
        dut.fb_clk.value = cycle % 2
        await Timer(5, "ns")
        look()
        dut.ref_clk.value = 0
        await Timer(5, "ns")
        look()
    for address in range(16):
        dut.psel.value, dut.paddr.value = 1, address
        await Timer(1, "ns")
        look()
    dut.psel.value = 0
    write_results({"unknown_outputs": sorted(unknown)}, "reset")
    assert not unknown, f"unknown outputs after reset: {sorted(unknown)}"


@cocotb.test()
async def loop_cases(dut):
    """Every planned case of this build; a failed check is recorded, and the next case runs."""
    for planned in case_plan.plan(CORNERS, ONLY):
        if planned.build != BUILD:
            continue
        case = Case(dut, planned)
        started = None
        try:
            await case.start()
            started = case.time
            body = BODIES[planned.body](case, **planned.arguments)
            await with_timeout(cocotb.start_soon(body), round(planned.limit_cycles / planned.fref * 1e12), "ps")
        except SimTimeoutError:
            case.failures.append(f"past its limit of {planned.limit_cycles} reference cycles")
        except Exception as error:
            case.failures.append(f"{type(error).__name__}: {error}")
            dut._log.error(traceback.format_exc())
        finally:
            case.stop()
        if started is not None:
            case.figures["cycles"] = round((case.time - started) * planned.fref)
        result = planned.record() | {"passed": not case.failures, "failures": case.failures, "figures": case.figures}
        write_results(result, "cases")
        dut._log.info(f"{planned.corner} {planned.name}: {'pass' if not case.failures else 'FAIL ' + '; '.join(case.failures)} {case.figures}")
    write_results(True, "complete")


def write_results(entry, key):
    data = json.loads(RESULTS.read_text()) if RESULTS.exists() else {"cases": []}
    if key == "cases":
        data.setdefault("cases", []).append(entry)
    else:
        data[key] = entry
    RESULTS.write_text(json.dumps(data, indent=1))
