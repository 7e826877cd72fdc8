import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import math
import re
from pathlib import Path

import numpy as np

from model import calibration, step

from test_model import example_loop


def test_lock_windows_hand_worked():
    period = 1.0
    references = np.arange(1, 141) * period
    on_time = references + 1e-10
    # Feedback on every edge from cycle 40: windows from 64 and 96 are good, so locked at cycle 128
    assert calibration.lock_windows(references, on_time[39:], period) == 128
    assert calibration.lock_windows(references, on_time, period) == 64
    # One edge further than the phase_ok window spoils its window
    late = on_time.copy()
    late[40] += 2e-9
    assert calibration.lock_windows(references, late, period) == 128
    late[40] -= 1.5e-9
    assert calibration.lock_windows(references, late, period) == 64
    # A missing edge breaks the count
    assert calibration.lock_windows(references, np.delete(on_time, 10), period) == 96
    assert calibration.lock_windows(references, np.array([]), period) is None


def hand_curves(codes, bands, vdd=1.8, settle=32):
    curves = calibration.Curves(dict(codes), bands, vdd, settle)
    return curves


def test_divider_search_hand_worked():
    # Ring at 16 x 46.9 MHz x (1 + 0.02 (code - 40.3)): code 39 counts 62.3 -> 62 or 63,
    # code 40 63.6 -> 63 or 64, code 41 64.9 -> 64 or 65
    fref = 46.9e6
    codes = {code: 16 * fref * (1 + 0.02 * (code - 40.3)) for code in range(64)}
    trims, confirm, fail = calibration.divider_search(hand_curves(codes, {}), fref)
    assert trims == [40, 41]
    assert not confirm and not fail
    # A ring too slow at every code ends on 63, confirmed, and flagged when more than a count short
    slow = {code: 16 * fref * 0.9 for code in range(64)}
    trims, confirm, fail = calibration.divider_search(hand_curves(slow, {}), fref)
    assert trims == [63] and confirm and fail
    nearly = {code: 16 * fref * 63 / 64 for code in range(64)}
    trims, confirm, fail = calibration.divider_search(hand_curves(nearly, {}), fref)
    assert trims == [63] and confirm and not fail


def test_band_search_and_cycle_count_hand_worked():
    fref = 46.9e6
    hold = calibration.HOLD_SHARE * 1.8
    # Bands 2.5 % apart at the held voltage; band 4 sits 0.2 % under the target, band 5 2.3 % over
    bands = {band: step.Oscillator.line(32 * fref * (0.998 + 0.025 * (band - 4)), 150e6, hold) for band in range(8)}
    codes = {code: 16 * fref * (1 + 0.01 * (code - 40.3)) for code in range(64)}
    curves = hand_curves(codes, bands)
    assert calibration.band_search(curves, fref) == [4, 5]
    found = calibration.Sequence(fref, [40], [4, 5], False, False, {4: 64, 5: 96})
    # 48 + 6 x 68 + 32 settling + 3 x 132 + 96
    assert found.lock_cycles(32) == 48 + 408 + 32 + 396 + 96
    confirmed = calibration.Sequence(fref, [63], [4], True, False, {4: 64})
    assert confirmed.lock_cycles(0) == 48 + 7 * 68 + 396 + 64


def test_acquisition_from_the_held_voltage():
    loop = example_loop()
    hold = 0.848
    # The band runs 1 % fast at the held voltage and locks at 0.77 V
    curve = step.Oscillator.line(32 * loop.fref * 1.01, loop.kvco, hold)
    cycles = calibration.acquire(loop, curve, hold, 0.5)
    assert 64 <= cycles <= 320
    # A band that cannot reach the target never locks
    stuck = step.Oscillator([0.0, 2.0], [32 * loop.fref * 1.05, 32 * loop.fref * 1.06])
    assert calibration.acquire(loop, stuck, hold, 0.0, limit=128) == math.inf


def test_the_model_waits_as_long_as_the_sequencer():
    root = Path(__file__).resolve().parent.parent
    text = (root / "rtl" / "sequencer.sv").read_text()
    found = re.search(r"parameter\s+int\s+BandSettleCycles\s*=\s*(\d+)", text)
    assert found and int(found[1]) == calibration.BAND_SETTLE_CYCLES
    text = (root / "rtl" / "sahclk_logic.sv").read_text()
    found = re.search(r"parameter\s+int\s+BandSettleCycles\s*=\s*(\d+)", text)
    assert found and int(found[1]) == calibration.BAND_SETTLE_CYCLES
