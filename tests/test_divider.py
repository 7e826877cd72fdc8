import numpy as np
import pytest

from sahclk import divider
from sahclk.waveform import MeasurementError


def divided(phase_of_time, stop=40e-9, points=40001, amplitude=0.3):
    """A square wave whose rising crossings fall where phase_of_time passes a whole number."""
    time = np.linspace(0, stop, points)
    return time, amplitude * np.sign(np.sin(2 * np.pi * phase_of_time(time) - 1e-3))


def test_exact_half_is_locked():
    time, wave = divided(lambda time: 0.75e9 * time)
    assert divider.is_locked(time, wave, 1.5e9, 20e-9, 30e-9)


def test_following_the_input_one_to_one_is_not_locked():
    time, wave = divided(lambda time: 1.5e9 * time)
    assert not divider.is_locked(time, wave, 1.5e9, 20e-9, 30e-9)


def test_a_third_of_the_input_is_not_locked():
    time, wave = divided(lambda time: 0.5e9 * time)
    assert not divider.is_locked(time, wave, 1.5e9, 20e-9, 38e-9)


def test_half_a_percent_off_is_not_locked_on_either_side():
    for share in (1.005, 0.995):
        time, wave = divided(lambda time: 0.75e9 * share * time)
        assert not divider.is_locked(time, wave, 1.5e9, 20e-9, 30e-9)


def test_a_slipping_phase_is_not_locked():
    # Right mean period, but the edges wander by 20 ps within the window
    time, wave = divided(lambda time: 0.75e9 * time + 0.015 * np.sin(2 * np.pi * time / 8e-9))
    assert not divider.is_locked(time, wave, 1.5e9, 20e-9, 30e-9)


def test_a_small_swing_is_not_locked():
    time, wave = divided(lambda time: 0.75e9 * time, amplitude=0.05)
    assert not divider.is_locked(time, wave, 1.5e9, 20e-9, 30e-9)


def test_a_stopped_divider_is_not_locked():
    time = np.linspace(0, 40e-9, 4001)
    assert not divider.is_locked(time, np.zeros_like(time), 1.5e9, 20e-9, 30e-9)


def test_garbled_waveforms_fail():
    time, wave = divided(lambda time: 0.75e9 * time)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        divider.is_locked(time, broken, 1.5e9, 20e-9, 30e-9)
    with pytest.raises(MeasurementError):
        divider.is_locked(time[:-1], wave, 1.5e9, 20e-9, 30e-9)
    with pytest.raises(MeasurementError):
        divider.is_locked(time, wave, 1.5e9, 20e-9, 50e-9)
    with pytest.raises(MeasurementError):
        divider.is_locked(time, wave, 0.0, 20e-9, 30e-9)


def test_stairs_walk_out_from_the_channel_and_step_on_the_rows():
    low = divider.stairs(1.4656e9, -1)
    assert low[0] == 1.4656e9 and low[-1] == divider.LOWEST
    assert np.all(np.diff(low) < 0)
    assert 1.4509e9 in low and 1.5514e9 not in low
    high = divider.stairs(1.536e9, +1)
    assert high[0] == 1.536e9 and high[-1] == divider.HIGHEST
    assert np.all(np.diff(high) > 0)
    assert 1.5514e9 in high and 1.4509e9 not in high
    # Both rows' edges lie on the walks from the other channel too
    assert 1.5514e9 in divider.stairs(1.4656e9, +1) and 1.4509e9 in divider.stairs(1.536e9, -1)
    # Steps of STEP of the channel, and at most a quarter more where a row's edge takes a step's place
    steps = np.abs(np.diff(divider.stairs(1.4656e9, +1)))
    assert np.max(steps) <= 1.25 * divider.STEP * 1.4656e9
    assert np.median(steps) == pytest.approx(divider.STEP * 1.4656e9)
    with pytest.raises(ValueError):
        divider.stairs(1.4656e9, 0)
    with pytest.raises(ValueError):
        divider.stairs(1.7e9, +1)


