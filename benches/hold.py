#!/usr/bin/env python3
"""Pump's hold: the control line run to 0 V and to vdd, held, and its error at the sequencer's first band count."""

import argparse
import re
import sys

from sahclk import blocks, hold, spice

PUMP_PORTS = "up upb dn dnb ibias hold vmid out vdd vss"
HOLD_AT = 20e-9
EDGE = 100e-12
AFTER_RELEASE = 300e-9
STEP = 5e-9
FILTER_NODES = ("pump_out", "vctrl", "xfilter.zero")

# Varactor gates and their ladder taps at 1.8 V, as in sahclk/measure.py
GATES = [f"xvco.var{side}{piece}" for side in "pn" for piece in (1, 2, 3)]
LADDER_TAPS = (0.65, 1.10, 1.55)


def circuit(corner, hold_wave):
    """Pump with its detector inputs idle, filter, bias, and the oscillator off with its band code as the line's load."""
    vdd = corner.vdd
    return [
        f"Vdd vdd 0 {vdd}", "Vpump_supply vdd vdd_pump 0", f"Vhold hold_source 0 {hold_wave}", "Rhold hold_source hold 200",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
        "Xbias vdd iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
        "XMilfd_load iref_ilfd iref_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18",
        "XMbuf_load iref_buf iref_buf 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98",
        "Xpump up upb dn dnb iref_cp hold vmid pump_out vdd_pump 0 chargepump",
        "Xfilter pump_out vctrl 0 loopfilter",
        # Oscillator off and its varactor bias on, as in the divider search
        "Vvco_en vco_en 0 0", f"Vbias_en bias_en 0 {vdd}", "Vb0 b0 0 0", f"Vb1 b1 0 {vdd}", "Vb2 b2 0 0",
        # The tank sits at vdd through the coil. A source stands in for it, because the undamped
        # tank under 5 ns steps rang and overflowed the varactor model's cosh at ss_cold
        f"Vtankp tankp 0 {vdd}", f"Vtankn tankn 0 {vdd}",
        "Xvco tankp tankn vctrl b0 b1 b2 vco_en bias_en iref_vco vdd 0 vco",
        "Cw_pump_out pump_out 0 10f", "Cw_vctrl vctrl 0 20f",
        "Cw_iref_cp iref_cp 0 20f", "Cw_iref_vco iref_vco 0 20f", "Cw_iref_ilfd iref_ilfd 0 20f",
        "Cw_iref_buf iref_buf 0 20f", "Cw_hold hold 0 10f",
        guesses(corner),
    ]


def guesses(corner):
    """Varactor gates at their ladder taps, since the first Newton steps from nothing overflow the varactor model."""
    taps = [tap * corner.vdd / 1.8 for tap in LADDER_TAPS]
    return ".nodeset " + " ".join(f"v({gate})={taps[int(gate[-1]) - 1]:.4g}" for gate in GATES)


def held_level(corner):
    """Line at the operating point with hold asserted, and the pump's supply current there.

    The oscillator is left out here. Its control input is a varactor well,
    whose leakage moves the level by microvolts, and with it the first Newton
    steps overflowed the varactor model's cosh at ss_fast_passives.
    """
    lines = [line for line in circuit(corner, f"DC {corner.vdd}") if not line.startswith(("Xvco ", ".nodeset"))]
    body = lines + [spice.CONTROL, "op", "print v(vctrl) i(vpump_supply)", "quit", ".endc"]
    text = spice.run(corner, "hold_op", corner.deck("sahclk hold operating point", "\n".join(body)))
    values = {}
    for name in ("v(vctrl)", "i(vpump_supply)"):
        found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise spice.SimulationError(f"the operating point printed no {name}")
        values[name] = float(found[1])
    return values


