"""Start-up, both calibration searches and acquisition, cycle by cycle as the logic runs them."""

import math
from dataclasses import dataclass, field

import numpy as np

from sahclk import search

from .step import Plant, Run

START_CYCLES = 48
SETTLE_CYCLES = 4
# Wait from vco_en to the first band count, the sequencer's BandSettleCycles
BAND_SETTLE_CYCLES = 48
DIVIDER_WINDOW, DIVIDER_BITS = 64, 6
BAND_WINDOW, BAND_BITS = 128, 3
LOCK_WINDOW, GOOD_WINDOWS = 32, 2
ACQUIRE_CYCLES = 256

# Hold ties the control line to the pump's vmid divider, 57 over 121 of vdd
HOLD_SHARE = 0.471

# The phase_ok window is taken as its narrowest figure in the plan (ff_cold), since the
# detector's window is not measured here
PHASE_OK_WINDOW = 0.9e-9

# Starting phases of the free-running divider when hold is released, as shares of a period
START_PHASES = (0.0, 0.25, 0.5, 0.75)


@dataclass
class Curves:
    """Measured block curves the sequence runs on.

    divider: trim code to the ring's free-running frequency (Hz) with the
    oscillator off. bands: band to its settled tuning curve. settle_cycles:
    the wait after vco_en for the varactor bias, in reference cycles.
    """
    divider: dict
    bands: dict
    vdd: float
    settle_cycles: int
    measure: object = None       # called with a code the divider search visits but the dict lacks

    def divider_ratio(self, code, fref):
        if code not in self.divider:
            if self.measure is None:
                raise KeyError(f"no free-running frequency for trim code {code}")
            self.divider[code] = self.measure(code)
        return self.divider[code] / 16 / fref

    def band_ratio(self, band, fref):
        return self.bands[band].frequency(HOLD_SHARE * self.vdd) / 32 / fref


@dataclass
class Sequence:
    fref: float
    trims: list                  # every trim code the divider search can end on
    bands: list                  # every band the band search can end on
    confirm: bool                # an end trim code, confirmed by a seventh count
    ilfd_fail: bool
    acquisition: dict = field(default_factory=dict)   # band to worst cycles from release to locked

    @property
    def calibration_cycles(self):
        divider = (DIVIDER_BITS + self.confirm) * (SETTLE_CYCLES + DIVIDER_WINDOW)
        return START_CYCLES + divider

    def lock_cycles(self, settle_cycles):
        band = BAND_BITS * (SETTLE_CYCLES + BAND_WINDOW)
        return self.calibration_cycles + settle_cycles + band + max(self.acquisition.values())

    def lock_time(self, settle_cycles):
        return self.lock_cycles(settle_cycles) / self.fref


def divider_search(curves, fref):
    """End codes of the trim search over every starting phase, and whether an end code is confirmed."""
    trims, _ = search.reachable_codes(lambda code: curves.divider_ratio(code, fref), DIVIDER_WINDOW, DIVIDER_WINDOW,
                                      DIVIDER_BITS)
    ends = [code for code in trims if code in (0, 2 ** DIVIDER_BITS - 1)]
    # The confirming count flags the divider when it can be off the target by more than one
    fail = any(max(abs(count - DIVIDER_WINDOW) for count in search.counts(curves.divider_ratio(code, fref), DIVIDER_WINDOW)) > 1
               for code in ends)
    return trims, bool(ends), fail


def band_search(curves, fref):
    bands, _ = search.reachable_codes(lambda band: curves.band_ratio(band, fref), BAND_WINDOW, BAND_WINDOW, BAND_BITS)
    return bands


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


def acquire(loop, oscillator, hold_volts, start_phase, limit=4 * ACQUIRE_CYCLES, pump=None, rails=None):
    """Cycles from hold release to locked, the filter and varactor bias starting at the held voltage."""
    period = 1 / loop.fref
    plant = Plant(loop, oscillator)
    run = Run(plant, [hold_volts] * 4, -loop.n * start_phase, pump=pump, rails=rails)
    for chunk in range(0, limit, LOCK_WINDOW):
        references = [(k + 1) * period for k in range(chunk, chunk + LOCK_WINDOW)]
        run.advance(references, references[-1] + period / 2)
        locked = lock_windows(run.references, run.feedback, period)
        if locked is not None:
            return locked
    return math.inf


def sequence(curves, fref, loop_at, phases=START_PHASES, pump=None):
    """The whole sequence at one reference frequency; loop_at(band) gives the Loop there."""
    trims, confirm, fail = divider_search(curves, fref)
    result = Sequence(fref, trims, band_search(curves, fref), confirm, fail)
    hold = HOLD_SHARE * curves.vdd
    for band in result.bands:
        loop = loop_at(band)
        rails = (0.0, curves.vdd)
        result.acquisition[band] = max(acquire(loop, curves.bands[band], hold, phase, pump=pump, rails=rails)
                                       for phase in phases)
    return result


def lock_time(curves, frefs, loop_at, phases=START_PHASES, pump=None):
    """Worst lock time (s) over the reference frequencies, and each one's sequence."""
    sequences = [sequence(curves, fref, lambda band, fref=fref: loop_at(band, fref), phases, pump) for fref in frefs]
    worst = max(item.lock_time(curves.settle_cycles) for item in sequences)
    return worst, sequences
