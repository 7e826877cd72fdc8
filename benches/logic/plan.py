"""Cases of the logic bench, listed before any is simulated."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import plant as plant_model

SEQUENCER = Path(__file__).resolve().parents[2] / "rtl" / "sequencer.sv"

CHANNELS = (45.8e6, 48.0e6)
MIDDLE = 46.9e6

# Reference cycles each kind of case may take: lock within 30 us at 48 MHz is 1440 cycles, and
# ten lock windows after it 320
LOCK_CYCLES = 1440
HELD_CYCLES = 320
LIMITS = {
    "channel": LOCK_CYCLES + HELD_CYCLES + 200,
    "must_fail": 3600,
    "divider_fails": 3600 + LOCK_CYCLES + HELD_CYCLES + 600,
    "confirm_count": 2 * LOCK_CYCLES + HELD_CYCLES,
    "straddle": LOCK_CYCLES + HELD_CYCLES + 200,
    "unlock": 2 * (LOCK_CYCLES + HELD_CYCLES) + 400,
    "relock_from_rail": 2 * (LOCK_CYCLES + HELD_CYCLES) + 400,
    "loss_counted_once": LOCK_CYCLES + HELD_CYCLES + 40 * 32,
    "lost_reference": 2 * (LOCK_CYCLES + HELD_CYCLES) + 400,
    "dead_oscillator": 3600 + 32 * 16 + 200,
    "writes_during_search": LOCK_CYCLES + HELD_CYCLES + 400,
    "manual": 48 + 3 * 256 + 4 * 32 + HELD_CYCLES + 200,
    "acquisition_never_locks": 3 * LOCK_CYCLES + 600,
    "phase_slip_in_window": LOCK_CYCLES + HELD_CYCLES + 12 * 32,
    "count_off_by_one": LOCK_CYCLES + HELD_CYCLES + 12 * 32,
    "enable_dropped": 3 * (LOCK_CYCLES + 400) + HELD_CYCLES,
    "clear_meets_new_event": 3600,
    "outside_channel": LOCK_CYCLES + HELD_CYCLES + 200,
    "timeouts_cleared_by_lock": 5 * LOCK_CYCLES + 2 * HELD_CYCLES,
    "loss_count_saturates": LOCK_CYCLES + HELD_CYCLES + 256 * 200,
}


@dataclass(frozen=True)
class Planned:
    corner: str
    name: str
    fref: float
    body: str
    options: dict = field(default_factory=dict)
    arguments: dict = field(default_factory=dict)
    build: str = "default"

    @property
    def limit_cycles(self):
        return LIMITS[self.body]

    def record(self):
        return {"corner": self.corner, "name": self.name, "fref_mhz": round(self.fref / 1e6, 4),
                "build": self.build, "limit_cycles": self.limit_cycles}


# Builds of the RTL: the product, and one with a lock window of 31 cycles, which shows that the
# window's length comes from its parameter and not from a counter's wrap
BUILDS = {"default": {}, "window31": {"LockWindow": 31}}


def trim_window(path=SEQUENCER):
    """The trim search's count window in reference cycles, the RTL's TrimWindow."""
    found = re.search(r"localparam\s+int\s+TrimWindow\s*=\s*(\d+)\s*;", Path(path).read_text())
    if not found:
        raise ValueError(f"{path} defines no TrimWindow")
    return int(found[1])


def out_of_range_flags(params, fref, end_band):
    """The flags a reference beyond the oscillator's reach may raise, from the plant's own rules.

    A divider that cannot be centred flags ilfd_fail. Otherwise the trim search ends on a code
    whose count reaches the window, and a code one count short reaches it by phase, so more than
    one code may be where it ends. At each such code, if the end band at the hold level pulls the
    divider into lock, the search ends there and acquisition times out on it (band_fail); if no
    band pulls it, every count is flat (vco_fail, the oscillator dead or the reference beyond its
    reach).
    """
    target = 16 * fref
    codes = params.divider
    if target < codes[0] * (1 - 1.5 / 64) or target > codes[-1] * (1 + 1.5 / 64):
        return ("ilfd_fail",)
    window = trim_window()
    reached = [code for code, hertz in enumerate(codes) if hertz * window / target > window - 1]
    always = [code for code, hertz in enumerate(codes) if hertz >= target]
    ends = range(reached[0], (always[0] if always else len(codes) - 1) + 1)
    tank = params.oscillator(end_band, params.hold)
    flags = {"band_fail" if abs(tank / 2 - codes[code]) <= plant_model.LOCK_RANGE * tank / 2 else "vco_fail"
             for code in ends}
    return tuple(sorted(flags))


def cases(corner):
    """Every case at one corner."""
    params = plant_model.Parameters(corner)
    hold = params.hold
    bottom = params.oscillator(0, plant_model.WINDOW[0]) / 32
    top = params.oscillator(7, plant_model.WINDOW[1]) / 32
    target = 16 * MIDDLE
    listed = []
    add = lambda *args, **kwargs: listed.append(Planned(corner, *args, **kwargs))

    for fref in CHANNELS:
        label = f"{fref / 1e6:.1f}".replace(".", "p")
        add(f"channel_{label}mhz", fref, "channel")

    # Just outside the channel but inside the oscillator's reach, which the logic cannot tell apart
    add("reference_48p5mhz", 48.5e6, "outside_channel")

    # References beyond the oscillator's reach
    for name, fref, end_band in (("reference_below_oscillator", 0.97 * bottom, 0),
                                 ("reference_above_oscillator", 1.03 * top, 7)):
        add(name, fref, "must_fail", arguments={"expected": out_of_range_flags(params, fref, end_band)})

    # The target 2 % beyond an end band at the hold level, so the search ends on that band, and a
    # detector that never reports the phase inside its window, so acquisition times out there. At
    # 1 % the end band's count at ss_hot sat within a count of the divider's free-running one.
    for band, share in ((0, 0.98), (7, 1.02)):
        scale = 32 * MIDDLE / (share * params.oscillator(band, hold))
        add(f"end_band_{band}_cannot_acquire", MIDDLE, "must_fail",
            {"oscillator_scale": scale, "phase_never_ok": True}, {"expected": "band_fail"})

    add("divider_too_slow", MIDDLE, "divider_fails", {"divider_scale": 0.95 * target / params.divider[63]})
    add("divider_too_fast", MIDDLE, "divider_fails", {"divider_scale": 1.05 * target / params.divider[0]})

    # Code 63 short of the target by two counts and by one in 64: the confirming count flags the
    # first and accepts the second. The 0.05 keeps each count off the edge of the next.
    for short in (2, 1):
        scale = (64 - short + 0.05) / 64 * target / params.divider[63]
        add(f"divider_short_by_{short}_counts", MIDDLE, "confirm_count", {"divider_scale": scale},
            {"short": short})

    for band, share, name in ((0, 1.02, "end_band_0_below_preset"), (7, 0.98, "end_band_7_above_preset")):
        scale = share * 32 * MIDDLE / params.oscillator(band, hold)
        add(name, MIDDLE, "channel", {"oscillator_scale": scale})

    # Divider pulled off the target once the oscillator runs, so that every band the search counts
    # leaves it free-running and only the end bands decide. Pulled 0.5 % high, band 3 reads as
    # reaching the target and the search walks away from band 7. On the band 0 side the pull is
    # 3 % low, because the lock range is a share of the tank and band 3 still reads up to 1 % low
    # from the settling varactor bias, and at ff_cold a 2 % pull left it locked for part of its count.
    for band, share, pull in ((0, 1.02, -0.03), (7, 0.98, 0.005)):
        scale = share * 32 * MIDDLE / params.oscillator(band, hold)
        add(f"end_band_{band}_flat_search", MIDDLE, "channel", {"oscillator_scale": scale, "pulled_offset": pull})

    # Band 3 is counted first, right after vco_en, so an unsettled varactor bias reads it low
    add("first_band_just_above_target", MIDDLE, "channel",
        {"oscillator_scale": 1.005 * 32 * MIDDLE / params.oscillator(3, hold)})

    # Bands about 1 % apart, a little over one count in 128, with the target between bands 4 and 5
    # so that the search counts bands 3, 5 and 4. Their counts span two or three, and the search
    # must still read them as a live oscillator with three counts.
    compression = 0.45
    compressed = [params.oscillator(3, hold) + compression * (params.oscillator(band, hold) - params.oscillator(3, hold))
                  for band in (4, 5)]
    add("weak_band_steps", MIDDLE, "channel",
        {"band_compression": compression, "oscillator_scale": 32 * MIDDLE / (sum(compressed) / 2)}, {"band_counts": 3})

    straddled = 40
    scale = target / (params.divider[straddled] * params.divider[straddled + 1]) ** 0.5
    add("codes_straddling_target", MIDDLE, "straddle", {"divider_scale": scale}, {"low_code": straddled})

    for offset in (-0.008, 0.008):
        add(f"divider_unlocks_{offset * 100:+.1f}pct", MIDDLE, "unlock", arguments={"offset": offset})
    add("loss_counted_once_without_relock", MIDDLE, "loss_counted_once", arguments={"offset": -0.008})

    # After a loss of lock the pump has run the line to a rail, and the held line must be back at the
    # hold level by the first band count
    for label, rail in (("0v", 0.0), ("vdd", params.vdd)):
        add(f"relock_from_{label}", MIDDLE, "relock_from_rail", arguments={"rail": rail})
    add("reference_lost", MIDDLE, "lost_reference")
    add("phase_slip_in_one_cycle", MIDDLE, "phase_slip_in_window")
    for extra in (-1, 1):
        add(f"window_counts_{32 + extra}", MIDDLE, "count_off_by_one", arguments={"extra": extra})

    for offset in (0.0, 0.001, -0.001, 0.005, -0.005):
        add(f"dead_oscillator_{offset * 100:+.1f}pct", MIDDLE, "dead_oscillator", arguments={"offset": offset})
    add("acquisition_never_locks", MIDDLE, "acquisition_never_locks", {"phase_never_ok": True})

    add("writes_during_search", MIDDLE, "writes_during_search")
    add("enable_dropped_in_each_step", MIDDLE, "enable_dropped")
    add("clear_meets_new_event", MIDDLE, "clear_meets_new_event",
        {"divider_scale": 0.95 * target / params.divider[63]})
    add("manual_codes", MIDDLE, "manual")

    # The logic is the same at every corner, so these long ones run at tt alone
    if corner == "tt":
        add("lock_window_31", MIDDLE, "channel", build="window31")
        add("timeouts_cleared_by_lock", MIDDLE, "timeouts_cleared_by_lock")
        add("loss_count_saturates", MIDDLE, "loss_count_saturates")
    return listed


def plan(corners, only=()):
    """Every planned case over the corners, or only those named."""
    planned = [case for corner in corners for case in cases(corner)]
    return [case for case in planned if not only or case.name in only]
