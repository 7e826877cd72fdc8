"""Start-up, both calibration searches and acquisition, replayed on every path the sequencer can take."""

import math
import re
from dataclasses import dataclass, field
import pathlib

import numpy as np

from .step import Plant, Run

RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl"

# Constants of the sequencer that set its path lengths, and the top's overrides of them
SEQUENCER_CONSTANTS = ("StartupCycles", "BandSettleCycles", "AcquireCycles", "AcquireAttempts", "LockWindow",
                       "SettleCycles", "TrimWindow", "BandWindow", "ConfirmStep")
TOP_CONSTANTS = ("BandSettleCycles", "LockWindow")


class SequencerError(ValueError):
    """RTL whose constants cannot be read, or a sequence that cannot be replayed."""


def rtl_constants(folder=RTL):
    """The sequencer's constants as the logic is built, its own defaults overridden by the top's."""

    def read(path, names):
        text = pathlib.Path(path).read_text()
        found = {}
        for name in names:
            matches = re.findall(rf"^\s*(?:parameter|localparam)\s+int\s+{name}\s*=\s*(\d+)\s*[,;]?\s*$", text, re.M)
            if len(matches) != 1:
                raise SequencerError(f"{path} declares {name} {len(matches)} times")
            found[name] = int(matches[0])
        return found

    constants = read(pathlib.Path(folder) / "sequencer.sv", SEQUENCER_CONSTANTS)
    constants.update(read(pathlib.Path(folder) / "sahclk_logic.sv", TOP_CONSTANTS))
    widths = {}
    for name, path, signal in (("trim_bits", "sequencer.sv", "ilfd_trim"), ("band_bits", "sequencer.sv", "band"),
                               ("locked_sync", "sahclk_logic.sv", "locked_sync")):
        matches = re.findall(rf"^\s*(?:output\s+)?logic\s+\[(\d+):0\]\s+{signal}\s*[,;]", (pathlib.Path(folder) / path).read_text(), re.M)
        if len(matches) != 1:
            raise SequencerError(f"{path} declares {signal} {len(matches)} times")
        widths[name] = int(matches[0]) + 1
    constants.update(widths)
    return constants


CONSTANTS = rtl_constants()
if CONSTANTS["ConfirmStep"] != CONSTANTS["trim_bits"]:
    raise SequencerError("the sequencer confirms its end trim code at a step other than the last of its search")
START_CYCLES = CONSTANTS["StartupCycles"]
SETTLE_CYCLES = CONSTANTS["SettleCycles"]
BAND_SETTLE_CYCLES = CONSTANTS["BandSettleCycles"]
DIVIDER_WINDOW, DIVIDER_BITS = CONSTANTS["TrimWindow"], CONSTANTS["trim_bits"]
BAND_WINDOW, BAND_BITS = CONSTANTS["BandWindow"], CONSTANTS["band_bits"]
LOCK_WINDOW, GOOD_WINDOWS = CONSTANTS["LockWindow"], 2
ACQUIRE_CYCLES, ACQUIRE_ATTEMPTS = CONSTANTS["AcquireCycles"], CONSTANTS["AcquireAttempts"]
CONFIRM_TOLERANCE = 1

# The converter's lock flag follows the sequencer's through the fb-domain synchroniser and its own flop
LOCKED_FLAG_CYCLES = CONSTANTS["locked_sync"] + 1

# Hold ties the control line to the pump's vmid divider, 57 over 121 of vdd
HOLD_SHARE = 0.471

# The phase_ok window is taken as its narrowest figure in the plan (ff_cold), since the
# detector's window is not measured here
PHASE_OK_WINDOW = 0.9e-9

# The divider follows half the tank within the plan's budget of its injection range, each side
# of its free-running frequency, and free-runs beyond it. The model bench does not walk the real
# range, so the budget stands in for it; a narrower range only makes flat band counts likelier.
DIVIDER_LOCK_RANGE = 0.085

# Starting phases of the free-running divider when hold is released, as shares of a period
START_PHASES = (0.0, 0.25, 0.5, 0.75)

PARKS = ("ilfd_fail", "vco_fail", "band_fail", "acquire_fail")


