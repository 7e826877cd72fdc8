"""cocotb cases for the logic around the plant, and the reset test."""

import heapq
import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import plant as plant_model
from sahclk import search

CORNERS = os.environ.get("LOGIC_CORNERS", "tt ss_hot ff_cold").split()
ONLY = os.environ.get("LOGIC_CASES", "").split()
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
CHANNELS = (45.8e6, 48.0e6)
MIDDLE = 46.9e6
LOCK_TIME = 30e-6
HOLD_WINDOWS = 10

CTRL, STATUS, ILFD_CODE, BAND_CODE, ILFD_COUNT, BAND_COUNT, LOL_COUNT = range(7)
ENABLE, MANUAL, AUTO_RELOCK = 1, 2, 4
LOCKED, BUSY, ILFD_FAIL, BAND_FAIL, VCO_FAIL, LOST_LOCK = (1 << bit for bit in range(6))
FLAGS = {"ilfd_fail": ILFD_FAIL, "band_fail": BAND_FAIL, "vco_fail": VCO_FAIL}

OUTPUTS = ["prdata", "bias_en", "vco_en", "inj_en", "pfd_en", "vctrl_hold", "ilfd_trim", "band", "locked"]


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
        self.stopped_at = None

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
                dut.fb_clk.value = 1
                self.fb_edges += 1
                cycle = 1 / frequency
                self.last_fb, self.next_fb = time, time + cycle + self.plant.jitter()
                self.schedule(time + cycle / 2, "fb_fall")
                self.schedule(self.next_fb, "fb_rise")
            elif kind == "fb_fall":
                dut.fb_clk.value = 0


class Case:
    """One case: its harness, the bus, and the checks it has failed."""

    def __init__(self, dut, corner, name, fref, **plant_options):
        self.dut, self.corner, self.name, self.fref = dut, corner, name, fref
        self.params = plant_model.Parameters(corner)
        self.plant = plant_model.Plant(self.params, fref, **plant_options)
        self.harness = Harness(dut, self.plant, fref)
        self.failures = []
        self.figures = {}
        self.task = None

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
        self.task = cocotb.start_soon(self.harness.run())
        await self.cycles(4)

    def stop(self):
        if self.task is not None:
            self.task.cancel()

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


# Cases
async def channel(case):
    await case.enable()
    if await case.lock():
        trim, band = await case.codes()
        case.check(trim in case.divider_codes(), f"trim {trim} is not one the search can end on ({case.divider_codes()})")
        case.check(band in case.band_codes(), f"band {band} is not one the search can end on ({case.band_codes()})")
    case.check(not await case.flags(), f"flags {await case.flags()}")


async def must_fail(case, limit=60e-6):
    await case.enable()
    end = case.time + limit
    while case.time < end and not await case.flags():
        await case.cycles(64)
    flags = await case.flags()
    case.figures["flags"] = " ".join(sorted(flags)) or "none"
    case.check(bool(flags), "no failure flagged")
    case.check(not case.ever_locked(), "locked was set")
    if flags:
        await case.cycles(8)
        dut = case.dut
        case.check(int(dut.vctrl_hold.value) == 1 and int(dut.pfd_en.value) == 0, "not parked with the line held")
    return flags


async def divider_fails(case):
    flags = await must_fail(case)
    case.check("ilfd_fail" in flags, f"ilfd_fail not among the flags {sorted(flags)}")
    case.figures["trim"] = await case.read(ILFD_CODE)
    case.figures["ilfd_count"] = await case.read(ILFD_COUNT)

    # Parked until enable is written again; the flags clear by writing 1
    await case.cycles(256)
    case.check(int(case.dut.vctrl_hold.value) == 1 and not await case.read(STATUS) & BUSY, "left the park by itself")
    await case.write(STATUS, ILFD_FAIL | BAND_FAIL | VCO_FAIL | LOST_LOCK)
    case.check(not await case.flags(), "flags did not clear on writing 1")
    case.plant.divider_scale = 1.0
    await case.enable()
    await case.lock("restart")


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
    status = await case.read(STATUS)
    case.check(status & LOST_LOCK, "lost_lock not set")
    case.check(await case.read(LOL_COUNT) == losses + 1, "LOL_COUNT did not count the loss")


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
    # Eight quiet cycles after the three flip-flops that bring the reference into the fb domain,
    # and one more for the half cycle between the last reference edge and the stop
    case.check(case.figures.get("cleared_fb_cycles", 99) <= 13, "locked took more than 13 fb cycles to clear")
    case.harness.start_reference()
    await case.lock("relock", since=case.time)
    status = await case.read(STATUS)
    case.check(status & LOST_LOCK, "lost_lock not set")
    case.check(await case.read(LOL_COUNT) >= 1, "LOL_COUNT did not count the loss")


async def dead_oscillator(case, offset):
    case.plant.vco_dead = True
    case.plant.dead_offset = offset
    flags = await must_fail(case)
    case.check(flags == {"vco_fail"}, f"flags {sorted(flags)}, not vco_fail alone")
    await case.cycles(32 * 16)
    case.check(not case.ever_locked(), "locked was set")
    case.figures["band_count"] = await case.read(BAND_COUNT)