def test_phase_is_continuous_across_stairs():
    times, phases = divider.phase_points([1.5e9, 1.6e9, 1.7e9])
    assert times == pytest.approx([0, divider.SETTLE, divider.SETTLE + divider.STAIR, divider.SETTLE + 2 * divider.STAIR],
                                  rel=1e-9, abs=0)
    assert np.diff(phases) / np.diff(times) == pytest.approx([1.5e9, 1.6e9, 1.7e9])


def test_edge_is_the_last_lock_before_the_first_unlock():
    frequencies = [1.50e9, 1.49e9, 1.48e9, 1.47e9, 1.46e9]
    assert divider.edge(frequencies, [True, True, False, True, True]) == (1.49e9, False)
    assert divider.edge(frequencies, [True] * 5) == (1.46e9, True)
    assert divider.edge(frequencies, [True, False, False, False, False]) == (1.50e9, False)


def test_an_island_away_from_the_channel_is_not_the_edge():
    # Locked near the free-running point, far from the channel, but not at the channel itself
    with pytest.raises(MeasurementError):
        divider.edge([1.50e9, 1.49e9, 1.48e9, 1.47e9], [False, False, True, True])
    with pytest.raises(MeasurementError):
        divider.edge([1.50e9, 1.49e9], [True])


def test_walked_states_come_from_each_stair_end():
    frequencies = [1.5e9, 1.6e9]
    times, phases = divider.phase_points(frequencies)
    # The output stays at 0.75 GHz, so the second stair is 1.6 GHz input against 0.75 GHz output
    time, wave = divided(lambda time: 0.75e9 * time, stop=times[-1], points=50001)
    assert divider.stair_states(time, wave, frequencies, times) == [True, False]
    time, wave = divided(lambda time: np.interp(time, times, phases) / 2, stop=times[-1], points=50001)
    assert divider.stair_states(time, wave, frequencies, times) == [True, True]


def test_worst_edges_in_both_orders():
    first = (1.40e9, False, 1.60e9, False)
    second = (1.43e9, True, 1.57e9, True)
    for ranges in ([first, second], [second, first]):
        assert divider.worst(ranges) == (1.43e9, True, 1.57e9, True)
    mixed = [(1.40e9, False, 1.57e9, True), (1.43e9, True, 1.60e9, False)]
    for ranges in (mixed, mixed[::-1]):
        assert divider.worst(ranges) == (1.43e9, True, 1.57e9, True)
    with pytest.raises(MeasurementError):
        divider.worst([])


NETLIST = """
.subckt cell a b vdd vss
XM1 a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw_a a vss 1f
.ends cell
"""


def test_device_voltage_max_with_a_known_answer():
    names = divider.node_probes(NETLIST, "cell", "x1", ["top_a", "top_b", "vdd", "0"])
    assert names == {"a": "v(top_a)", "b": "v(top_b)", "mid": "v(x1.mid)", "vdd": "v(vdd)"}
    time = np.linspace(0, 1e-9, 11)
    table = {"time": time, "v(top_a)": np.full(11, 0.2), "v(top_b)": np.full(11, 0.5),
             "v(x1.mid)": np.full(11, 1.0), "v(vdd)": np.full(11, 1.8)}
    table["v(top_b)"][5] = 2.3
    # XM1 gate b at 2.3 V against drain a at 0.2 V
    assert divider.device_voltage_max(NETLIST, "cell", names, table) == pytest.approx(2.1)
    table["v(top_b)"][5] = 0.5
    # XM2 source vdd at 1.8 V against gate a at 0.2 V
    assert divider.device_voltage_max(NETLIST, "cell", names, table) == pytest.approx(1.6)


def test_device_voltage_needs_every_node_and_the_cell():
    names = divider.node_probes(NETLIST, "cell", "x1", ["top_a", "top_b", "vdd", "0"])
    table = {"time": np.linspace(0, 1e-9, 11), "v(top_a)": np.zeros(11), "v(top_b)": np.zeros(11), "v(vdd)": np.zeros(11)}
    with pytest.raises(MeasurementError):
        divider.device_voltage_max(NETLIST, "cell", names, table)
    with pytest.raises(MeasurementError):
        divider.transistors(NETLIST, "nocell")


class Corner:
    """Just what the deck builders read from a corner."""
    name = "tt"
    vdd = 1.8
    fref = 46.9e6


