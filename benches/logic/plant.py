"""The loop around the logic, from the blocks' measured curves: oscillator bands, divider, pump and filter."""

import json
import math
import random
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
PARAMS = FOLDER / "params"

WINDOW = (0.4, 1.3)
LOCK_RANGE = 0.085
BANDWIDTH = 2.4e6
JITTER = 2e-12
PHASE_DELAY = 1.5e-9

# Detector window (the phase error that still reads phase_ok), from the PFD's first cut
PHASE_WINDOW = {"tt": 1.2e-9, "ss_hot": 1.2e-9, "ff_cold": 0.9e-9}

# The varactor bias settles after vco_en from a few percent low
SETTLE_DROP = 0.045
SETTLE_TIME = 0.65e-6

# The held line returns to the hold level with this time constant: the largest hold_time_constant_us
# that the hold bench printed over tt, ss_hot, ff_cold and the four crossings (1.271 us at ss_cold)
HOLD_TIME_CONSTANT = 1.28e-6


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or made from other cells."""


class Parameters:
    """One corner's measured curves, as the generator wrote them."""

    def __init__(self, corner, folder=PARAMS):
        path = Path(folder) / f"{corner}.json"
        if not path.exists():
            raise ParameterError(f"no parameter file {path}; run benches/logic/generate.py")
        try:
            data = json.loads(path.read_text())
            self.corner = data["corner"]
            self.vdd = float(data["vdd"])
            self.hold_share = float(data["hold_share"])
            self.divider = np.asarray(data["divider_free_running_hz"], dtype=float)
            self.vctrl = np.asarray(data["band_vctrl_v"], dtype=float)
            self.bands = np.asarray(data["band_frequency_hz"], dtype=float)
            self.digest = data["cells_sha256"]
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"{path} is not a parameter file: {error}") from None
        if self.corner != corner or self.divider.shape != (64,) or self.bands.shape != (8, self.vctrl.size):
            raise ParameterError(f"{path} holds {self.corner} with {self.divider.shape} codes and {self.bands.shape} bands")
        if not (np.all(np.isfinite(self.divider)) and np.all(self.divider > 0) and np.all(np.isfinite(self.bands))
                and np.all(np.diff(self.bands, axis=1) > 0)):
            raise ParameterError(f"{path} holds a frequency that is not positive, or a band that does not rise with vctrl")
        self.phase_window = PHASE_WINDOW[corner]

    @property
    def hold(self):
        return self.hold_share * self.vdd

    def oscillator(self, band, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.bands[band]))

    def slope(self, band, vctrl):
        index = int(np.clip(np.searchsorted(self.vctrl, vctrl) - 1, 0, self.vctrl.size - 2))
        return float((self.bands[band][index + 1] - self.bands[band][index]) / (self.vctrl[index + 1] - self.vctrl[index]))