async def writes_during_search(case):
    await case.enable()
    # Halfway through the third step's count, so the search itself leaves the code alone
    await case.cycles(48 + 2 * 68 + 30)
    dut = case.dut
    before = int(dut.ilfd_trim.value)
    status = await case.read(STATUS)
    case.check(status & BUSY, "busy not set during the divider search")
    await case.write(ILFD_CODE, 7)
    await case.write(BAND_CODE, 6)
    await case.cycles(2)
    case.check(int(dut.ilfd_trim.value) == before, "a write moved the trim code during its search")
    await case.cycles(6 * 68)
    await case.write(CTRL, ENABLE | AUTO_RELOCK)
    await case.write(ILFD_CODE, 9)
    await case.cycles(2)
    case.check(int(dut.ilfd_trim.value) != 9 or 9 in case.divider_codes(), "a write moved the trim during the band search")
    await channel_tail(case)


async def channel_tail(case):
    if await case.lock():
        trim, band = await case.codes()
        case.check(trim in case.divider_codes(), f"trim {trim} is not one the search can end on ({case.divider_codes()})")
        case.check(band in case.band_codes(), f"band {band} is not one the search can end on ({case.band_codes()})")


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


def cases(corner):
    """Every case at one corner, as (name, reference, plant options, coroutine)."""
    params = plant_model.Parameters(corner)
    hold = params.hold
    bottom = params.oscillator(0, plant_model.WINDOW[0]) / 32
    top = params.oscillator(7, plant_model.WINDOW[1]) / 32
    listed = []
    for fref in CHANNELS:
        label = f"{fref / 1e6:.1f}".replace(".", "p")
        listed.append((f"channel_{label}mhz", fref, {}, channel))
    listed.append(("reference_below_oscillator", 0.97 * bottom, {}, must_fail))
    listed.append(("reference_above_oscillator", 1.03 * top, {}, must_fail))
    target = 16 * MIDDLE
    listed.append(("divider_too_slow", MIDDLE, {"divider_scale": 0.95 * target / params.divider[63]}, divider_fails))
    listed.append(("divider_too_fast", MIDDLE, {"divider_scale": 1.05 * target / params.divider[0]}, divider_fails))
    for band, share, name in ((0, 1.02, "end_band_0_below_preset"), (7, 0.98, "end_band_7_above_preset")):
        scale = share * 32 * MIDDLE / params.oscillator(band, hold)
        listed.append((name, MIDDLE, {"oscillator_scale": scale}, channel))
    # Divider pulled off the target once the oscillator runs, so that every band the search counts
    # leaves it free-running and only the end bands decide. Pulled 0.5 % high, band 3 reads as
    # reaching the target and the search walks away from band 7. On the band 0 side the pull is
    # 3 % low, because the lock range is a share of the tank and band 3 still reads up to 1 % low
    # from the settling varactor bias, and at ff_cold a 2 % pull left it locked for part of its count.
    for band, share, pull in ((0, 1.02, -0.03), (7, 0.98, 0.005)):
        scale = share * 32 * MIDDLE / params.oscillator(band, hold)
        listed.append((f"end_band_{band}_flat_search", MIDDLE, {"oscillator_scale": scale, "pulled_offset": pull}, channel))
    # Band 3 is counted first, right after vco_en, so an unsettled varactor bias reads it low
    scale = 1.005 * 32 * MIDDLE / params.oscillator(3, hold)
    listed.append(("first_band_just_above_target", MIDDLE, {"oscillator_scale": scale}, channel))
    straddled = 40
    scale = target / (params.divider[straddled] * params.divider[straddled + 1]) ** 0.5
    listed.append(("codes_straddling_target", MIDDLE, {"divider_scale": scale},
                   lambda case: straddle(case, straddled)))
    for offset in (-0.008, 0.008):
        listed.append((f"divider_unlocks_{offset * 100:+.1f}pct", MIDDLE, {}, lambda case, offset=offset: unlock(case, offset)))
    listed.append(("reference_lost", MIDDLE, {}, lost_reference))
    for offset in (0.0, 0.001, -0.001, 0.005, -0.005):
        listed.append((f"dead_oscillator_{offset * 100:+.1f}pct", MIDDLE, {},
                       lambda case, offset=offset: dead_oscillator(case, offset)))
    listed.append(("writes_during_search", MIDDLE, {}, writes_during_search))
    listed.append(("manual_codes", MIDDLE, {}, manual))
    return listed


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
    """Every case at every corner; a failed check is recorded, and the next case runs."""
    for corner in CORNERS:
        for name, fref, options, body in cases(corner):
            if ONLY and name not in ONLY:
                continue
            case = Case(dut, corner, name, fref, **options)
            try:
                await case.start()
                await body(case)
            except Exception as error:
                case.failures.append(f"{type(error).__name__}: {error}")
                dut._log.error(traceback.format_exc())
            finally:
                case.stop()
            result = {"corner": corner, "name": name, "fref_mhz": round(fref / 1e6, 4),
                      "passed": not case.failures, "failures": case.failures, "figures": case.figures}
            write_results(result, "cases")
            dut._log.info(f"{corner} {name}: {'pass' if not case.failures else 'FAIL ' + '; '.join(case.failures)} {case.figures}")
    write_results(True, "complete")


def write_results(entry, key):
    data = json.loads(RESULTS.read_text()) if RESULTS.exists() else {"cases": []}
    if key == "cases":
        data.setdefault("cases", []).append(entry)
    else:
        data[key] = entry
    RESULTS.write_text(json.dumps(data, indent=1))