def counts(ratio, window):
    """Counts that a window can give for feedback at ratio times the reference, over the starting phase."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise SequencerError(f"the frequency ratio must be positive and finite, not {ratio}")
    product = window * ratio
    low = math.floor(product)
    return (low,) if product == low else (low, low + 1)


@dataclass
class Curves:
    """Measured block curves the sequence runs on.

    divider: trim code to the ring's free-running frequency (Hz) with the
    oscillator off. bands: band to its settled tuning curve. settle_cycles:
    the wait from vco_en to the first band count, in reference cycles.
    """
    divider: dict
    bands: dict
    vdd: float
    settle_cycles: int
    measure: object = None       # called with a code the divider search visits but the dict lacks
    lock_range: float = DIVIDER_LOCK_RANGE

    def free_running(self, code):
        if code not in self.divider:
            if self.measure is None:
                raise KeyError(f"no free-running frequency for trim code {code}")
            self.divider[code] = self.measure(code)
        return self.divider[code]

    def divider_ratio(self, code, fref):
        return self.free_running(code) / 16 / fref

    def band_ratio(self, band, fref, trim=None):
        """Counted frequency over the reference in a band at the held voltage.

        With a trim code the divider free-runs when half the tank lies beyond
        its injection range; without one it always follows.
        """
        tank = self.bands[band].frequency(HOLD_SHARE * self.vdd)
        if trim is not None:
            free = self.free_running(trim)
            if abs(tank / 2 / free - 1) > self.lock_range:
                return free / 16 / fref
        return tank / 32 / fref

    def reaches(self, band, fref):
        frequencies = self.bands[band].frequencies
        return frequencies[0] <= 32 * fref <= frequencies[-1]


def binary_search(ratio, window, bits):
    """Every way the sequencer's search for the lowest code whose count reaches the window can run.

    Each count takes one of its two values by the starting phase. Returns a
    list of (end code, counts taken).
    """
    ends = []

    def walk(low, high, code, taken):
        for count in counts(ratio(code), window):
            reached = count >= window
            next_low, next_high = (low, code) if reached else (code + 1, high)
            if len(taken) + 1 == bits:
                ends.append((next_low, taken + (count,)))
            else:
                walk(next_low, next_high, (next_low + next_high) // 2, taken + (count,))

    top = 2 ** bits - 1
    walk(0, top, top // 2, ())
    return ends


def divider_search(curves, fref):
    """(end code, confirmed, ilfd_fail) for every way the trim search and its confirming count can run."""
    top = 2 ** DIVIDER_BITS - 1
    outcomes = set()
    for code, _ in binary_search(lambda code: curves.divider_ratio(code, fref), DIVIDER_WINDOW, DIVIDER_BITS):
        if code not in (0, top):
            outcomes.add((code, False, False))
            continue
        for count in counts(curves.divider_ratio(code, fref), DIVIDER_WINDOW):
            outcomes.add((code, True, abs(count - DIVIDER_WINDOW) > CONFIRM_TOLERANCE))
    return sorted(outcomes)


def band_search(curves, fref, trim=None):
    """(end band or None for vco_fail, flat) for every way the band search can run at a trim code.

    Three counts spanning under two make the sequencer count both end bands.
    Five such counts are a dead oscillator; otherwise the end band whose
    count departs further from the flat level is taken.
    """
    ratio = lambda band: curves.band_ratio(band, fref, trim)
    top = 2 ** BAND_BITS - 1
    outcomes = set()
    for band, taken in binary_search(ratio, BAND_WINDOW, BAND_BITS):
        if max(taken) - min(taken) >= 2:
            outcomes.add((band, False))
            continue
        level = min(taken) + max(taken)
        for low in counts(ratio(0), BAND_WINDOW):
            for high in counts(ratio(top), BAND_WINDOW):
                every = (*taken, low, high)
                if max(every) - min(every) < 2:
                    outcomes.add((None, True))
                else:
                    outcomes.add((0 if abs(2 * low - level) > abs(2 * high - level) else top, True))
    return sorted(outcomes, key=lambda outcome: (outcome[0] is None, outcome[0] or 0, outcome[1]))


def search_bands(curves, fref):
    """Every band the band search can end on after every way the trim search can end."""
    found = set()
    for trim, _, failed in divider_search(curves, fref):
        if not failed:
            found.update(band for band, _ in band_search(curves, fref, trim) if band is not None)
    return sorted(found)


class HeldTank:
    """A band known only at the held control voltage, which is all that the band search reads."""

    def __init__(self, volts, frequency):
        self.volts, self.hertz = volts, frequency

    def frequency(self, volts):
        if abs(volts - self.volts) > 1e-9:
            raise SequencerError(f"a band measured at {self.volts} V only was read at {volts} V")
        return self.hertz


def held_bands(hold_frequency, divider, vdd, frefs, measure=None):
    """Every band the band search can end on at any of frefs, from each band's held frequency.

    Both searches are replayed: without a trim code, and at each code the trim
    search can end on, where a band beyond the ring's range counts the ring's
    own frequency. hold_frequency maps band to its frequency at the held voltage.
    """
    curves = Curves(divider, {band: HeldTank(HOLD_SHARE * vdd, hertz) for band, hertz in hold_frequency.items()},
                    vdd, 0, measure=measure)
    found = set()
    for fref in frefs:
        found.update(band for band, _ in band_search(curves, fref) if band is not None)
        found.update(search_bands(curves, fref))
    return sorted(found)


def lock_windows(references, feedback, period, window=LOCK_WINDOW):
    """Index of the reference cycle at whose end two good windows in a row set locked, or None.

    A window is good when the feedback count between the falling reference
    edges at its ends is exactly its length and every reference edge in it has
    a feedback edge within the phase_ok window.
    """
    references, feedback = np.asarray(references), np.asarray(feedback)
    good_run = 0
    for start in range(0, references.size - window, window):
        edges = references[start:start + window + 1]
        counted = np.count_nonzero((feedback > edges[0] + period / 2) & (feedback <= edges[-1] + period / 2))
        if feedback.size:
            nearest = np.min(np.abs(feedback[None, :] - edges[:-1, None]), axis=1)
        else:
            nearest = np.full(window, math.inf)
        good = counted == window and np.all(nearest <= PHASE_OK_WINDOW)
        good_run = good_run + 1 if good else 0
        if good_run == GOOD_WINDOWS:
            return start + window
    return None


def acquire(loop, oscillator, hold_volts, start_phase, limit=ACQUIRE_CYCLES, pump=None, rails=None):
    """Cycles from hold release to locked, the filter and varactor bias starting at the held voltage.

    Lock is judged at window ends up to the limit, the sequencer's timeout;
    an acquisition that needs longer returns infinity.
    """
    period = 1 / loop.fref
    plant = Plant(loop, oscillator)
    run = Run(plant, [hold_volts] * 4, -loop.n * start_phase, pump=pump, rails=rails)

    # A window is judged at the edge after its last cycle, so the one ending at the limit needs one edge more
    for chunk in range(0, limit + 1, LOCK_WINDOW):
        references = [(k + 1) * period for k in range(chunk, min(chunk + LOCK_WINDOW, limit + 1))]
        run.advance(references, references[-1] + period / 2)
        locked = lock_windows(run.references, run.feedback, period)
        if locked is not None and locked <= limit:
            return locked
    return math.inf


@dataclass
class Path:
    """One way from enable to lock or to a park."""
    trim: int
    confirmed: bool              # an end trim code counted a seventh time
    band: object = None          # end band, None when parked before acquisition
    flat: bool = False           # both end bands counted after flat counts
    acquisition: float = None    # worst cycles from release to locked over the starting phases
    park: str = None             # one of PARKS, or None for a path that locks
    timeouts: int = 0            # acquisitions timed out before this one, each followed by both searches again

    def divider_cycles(self):
        """Cycles of the trim search, with its confirming count."""
        return (DIVIDER_BITS + self.confirmed) * (SETTLE_CYCLES + DIVIDER_WINDOW)

    def band_cycles(self):
        """Cycles of the band search, with the end bands' counts after flat counts."""
        return (BAND_BITS + 2 * self.flat) * (SETTLE_CYCLES + BAND_WINDOW)

    def search_cycles(self, settle_cycles):
        """Cycles of both searches from the first trim count to the release of hold."""
        if self.park == "ilfd_fail":
            return self.divider_cycles()
        return self.divider_cycles() + settle_cycles + self.band_cycles()

    def cycles(self, settle_cycles):
        """Reference cycles from enable to the converter's lock flag; infinite for a park."""
        if self.park is not None:
            return math.inf
        attempts = self.timeouts + 1
        return (START_CYCLES + attempts * self.search_cycles(settle_cycles) + self.timeouts * ACQUIRE_CYCLES
                + self.acquisition + LOCKED_FLAG_CYCLES)

    def segments(self, settle_cycles):
        """The path's steps in order as (name, cycles), summing to cycles(); None for a park."""
        if self.park is not None:
            return None
        steps = [("start-up", START_CYCLES)]
        for attempt in range(self.timeouts + 1):
            steps += [("divider search", self.divider_cycles()), ("oscillator settling", settle_cycles),
                      ("band search", self.band_cycles())]
            steps.append(("acquisition", ACQUIRE_CYCLES if attempt < self.timeouts else self.acquisition))
        steps.append(("lock flag", LOCKED_FLAG_CYCLES))
        return steps

    @property
    def kinds(self):
        """The sequencer's branches this path takes."""
        found = ["confirmed trim" if self.confirmed else "trim"]
        if self.park != "ilfd_fail":
            found.append("flat bands" if self.flat else "bands")
        if self.timeouts:
            found.append(f"{self.timeouts} timeouts" + (" and reruns" if self.park is None else ""))
        found.append(self.park or "locked")
        return found