def recovery(corner, rail, start, release, probes):
    """The filter started at start volts, hold asserted at HOLD_AT and released at release."""
    vdd = corner.vdd
    wave = (f"PWL(0 0 {HOLD_AT:.4e} 0 {HOLD_AT + EDGE:.4e} {vdd} {release:.6e} {vdd} "
            f"{release + EDGE:.6e} 0)")
    stop = release + AFTER_RELEASE
    body = circuit(corner, wave) + [
        ".ic " + " ".join(f"v({node})={start:.4g}" for node in FILTER_NODES),
        ".save " + " ".join(probes), ".option method=trap", spice.CONTROL,
        f"tran {STEP / 5:.3e} {stop:.6e} 0 {STEP:.3e}",
        f"wrdata hold_{rail}.txt {' '.join(probes)}", "quit", ".endc"]
    (corner.folder / f"hold_{rail}.txt").unlink(missing_ok=True)
    spice.run(corner, f"hold_{rail}", corner.deck(f"sahclk hold from the {rail} rail", "\n".join(body)))
    return spice.read_table(corner.folder / f"hold_{rail}.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "hold")

    count_cycles, release_cycles = hold.sequencer_cycles()
    count_start = HOLD_AT + count_cycles / hold.REFERENCE_MAX
    release = HOLD_AT + release_cycles / hold.REFERENCE_MAX
    print(f"* first band count {count_cycles} cycles and release {release_cycles} cycles after hold rises, "
          f"at {hold.REFERENCE_MAX / 1e6:.1f} MHz")
    print(f"hold_count_start_us = {count_cycles / hold.REFERENCE_MAX * 1e6:.4f}")

    settled = held_level(corner)
    level = settled["v(vctrl)"]
    print(f"hold_level_v = {level:.5f}")
    print(f"hold_share = {level / corner.vdd:.5f}")
    print(f"hold_pump_current_ua = {settled['i(vpump_supply)'] * 1e6:.2f}")

    connections = dict(zip(PUMP_PORTS.split(), ["up", "upb", "dn", "dnb", "iref_cp", "hold", "vmid", "pump_out",
                                                "vdd_pump", "0"]))
    vectors = blocks.probes(corner.netlist, "chargepump", "xpump", connections)
    probes = sorted({"v(vctrl)", "v(vmid)", "v(pump_out)", "i(vpump_supply)"} | {v for v in vectors.values() if v != "0"})

    largest = hold.counts_per_volt(*hold.GAIN_LARGEST)
    least = hold.counts_per_volt(*hold.GAIN_LEAST)
    tolerance = hold.tolerance_volts()
    print(f"* a tenth of a count is {tolerance * 1e3:.2f} mV at the largest gain and "
          f"{hold.tolerance_volts(gain=hold.GAIN_LEAST) * 1e3:.2f} mV at the least")
    start_volts = {"low": 0.0, "high": corner.vdd}
    errors, settles, steps, constants, currents = {}, {}, {}, {}, {}
    device_max, device = 0.0, None
    for rail in start_volts:
        table = recovery(corner, rail, start_volts[rail], release, probes)
        time, line = table["time"], table["v(vctrl)"]
        errors[rail] = hold.value_at(time, line, count_start) - level
        settle = hold.settle_time(time, line, level, tolerance, HOLD_AT, release)
        settles[rail] = release - HOLD_AT if settle is None else settle
        constants[rail] = hold.time_constant(start_volts[rail] - level, errors[rail], count_start - HOLD_AT)
        steps[rail] = hold.release_step(time, line, release)
        currents[rail] = blocks.mean(time, table["i(vpump_supply)"], release + 100e-9, release + AFTER_RELEASE)
        print(f"hold_error_{rail}_mv = {errors[rail] * 1e3:.3f}")
        if settle is None:
            print(f"* from the {rail} rail the line was not within a tenth of a count before release")
        print(f"hold_settle_{rail}_us = {settles[rail] * 1e6:.4f}")
        print(f"hold_time_constant_{rail}_us = {constants[rail] * 1e6:.4f}")
        print(f"release_step_{rail}_mv = {steps[rail] * 1e3:.4f}")
        volts, where = blocks.device_voltage_max(corner.netlist, "chargepump", vectors, table)
        if volts > device_max:
            device_max, device = volts, f"{where} from the {rail} rail"

    name, error = hold.worst(errors)
    print(f"* worst error at the first band count from the {name} rail")
    print(f"hold_error_mv = {error * 1e3:.3f}")
    print(f"hold_error_counts = {abs(error) * largest:.4f}")
    print(f"hold_error_counts_least_gain = {abs(error) * least:.4f}")
    print(f"hold_settle_us = {max(settles.values()) * 1e6:.4f}")
    print(f"hold_settle_margin_us = {(count_cycles / hold.REFERENCE_MAX - max(settles.values())) * 1e6:.4f}")
    print(f"hold_time_constant_us = {max(constants.values()) * 1e6:.4f}")
    _, step = hold.worst(steps)
    print(f"release_step_mv = {step * 1e3:.4f}")
    print(f"pump_current_ua = {max(currents.values()) * 1e6:.2f}")
    print(f"* largest device voltage in the pump at {device}")
    print(f"device_voltage_max_v = {device_max:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