def fake_transients(tables):
    """A stand-in for loop.transients that hands back the given tables and keeps the deck."""
    seen = {}

    def run(corner, name, lines, runs, stop, step, probes):
        seen.update(name=name, lines=lines, runs=runs, stop=float(stop), step=step, probes=probes)
        return tables(seen)
    return run, seen


def test_circuit_puts_the_divider_on_its_own_supply_and_the_tank_on_the_stepped_sine():
    lines, times = divider.circuit(Corner, 5, 1.2, [1.5e9, 1.6e9])
    deck = "\n".join(lines)
    assert "Xilfd tankp tankn inj_en t0 t1 t2 t3 t4 t5 iref_ilfd divp divn vdd_ilfd 0 ilfd" in deck
    assert "Vilfd vdd_ilfd 0 1.8" in deck
    assert "Btankp source_p 0 V = 1.8 + 0.6000 * sin(2 * pi * v(phase))" in deck
    assert "Btankn source_n 0 V = 1.8 - 0.6000 * sin(2 * pi * v(phase))" in deck
    # Code 5 sets bits 0 and 2
    assert "Vt0 t0 0 1.8" in deck and "Vt1 t1 0 0" in deck and "Vt2 t2 0 1.8" in deck
    assert "v(divp)=1.548" in deck and "v(divn)=1.458" in deck and "v(xtspc.gp)=0.9" in deck
    assert times[-1] * 1e9 == pytest.approx(30, rel=1e-9)


def test_free_running_reads_the_divided_frequency(monkeypatch):
    def tables(seen):
        time = np.linspace(0, seen["stop"], 30001)
        wave = np.sin(2 * np.pi * 0.7e9 * time)
        return [{"time": time, "v(divp)": wave / 2, "v(divn)": -wave / 2, "i(vilfd)": np.full(time.size, -2e-3)}]
    run, seen = fake_transients(tables)
    monkeypatch.setattr(divider.loop, "transients", run)
    assert divider.free_running(Corner, 12) == pytest.approx(0.7e9, rel=1e-4)
    # The injection is off: the tank sits at vdd
    assert any("+ 0.0000 * sin" in line for line in seen["lines"])


def test_search_ends_where_the_counts_reach_the_target(monkeypatch):
    # 1 % a code from 0.70 GHz against 0.768 GHz at 48 MHz: 64 cycles count 62.5 at code 7, 63.2 at
    # code 8, 63.8 at code 9 and 64.4 at code 10, so a count of 64 is possible from code 8 up
    measured = {}
    monkeypatch.setattr(divider, "free_running", lambda corner, code: 0.70e9 * 1.01 ** code)
    assert divider.search(Corner, 48.0e6, measured) == [8, 9, 10]
    assert measured[10] == pytest.approx(0.70e9 * 1.01 ** 10)
    # Codes already measured are not run again
    monkeypatch.setattr(divider, "free_running", lambda corner, code: pytest.fail("ran a measured code again"))
    assert divider.search(Corner, 48.0e6, measured) == [8, 9, 10]


def test_walk_finds_the_edge_of_a_divider_that_follows_its_input_only_so_far(monkeypatch):
    # The divider follows half the input down to 1.46 GHz, then keeps running at 0.73 GHz
    def tables(seen):
        deck = "\n".join(seen["lines"])
        points = np.array(deck.split("PWL(")[1].split(")")[0].split(), dtype=float)
        stair_times, phases = points[0::2], points[1::2]
        time = np.linspace(0, seen["stop"], 200001)
        frequency = np.diff(phases) / np.diff(stair_times)
        stair = np.minimum(np.searchsorted(stair_times, time, side="right") - 1, frequency.size - 1)
        output = np.concatenate([[0], np.cumsum(np.diff(time) * np.maximum(frequency[stair[1:]], 1.46e9) / 2)])
        wave = 0.3 * np.sign(np.sin(2 * np.pi * output - 1e-3))
        return [{"time": time, "v(divp)": wave, "v(divn)": -wave, "i(vilfd)": np.full(time.size, -1.9e-3)}]
    run, _ = fake_transients(tables)
    monkeypatch.setattr(divider.loop, "transients", run)
    result = divider.walk(Corner, 12, 1.0, 1.536e9, -1, "walk")
    assert result["states"][:4] == [True, True, True, True] and not any(result["states"][5:])
    assert result["edge"] == pytest.approx(1.4669e9, rel=1e-4) and not result["held"]
    assert result["current"] == pytest.approx(1.9e-3)