@dataclass
class Sequence:
    fref: float
    settle_cycles: int
    paths: list = field(default_factory=list)

    @property
    def lock_cycles(self):
        if not self.paths:
            raise SequencerError(f"no path replayed at {self.fref / 1e6:.2f} MHz")
        return max(path.cycles(self.settle_cycles) for path in self.paths)

    @property
    def lock_time(self):
        return self.lock_cycles / self.fref

    @property
    def bands(self):
        """Every band some path acquires in."""
        return sorted({path.band for path in self.paths if path.band is not None})

    @property
    def parks(self):
        return sorted({path.park for path in self.paths if path.park})

    def describe(self):
        """Which branches occur, each with its number of paths and the cycles of its longest, and where they end."""
        groups = {}
        for path in self.paths:
            groups.setdefault(" > ".join(path.kinds), []).append(path.cycles(self.settle_cycles))
        kinds = [f"{kind} ({len(cycles)} paths" + (f", longest {max(cycles):.0f} cycles)" if math.isfinite(max(cycles)) else ")")
                 for kind, cycles in sorted(groups.items())]
        trims = ", ".join(str(trim) for trim in sorted({path.trim for path in self.paths}))
        bands = ", ".join(str(band) for band in self.bands) or "none"
        return f"{self.fref / 1e6:.2f} MHz: " + "; ".join(kinds) + f"; trim codes {trims}, bands {bands}"