class Plant:
    """Feedback frequency and phase error that the logic sees, one event at a time.

    The phase error is in reference cycles, positive when fb lags. The loop
    is type II with its crossover at BANDWIDTH and its zero at a quarter of it.
    """

    def __init__(self, params, fref, seed=1, divider_scale=1.0, oscillator_scale=1.0, pulled_offset=None,
                 band_compression=1.0, phase_never_ok=False):
        self.params = params
        self.fref = fref
        self.divider_scale = divider_scale
        self.oscillator_scale = oscillator_scale
        self.band_compression = band_compression
        self.phase_never_ok = phase_never_ok
        self.phase_bad_edges = set()
        self.random = random.Random(seed)
        self.vctrl = params.hold
        self.held_at = None
        self.pinned = False
        self.phase = 0.0
        self.slip = 0
        self.error = 0.0
        self.detecting = False
        self.vco_on_time = None
        self.vco_dead = False
        self.dead_offset = 0.0
        self.pulled_offset = pulled_offset
        self.unlock_offset = None
        self.unlock_frequency = None
        self.proportional = 2 * math.pi * BANDWIDTH / fref
        self.integral = self.proportional ** 2 / 4

    # Blocks
    def divider(self, trim):
        return self.params.divider[trim] * self.divider_scale

    def oscillator(self, band, vctrl):
        """The band's frequency, its distance from band 3 scaled by band_compression."""
        middle = self.params.oscillator(3, vctrl)
        frequency = middle + self.band_compression * (self.params.oscillator(band, vctrl) - middle)
        return frequency * self.oscillator_scale

    def settling(self, time):
        if self.vco_on_time is None:
            return 1.0
        return 1 - SETTLE_DROP * math.exp(-(time - self.vco_on_time) / SETTLE_TIME)

    def controls(self, time, vco_en, hold):
        """Follow the logic's controls: varactor settling from vco_en, and the held line's recovery toward the hold level."""
        if vco_en and self.vco_on_time is None:
            self.vco_on_time = time
        if not vco_en:
            self.vco_on_time = None
            self.unlock_offset = None
        if hold:
            elapsed = 0.0 if self.held_at is None else time - self.held_at
            self.vctrl = self.params.hold + (self.vctrl - self.params.hold) * math.exp(-elapsed / HOLD_TIME_CONSTANT)
            self.held_at = time
            self.pinned = False
        else:
            self.held_at = None

    def run_to_rail(self, volts):
        """The pump drives the line to a rail and keeps it there until hold is asserted, as after a loss of lock."""
        self.vctrl = volts
        self.pinned = True

    def feedback(self, time, bias_en, vco_en, inj_en, trim, band):
        """fb frequency: the divider free-running by 16, or the oscillator by 32 when injection holds it."""
        if not bias_en:
            return 0.0
        free = self.divider(trim)
        if vco_en and self.vco_dead:
            free = 16 * self.fref * (1 + self.dead_offset)
        elif vco_en and self.pulled_offset is not None:
            free = 16 * self.fref * (1 + self.pulled_offset)
        if not vco_en or self.vco_dead:
            return free / 16
        tank = self.oscillator(band, self.vctrl) * self.settling(time)
        if self.unlock_offset is not None:
            if self.unlock_frequency is None:
                self.unlock_frequency = tank / 2 * (1 + self.unlock_offset)
            return self.unlock_frequency / 16
        if not inj_en or abs(tank / 2 - free) > LOCK_RANGE * tank / 2:
            return free / 16
        kick = self.proportional * self.error * 32 * self.fref if self.detecting else 0.0
        return (tank + kick) / 32

    def unlock(self, offset):
        """Divider out of injection lock, free-running offset from half the tank until the next calibration."""
        self.unlock_offset = offset
        self.unlock_frequency = None

    def reference_edge(self, fb_phase, band, reference_edges, pfd_en):
        """Pump and filter at a reference edge, and whether the error is inside the detector's window.

        The detector remembers at most one cycle, so a larger error slips and
        keeps its sign. It starts from the nearest fb edge when it leaves reset.
        """
        self.phase = reference_edges - fb_phase
        if not pfd_en:
            self.detecting = False
            self.error = 0.0
            return True
        if not self.detecting:
            self.slip = round(self.phase)
            self.detecting = True
        error = self.phase - self.slip
        if error >= 1:
            self.slip += math.floor(error)
        elif error <= -1:
            self.slip += math.ceil(error)
        self.error = self.phase - self.slip

        # Integral path through the band's local gain, clamped to the window
        if not self.pinned:
            slope = max(self.params.slope(band, self.vctrl) * self.oscillator_scale, 1e6)
            self.vctrl += self.integral * self.error * 32 * self.fref / slope
            self.vctrl = min(max(self.vctrl, WINDOW[0]), WINDOW[1])
        if self.phase_never_ok or reference_edges in self.phase_bad_edges:
            return False
        return abs(self.error) / self.fref < self.params.phase_window

    def reference_stopped(self):
        """With no reference the detector pumps down, so the line falls to the window's foot."""
        if self.detecting:
            self.vctrl = WINDOW[0]

    def jitter(self):
        return self.random.gauss(0.0, JITTER)
