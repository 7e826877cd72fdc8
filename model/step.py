"""Cycle-by-cycle loop: detector edges, pump charge, exact filter integration and the oscillator's phase."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm

# Edge error that still counts as settled, as a share of the step, and the cycles that give the settled error
SETTLED_SHARE = 0.05

# Places in the plant's state of the oscillator phase, the constant 1 and the varactor wells
PHASE, ONE, WELLS = 4, 5, 6
SIZE = 7
FINAL_CYCLES = 10


class Oscillator:
    """Frequency (Hz) against the varactor's effective control voltage."""

    def __init__(self, volts, frequencies):
        volts, frequencies = np.asarray(volts, dtype=float), np.asarray(frequencies, dtype=float)
        if volts.ndim != 1 or volts.shape != frequencies.shape or volts.size < 2:
            raise ValueError("a tuning curve needs two or more points of voltage and frequency")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
            raise ValueError("the tuning curve holds a frequency that is not positive and finite")
        if np.any(np.diff(volts) <= 0):
            raise ValueError("the tuning curve's voltages must rise")
        if np.any(np.diff(frequencies) <= 0):
            raise ValueError("the tuning curve's frequency must rise with the control voltage")
        self.volts, self.frequencies = volts, frequencies
        self._curve = PchipInterpolator(volts, frequencies, extrapolate=False)
        self._slope = self._curve.derivative()

    @classmethod
    def line(cls, frequency, gain, volts=0.0):
        """A straight tuning line through (volts, frequency) with the given gain (Hz/V)."""
        return cls([volts - 1.0, volts + 1.0], [frequency - gain, frequency + gain])

    def frequency(self, volts):
        """Frequency at volts; the curve holds its end values beyond its measured range."""
        return float(self._curve(min(max(volts, self.volts[0]), self.volts[-1])))

    def gain(self, volts):
        if not self.volts[0] <= volts <= self.volts[-1]:
            return 0.0
        return float(self._slope(volts))

    def volts_at(self, frequency):
        """Control voltage for a frequency, inside the curve's range."""
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            raise ValueError(f"{frequency / 1e9:.4f} GHz lies outside the curve's "
                             f"{self.frequencies[0] / 1e9:.4f} to {self.frequencies[-1] / 1e9:.4f} GHz")
        low, high = self.volts[0], self.volts[-1]
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if self.frequency(middle) < frequency else (low, middle)
        return (low + high) / 2


class Pump:
    """Net charge into the filter for one detector pulse, against the feedback edge's offset (feedback minus reference).

    The pump drives current during the pulse. Measured charges at a few offsets
    near lock replace the plain current times offset there, the difference
    being put on C1 as the pulse ends; beyond the measured offsets the slope is
    the current.
    """

    def __init__(self, current, offsets=(), charges=()):
        offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
        if not (np.isfinite(current) and current > 0):
            raise ValueError("the pump current must be positive and finite")
        if offsets.shape != charges.shape or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
            raise ValueError("the pump's charges need one finite offset each")
        if offsets.size and (offsets.size < 2 or np.any(np.diff(offsets) <= 0) or np.any(np.diff(charges) <= 0)):
            raise ValueError("the pump's charges must rise with the feedback edge's offset")
        self.current, self.offsets, self.charges = current, offsets, charges

    def charge(self, offset):
        if self.offsets.size == 0:
            return self.current * offset
        if offset < self.offsets[0]:
            return self.charges[0] + self.current * (offset - self.offsets[0])
        if offset > self.offsets[-1]:
            return self.charges[-1] + self.current * (offset - self.offsets[-1])
        return float(np.interp(offset, self.offsets, self.charges))

    def correction(self, offset):
        return self.charge(offset) - self.current * offset

    def zero(self):
        """Offset at which a pulse gives no net charge, where the loop settles."""
        low, high = -1e-9, 1e-9
        while self.charge(low) > 0:
            low *= 2
        while self.charge(high) < 0:
            high *= 2
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if self.charge(middle) < 0 else (low, middle)
        return (low + high) / 2