def test_tank_swings_come_back_by_band_and_control(monkeypatch):
    def tables(seen):
        out = []
        for index, _ in enumerate(seen["runs"]):
            time = np.linspace(0, seen["stop"], 4001)
            # Larger kick before the window, which must not count
            amplitude = np.where(time < divider.SWING_START, 2.0, 0.5 + 0.01 * index)
            wave = amplitude * np.sin(2 * np.pi * 1.5e9 * time)
            out.append({"time": time, "v(tankp)": 1.8 + wave / 2, "v(tankn)": 1.8 - wave / 2})
        return out
    run, seen = fake_transients(tables)
    monkeypatch.setattr(divider.loop, "transients", run)
    swings = divider.tank_swings(Corner, (0.4, 1.3), bands=(0, 7))
    assert list(swings) == [(0, 0.4), (0, 1.3), (7, 0.4), (7, 1.3)]
    assert swings[7, 1.3] == pytest.approx(0.53, rel=1e-3) and swings[0, 0.4] == pytest.approx(0.50, rel=1e-3)
    assert seen["runs"][3] == ["alter vcontrol dc=1.3", "alter vb0 dc=1.8", "alter vb1 dc=1.8", "alter vb2 dc=1.8"]


def test_lock_excess_with_known_edges():
    # 1.4331 GHz is 2.22 % under 1.4656 GHz, and 1.5755 GHz 2.57 % over 1.536 GHz
    assert divider.lock_excess([(1.4331e9, 1.5755e9)]) == pytest.approx(2.2175, abs=1e-3)
    # An edge inside the band is a negative excess
    assert divider.lock_excess([(1.48e9, 1.60e9)]) == pytest.approx(-0.9825, abs=1e-3)


def test_lock_excess_takes_the_worst_side_in_both_orders():
    # 0.91 % over the high end at the first range, against 1.06 % under the low end at the second
    high_side = [(1.40e9, 1.55e9), (1.45e9, 1.60e9)]
    # 0.38 % under the low end at the first range
    low_side = [(1.46e9, 1.60e9), (1.40e9, 1.58e9)]
    for ranges in (high_side, high_side[::-1]):
        assert divider.lock_excess(ranges) == pytest.approx(0.9115, abs=1e-3)
    for ranges in (low_side, low_side[::-1]):
        assert divider.lock_excess(ranges) == pytest.approx(0.3821, abs=1e-3)


def test_lock_excess_refuses_garbled_ranges():
    for ranges in ([], [(np.nan, 1.6e9)], [(1.6e9, 1.4e9)], [(1.4e9,)], [(0.0, 1.6e9)]):
        with pytest.raises(ValueError):
            divider.lock_excess(ranges)


class CellCorner(Corner):
    netlist = ".subckt ilfd injp injn inj_en t0 t1 t2 t3 t4 t5 ibias outp outn vdd vss\nXM1 stage1p outn tail1 vss nfet\n.ends ilfd\n"


def test_alone_circuit_places_the_cell_on_bench_sources():
    lines, times = divider.alone_circuit(CellCorner, 33, 1.5, [1.5e9, 1.6e9])
    deck = "\n".join(lines)
    assert "Xilfd injp injn inj_en t0 t1 t2 t3 t4 t5 ibias divp divn vdd_ilfd 0 ilfd" in deck
    assert "Vilfd vdd_ilfd 0 1.8" in deck and "Iilfd 0 ibias 6.3850e-05" in deck and "Vinj_en inj_en 0 1.8" in deck
    # Code 33 sets bits 0 and 5
    assert "Vt0 t0 0 1.8" in deck and "Vt1 t1 0 0" in deck and "Vt5 t5 0 1.8" in deck
    assert "Btankp source_p 0 V = 1.8 + 0.7500 * sin(2 * pi * v(phase))" in deck
    assert "Rtankp source_p injp 190" in deck and "Rtankn source_n injn 190" in deck
    assert "Ctspc_p divp 0 6f" in deck and "Cw_divn divn 0 10f" in deck
    assert "v(divp)=1.548" in deck and "v(divn)=1.458" in deck
    # Only the ports are preset, so an extracted netlist without the inner names runs too
    assert "stage1" not in deck
    assert times[-1] * 1e9 == pytest.approx(30, rel=1e-9)


