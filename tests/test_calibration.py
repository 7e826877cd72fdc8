import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import math
import re
from pathlib import Path

import numpy as np
import pytest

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


def test_lock_windows_refuse_an_extra_feedback_edge():
    period = 1.0
    references = np.arange(1, 141) * period
    on_time = references + 1e-10
    # A stray edge mid-cycle makes the window from cycle 32 count 33, so locked waits for 96 and 128
    stray = np.sort(np.append(on_time, references[45] + 0.3))
    assert calibration.lock_windows(references, stray, period) == 128
    stray = np.sort(np.append(on_time, references[5] + 0.3))
    assert calibration.lock_windows(references, stray, period) == 96


def hand_curves(codes, bands, vdd=1.8, settle=48, lock_range=calibration.DIVIDER_LOCK_RANGE):
    return calibration.Curves(dict(codes), bands, vdd, settle, lock_range=lock_range)


FREF = 46.9e6
HOLD = calibration.HOLD_SHARE * 1.8

# Ring at 16 x 46.9 MHz x (1 + 0.02 (code - 40.3)): code 39 counts 62.3 -> 62 or 63,
# code 40 63.6 -> 63 or 64, code 41 64.9 -> 64 or 65
CENTRED = {code: 16 * FREF * (1 + 0.02 * (code - 40.3)) for code in range(64)}


def spaced_bands(share_of_band):
    return {band: step.Oscillator.line(32 * FREF * share_of_band(band), 150e6, HOLD) for band in range(8)}


def test_constants_are_read_from_the_rtl(tmp_path):
    constants = calibration.rtl_constants()
    assert constants["AcquireCycles"] == calibration.ACQUIRE_CYCLES == 256
    assert constants["AcquireAttempts"] == calibration.ACQUIRE_ATTEMPTS == 3
    assert (calibration.START_CYCLES, calibration.SETTLE_CYCLES, calibration.DIVIDER_WINDOW, calibration.BAND_WINDOW) == (48, 4, 64, 128)
    assert (calibration.DIVIDER_BITS, calibration.BAND_BITS, calibration.LOCKED_FLAG_CYCLES) == (6, 3, 3)

    # A changed sequencer changes the model, and the top's parameters win over the sequencer's defaults
    root = Path(__file__).resolve().parent.parent / "rtl"
    sequencer = (root / "sequencer.sv").read_text()
    top = (root / "sahclk_logic.sv").read_text()
    (tmp_path / "sequencer.sv").write_text(sequencer.replace("AcquireCycles    = 256", "AcquireCycles    = 200"))
    (tmp_path / "sahclk_logic.sv").write_text(top.replace("BandSettleCycles = 48", "BandSettleCycles = 64"))
    changed = calibration.rtl_constants(tmp_path)
    assert changed["AcquireCycles"] == 200 and changed["BandSettleCycles"] == 64

    (tmp_path / "sequencer.sv").write_text(sequencer.replace("localparam int TrimWindow   = 64;", ""))
    with pytest.raises(calibration.SequencerError):
        calibration.rtl_constants(tmp_path)
    (tmp_path / "sequencer.sv").write_text(sequencer.replace("logic [5:0] ilfd_trim,", "logic ilfd_trim,"))
    with pytest.raises(calibration.SequencerError):
        calibration.rtl_constants(tmp_path)
    (tmp_path / "sequencer.sv").unlink()
    with pytest.raises(FileNotFoundError):
        calibration.rtl_constants(tmp_path)


def test_divider_search_hand_worked():
    assert calibration.divider_search(hand_curves(CENTRED, {}), FREF) == [(40, False, False), (41, False, False)]

    # A ring too slow at every code ends on 63, confirmed, and flagged when more than a count short
    slow = {code: 16 * FREF * 0.9 for code in range(64)}
    assert calibration.divider_search(hand_curves(slow, {}), FREF) == [(63, True, True)]
    nearly = {code: 16 * FREF * 63 / 64 for code in range(64)}
    assert calibration.divider_search(hand_curves(nearly, {}), FREF) == [(63, True, False)]

    # Counting 62.5 confirms by phase: 62 fails, 63 passes; the same 1.5 counts over the target at code 0
    straddling = {code: 16 * FREF * 62.5 / 64 for code in range(64)}
    assert calibration.divider_search(hand_curves(straddling, {}), FREF) == [(63, True, False), (63, True, True)]
    fast = {code: 16 * FREF * 65.5 / 64 for code in range(64)}
    assert calibration.divider_search(hand_curves(fast, {}), FREF) == [(0, True, False), (0, True, True)]