class Plant:
    """Filter, control input and oscillator phase as one affine system, integrated exactly over each interval.

    State: filter input, C2's node, vctrl, the varactor bias's slow follower of
    the wells, oscillator phase in cycles, a constant 1 that carries the pump
    current and the frequency offset, and the varactor wells behind the
    control input's resistor (equal to vctrl when it has none).
    """

    def __init__(self, loop, oscillator):
        if min(loop.c1, loop.r2, loop.r3, loop.c3_total) <= 0:
            raise ValueError("the cycle model needs C1, R2, R3 and C3 with the control input all positive")
        self.loop, self.oscillator = loop, oscillator
        # Without a varactor time constant the gain cannot step
        self.fast_share = loop.kvco_fast / loop.kvco if loop.tau_control > 0 else 1.0
        c1, r2, c2, r3 = loop.c1, loop.r2, loop.c2, loop.r3
        network = np.zeros((SIZE, SIZE))
        network[0, :3] = [-1 / (r2 * c1) - 1 / (r3 * c1), 1 / (r2 * c1), 1 / (r3 * c1)]
        network[1, :2] = [1 / (r2 * c2), -1 / (r2 * c2)]
        if loop.well_time > 0:
            if loop.c3 <= 0:
                raise ValueError("the cycle model needs C3 on vctrl when the wells sit behind a resistor")
            well_rate = 1 / (loop.r_control * loop.c3)
            network[2, [0, 2, WELLS]] = [1 / (r3 * loop.c3), -1 / (r3 * loop.c3) - well_rate, well_rate]
            network[WELLS, [2, WELLS]] = [1 / loop.well_time, -1 / loop.well_time]
        else:
            network[2, [0, 2]] = [1 / (r3 * loop.c3_total), -1 / (r3 * loop.c3_total)]
            # The wells start on vctrl and move with it
            network[WELLS] = network[2]
        if loop.tau_control > 0:
            network[3, [WELLS, 3]] = [1 / loop.tau_control, -1 / loop.tau_control]
        self.network = network
        self.pump_input = np.zeros(SIZE)
        self.pump_input[0] = 1 / c1

    @staticmethod
    def initial(state, phase):
        """The whole state from the filter's four voltages and the phase, the wells on vctrl."""
        state = np.asarray(state, dtype=float)
        if state.shape != (4,):
            raise ValueError("the filter's state is four voltages")
        return np.concatenate([state, [phase, 1.0, state[2]]])

    def effective_volts(self, state):
        return self.fast_share * state[WELLS] + (1 - self.fast_share) * state[3]

    def matrix(self, state, current, clamped=False):
        """dz/dt = M z, with the oscillator's curve taken as a line at the interval's start.

        A clamped filter input stays where it is, the pump giving whatever current that takes.
        """
        volts = self.effective_volts(state)
        frequency, gain = self.oscillator.frequency(volts), self.oscillator.gain(volts)
        matrix = self.network.copy()
        if clamped:
            matrix[0] = 0.0
        else:
            matrix[:, ONE] += self.pump_input * current
        matrix[PHASE, WELLS] = gain * self.fast_share
        matrix[PHASE, 3] = gain * (1 - self.fast_share)
        matrix[PHASE, ONE] = frequency - gain * volts
        return matrix


def _crossing(matrix, state, target, span):
    """Time within span at which the phase reaches target, by Newton's method on the exact solution."""
    low, high = 0.0, span
    time = min(max((target - state[4]) / max(matrix[4] @ state, 1.0), 0.0), span)
    for _ in range(60):
        moved = expm(matrix * time) @ state
        miss = moved[4] - target
        if miss > 0:
            high = time
        else:
            low = time
        if abs(miss) < 1e-9:
            return time
        rate = matrix[4] @ moved
        guess = time - miss / rate if rate > 0 else (low + high) / 2
        time = guess if low < guess < high else (low + high) / 2
    return time


class Run:
    """Detector, pump and plant from t = 0, advanced in pieces; feedback edges and vctrl at each reference edge.

    The detector starts reset and enabled. The feedback edge follows each
    32nd oscillator cycle by the dividers' delay. Both pump sources on at once
    give no net current, so the detector's reset pulse is left out. With rails,
    the pump's output stops at them: a long pulse drives R2 with the whole
    current, which would otherwise lift the filter's input by volts.
    """

    def __init__(self, plant, state, phase, interval=None, pump=None, rails=None):
        self.plant, self.loop = plant, plant.loop
        self.pump = pump or Pump(self.loop.icp)
        self.rails = rails or (-math.inf, math.inf)
        self.up_time = self.down_time = None
        self.interval = interval or 0.25 / self.loop.fref
        self.z = plant.initial(state, phase)
        self.target = self.loop.n * (math.floor(phase / self.loop.n) + 1)
        self.time = 0.0
        self.up = self.down = False
        self.clamped = False
        self.pending, self.feedback, self.references, self.vctrl = [], [], [], []

    def _rail_time(self, matrix, span, rail):
        """Time within span at which the filter's input reaches the rail, by bisection."""
        low, high = 0.0, span
        for _ in range(50):
            middle = (low + high) / 2
            value = (expm(matrix * middle) @ self.z)[0]
            low, high = (middle, high) if (value - rail) * (self.z[0] - rail) > 0 else (low, middle)
        return high

    def advance(self, references, stop):
        """Run until stop, with reference edges at the given times (all after the run's present time)."""
        queue = sorted(references)
        while self.time < stop:
            next_reference = queue[0] if queue else math.inf
            next_event = min(next_reference, self.pending[0] if self.pending else math.inf, stop,
                             self.time + self.interval)
            drive = self.up - self.down
            rail = self.rails[1] if drive > 0 else self.rails[0]
            self.clamped = self.clamped and drive != 0
            matrix = self.plant.matrix(self.z, self.pump.current * drive, self.clamped)
            span = next_event - self.time
            ahead = expm(matrix * span) @ self.z
            stops = []
            if ahead[4] >= self.target:
                stops.append((_crossing(matrix, self.z, self.target, span), "crossing"))
            if drive and not self.clamped and (ahead[0] - rail) * drive > 0:
                stops.append((self._rail_time(matrix, span, rail), "rail"))
            if stops:
                held, kind = min(stops)
                self.z = expm(matrix * held) @ self.z
                self.time += held
                if kind == "crossing":
                    self.pending.append(self.time + self.loop.divider_delay)
                    self.target += self.loop.n
                else:
                    self.z[0], self.clamped = rail, True
                continue
            self.z, self.time = ahead, next_event
            if self.time == next_reference:
                self.references.append(queue.pop(0))
                self.vctrl.append(self.z[2])
                self.up, self.up_time = True, self.up_time if self.up else self.time
            if self.pending and self.time == self.pending[0]:
                self.feedback.append(self.pending.pop(0))
                self.down, self.down_time = True, self.down_time if self.down else self.time
            if self.up and self.down:
                kick = self.pump.correction(self.down_time - self.up_time) / self.loop.c1
                self.z[0] = min(max(self.z[0] + kick, self.rails[0]), self.rails[1])
                self.up = self.down = False
                self.up_time = self.down_time = None
        return self


