import numpy as np
import pytest

from model import noise

TWO_PI = 2 * np.pi


class SecondOrderLoop:
    """Pump into R in series with C: G = Icp Kvco (R + 1/sC) / (N s), type II, second order."""

    def __init__(self, icp=1e-3, kvco=160e6, n=32, fref=46.9e6, r=1e3, c=1e-9):
        self.icp, self.kvco, self.n, self.fref, self.r, self.c = icp, kvco, n, fref, r, c

    def filter_impedance(self, f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return self.r + 1 / (s * self.c)

    def open_loop(self, f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return self.icp * self.filter_impedance(f) * self.kvco / (self.n * s)

    @property
    def omega_n(self):
        return np.sqrt(self.icp * self.kvco / (self.n * self.c))

    @property
    def zeta(self):
        return self.icp * self.kvco * self.r / self.n / (2 * self.omega_n)


def test_flat_profile_integrates_to_its_known_jitter():
    f = np.geomspace(1e3, 1e8, 50)
    jitter = noise.rms_jitter(f, np.full(f.size, -100.0), 1.5e9)
    expected = np.sqrt(2 * 1e-10 * (20e6 - 10e3)) / (TWO_PI * 1.5e9)
    assert jitter == pytest.approx(expected, rel=1e-4, abs=0)
    assert expected * 1e12 == pytest.approx(6.709, abs=1e-3)


def test_falling_profile_integrates_to_its_known_jitter():
    # L = A / f^2 integrates to 2 A (1/f1 - 1/f2). With A = 0.01 (-100 dBc/Hz at 10 kHz) on 1 GHz
    # that is 225.0 fs over 10 kHz to 20 MHz, and 711.7 fs from 1 kHz, where the profile starts
    f = np.geomspace(1e3, 1e8, 200)
    level = 1e-2 / f ** 2
    jitter = noise.rms_jitter(f, 10 * np.log10(level), 1e9)
    expected = np.sqrt(2 * 1e-2 * (1 / 10e3 - 1 / 20e6)) / (TWO_PI * 1e9)
    assert jitter == pytest.approx(expected, rel=1e-3, abs=0)
    assert jitter * 1e15 == pytest.approx(225.02, abs=0.2)


def test_ssb_is_half_the_phase_psd():
    assert noise.ssb_dbc(2e-10) == pytest.approx(-100.0)
    assert noise.phase_psd_from_dbc(-100.0) == pytest.approx(2e-10, rel=1e-6, abs=0)
    assert noise.ssb_dbc(noise.phase_psd_from_dbc(-123.4)) == pytest.approx(-123.4, abs=1e-9)


def test_integration_refuses_a_band_outside_the_data_and_garbled_input():
    f = np.geomspace(1e5, 1e8, 10)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.full(10, -100.0), 1.5e9)
    f = np.geomspace(1e3, 1e8, 10)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.full(9, -100.0), 1.5e9)
    broken = np.full(10, -100.0)
    broken[4] = np.nan
    with pytest.raises(ValueError):
        noise.rms_jitter(f, broken, 1.5e9)
    with pytest.raises(ValueError):
        noise.rms_jitter(f[::-1], np.full(10, -100.0), 1.5e9)


def test_flat_floor_through_second_order_loop_gives_its_noise_bandwidth():
    loop = SecondOrderLoop()
    f = np.geomspace(1.0, 1e12, 4000)
    floor = 1e-14
    psd = noise.shaped(noise.reference_gain(loop, f), floor)
    # One-sided noise bandwidth of a type-II second-order loop: (wn/2)(zeta + 1/(4 zeta)) Hz
    bandwidth = loop.omega_n / 2 * (loop.zeta + 1 / (4 * loop.zeta))
    jitter = noise.jitter_of_psd(f, psd, 1.5e9, band=(1.0, 1e12))
    expected = np.sqrt(loop.n ** 2 * floor * bandwidth) / (TWO_PI * 1.5e9)
    assert jitter == pytest.approx(expected, rel=0.01, abs=0)


def test_closed_loop_shapes_at_the_natural_frequency():
    loop = SecondOrderLoop()
    fn = loop.omega_n / TWO_PI
    zeta = loop.zeta
    assert abs(noise.oscillator_gain(loop, fn)) == pytest.approx(1 / (2 * zeta), rel=1e-9)
    assert abs(noise.reference_gain(loop, fn)) == pytest.approx(loop.n * np.hypot(1, 2 * zeta) / (2 * zeta), rel=1e-9)
    assert abs(noise.oscillator_gain(loop, fn / 1e4)) < 1e-6
    assert abs(noise.oscillator_gain(loop, fn * 1e4)) == pytest.approx(1, abs=1e-3)
    assert abs(noise.reference_gain(loop, fn / 1e4)) == pytest.approx(loop.n, rel=1e-6)