def test_band_search_with_the_divider_following():
    # Bands 2.5 % apart at the held voltage; band 4 sits 0.2 % under the target, band 5 2.3 % over
    curves = hand_curves(CENTRED, spaced_bands(lambda band: 0.998 + 0.025 * (band - 4)))
    assert calibration.band_search(curves, FREF, 40) == [(4, False), (5, False)]
    assert calibration.band_search(curves, FREF) == [(4, False), (5, False)]
    assert calibration.search_bands(curves, FREF) == [4, 5]


def test_held_bands_add_the_bands_a_free_running_ring_leads_to():
    # A ring at 0.99 of the target counts 126 or 127 of 128. Bands 0 to 4 and 6 lie beyond its
    # range, so with the trim search's code the search counts the ring there and never reaches
    # before band 7; on the tank alone it ends on band 6, the lowest at or over the target.
    ring = {code: 16 * FREF * 0.99 for code in range(64)}
    shares = {0: 0.80, 1: 0.80, 2: 0.80, 3: 0.80, 4: 0.85, 5: 0.95, 6: 1.20, 7: 1.22}
    held = {band: 32 * FREF * share for band, share in shares.items()}
    assert calibration.held_bands(held, ring, 1.8, [FREF]) == [6, 7]
    assert calibration.held_bands(held, ring, 1.8, [FREF * 0.9]) == [5]

    # The held bands read only the held voltage
    with pytest.raises(calibration.SequencerError):
        calibration.HeldTank(HOLD, 1.5e9).frequency(HOLD + 0.1)


HIGH_ONLY = spaced_bands(lambda band: 0.70 + 0.02 * band if band < 7 else 1.04)


def test_flat_counts_take_the_end_band_that_departs():
    # Bands 0 to 6 sit 18 % and more under the target, beyond the divider's range, so the divider
    # free-runs in every band the search counts (code 40 at 127.2 counts, code 41 at 129.8). Band 7
    # runs 4 % fast and pulls the divider to 133.1 counts, departing 6 or more from the flat level,
    # against at most 1 for band 0.
    assert calibration.band_search(hand_curves(CENTRED, HIGH_ONLY), FREF, 40) == [(7, True)]
    assert calibration.band_search(hand_curves(CENTRED, HIGH_ONLY), FREF, 41) == [(7, True)]

    # The same with the ends swapped, on a ring at 0.99 of the target (126.7 counts, 126 or 127, so
    # the search never counts band 0 itself). Band 0 runs 5 % slow and pulls the divider to 121.6
    # counts, departing 10 or more, against at most 2 for band 7's free-running count.
    ring = {40: 16 * FREF * 0.99}
    low = spaced_bands(lambda band: 0.95 if band == 0 else 1.18 + 0.02 * band)
    assert calibration.band_search(hand_curves(ring, low), FREF, 40) == [(0, True)]

    # Every band beyond the divider's range: all five counts flat, a dead oscillator to the sequencer
    far = spaced_bands(lambda band: 0.60 + 0.01 * band)
    assert calibration.band_search(hand_curves(CENTRED, far), FREF, 40) == [(None, True)]


def test_counts_spreading_by_two_are_not_flat(monkeypatch):
    # Counts taken as whole: band 3 counts 127 and the search goes up, band 5 counts 129 and it comes
    # back to band 4, which counts 128 and ends the search there. A spread of two is a live oscillator.
    monkeypatch.setattr(calibration, "counts", lambda ratio, window: (round(ratio * window),))
    shares = {3: 127 / 128, 4: 1.0, 5: 129 / 128}
    bands = spaced_bands(lambda band: shares.get(band, 0.9 + 0.05 * band))
    assert calibration.band_search(hand_curves(CENTRED, bands), FREF) == [(4, False)]
    # One count less in band 5 leaves counts of 127, 128 and 128, and both end bands are counted
    shares[5] = 128 / 128
    bands = spaced_bands(lambda band: shares.get(band, 0.9 + 0.05 * band))
    assert all(flat for _, flat in calibration.band_search(hand_curves(CENTRED, bands), FREF))