def run(plant, reference_edges, state, phase, stop, interval=None, pump=None, rails=None):
    """One whole run; returns the feedback edges, vctrl at each reference edge and the final state."""
    done = Run(plant, state, phase, interval, pump, rails).advance(reference_edges, stop)
    return np.array(done.feedback), np.array(done.vctrl), done.z


def edge_errors(reference_edges, feedback_edges):
    """Feedback minus reference time of the nearest feedback edge, for each reference edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size == 0:
        raise ValueError("the loop gave no feedback edge")
    nearest = np.abs(feedback_edges[None, :] - reference_edges[:, None]).argmin(axis=1)
    return feedback_edges[nearest] - reference_edges


@dataclass
class StepResponse:
    times: np.ndarray      # reference edges after the step, from the first late one
    errors: np.ndarray     # feedback minus reference at those edges
    step: float            # reference delay (s)
    vctrl: np.ndarray
    references: np.ndarray
    feedback: np.ndarray

    @property
    def settled_error(self):
        return float(np.mean(self.errors[-FINAL_CYCLES:]))

    @property
    def settling_time(self):
        return settling_time(self.times, self.errors - self.settled_error, self.step)

    @property
    def overshoot(self):
        return overshoot(self.errors - self.settled_error, self.step)


def phase_step(loop, oscillator=None, vctrl=0.0, cycles=200, step_degrees=30.0, step_cycle=5, pump=None, rails=None):
    """Reference delayed by step_degrees after step_cycle locked cycles; edge error each cycle after it.

    Without an oscillator curve the oscillator is the straight line of the
    loop's gain through 32 times the reference at vctrl.
    """
    period = 1 / loop.fref
    target = loop.n * loop.fref
    oscillator = oscillator or Oscillator.line(target, loop.kvco, vctrl)
    pump = pump or Pump(loop.icp)
    if abs(oscillator.frequency(vctrl) / target - 1) > 1e-6:
        raise ValueError("vctrl does not put the oscillator on N times the reference")
    step = step_degrees / 360 * period
    references = [(k + 1) * period + (step if k >= step_cycle else 0.0) for k in range(cycles)]
    # Locked start: every feedback edge late by the pump's offset of zero charge
    phase = ((loop.divider_delay - pump.zero()) * target) % loop.n
    plant = Plant(loop, oscillator)
    feedback, volts, _ = run(plant, references, [vctrl] * 4, phase, references[-1] + period / 2, pump=pump, rails=rails)
    errors = edge_errors(references, feedback)
    return StepResponse(np.array(references[step_cycle:]), errors[step_cycle:], step, volts[step_cycle:],
                        np.array(references), feedback)


def settling_time(times, errors, step, share=SETTLED_SHARE):
    """Time from the first late reference edge until the edge error stays within share of the step."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise ValueError("settling needs one finite edge error at each reference edge")
    outside = np.nonzero(np.abs(errors) > share * abs(step))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        raise ValueError("the edge error has not settled by the end of the run")
    return float(times[outside[-1] + 1] - times[0])


def overshoot(errors, step):
    """Largest edge error past zero, opposite to the first error, as a share of the step."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or step == 0:
        raise ValueError("overshoot needs edge errors and a step")
    sign = np.sign(errors[0]) or -np.sign(step)
    return float(max(0.0, np.max(-sign * errors)) / abs(step))