def test_alone_circuit_feeds_the_bias_cells_current_at_each_corner():
    for name, line in (("ss_hot", "Iilfd 0 ibias 5.8440e-05"), ("ff_cold", "Iilfd 0 ibias 6.9310e-05"),
                       ("ff_hot_low", "Iilfd 0 ibias 6.5070e-05")):
        class Named(CellCorner):
            pass
        Named.name = name
        lines, _ = divider.alone_circuit(Named, 0, 0.9, [1.5e9])
        assert line in lines
    # A corner the bias bench has not measured has no current
    class Unmeasured(CellCorner):
        name = "ff_hot_high"
    with pytest.raises(MeasurementError):
        divider.alone_circuit(Unmeasured, 0, 0.9, [1.5e9])
    lines, _ = divider.biased_circuit(Unmeasured, 0, 0.9, [1.5e9])
    assert not any(line.startswith("Iilfd") for line in lines)


def test_alone_circuit_needs_the_cell():
    class Empty(Corner):
        netlist = ".subckt other a b\n.ends other\n"
    with pytest.raises(MeasurementError):
        divider.alone_circuit(Empty, 0, 0.9, [1.5e9])


def test_wider_sweep_for_the_cell_alone():
    low = divider.stairs(1.536e9, -1, divider.ALONE_LIMITS)
    assert low[-1] == pytest.approx(0.85 * 1.4656e9) and 1.4509e9 in low
    high = divider.stairs(1.4656e9, +1, divider.ALONE_LIMITS)
    assert high[-1] == pytest.approx(1.15 * 1.536e9) and 1.5514e9 in high


def test_walk_runs_past_the_last_stair(monkeypatch):
    # The last stair ends at 110 ns plus a few zeptoseconds, which a stop of 1.100000e-07 misses
    def tables(seen):
        deck = "\n".join(seen["lines"])
        points = np.array(deck.split("PWL(")[1].split(")")[0].split(), dtype=float)
        time = np.linspace(0, seen["stop"], 400001)
        wave = 0.3 * np.sign(np.sin(np.pi * np.interp(time, points[0::2], points[1::2]) - 1e-3))
        return [{"time": time, "v(divp)": wave, "v(divn)": -wave, "i(vilfd)": np.full(time.size, -1.9e-3)}]
    run, seen = fake_transients(tables)
    monkeypatch.setattr(divider.loop, "transients", run)
    result = divider.walk(CellCorner, 20, 0.9, 1.536e9, +1, "walk", build=divider.alone_circuit, limits=divider.ALONE_LIMITS)
    assert result["held"] and result["edge"] == pytest.approx(1.15 * 1.536e9)
    assert "Xilfd injp injn" in "\n".join(seen["lines"])


# Bias steps in lock

def stepped_table(shift, percent=1.0, levels=divider.SLOPE_LEVELS, frequency=1.5e9, current=16e-6):
    """A locked output whose edges move by shift and whose current moves by percent at each step away from nominal."""
    steps, windows = divider.slope_windows(levels)
    stop = windows[-1][1] + 1e-9
    time = np.linspace(0, stop, int(stop / 1e-12) + 1)
    # The level ramps over a nanosecond, as a settled lock phase would, so no step splits an edge
    moments = [0.0] + [moment + ramp for moment in steps for ramp in (0.0, 1e-9)]
    values = [levels[0]] + [value for before, after in zip(levels, levels[1:]) for value in (before, after)]
    level = np.interp(time, moments, values)
    wave = 0.3 * np.sin(2 * np.pi * frequency / 2 * (time - shift * level))
    step = current * percent / 100 * level
    return {"time": time, "v(divp)": wave / 2, "v(divn)": -wave / 2, "i(vbias)": np.full(time.size, current),
            "i(vstep)": step}


