"""Fits of noise densities: white and 1/f parts of whole outputs and of each device."""

import numpy as np

from .rawfile import NoiseError


def white_and_flicker(f, density):
    """White level (A^2/Hz) and 1/f coefficient (A^2) of a noise density, least squares relative to the density."""
    f, power = np.asarray(f, dtype=float), np.asarray(density, dtype=float) ** 2
    if f.size < 3 or f.shape != power.shape:
        raise NoiseError("a noise density needs three or more frequencies, one value at each")
    if not (np.all(np.isfinite(power)) and np.all(power > 0)):
        raise NoiseError("a noise density is zero, negative or not a number at some frequency")
    rows = np.stack([1 / power, 1 / (f * power)], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(f.size), rcond=None)
    white, flicker = max(float(white), 0.0), max(float(flicker), 0.0)
    if not white + flicker > 0:
        raise NoiseError("a noise density fits neither a white level nor a 1/f part")
    return white, flicker


def device_names(table):
    """Names of the whole-device noise vectors in a noise table, without their parts.

    ngspice names a MOSFET's vector onoise.m.<path> and its parts with a
    further .<part>, and a resistor's onoise_r.<path> with _<part>.
    """
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    return [name for name in names if not any(name.startswith(other + ".") or name.startswith(other + "_")
                                              for other in names if other != name)]


def device_parts(f, spectra):
    """White and 1/f parts of each device's whole contribution, from a per-device noise table."""
    parts = {}
    for name in device_names(spectra):
        # A device whose noise cannot reach the output reads exactly zero at every frequency
        if np.all(spectra[name] == 0):
            continue
        parts[name.removeprefix("onoise").lstrip("._")] = white_and_flicker(f, spectra[name])
    return parts


def parts_psd(table, select):
    """Noise power density (per Hz) of the devices whose names pass select, summed."""
    chosen = [name for name in device_names(table) if select(name.removeprefix("onoise").lstrip("._"))]
    if not chosen:
        raise NoiseError("no device of the selection appears in the noise table")
    return sum(table[name] ** 2 for name in chosen)


def combine_devices(phases, sensitivity):
    """Each device's noise over the phases and its effective sensitivity, from the noise it sends into each node.

    phases holds, for each phase, {node: {device: (white, flicker)}}. Channel
    noise reads alike at drain and source, so a device seen at two nodes moves
    the phase by the difference of their sensitivities. A third node sees
    only the gate's own tiny current noise, which is dropped when under 1 %
    of the others.
    """
    count = len(phases)
    devices = {}
    for phase, found in enumerate(phases):
        for node, parts in found.items():
            for device, (white, flicker) in parts.items():
                levels = devices.setdefault(device, {}).setdefault(node, (np.zeros(count), np.zeros(count)))
                levels[0][phase], levels[1][phase] = white, flicker
    combined = {}
    for device, found in devices.items():
        terminals = sorted(found, key=lambda node: -found[node][0].sum())
        if len(terminals) > 2 and not found[terminals[2]][0].sum() <= 0.01 * found[terminals[1]][0].sum():
            raise NoiseError(f"{device} sends noise into {', '.join(terminals)}")
        terminals = sorted(terminals[:2])
        white, flicker = found[terminals[0]]
        combined[device] = {"nodes": terminals, "white": white, "flicker": flicker,
                            "sensitivity": sensitivity[terminals[0]]
                            - (sensitivity[terminals[1]] if len(terminals) == 2 else 0)}
    return combined


def band_rms(f, psd, low, high, points=2001):
    """rms of a one-sided density over low to high, interpolated in log-log between its frequencies."""
    f, psd = np.asarray(f, dtype=float), np.asarray(psd, dtype=float)
    if f.size < 2 or f.shape != psd.shape or not np.all(np.diff(f) > 0):
        raise NoiseError("a density needs two or more rising frequencies, one value at each")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise NoiseError("a density is zero, negative or not a number at some frequency")
    if not f[0] <= low < high <= f[-1]:
        raise NoiseError(f"the density covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, points)
    level = 10 ** np.interp(np.log10(grid), np.log10(f), np.log10(psd))
    return float(np.sqrt(np.trapezoid(level, grid)))
