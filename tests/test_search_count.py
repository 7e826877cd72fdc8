import numpy as np
import pytest

from sahclk import search_count, spice, waveform
from sahclk.waveform import MeasurementError

STEP = 5e-12
VDD = 1.8


def divider_wave(time, frequencies, changes=()):
    """A differential sine whose frequency steps at the given times, phase continuous."""
    frequency = np.full(time.shape, frequencies[0])
    for moment, value in zip(changes, frequencies[1:]):
        frequency[time >= moment] = value
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return 0.4 * np.sin(2 * np.pi * phase + 0.3), phase


def fb_wave(time, phase, ratio=16, delay=150e-12, stop=None, edge=20e-12):
    """fb rising every ratio divider periods, delay after the divider's rising crossing, held low after stop."""
    cycles = np.floor((phase + 0.3 / (2 * np.pi)))
    due = np.interp(time - delay, time, cycles, left=0)
    level = ((due // (ratio / 2)) % 2 == 1).astype(float)
    if stop is not None:
        level[time >= stop] = 0.0
    # Finite edges, so that the crossings interpolate between samples
    kernel = np.ones(int(edge / STEP)) / int(edge / STEP)
    return VDD * np.convolve(level, kernel, mode="same")


def run(frequencies, changes=(), stop_time=200e-9, **fb):
    time = np.arange(0, stop_time + 1e-9, STEP)
    divided, phase = divider_wave(time, frequencies, changes)
    return time, divided, fb_wave(time, phase, **fb)


def test_schedule_holds_the_first_code_longer():
    entries = search_count.schedule([5, 6, 7], first=60e-9, hold=30e-9)
    assert [code for code, _, _ in entries] == [5, 6, 7]
    assert [time * 1e9 for _, start, stop in entries for time in (start, stop)] == pytest.approx([0, 60, 60, 90, 90, 120])
    for codes, first, hold in (([], 60e-9, 30e-9), ([64], 60e-9, 30e-9), ([-1], 60e-9, 30e-9), ([1], 0, 30e-9), ([1], 60e-9, -1)):
        with pytest.raises(ValueError):
            search_count.schedule(codes, first, hold)


def test_trim_sources_step_each_bit():
    entries = search_count.schedule([1, 2], first=60e-9, hold=30e-9)
    lines = search_count.trim_sources(entries, VDD)
    assert len(lines) == 6
    assert lines[0] == "Vt0 t0 0 PWL(0.000000e+00 1.8 6.000000e-08 1.8 6.010000e-08 0 9.000000e-08 0)"
    assert lines[1] == "Vt1 t1 0 PWL(0.000000e+00 0 6.000000e-08 0 6.010000e-08 1.8 9.000000e-08 1.8)"
    assert all(line.endswith(" 0)") and " 1.8 " not in line for line in lines[2:])


def test_a_right_count_has_no_bad_span():
    time, divided, fb = run([1.0e9])
    assert search_count.bad_spans(time, divided, fb, VDD / 2, 20e-9, 200e-9) == []


@pytest.mark.parametrize("ratio", [15, 17, 8, 32])
def test_a_wrong_ratio_marks_every_period(ratio):
    time, divided, fb = run([1.0e9], ratio=ratio)
    spans = search_count.bad_spans(time, divided, fb, VDD / 2, 20e-9, 200e-9)
    assert spans
    lengths = [(second - first) * 1e9 for first, second in spans if first > 20e-9 and second < 200e-9]
    assert lengths and all(length == pytest.approx(ratio, abs=0.01) for length in lengths)


def test_an_edge_beside_a_rising_crossing_is_counted_on_the_falling_ones():
    # fb rises every 16 divider periods, alternately 4 ps before and after a rising crossing, so a
    # count of rising crossings reads 17 and 15 by turns
    time, divided, _ = run([1.0e9])
    crossings = waveform.crossings(time, divided, 0.0, "rise")
    rises = [crossings[index] + (4e-12 if turn % 2 else -4e-12) for turn, index in enumerate(range(0, crossings.size, 16))]
    fb = np.zeros_like(time)
    for rise in rises:
        fb += VDD * np.clip((time - rise) / 20e-12 + 0.5, 0, 1) * (time < rise + 8e-9)
    counts = np.diff(np.searchsorted(crossings, rises))
    assert set(counts[2:].tolist()) == {15, 17}
    assert search_count.bad_spans(time, divided, fb, VDD / 2, 20e-9, 200e-9) == []


def test_a_stopped_fb_is_a_span_to_the_end():
    time, divided, fb = run([1.0e9], stop=120e-9)
    spans = search_count.bad_spans(time, divided, fb, VDD / 2, 20e-9, 200e-9)
    assert len(spans) == 1
    assert spans[0][1] * 1e9 == pytest.approx(200)
    assert 100 < spans[0][0] * 1e9 < 120


def test_no_fb_at_all_is_the_whole_span():
    time, divided, _ = run([1.0e9])
    assert search_count.bad_spans(time, divided, np.zeros_like(time), VDD / 2, 20e-9, 200e-9) == [(20e-9, 200e-9)]


def test_a_late_first_fb_edge_is_a_span():
    time, divided, fb = run([1.0e9])
    fb[time < 80e-9] = 0.0
    spans = search_count.bad_spans(time, divided, fb, VDD / 2, 20e-9, 200e-9)
    assert spans and spans[0][0] == 20e-9 and spans[0][1] * 1e9 > 79


def test_bad_spans_fail_on_a_short_run_or_a_still_divider():
    time, divided, fb = run([1.0e9])
    with pytest.raises(MeasurementError):
        search_count.bad_spans(time, divided, fb, VDD / 2, 20e-9, 300e-9)
    with pytest.raises(MeasurementError):
        search_count.bad_spans(time, np.zeros_like(time), fb, VDD / 2, 20e-9, 200e-9)
    with pytest.raises(MeasurementError):
        search_count.bad_spans(time, divided, fb, VDD / 2, 100e-9, 100e-9)


@pytest.mark.parametrize("stopped_first", [True, False])
def test_code_figures_read_frequency_swing_and_count_code_by_code(stopped_first):
    entries = search_count.schedule([10, 11], first=110e-9, hold=100e-9)
    time = np.arange(0, 211e-9, STEP)
    divided, phase = divider_wave(time, [1.0e9, 1.1e9], [110e-9])
    if stopped_first:
        fb = fb_wave(time, phase)
        # Held low from 40 ns to a moment when fb is low anyway, so that it starts again in step
        fb[(time > 40e-9) & (time < 97e-9)] = 0.0
    else:
        fb = fb_wave(time, phase, stop=130e-9)
    figures = search_count.code_figures(time, divided, fb, VDD / 2, entries, judge_start=20e-9, settle=10e-9)
    assert figures[10]["hertz"] / 1e9 == pytest.approx(1.0, rel=1e-3)
    assert figures[11]["hertz"] / 1e9 == pytest.approx(1.1, rel=1e-3)
    assert figures[10]["swing"] == pytest.approx(0.4, rel=1e-2)
    assert (figures[10]["counted"], figures[11]["counted"]) == ((False, True) if stopped_first else (True, False))


def test_code_figures_count_a_right_run_right():
    entries = search_count.schedule([10, 11], first=110e-9, hold=100e-9)
    time = np.arange(0, 211e-9, STEP)
    divided, phase = divider_wave(time, [1.0e9, 1.1e9], [110e-9])
    figures = search_count.code_figures(time, divided, fb_wave(time, phase), VDD / 2, entries, judge_start=20e-9)
    assert figures[10]["counted"] and figures[11]["counted"]


def figures_of(hertz, wrong=()):
    return {code: {"hertz": hertz(code), "swing": 0.4, "counted": code not in wrong} for code in range(64)}


def test_divided_highest_stops_at_the_first_miscount():
    rising = figures_of(lambda code: 0.4e9 * 1.017 ** code)
    assert search_count.divided_highest(rising) / 1e9 == pytest.approx(0.4 * 1.017 ** 63)
    assert search_count.divided_highest(figures_of(lambda code: 0.4e9 * 1.017 ** code, wrong={50})) / 1e9 == \
        pytest.approx(0.4 * 1.017 ** 49)
    assert search_count.divided_highest(figures_of(lambda code: 0.4e9, wrong={0})) == 0.0
    # The highest frequency counts whichever code holds it
    falling = figures_of(lambda code: 1.0e9 - 1e6 * code, wrong={40})
    assert search_count.divided_highest(falling) / 1e9 == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        search_count.divided_highest({code: rising[code] for code in range(63)})


def test_logic_input_comes_from_the_kit(tmp_path):
    library = tmp_path / search_count.LOGIC_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB nfet\n.ends\n")
    assert search_count.logic_input(tmp_path).startswith(".subckt sky130_fd_sc_hd__inv_1 ")
    library.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(MeasurementError):
        search_count.logic_input(tmp_path)
    with pytest.raises(MeasurementError):
        search_count.logic_input(tmp_path / "nokit")


def test_the_deck_is_the_search_state(tmp_path):
    library = tmp_path / search_count.LOGIC_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    corner = spice.Corner.anywhere("tt", {"process": "tt", "vdd": VDD, "temp": 27, "res": "typical", "cap": "typical"},
                                   tmp_path, "")
    lines = search_count.circuit(corner, search_count.schedule([3, 4]), tmp_path)
    deck = "\n".join(lines)
    assert sum(line.startswith("Vt") for line in lines) == 6
    assert all("PWL(" in line for line in lines if line.startswith("Vt"))
    assert "Vvco_en vco_en 0 0" in deck and "Vinj_en inj_en 0 1.8" in deck and "Vpfd_en pfd_en 0 0" in deck
    assert "Xlogic fb 0 0 vdd vdd logic_in sky130_fd_sc_hd__inv_1" in deck
    assert "Cw_fb fb 0 20f" in deck and "pfd\n" in deck + "\n"
    assert any(line.startswith("Vcontrol pump_out 0 0.85") for line in lines)


def test_sessions_cover_every_code_once():
    chosen = search_count.sessions()
    assert len(chosen) == search_count.SESSIONS
    assert sorted(code for session in chosen for code in session) == list(range(64))