def test_bias_slopes_with_known_shifts_in_both_signs():
    for shift in (-1.5e-12, 2.0e-12):
        found = divider.bias_slopes(stepped_table(shift), 1.5e9)
        assert [entry["sign"] for entry in found] == [1, -1]
        for entry in found:
            assert entry["percent"] == pytest.approx(entry["sign"] * 1.0, rel=1e-6)
            assert entry["shift"] * 1e12 == pytest.approx(entry["sign"] * shift * 1e12, abs=0.02)
            assert entry["slope"] * 1e12 == pytest.approx(shift * 1e12, abs=0.02)


def test_bias_slope_divides_by_the_current_step_the_run_shows():
    found = divider.bias_slopes(stepped_table(-1.5e-12, percent=0.5), 1.5e9)
    assert found[0]["slope"] * 1e12 == pytest.approx(-3.0, abs=0.04)


def test_edge_shift_across_a_period_end():
    # A shift of a little under one output period reads as a small shift the other way
    time, wave = divided(lambda time: 0.75e9 * time - 0.75e9 * 1.33e-9 * (time > 20e-9))
    found = divider.edge_shift(time, wave, 1.5e9, (5e-9, 19e-9), (22e-9, 38e-9))
    assert found * 1e12 == pytest.approx(-3.33, abs=0.05)


def test_edge_shift_with_missing_edges_fails():
    time, wave = divided(lambda time: 0.75e9 * time)
    stopped = np.where(time > 22e-9, 0.3, wave)
    with pytest.raises(MeasurementError):
        divider.edge_shift(time, stopped, 1.5e9, (5e-9, 19e-9), (22e-9, 38e-9))
    with pytest.raises(MeasurementError):
        divider.edge_offset(time, wave, 1.5e9, 22e-9, 25e-9)


def test_edge_shift_while_the_phase_still_moves_fails():
    # 1 ps of drift over the after window, against a shift of about 1.5 ps
    time, wave = divided(lambda time: 0.75e9 * (time - 1.5e-12 * (time > 20e-9) - 1e-12 * np.clip(time - 22e-9, 0, None) / 16e-9))
    with pytest.raises(MeasurementError):
        divider.edge_shift(time, wave, 1.5e9, (5e-9, 19e-9), (22e-9, 38e-9))


def test_bias_slopes_without_the_step_current_fail():
    table = stepped_table(-1.5e-12)
    del table["i(vstep)"]
    with pytest.raises(KeyError):
        divider.bias_slopes(table, 1.5e9)
    table = stepped_table(-1.5e-12)
    table["i(vbias)"] = np.full(table["time"].size, np.nan)
    with pytest.raises(MeasurementError):
        divider.bias_slopes(table, 1.5e9)


def test_largest_slope_in_both_orders():
    small, large = [{"slope": -1.2e-12}], [{"slope": 1.6e-12}]
    assert divider.largest_slope({"a": small, "b": large}) == (1.6e-12, "b")
    assert divider.largest_slope({"b": large, "a": small}) == (1.6e-12, "b")
    assert divider.largest_slope({"a": [{"slope": -2e-12}], "b": large}) == (-2e-12, "a")
    with pytest.raises(MeasurementError):
        divider.largest_slope({})
    with pytest.raises(MeasurementError):
        divider.largest_slope({"a": [{"slope": float("nan")}]})


def test_step_wave_ramps_between_levels():
    wave = divider.step_wave(1e-7, (0, 1, 0, -1), [1e-7, 2e-7, 3e-7])
    values = [float(word) for word in wave.removeprefix("PWL(").removesuffix(")").split()]
    times, currents = values[::2], values[1::2]
    assert currents == pytest.approx([0, 0, 1e-7, 1e-7, 0, 0, -1e-7], abs=1e-15)
    assert np.all(np.diff(times) > 0)
    with pytest.raises(ValueError):
        divider.step_wave(1e-7, (0, 1), [1e-7, 2e-7])