def test_pump_and_control_gains_in_band_and_far_out():
    loop = SecondOrderLoop()
    fn = loop.omega_n / TWO_PI
    # In band the loop returns the pump's charge: 2 pi N / Icp radians per ampere
    assert abs(noise.pump_gain(loop, fn / 1e4)) == pytest.approx(TWO_PI * loop.n / loop.icp, rel=1e-4)
    # Far out a control voltage acts open loop: Kvco / f radians per volt
    assert abs(noise.control_gain(loop, fn * 1e4)) == pytest.approx(loop.kvco / (fn * 1e4), rel=1e-3)
    assert abs(noise.feedback_timing_gain(loop, fn / 1e4)) == pytest.approx(TWO_PI * loop.fref * loop.n, rel=1e-6)


def test_timing_to_phase():
    # 1 fs^2/Hz of timing on a 1 GHz clock
    assert noise.timing_to_phase(1e-30, 1e9) == pytest.approx(3.9478e-11, rel=1e-4, abs=0)


def test_switched_source_scales_white_and_slow_noise_apart():
    # On a quarter of the time, white noise keeps a quarter of its power and slow noise a sixteenth
    assert noise.switched(1e-22, 0.0, 0.25) == pytest.approx(0.25e-22, rel=1e-6, abs=0)
    assert noise.switched(0.0, 4e-18, 0.25) == pytest.approx(0.25e-18, rel=1e-6, abs=0)
    assert noise.switched(1e-22, 4e-18, 0.5) == pytest.approx(0.5e-22 + 1e-18, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        noise.switched(1e-22, 4e-18, 1.5)


def test_ltv_of_a_sine_sensitivity():
    theta = np.linspace(0, TWO_PI, 64, endpoint=False)
    q = 1e-12
    sensitivity = np.sin(theta) / q
    f = np.array([1e5, 1e6])
    psd = noise.ltv_phase_psd(f, sensitivity, 1e-22, 1e-16)
    # mean(sin^2) = 1/2 and a sine has no DC part, so flicker is not converted
    assert psd == pytest.approx(1e-22 / (2 * q ** 2) / (TWO_PI * f) ** 2, rel=1e-9, abs=0)
    shifted = noise.ltv_phase_psd(f, (0.5 + np.sin(theta)) / q, 0.0, 1e-16)
    assert shifted == pytest.approx(0.25 / q ** 2 * 1e-16 / f / (TWO_PI * f) ** 2, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.ltv_phase_psd(f, sensitivity, -1e-22, 0.0)


def test_rms_sum():
    assert noise.rms_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.rms_sum([4.0, 3.0]) == pytest.approx(5.0)


def test_frequency_gain_and_edge_timing():
    loop = SecondOrderLoop()
    fn = loop.omega_n / TWO_PI
    # A frequency step far out is integrated open loop: 1/f radians per hertz
    assert abs(noise.frequency_gain(loop, fn * 1e4)) == pytest.approx(1 / (fn * 1e4), rel=1e-3, abs=0)
    # 1 ps an edge at 46.9 MHz is a two-sided 1e-24 / 46.9e6 s^2/Hz, so 4.264e-32 s^2/Hz one-sided
    assert noise.edge_timing_psd(1e6, 1e-24, 0.0, 46.9e6) == pytest.approx(4.2644e-32, rel=1e-4, abs=0)
    # A 1/f drift of 1e-27 s^2 falls a decade a decade
    assert noise.edge_timing_psd(1e4, 0.0, 1e-27, 46.9e6) == pytest.approx(1e-31, rel=1e-6, abs=0)
    assert noise.edge_timing_psd(1e5, 0.0, 1e-27, 46.9e6) == pytest.approx(1e-32, rel=1e-6, abs=0)
    assert noise.white_flicker([1e3, 1e6], 2e-20, 4e-15) == pytest.approx([4e-18 + 2e-20, 4e-21 + 2e-20], rel=1e-6, abs=0)


def test_log_interpolation_of_a_power_law():
    f = np.array([1e3, 1e5, 1e7])
    psd = 1e-10 / f
    assert noise.log_interp([1e4, 1e6], f, psd) == pytest.approx([1e-14, 1e-16], rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.log_interp([1e4], f, -psd)
