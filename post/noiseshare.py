"""Each block's share of the far-end noise, from the noise bench's per-device densities.

Devices are grouped by the block instance of bias_driver_open that holds them.
"""

import re
import sys
from pathlib import Path

import numpy as np

from post import rawfile

TOP = Path(__file__).resolve().parent.parent / "spice" / "bias_driver.spice"


class ShareError(ValueError):
    pass


def blocks(netlist_text, top="bias_driver_open"):
    """{instance name: cell name} of the subcircuit top."""
    body = re.search(rf"(?ims)^\.subckt\s+{top}\b.*?$(.*?)^\.ends", netlist_text)
    if not body:
        raise ShareError(f"no .subckt {top}")
    found = {}
    for line in body[1].split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = words[-1].lower()
    if not found:
        raise ShareError(f"{top} holds no instance")
    return found


def device_vectors(noise):
    """{device: density vector}, without the vectors of a device's parts.

    ngspice names a MOS device onoise.<device> with parts onoise.<device>.<part>, and a resistor
    onoise_<device> with parts onoise_<device>_<part>.
    """
    devices = {name[len("onoise_"):]: values for name, values in noise.items()
               if name[:len("onoise_")] in ("onoise_", "onoise.") and name != "onoise_spectrum"}

    def is_part(name):
        return any(name[:place] in devices for place, letter in enumerate(name) if letter in "._" and place)

    return {name: values for name, values in devices.items() if not is_part(name)}


def shares(noise, instances, prefix, frequency):
    """{group: density at frequency}, with the devices under prefix + instance grouped by cell, the rest as 'bench'."""
    if "frequency" not in noise or "onoise_spectrum" not in noise:
        raise ShareError("the noise record has no frequency or onoise_spectrum")
    freq = np.real(noise["frequency"])
    index = int(np.argmin(np.abs(np.log(freq / frequency))))
    if abs(freq[index] / frequency - 1) > 1e-6:
        raise ShareError(f"the sweep has no point at {frequency:g} Hz")
    power = {}
    devices = device_vectors(noise)
    if not devices:
        raise ShareError("the record holds no device's noise (was the summary count given to .noise?)")
    for device, values in devices.items():
        group = "bench"
        for instance, cell in instances.items():
            if f"{prefix}{instance}." in device:
                group = cell
        power[group] = power.get(group, 0.0) + float(np.real(values[index])) ** 2
    total = float(np.real(noise["onoise_spectrum"][index])) ** 2
    if not np.isclose(sum(power.values()), total, rtol=0.02, atol=0):
        raise ShareError(f"the devices add up to {sum(power.values()) ** 0.5:.4g}, the total is {total ** 0.5:.4g}")
    return {group: value ** 0.5 for group, value in power.items()}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m post.noiseshare RUN_FOLDER")
    try:
        found = shares(rawfile.read(Path(argv[1]) / "noise.raw"), blocks(TOP.read_text()), ".xdut.x1.", 1e5)
    except (rawfile.RawError, ShareError, OSError) as error:
        sys.exit(f"noiseshare: {error}")
    for group, density in sorted(found.items()):
        print(f"vn_100k_{group}_nv = {density * 1e9:.4g}")


if __name__ == "__main__":
    main(sys.argv)