def sequence(curves, fref, loop_at, phases=START_PHASES, pump=None):
    """Every path of the sequence at one reference frequency; loop_at(band) gives the Loop there."""
    result = Sequence(fref, curves.settle_cycles)
    top = 2 ** BAND_BITS - 1
    hold = HOLD_SHARE * curves.vdd
    acquired = {}
    for trim, confirmed, failed in divider_search(curves, fref):
        if failed:
            result.paths.append(Path(trim, confirmed, park="ilfd_fail"))
            continue
        for band, flat in band_search(curves, fref, trim):
            if band is None:
                result.paths.append(Path(trim, confirmed, flat=flat, park="vco_fail"))
                continue
            if band not in acquired:
                if curves.reaches(band, fref):
                    loop = loop_at(band)
                    acquired[band] = [acquire(loop, curves.bands[band], hold, phase, pump=pump, rails=(0.0, curves.vdd))
                                      for phase in phases]
                else:
                    acquired[band] = [math.inf] * len(phases)
            cycles = acquired[band]
            finite = [each for each in cycles if math.isfinite(each)]
            if len(finite) == len(cycles):
                result.paths.append(Path(trim, confirmed, band, flat, max(cycles)))
                continue

            # A timeout at an end band parks at once. Elsewhere both searches run again, and the
            # starting phase that timed out can come back on every attempt, so the loop can also
            # park. The reruns are taken to end where the first searches did.
            if band in (0, top):
                result.paths.append(Path(trim, confirmed, band, flat, park="band_fail"))
                continue
            if finite and ACQUIRE_ATTEMPTS > 1:
                result.paths.append(Path(trim, confirmed, band, flat, max(finite), timeouts=ACQUIRE_ATTEMPTS - 1))
            result.paths.append(Path(trim, confirmed, band, flat, park="acquire_fail", timeouts=ACQUIRE_ATTEMPTS))
    return result


def lock_time(curves, frefs, loop_at, phases=START_PHASES, pump=None):
    """Worst lock time (s) over the reference frequencies and their paths, and each one's sequence."""
    sequences = [sequence(curves, fref, lambda band, fref=fref: loop_at(band, fref), phases, pump) for fref in frefs]
    worst = max(item.lock_time for item in sequences)
    return worst, sequences
