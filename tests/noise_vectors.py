"""Noise vectors and rawfiles as ngspice writes them, for the noise tests."""

import numpy as np

from kersamp import noise_groups

FREQ = np.geomspace(1.0, 1e10, 401)


def write_raw(path, vectors, flags="real"):
    """Binary rawfile as ngspice writes one noise plot; vectors is a list of (name, values)."""
    names = ["frequency", *(name for name, _ in vectors)]
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQ)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    data = np.column_stack([FREQ, *(values for _, values in vectors)]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def mos_vectors(device, flicker, white, kind="nmos"):
    """A PSP device's total and generators; its flicker is split over PSP's two "flicker" vectors."""
    name = f"onoise_n.{device}.nsg13_hv_{kind}"
    generators = [(f"{name}_flicker", 0.3 * flicker), (f"{name}_flicker", 0.7 * flicker)]
    generators += [(f"{name}_{generator}", white / len(noise_groups.WHITE_GENERATORS))
                   for generator in noise_groups.WHITE_GENERATORS]
    return [(name, flicker + white), *generators]


def resistor_vectors(name, white):
    return [(f"onoise_{name}", white), (f"onoise_{name}_thermal", white), (f"onoise_{name}_1overf", 0 * white)]
