"""Long record of the model (model/tb_long.sv): ripple and spectrum of the far end.

usage: python3 model/record.py RUN_FOLDER PLOT.png ORIGIN
Reads long_record.txt (each period's mean, least and greatest far end) and long_tail.txt (every
model step of the last 100 us) in RUN_FOLDER, prints its figures as `name = value`, and plots.
ORIGIN names the run that made the record.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD_NS = 10.0


def main(folder, plot, origin):
    head = (folder / "long_record.txt").read_text().splitlines()[0]
    match = re.search(r"before the clock ([-+.0-9e]+) V", head)
    if not match:
        raise SystemExit(f"{folder / 'long_record.txt'}: no level before the clock")
    before = float(match.group(1))
    periods = np.loadtxt(folder / "long_record.txt", comments="#")
    tail = np.loadtxt(folder / "long_tail.txt", comments="#")
    if periods[-1, 0] < 999e3 - PERIOD_NS or tail[-1, 0] - tail[0, 0] < 99e3:
        raise SystemExit(f"{folder}: not a 1 ms record with a 100 us tail")
    t, v = tail[:, 0], tail[:, 1]
    step = np.diff(t)
    if np.any(np.abs(step - step[0]) > 1e-3):
        raise SystemExit(f"{folder / 'long_tail.txt'}: uneven steps")
    # spectrum of the tail, Hann window, in V rms a line
    window = np.hanning(len(v))
    amplitude = 2 * np.abs(np.fft.rfft((v - v.mean()) * window)) / window.sum() / np.sqrt(2)
    freq = np.fft.rfftfreq(len(v), step[0] * 1e-9)
    tones = [amplitude[max(i - 2, 0):i + 3].max() for i in
             (np.argmin(np.abs(freq - n * 1e8)) for n in (1, 2, 3))]
    means = periods[:, 1]
    figures = {
        "level_before_clock_v": before,
        "mean_shift_uv": (v.mean() - before) * 1e6,
        "ripple_pp_mv": (v.max() - v.min()) * 1e3,
        "ripple_rms_uv": v.std() * 1e6,
        "period_mean_drift_uv": (means.max() - means.min()) * 1e6,
        "greatest_above_before_mv": (periods[:, 3].max() - before) * 1e3,
        "least_below_before_mv": (before - periods[:, 2].min()) * 1e3,
        "tone_100mhz_uvrms": tones[0] * 1e6,
        "tone_200mhz_uvrms": tones[1] * 1e6,
        "tone_300mhz_uvrms": tones[2] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    figure, (whole, zoom, lines) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=80)
    figure.suptitle(f"Far end over 1 ms, 16 cells at 100 MHz, 33 pF, model\n({origin})", fontsize=9)
    start_us = periods[:, 0] * 1e-3
    whole.plot(start_us, (means - before) * 1e6, color="black", label="period mean")
    whole.set_xscale("log")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("far end minus level\nbefore the clock (uV)")
    zoom_part = t >= t[-1] - 3 * PERIOD_NS
    zoom.plot(t[zoom_part] - t[-1], (v[zoom_part] - before) * 1e3, color="black")
    zoom.set_xlabel("time before 1 ms (ns)")
    zoom.set_ylabel("far end (mV)")
    lines.semilogy(freq[1:] / 1e6, amplitude[1:] * 1e6, color="black", linewidth=0.7)
    lines.set_xlim(0, 1000)
    lines.set_ylim(1e-3, None)
    lines.set_xlabel("frequency (MHz)")
    lines.set_ylabel("uVrms a line")
    for axis in (whole, zoom, lines):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(plot, metadata={"Software": "model/record.py"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