def test_path_lengths_hand_counted():
    # 48 start-up + 6 x 68 trim + 48 band wait + 3 x 132 bands + 96 acquisition + 3 for the flag
    assert calibration.Path(40, False, 4, False, 96).cycles(48) == 48 + 408 + 48 + 396 + 96 + 3
    # The longest path that locks: a confirmed end code, flat counts and the whole acquisition
    longest = calibration.Path(63, True, 7, True, 256)
    assert longest.cycles(48) == 48 + 476 + 48 + 660 + 256 + 3 == 1491
    assert longest.cycles(48) / 45.8e6 * 1e6 == pytest.approx(32.555, abs=0.001)
    # Two timeouts at a middle band: both searches three times, two whole acquisitions and the last one
    retried = calibration.Path(40, False, 4, False, 128, timeouts=2)
    assert retried.cycles(48) == 48 + 3 * (408 + 48 + 396) + 2 * 256 + 128 + 3
    for park in calibration.PARKS:
        assert calibration.Path(40, False, 4, False, park=park).cycles(48) == math.inf


def test_path_segments_in_order_and_summing_to_the_path():
    plain = calibration.Path(40, False, 4, False, 96).segments(48)
    assert plain == [("start-up", 48), ("divider search", 408), ("oscillator settling", 48),
                     ("band search", 396), ("acquisition", 96), ("lock flag", 3)]
    longest = calibration.Path(63, True, 7, True, 256).segments(40)
    assert [cycles for _, cycles in longest] == [48, 476, 40, 660, 256, 3]
    retried = calibration.Path(40, False, 4, False, 128, timeouts=2)
    steps = retried.segments(48)
    assert [cycles for name, cycles in steps if name == "acquisition"] == [256, 256, 128]
    assert sum(cycles for _, cycles in steps) == retried.cycles(48)
    assert calibration.Path(40, False, 4, False, park="band_fail").segments(48) is None


def fixed_acquisitions(monkeypatch, table):
    """acquire() replaced by a table of band to cycles, one a starting phase."""
    calls = []

    def acquire(loop, oscillator, hold_volts, start_phase, **options):
        calls.append(start_phase)
        return table[loop][calibration.START_PHASES.index(start_phase)]

    monkeypatch.setattr(calibration, "acquire", acquire)
    return calls


def test_sequence_paths_and_parks(monkeypatch):
    curves = hand_curves(CENTRED, spaced_bands(lambda band: 0.998 + 0.025 * (band - 4)))
    calls = fixed_acquisitions(monkeypatch, {4: [64, 96, 128, 64], 5: [64, 64, 64, 160]})
    found = calibration.sequence(curves, FREF, lambda band: band)
    assert found.parks == [] and found.bands == [4, 5]
    assert found.lock_cycles == 48 + 408 + 48 + 396 + 160 + 3
    assert found.lock_time == pytest.approx(found.lock_cycles / FREF, rel=1e-12)
    assert len(calls) == 8
    assert found.describe() == ("46.90 MHz: trim > bands > locked (4 paths, longest 1063 cycles); "
                                "trim codes 40, 41, bands 4, 5")

    # One starting phase past the timeout at a middle band: it can lock after reruns, or park
    fixed_acquisitions(monkeypatch, {4: [64, math.inf, 128, 64], 5: [64, 64, 64, 64]})
    found = calibration.sequence(curves, FREF, lambda band: band)
    assert found.parks == ["acquire_fail"] and found.lock_time == math.inf
    kinds = {" > ".join(path.kinds) for path in found.paths}
    assert "trim > bands > 2 timeouts and reruns > locked" in kinds
    assert "trim > bands > 3 timeouts > acquire_fail" in kinds


