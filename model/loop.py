"""Small-signal loop: filter impedance, open-loop gain, bandwidth and margin."""

import numpy as np
from numpy.polynomial import Polynomial
from scipy import optimize, signal
from scipy.interpolate import pade

TWO_PI = 2 * np.pi


def ladder(f, c1, r2, c2, r3, c3, r_control=0.0, c_control=0.0):
    """Input and output impedance (V/A) of the filter: C1 shunt, R2 in series with C2, then R3 and C3.

    A control input of c_control behind r_control may load the output beside C3.
    """
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    zero_branch = s * c2 / (1 + s * r2 * c2)
    output_admittance = s * c3 + s * c_control / (1 + s * r_control * c_control)
    output_branch = output_admittance / (1 + r3 * output_admittance)
    input_impedance = 1 / (s * c1 + zero_branch + output_branch)
    return input_impedance, input_impedance / (1 + r3 * output_admittance)


class Loop:
    """A charge-pump loop at one lock point.

    kvco is the oscillator's settled gain (Hz/V) at the lock point. Its
    AC-coupled varactors make the gain step: a control step moves the frequency
    by kvco_fast at once and by kvco after the varactor bias settles with
    tau_control. The control input's capacitance (the varactor wells) hangs on
    vctrl behind r_control, so the wells follow vctrl with a pole of their own.
    Capacitance on the control pin itself belongs in c3.
    """

    def __init__(self, icp, kvco, n, fref, c1, r2, c2, r3, c3, c_control=0.0,
                 kvco_fast=None, tau_control=0.0, divider_delay=0.0, r_control=0.0):
        self.icp, self.kvco, self.n, self.fref = icp, kvco, n, fref
        self.c1, self.r2, self.c2, self.r3, self.c3 = c1, r2, c2, r3, c3
        self.c_control, self.r_control = c_control, r_control
        self.kvco_fast = kvco if kvco_fast is None else kvco_fast
        self.tau_control = tau_control
        self.divider_delay = divider_delay
        values = [icp, kvco, n, fref, c1, r2, c2, r3, c3, c_control, r_control, self.kvco_fast, tau_control, divider_delay]
        if not all(np.isfinite(value) for value in values):
            raise ValueError("every loop value must be finite")
        if min(icp, kvco, n, fref, c2, self.kvco_fast) <= 0:
            raise ValueError("pump current, gains, N, reference and C2 must be positive")
        if min(c1, r2, r3, c3, c_control, r_control, tau_control, divider_delay) < 0:
            raise ValueError("filter elements, control load and delays cannot be negative")

    @property
    def c3_total(self):
        return self.c3 + self.c_control

    @property
    def well_time(self):
        """Time constant of the wells behind r_control."""
        return self.r_control * self.c_control

    @property
    def delay(self):
        """The detector's half-period sampling delay plus the dividers' own."""
        return 0.5 / self.fref + self.divider_delay

    def filter_impedance(self, f):
        """vctrl over pump current (V/A) at frequencies f (Hz)."""
        return ladder(f, self.c1, self.r2, self.c2, self.r3, self.c3, self.r_control, self.c_control)[1]

    def control_gain(self, f):
        """Oscillator gain (Hz/V) seen by a control signal on vctrl at frequency f, through the wells' pole."""
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return (self.kvco_fast + (self.kvco - self.kvco_fast) / (1 + s * self.tau_control)) / (1 + s * self.well_time)

    def open_loop(self, f):
        """Open-loop gain: Icp/2pi x Z x 2pi K/s / N, with the loop's delay."""
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return self.icp * self.filter_impedance(f) * self.control_gain(f) / (self.n * s) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Output phase over reference phase, divided by N, so 1 at low frequency."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def rational(self, pade_order=4):
        """Open-loop gain as polynomials in s (numerator, denominator), the delay by a Pade approximant."""
        s = Polynomial([0, 1])
        one = Polynomial([1])
        zero_time, well_time = self.r2 * self.c2, self.well_time
        # The wells' voltage over the pump current. The output node's admittance is
        # output / (1 + s well_time), whose denominator cancels the wells' pole
        output = s * (self.c3 * (one + well_time * s) + self.c_control)
        branch = self.r3 * output + one + well_time * s
        impedance_numerator = one + zero_time * s
        impedance_denominator = (s * self.c1 * (one + zero_time * s) + s * self.c2) * branch + output * (one + zero_time * s)
        gain_numerator = self.kvco + self.kvco_fast * self.tau_control * s
        gain_denominator = one + self.tau_control * s
        taylor = [(-1) ** k / np.prod(range(1, k + 1)) for k in range(2 * pade_order + 1)]
        delay_numerator, delay_denominator = pade(taylor, pade_order)
        scale = self.delay ** np.arange(pade_order + 1)
        delay_numerator = Polynomial(delay_numerator.coeffs[::-1] * scale)
        delay_denominator = Polynomial(delay_denominator.coeffs[::-1] * scale)
        numerator = self.icp * impedance_numerator * gain_numerator * delay_numerator
        denominator = self.n * s * impedance_denominator * gain_denominator * delay_denominator
        return numerator, denominator

    def step_error(self, times, step):
        """Feedback-minus-reference edge time after the reference is delayed by step (s), linear model."""
        numerator, denominator = self.rational()
        error = signal.lti(denominator.coef[::-1], (denominator + numerator).coef[::-1])
        times = np.asarray(times, dtype=float)
        grid = np.linspace(0, max(times.max(), 1 / self.fref), 4096)
        _, response = signal.step(error, T=grid)
        return -step * np.interp(times, grid, response)


def _grid(loop, per_decade=400):
    top = loop.fref / 2
    return np.geomspace(10.0, top, int(per_decade * np.log10(top / 10.0)) + 2)


def unity_gain_frequency(loop):
    """The bandwidth: the frequency at which the open-loop gain falls through 1."""
    f = _grid(loop)
    magnitude = np.abs(loop.open_loop(f))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise ValueError("the open-loop gain does not cross 1 below half the reference")
    index = below[-1]
    return optimize.brentq(lambda x: np.log(abs(loop.open_loop(x))), f[index], f[index + 1], xtol=1e-6)


def phase_margin(loop):
    """180 degrees plus the open loop's phase at the unity-gain frequency."""
    crossover = unity_gain_frequency(loop)
    f = np.geomspace(crossover * 1e-4, crossover, 2000)
    phase = np.unwrap(np.angle(loop.open_loop(f)))
    # Far below crossover a type-II loop sits at -180 degrees, which fixes the branch
    phase -= np.round((phase[0] + np.pi) / TWO_PI) * TWO_PI
    return 180 + np.degrees(phase[-1])


def closed_loop_3db(loop):
    """Highest frequency at which the closed loop's gain falls through 1/sqrt(2)."""
    f = _grid(loop)
    magnitude = np.abs(loop.closed_loop(f))
    level = 1 / np.sqrt(2)
    falls = np.nonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))[0]
    if falls.size == 0:
        raise ValueError("the closed loop does not fall to -3 dB below half the reference")
    index = falls[-1]
    return optimize.brentq(lambda x: abs(loop.closed_loop(x)) - level, f[index], f[index + 1], xtol=1e-6)
