#!/usr/bin/env python3
"""Bias generator: output currents into their blocks' inputs, and start-up from supply ramps and an enable toggle."""

import argparse
import re
import sys

from sahclk import blocks, hold, spice

# Design value of each output, and its load in the bench
OUTPUTS = {"iref_cp": 20e-6, "iref_vco": 50e-6, "iref_ilfd": 64e-6, "iref_buf": 20e-6}
PORTS = "en iref_cp iref_vco iref_ilfd iref_buf vdd vss"

TOLERANCE = 0.05

# (name, supply wave, enable wave, stop, largest step, time the start is counted from)
RUNS = [
    ("ramp1us", "PWL(0 0 1u {vdd})", "supply", 61e-6, 5e-9, 0.0),
    ("ramp100us", "PWL(0 0 100u {vdd})", "supply", 140e-6, 20e-9, 0.0),
    ("enable", "DC {vdd}", "PWL(0 {vdd} 1u {vdd} 1.0001u 0 11u 0 11.0001u {vdd})", 31e-6, 2e-9, 11e-6),
]


def circuit(corner, supply, enable):
    vdd = corner.vdd
    lines = [f"Vsupply vdd 0 {supply.format(vdd=vdd)}",
             "Vbias_supply vdd vdd_bias 0",
             "Xbias en_bias iref_cp iref_vco iref_ilfd iref_buf vdd_bias 0 bias"]
    # The enable follows the supply in the ramps, as a logic output held high does
    if enable == "supply":
        lines.append("Ren vdd en_bias 200")
    else:
        lines += [f"Ven en 0 {enable.format(vdd=vdd)}", "Ren en en_bias 200"]
    lines += [f"Vmeasure_{name} {name} {name}_load 0" for name in OUTPUTS]
    lines += [
        # Pump input, the pump held with both switches off
        "Xpump 0 vdd 0 vdd iref_cp_load vdd vmid pump_out vdd 0 chargepump",
        "Xfilter pump_out vctrl 0 loopfilter",
        # Oscillator reference: its low-Vt diode over the enable switch, as in the oscillator
        "XMvco_ref iref_vco_load iref_vco_load vco_source 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XMvco_enable vco_source vdd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32",
        # Divide-by-2 reference diode, as in the divider
        "XMilfd_ref iref_ilfd_load iref_ilfd_load 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18",
        # Output buffer with its tank inputs at the supply
        "Xbuffer vdd vdd iref_buf_load clkp clkn vdd 0 outbuf",
        "Cclkp clkp 0 250f", "Cclkn clkn 0 250f",
    ]
    lines += [f"Cw_{name} {name} 0 20f" for name in OUTPUTS]
    return lines


def operating_point(corner):
    """Output currents and the cell's own current at the operating point, enable high."""
    meters = " ".join(f"i(vmeasure_{name})" for name in OUTPUTS)
    body = circuit(corner, "DC {vdd}", "DC {vdd}") + [spice.CONTROL, "op", f"print i(vbias_supply) {meters}", "quit", ".endc"]
    text = spice.run(corner, "bias_op", corner.deck("sahclk bias operating point", "\n".join(body)))
    currents = {}
    for name in ["bias_supply", *OUTPUTS]:
        found = re.search(rf"(?m)^i\(vmeasure_{name}\)\s*=\s*(\S+)|^i\(v{name}\)\s*=\s*(\S+)", text)
        if not found:
            raise spice.SimulationError(f"the operating point printed no current for {name}")
        currents[name] = float(found[1] or found[2])
    return currents


def start(corner, name, supply, enable, stop, step, vectors):
    meters = [f"i(vmeasure_{output})" for output in OUTPUTS]
    probes = sorted(set(meters) | {vector for vector in vectors.values() if vector != "0"})
    body = circuit(corner, supply, enable) + [".save " + " ".join(probes), ".option method=trap", spice.CONTROL,
                                              f"tran {step / 10:.3e} {stop:.4e} 0 {step:.3e}",
                                              f"wrdata {name}.txt {' '.join(probes)}", "quit", ".endc"]
    (corner.folder / f"{name}.txt").unlink(missing_ok=True)
    spice.run(corner, f"bias_{name}", corner.deck(f"sahclk bias start {name}", "\n".join(body)))
    return spice.read_table(corner.folder / f"{name}.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "bias")

    settled = operating_point(corner)
    total = settled.pop("bias_supply")
    for name, current in settled.items():
        print(f"{name}_ua = {current * 1e6:.3f}")
    print(f"bias_current_ua = {(total - sum(settled.values())) * 1e6:.3f}")

    connections = dict(zip(PORTS.split(), ["en_bias", *OUTPUTS, "vdd_bias", "0"]))
    vectors = blocks.probes(corner.netlist, "bias", "xbias", connections)
    device_max, device = 0.0, None
    # The enable toggle is judged against the sequencer's start-up step at this corner's reference
    limit = blocks.startup_limit(corner.fref, hold.sequencer_constants())
    for name, supply, enable, stop, step, origin in RUNS:
        table = start(corner, name, supply, enable, stop, step, vectors)
        times = {}
        for output, nominal in OUTPUTS.items():
            final = settled[output]
            # An operating point far below design is a core resting off, and no start counts against it
            times[output] = blocks.settle_time(table["time"], table[f"i(vmeasure_{output})"], final, TOLERANCE, origin) \
                if final > nominal / 2 else None
            after = "never" if times[output] is None else f"after {times[output] * 1e6:.3f} us"
            print(f"* {name}: {output} within {TOLERANCE:.0%} {after}")
        slowest, time = blocks.slowest_start(times)
        print(f"start_{name}_us = {(stop - origin if time is None else time) * 1e6:.3f}")
        if name == "enable":
            print(f"* enable: slowest output {slowest}")
            print(f"start_limit_us = {limit * 1e6:.3f}")
            passed = blocks.start_passes(times, limit)
        else:
            passed = blocks.start_passes(times)
        print(f"start_{name}_ok = {int(passed)}")
        volts, where = blocks.device_voltage_max(corner.netlist, "bias", vectors, table)
        if volts > device_max:
            device_max, device = volts, f"{where} in the {name} run"
    print(f"* largest device voltage at {device}")
    print(f"device_voltage_max_v = {device_max:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
