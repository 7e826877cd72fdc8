"""Phase noise and random jitter of the loop, source by source."""

import numpy as np

TWO_PI = 2 * np.pi
BAND = (10e3, 20e6)


def frequencies(band=BAND, per_decade=200):
    """Log-spaced offsets covering the band."""
    low, high = band
    return np.geomspace(low, high, int(per_decade * np.log10(high / low)) + 1)


# Transfers to the output phase, complex, at offsets f (Hz)

def error_gain(loop, f):
    """1/(1+G): what the loop leaves of a disturbance at the oscillator."""
    return 1 / (1 + loop.open_loop(f))


def reference_gain(loop, f):
    """Output phase over phase at the detector input: N G/(1+G)."""
    gain = loop.open_loop(f)
    return loop.n * gain / (1 + gain)


def tuning_gain(loop, f):
    """Oscillator gain (Hz/V) at offset f: the loop's own frequency-dependent gain where it has one, else Kvco."""
    if hasattr(loop, "control_gain"):
        return loop.control_gain(f)
    return loop.kvco * np.ones(np.shape(f))


def pump_gain(loop, f):
    """Output phase over pump output current (rad/A): Z 2pi Kvco/s /(1+G)."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return loop.filter_impedance(f) * TWO_PI * tuning_gain(loop, f) / s * error_gain(loop, f)


def control_gain(loop, f):
    """Output phase over a voltage on vctrl (rad/V): 2pi Kvco/s /(1+G)."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return TWO_PI * tuning_gain(loop, f) / s * error_gain(loop, f)


def frequency_gain(loop, f):
    """Output phase over a disturbance of the oscillator's frequency (rad/Hz): 2pi/s /(1+G)."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return TWO_PI / s * error_gain(loop, f)


def oscillator_gain(loop, f):
    """Output phase over the free-running oscillator's own phase: 1/(1+G)."""
    return error_gain(loop, f)


def feedback_timing_gain(loop, f):
    """Output phase over the delay of the feedback edge (rad/s).

    A late feedback edge reads as an early reference, so the output phase
    moves ahead by 2 pi fref t at the detector, times N G/(1+G).
    """
    return TWO_PI * loop.fref * reference_gain(loop, f)


# Spectra, one-sided

def shaped(gain, source_psd):
    """Output phase PSD (rad^2/Hz) of a source PSD through a complex transfer."""
    return np.abs(gain) ** 2 * source_psd


def white_flicker(f, white, flicker):
    """PSD of white plus 1/f noise: white + flicker/f."""
    return white + flicker / np.asarray(f, dtype=float)


def edge_timing_psd(f, variance, flicker, rate):
    """Timing PSD (s^2/Hz) of edges at `rate` with independent white jitter (variance an edge) and 1/f drift."""
    return white_flicker(f, 2 * variance / rate, flicker)


def timing_to_phase(timing_psd, frequency):
    """Phase PSD (rad^2/Hz) of a timing PSD on a clock at `frequency`."""
    return (TWO_PI * frequency) ** 2 * timing_psd


def switched(white, slow, share):
    """PSD of a source switched on for `share` of every cycle.

    Broadband (white) noise is sampled by the window and scales by the share,
    while noise slower than the window passes as a pulse train of that height
    and scales by its square.
    """
    if not 0 <= share <= 1:
        raise ValueError(f"an on-time share of {share} is not between 0 and 1")
    return white * share + slow * share ** 2


def ltv_phase_psd(f, sensitivity, white, flicker):
    """Oscillator phase PSD from the impulse sensitivity function, after Hajimiri and Lee.

    sensitivity holds h(theta) in rad/C at equally spaced phases over one
    cycle, and white and flicker hold the noise current's white level (A^2/Hz)
    and 1/f coefficient (A^2) at the same phases. The phase drifts at
    h(w0 t) i(t), so white noise gives mean(h^2 S_w)/(2 pi f)^2, and flicker
    noise, being slow, gives mean(h sqrt(K))^2/f/(2 pi f)^2.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white, flicker = np.broadcast_to(white, sensitivity.shape), np.broadcast_to(flicker, sensitivity.shape)
    if sensitivity.ndim != 1 or sensitivity.size < 4:
        raise ValueError("the sensitivity needs at least four phases of one cycle")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise level cannot be negative")
    omega = TWO_PI * np.asarray(f, dtype=float)
    white_part = np.mean(sensitivity ** 2 * white)
    flicker_part = np.mean(sensitivity * np.sqrt(flicker)) ** 2
    return (white_part + flicker_part / np.asarray(f, dtype=float)) / omega ** 2


def ssb_dbc(phase_psd):
    """Single-sideband phase noise L(f) = S_phi/2, in dBc/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def phase_psd_from_dbc(ssb):
    return 2 * 10 ** (np.asarray(ssb, dtype=float) / 10)


# Integration

def rms_jitter(f, ssb, carrier, band=BAND):
    """rms jitter (s): sqrt of the integral of 2 L(f) over the band, over 2 pi f0.

    L is interpolated linearly in dB over log frequency, and the band must lie
    inside the given offsets.
    """
    f, ssb = np.asarray(f, dtype=float), np.asarray(ssb, dtype=float)
    if f.ndim != 1 or f.shape != ssb.shape or f.size < 2:
        raise ValueError("offsets and L(f) must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(ssb))) or np.any(np.diff(f) <= 0):
        raise ValueError("offsets must rise and every value must be finite")
    low, high = band
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low:g} to {high:g} Hz reaches outside the offsets given")
    grid = frequencies(band, per_decade=2000)
    level = np.interp(np.log10(grid), np.log10(f), ssb)
    variance = np.trapezoid(2 * 10 ** (level / 10), grid)
    return np.sqrt(variance) / (TWO_PI * carrier)


def jitter_of_psd(f, phase_psd, carrier, band=BAND):
    """rms jitter (s) of a one-sided phase PSD on the carrier, which must be positive at every offset."""
    phase_psd = np.asarray(phase_psd, dtype=float)
    if not (np.all(np.isfinite(phase_psd)) and np.all(phase_psd > 0)):
        raise ValueError("a phase PSD is zero, negative or not a number at some offset")
    return rms_jitter(f, ssb_dbc(phase_psd), carrier, band)


def rms_sum(values):
    """Root of the sum of squares, for uncorrelated sources."""
    return float(np.sqrt(np.sum(np.square(list(values)))))


def log_interp(f, frequency, psd):
    """A PSD known at some frequencies, interpolated in log-log onto f and held flat beyond its ends."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if not (np.all(psd > 0) and np.all(np.isfinite(psd)) and np.all(np.diff(frequency) > 0)):
        raise ValueError("a PSD to interpolate must be positive at rising frequencies")
    return 10 ** np.interp(np.log10(np.asarray(f, dtype=float)), np.log10(frequency), np.log10(psd))


def profile_psd(f, offsets, ssb):
    """Phase PSD of a profile given as L(f) points, log-interpolated, flat beyond its ends."""
    level = np.interp(np.log10(np.asarray(f, dtype=float)), np.log10(offsets), ssb)
    return phase_psd_from_dbc(level)
