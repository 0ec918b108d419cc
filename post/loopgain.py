"""Loop gain by Middlebrook's double injection, and the margins read off it.

The stability bench breaks the loop between the summing node `fb` (the network side) and the OTA
input `inn`, and runs two AC sweeps: a series voltage `vi` (+ at inn) and a shunt current `ii`
into the break. From those, Tv = -v(fb)/v(inn) and Ti = i(vm)/i(vi), where the 0 V source `vm`
carries the current that the network side delivers to the break, and
T = (Tv*Ti - 1)/(Tv + Ti + 2), positive at low frequency for negative feedback.
"""

import math
import sys
from pathlib import Path

import numpy as np

from post import rawfile


class LoopError(ValueError):
    pass


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def _vector(run, name, path):
    try:
        return run[name]
    except KeyError:
        raise LoopError(f"{path}: no vector {name}") from None


def from_runs(voltage_run, current_run, names=("voltage run", "current run")):
    """(frequency, T) from the two sweeps, each a {name: vector} with frequency, v(inn), v(fb), i(vm), i(vi)."""
    runs = []
    for run, name in zip((voltage_run, current_run), names):
        runs.append([_vector(run, key, name) for key in ("frequency", "v(inn)", "v(fb)", "i(vm)", "i(vi)")])
    (freq, inn_v, fb_v, vm_v, vi_v), (freq_i, inn_i, fb_i, vm_i, vi_i) = runs
    if len(freq) != len(freq_i) or not np.allclose(freq.real, freq_i.real, rtol=1e-9):
        raise LoopError("the two sweeps have different frequencies")

    # Each run must carry its own injection: 1 V across vi, or 1 A into the break.
    injected_v, injected_i = inn_v - fb_v, -(vm_i + vi_i)
    if not (np.allclose(injected_v, 1, atol=1e-6) and np.allclose(vm_v + vi_v, 0, atol=1e-9)):
        raise LoopError(f"{names[0]}: it does not inject 1 V between fb and inn alone (swapped runs?)")
    if not (np.allclose(injected_i, 1, atol=1e-6) and np.allclose(inn_i - fb_i, 0, atol=1e-9)):
        raise LoopError(f"{names[1]}: it does not inject 1 A into the break alone (swapped runs?)")
    tv = -fb_v / inn_v
    ti = vm_i / vi_i
    return freq.real, loop_gain(tv, ti)


def _crossings(freq, values, level):
    """Log-frequency interpolated points where values cross level: [(frequency, index, fraction)]."""
    found = []
    for index in range(len(freq) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if low == 0 or low * high < 0:
            fraction = low / (low - high) if low != high else 0.0
            log_f = math.log10(freq[index]) + fraction * (math.log10(freq[index + 1]) - math.log10(freq[index]))
            found.append((10 ** log_f, index, fraction))
    return found


def margins(freq, gain):
    """{pm_deg, ugf_hz, gm_db (or None), crossings}: the worst phase margin over every unity-gain crossing."""
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or len(freq) < 3 or len(freq) != len(gain) or not np.all(np.isfinite(gain)):
        raise LoopError("the sweep needs three or more finite points")
    order = np.argsort(freq)
    freq, gain = freq[order], gain[order]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopError("frequencies must be positive and distinct")
    if abs(gain[0]) <= 1 or gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) >= 90:
        raise LoopError(f"the loop gain at {freq[0]:g} Hz is {gain[0]:.3g}: not a large positive loop gain (a flipped sign?)")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    for where, index, fraction in _crossings(freq, magnitude_db, 0.0):
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((where, 180.0 + at))
    if not crossings:
        raise LoopError(f"|T| never reaches 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    ugf, pm = min(crossings, key=lambda crossing: crossing[1])

    gm = None
    for where, index, fraction in _crossings(freq, phase, -180.0):
        level = magnitude_db[index] + fraction * (magnitude_db[index + 1] - magnitude_db[index])
        gm = -level if gm is None else min(gm, -level)
    return {"pm_deg": pm, "ugf_hz": ugf, "gm_db": gm, "crossings": crossings}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m post.loopgain RUN_FOLDER")
    folder = Path(argv[1])
    try:
        freq, gain = from_runs(rawfile.read(folder / "loop_v.raw"), rawfile.read(folder / "loop_i.raw"),
                               ("loop_v.raw", "loop_i.raw"))
        found = margins(freq, gain)
    except (rawfile.RawError, LoopError, OSError, ValueError) as error:
        sys.exit(f"loopgain: {error}")
    print(f"pm_deg = {found['pm_deg']:.4g}")
    print(f"ugf_hz = {found['ugf_hz']:.4g}")
    if found["gm_db"] is None:
        print("gm_db: the phase never reaches -180 deg in the sweep")
    else:
        print(f"gm_db = {found['gm_db']:.4g}")
    print(f"crossings = {len(found['crossings'])}")


if __name__ == "__main__":
    main(sys.argv)