def test_bias_step_run_steps_beside_the_bias_cell(monkeypatch):
    decks = []

    def transients(corner, name, lines, runs, stop, step, probes):
        decks.append(lines)
        if name.endswith("_nominal"):
            return [{"time": np.linspace(0, divider.SLOPE_FIRST, 101), "i(vbias)": np.full(101, 16e-6)}]
        return [stepped_table(-1.4e-12)]

    monkeypatch.setattr(divider.loop, "transients", transients)
    monkeypatch.setattr(divider, "biased_circuit", lambda corner, code, swing, frequencies: (
        ["Xilfd ...", "Vbias iref_ilfd ibias 0"], []))
    result = divider.bias_step_run(None, 50, 1.0, 1.5e9, "slope", build=divider.biased_circuit)
    assert result["current"] == pytest.approx(16e-6, rel=1e-9)
    assert [entry["slope"] * 1e12 for entry in result["steps"]] == pytest.approx([-1.4, -1.4], abs=0.02)
    source = next(line for line in decks[1] if line.startswith("Istep"))
    assert "1.6e-07" in source and "-1.6e-07" in source
    with pytest.raises(MeasurementError):
        divider.bias_step_run(None, 50, 1.0, 1.5e9, "slope", build=lambda *arguments: (["Xilfd ..."], []))


def test_trim_cover_with_known_frequencies():
    # Code 0 at 0.7181 GHz is 2.00 % under 0.7328 GHz, code 63 at 0.7872 GHz 2.50 % over 0.768 GHz
    cover = divider.trim_cover(0.718144e9, 0.7872e9)
    assert cover["code0_margin_pct"] == pytest.approx(2.00, abs=1e-3)
    assert cover["code63_margin_pct"] == pytest.approx(2.50, abs=1e-3)
    assert cover["cover_pct"] == pytest.approx(2.00, abs=1e-3)
    # A code 63 under what 48.0 MHz needs is a negative cover
    assert divider.trim_cover(0.70e9, 0.76032e9)["cover_pct"] == pytest.approx(-1.0, abs=1e-3)


def test_trim_cover_takes_the_lesser_end_in_both_orders():
    # Code 0 short: 0.5 % under 0.7328 GHz against 3 % over 0.768 GHz
    assert divider.trim_cover(0.729136e9, 0.79104e9)["cover_pct"] == pytest.approx(0.5, abs=1e-3)
    # Code 63 short: 4 % under against 1.2 % over
    assert divider.trim_cover(0.703488e9, 0.777216e9)["cover_pct"] == pytest.approx(1.2, abs=1e-3)


def test_trim_cover_refuses_missing_or_garbled_frequencies():
    for code0, code63 in ((None, 0.79e9), (0.70e9, None), (np.nan, 0.79e9), (0.70e9, np.inf),
                          (0.0, 0.79e9), (-0.70e9, 0.79e9), (0.79e9, 0.70e9)):
        with pytest.raises(MeasurementError):
            divider.trim_cover(code0, code63)


def test_trim_ends_runs_both_codes_in_one_session(monkeypatch):
    def tables(seen):
        out = []
        for frequency, current in ((0.71e9, 15e-6), (0.79e9, 16e-6)):
            time = np.linspace(0, seen["stop"], 30001)
            wave = np.sin(2 * np.pi * frequency * time)
            out.append({"time": time, "v(divp)": wave / 2, "v(divn)": -wave / 2,
                        "i(vilfd)": np.full(time.size, -2e-3), "i(vbias)": np.full(time.size, current)})
        return out
    run, seen = fake_transients(tables)
    monkeypatch.setattr(divider.loop, "transients", run)
    ends = divider.trim_ends(CellCorner)
    assert ends[0][0] == pytest.approx(0.71e9, rel=1e-4) and ends[63][0] == pytest.approx(0.79e9, rel=1e-4)
    assert ends[0][1] * 1e6 == pytest.approx(15.0) and ends[63][1] * 1e6 == pytest.approx(16.0)
    # The first run is code 0 as built, the second sets every bit
    assert "Vt5 t5 0 0.0" in seen["lines"] and seen["runs"][0] == []
    assert seen["runs"][1] == [f"alter vt{bit} dc=1.8" for bit in range(6)]
    assert "Xbias vdd iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias" in seen["lines"]


def test_trim_ends_needs_the_bias_meter():
    def build(corner, code, swing, frequencies):
        return ["Xilfd a b ilfd"], [0.0, 30e-9]
    with pytest.raises(MeasurementError):
        divider.trim_ends(CellCorner, build)