def test_sequence_parks_at_an_end_band_and_on_a_failed_divider(monkeypatch):
    fixed_acquisitions(monkeypatch, {7: [math.inf, 64, 64, 64]})
    found = calibration.sequence(hand_curves(CENTRED, HIGH_ONLY), FREF, lambda band: band)
    assert found.parks == ["band_fail"]
    assert found.describe() == "46.90 MHz: trim > flat bands > band_fail (2 paths); trim codes 40, 41, bands 7"

    fixed_acquisitions(monkeypatch, {7: [64, 64, 64, 64]})
    found = calibration.sequence(hand_curves(CENTRED, HIGH_ONLY), FREF, lambda band: band)
    assert found.parks == [] and found.lock_cycles == 48 + 408 + 48 + 660 + 64 + 3

    slow = {code: 16 * FREF * 0.9 for code in range(64)}
    found = calibration.sequence(hand_curves(slow, HIGH_ONLY), FREF, lambda band: band)
    assert found.parks == ["ilfd_fail"] and found.lock_time == math.inf
    assert found.paths[0].search_cycles(48) == 476

    far = spaced_bands(lambda band: 0.60 + 0.01 * band)
    found = calibration.sequence(hand_curves(CENTRED, far), FREF, lambda band: band)
    assert found.parks == ["vco_fail"]

    # A band the search ends on but whose curve misses the target never locks
    short = spaced_bands(lambda band: 0.998 + 0.025 * (band - 4))
    short[4] = step.Oscillator.line(32 * FREF * 0.998, 1e6, HOLD)
    fixed_acquisitions(monkeypatch, {5: [64, 64, 64, 64]})
    found = calibration.sequence(hand_curves(CENTRED, short), FREF, lambda band: band)
    assert found.parks == ["acquire_fail"]
    assert calibration.sequence(hand_curves(CENTRED, short), FREF, lambda band: band).lock_time == math.inf


def test_no_path_is_an_error():
    with pytest.raises(calibration.SequencerError):
        calibration.Sequence(FREF, 48).lock_cycles


def test_acquisition_from_the_held_voltage():
    loop = example_loop()
    hold = 0.848
    # The band runs 1 % fast at the held voltage and locks at 0.77 V
    curve = step.Oscillator.line(32 * loop.fref * 1.01, loop.kvco, hold)
    cycles = calibration.acquire(loop, curve, hold, 0.5)
    assert 64 <= cycles <= calibration.ACQUIRE_CYCLES and cycles % calibration.LOCK_WINDOW == 0
    # A weak pump needs 480 cycles, past the sequencer's timeout, so the acquisition counts as none
    slow = example_loop(icp=0.1e-3)
    curve = step.Oscillator.line(32 * slow.fref * 1.01, slow.kvco, hold)
    assert calibration.acquire(slow, curve, hold, 0.5) == math.inf
    assert calibration.acquire(slow, curve, hold, 0.5, limit=1024) == 480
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


class OnTimeFrom:
    """A stand-in for the cycle model whose feedback edges sit on the reference from one cycle on."""

    first = 0

    def __init__(self, plant, state, phase, pump=None, rails=None):
        self.references, self.feedback = [], []

    def advance(self, references, stop):
        self.references += references
        self.feedback += [edge + 1e-10 for index, edge in enumerate(self.references) if index >= self.first][len(self.feedback):]


def test_acquisition_locking_at_the_timeout_counts(monkeypatch):
    # Feedback on time from cycle 192: the windows from 192 and 224 are good, so lock at 256, the
    # sequencer's last window end before its timeout; from cycle 193 the second window is short
    monkeypatch.setattr(calibration, "Plant", lambda loop, oscillator: None)
    monkeypatch.setattr(calibration, "Run", OnTimeFrom)
    loop = example_loop()
    OnTimeFrom.first = 192
    assert calibration.acquire(loop, None, 0.85, 0.0) == 256
    OnTimeFrom.first = 193
    assert calibration.acquire(loop, None, 0.85, 0.0) == math.inf
    OnTimeFrom.first = 0
    assert calibration.acquire(loop, None, 0.85, 0.0) == 64

