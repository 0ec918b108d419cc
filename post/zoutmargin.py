"""Stability margin from a closed-loop output impedance and its group delay, with no break in the loop.

A pole pair of the closed loop shows in the output impedance as an extremum of |Z| with a fast turn
of its phase, where the group delay tg = -dphi/dw peaks when the pair is sharp. At each interior
extremum of |Z| we read tg, take Q = pi * f * tg, and turn Q into the phase margin of a loop with
one integrator and one pole, which gives that Q: atan(sqrt((1 + sqrt(1 + 4 Q^4)) / (2 Q^4))). The
worst margin over the extrema is the figure. For such a loop the reading is exact, since the group
delay of a second-order section at its natural frequency is 2Q/w. We read tg at the extremum and
not at the top of its own peak: below a Q of about 1 that peak lies well under the natural
frequency and would read the margin several degrees high.
"""

import math
import sys
from pathlib import Path

import numpy as np

from post import rawfile

class ZoutError(ValueError):
    pass


def margin_from_q(q):
    """Phase margin in degrees of the loop w/(s (1 + s/p)) whose closed loop has quality factor q."""
    if not q > 0:
        raise ZoutError(f"a quality factor of {q:g} gives no margin")
    q4 = q ** 4
    return math.degrees(math.atan(math.sqrt((1 + math.sqrt(1 + 4 * q4)) / (2 * q4))))


def group_delay(freq, impedance):
    phase = np.unwrap(np.angle(impedance))
    return -np.gradient(phase, 2 * np.pi * freq)


def _extrema(values):
    """Indices of the interior points that are strict local maxima or minima."""
    rise = np.diff(values)
    return [index for index in range(1, len(values) - 1) if rise[index - 1] * rise[index] < 0]


def margins(freq, impedance):
    """{pm_deg, q, f_hz, readings}: the worst margin over the extrema of |Z|, each reading (f_hz, q, pm_deg)."""
    freq, impedance = np.asarray(freq, dtype=float), np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or len(freq) < 5 or len(freq) != len(impedance) or not np.all(np.isfinite(impedance)):
        raise ZoutError("the sweep needs five or more finite points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ZoutError("frequencies must be positive and rising")
    if np.any(impedance == 0):
        raise ZoutError("the impedance is zero at some frequency: no phase to read")

    delay = group_delay(freq, impedance)
    log_f, log_z = np.log(freq), np.log(np.abs(impedance))
    readings = []
    for index in _extrema(log_z):
        # vertex of the parabola through the extremum and its neighbours
        x, y = log_f[index - 1:index + 2], log_z[index - 1:index + 2]
        curve = np.polyfit(x, y, 2)
        at = float(np.clip(-curve[1] / (2 * curve[0]), x[0], x[2]))
        f_hz = math.exp(at)
        q = math.pi * f_hz * float(np.interp(at, log_f, delay))
        if q > 0:
            readings.append((f_hz, q, margin_from_q(q)))
    if not readings:
        raise ZoutError(f"|Z| has no extremum with a positive group delay between {freq[0]:g} and {freq[-1]:g} Hz")
    f_hz, q, pm = min(readings, key=lambda reading: reading[2])
    return {"pm_deg": pm, "q": q, "f_hz": f_hz, "readings": readings}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m post.zoutmargin RUN_FOLDER")
    try:
        run = rawfile.read(Path(argv[1]) / "zout.raw")
        for name in ("frequency", "v(sense)"):
            if name not in run:
                raise ZoutError(f"zout.raw: no vector {name}")
        # 1 A is injected, so the voltage is the impedance
        found = margins(run["frequency"].real, run["v(sense)"])
    except (rawfile.RawError, ZoutError, OSError) as error:
        sys.exit(f"zoutmargin: {error}")
    print(f"zout_pm_deg = {found['pm_deg']:.4g}")
    print(f"zout_q = {found['q']:.4g}")
    print(f"zout_f_hz = {found['f_hz']:.4g}")
    print(f"zout_extrema = {len(found['readings'])}")


if __name__ == "__main__":
    main(sys.argv)
