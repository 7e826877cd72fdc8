#!/usr/bin/env python3
"""Output buffer: swing at the converter's clock input, driven at the tank's least and largest swing."""

import argparse
import sys

from sahclk import blocks, divider, loop, spice

FREQUENCY = 1.536e9
# Differential peak of the tank, the least and largest the oscillator may give
SWINGS = {"least": 0.9, "largest": 1.5}
CYCLES, JUDGED = 30, 15
PORTS = "inp inn ibias outp outn vdd vss"


def circuit(corner):
    """The buffer on its bias output, fed by a sine of the tank's swing through the tank's resistance."""
    vdd = corner.vdd
    side = SWINGS["least"] / 2
    return [f"Vdd vdd 0 {vdd}", "Vbuffer_supply vdd vdd_buffer 0",
            f"Vinp source_p 0 SIN({vdd} {side:.4f} {FREQUENCY:.6e} 0 0 0)",
            f"Vinn source_n 0 SIN({vdd} {side:.4f} {FREQUENCY:.6e} 0 0 180)",
            f"Rinp source_p tankp {divider.TANK_RESISTANCE}", f"Rinn source_n tankn {divider.TANK_RESISTANCE}",
            "Xbias vdd iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
            "XMcp_load iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98",
            "XMvco_load iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "XMilfd_load iref_ilfd iref_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18",
            "Xbuffer tankp tankn iref_buf clkp clkn vdd_buffer 0 outbuf",
            f"Cload_p clkp 0 {loop.CONVERTER_LOAD}", f"Cload_n clkn 0 {loop.CONVERTER_LOAD}",
            "Cw_tankp tankp 0 20f", "Cw_tankn tankn 0 20f", "Cw_iref_buf iref_buf 0 20f"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "outbuf")
    vdd, period = corner.vdd, 1 / FREQUENCY

    connections = dict(zip(PORTS.split(), ["tankp", "tankn", "iref_buf", "clkp", "clkn", "vdd_buffer", "0"]))
    vectors = blocks.probes(corner.netlist, "outbuf", "xbuffer", connections)
    probes = sorted({"v(clkp)", "v(clkn)", "i(vbuffer_supply)"} | {vector for vector in vectors.values() if vector != "0"})
    runs = [([f"alter @vinp[sin] = [ {vdd} {swing / 2:.4f} {FREQUENCY:.6e} 0 0 0 ]",
              f"alter @vinn[sin] = [ {vdd} {swing / 2:.4f} {FREQUENCY:.6e} 0 0 180 ]"], period / 50, CYCLES * period)
            for swing in SWINGS.values()]
    tables = blocks.transients(corner, "outbuf", circuit(corner), runs, probes)

    device_max, device = 0.0, None
    for (name, swing), table in zip(SWINGS.items(), tables):
        time = table["time"]
        start, stop = time[-1] - JUDGED * period, time[-1]
        window = time >= start
        output = table["v(clkp)"][window] - table["v(clkn)"][window]
        print(f"swing_pp_{name}_v = {output.max() - output.min():.4f}")
        if name == "least":
            current = blocks.mean(time, table["i(vbuffer_supply)"], start, stop)
            print(f"outbuf_current_ma = {current * 1e3:.4f}")
        volts, where = blocks.device_voltage_max(corner.netlist, "outbuf", vectors, table)
        if volts > device_max:
            device_max, device = volts, f"{where} at {swing} V"
    print(f"* largest device voltage at {device}")
    print(f"device_voltage_max_v = {device_max:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
