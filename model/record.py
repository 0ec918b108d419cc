"""Long record of the model (model/tb_long.sv): ripple and spectrum of the far end.

usage: python3 model/record.py RECORD.txt PLOT.png ORIGIN
Prints its figures as `name = value`; ORIGIN names the run that made the record.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CLOCK_NS = 10.0      # first clock period starts here
PERIOD_NS = 10.0
STEADY_NS = 100e3    # last stretch taken as steady state
SPECTRUM_NS = 500e3  # last stretch for the spectrum


def main(record, plot, origin):
    data = np.loadtxt(record, comments="#")
    t, v = data[:, 0], data[:, 1]
    if t[-1] < 999e3 or np.any(np.diff(t) <= 0):
        raise SystemExit(f"{record}: not a 1 ms record at even steps")
    # level at the last sample before the clock, the model's operating point settled
    before = v[t < CLOCK_NS][-1]
    steady = t >= t[-1] - STEADY_NS
    ripple_pp = v[steady].max() - v[steady].min()
    ripple_rms = v[steady].std()
    shift = v[steady].mean() - before
    # the mean over each period, against time, for the slow states
    periods = int((t[-1] - CLOCK_NS) // PERIOD_NS)
    start = np.searchsorted(t, CLOCK_NS)
    steps = int(round(PERIOD_NS / (t[1] - t[0])))
    means = v[start:start + periods * steps].reshape(periods, steps).mean(axis=1)
    drift = means.max() - means.min()
    # spectrum with a Hann window, in V rms a line
    window_part = v[t >= t[-1] - SPECTRUM_NS]
    window = np.hanning(len(window_part))
    spectrum = np.fft.rfft((window_part - window_part.mean()) * window)
    amplitude = 2 * np.abs(spectrum) / window.sum() / np.sqrt(2)
    freq = np.fft.rfftfreq(len(window_part), (t[1] - t[0]) * 1e-9)
    tones = {}
    for harmonic in (1, 2, 3):
        index = np.argmin(np.abs(freq - harmonic * 1e8))
        tones[harmonic] = amplitude[max(index - 2, 0):index + 3].max()
    figures = {
        "level_before_clock_v": before,
        "mean_shift_uv": shift * 1e6,
        "ripple_pp_mv": ripple_pp * 1e3,
        "ripple_rms_uv": ripple_rms * 1e6,
        "period_mean_drift_uv": drift * 1e6,
        "tone_100mhz_uvrms": tones[1] * 1e6,
        "tone_200mhz_uvrms": tones[2] * 1e6,
        "tone_300mhz_uvrms": tones[3] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    figure, (whole, zoom, lines) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=80)
    figure.suptitle(f"Far end over 1 ms, delay line at 100 MHz: model ({origin})", fontsize=9)
    whole.plot(CLOCK_NS * 1e-3 + np.arange(periods) * PERIOD_NS * 1e-3, (means - before) * 1e6, color="black")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("period mean (uV)")
    whole.set_xscale("log")
    zoom_part = t >= t[-1] - 3 * PERIOD_NS
    zoom.plot(t[zoom_part] - t[-1], (v[zoom_part] - before) * 1e3, color="black")
    zoom.set_xlabel("time before 1 ms (ns)")
    zoom.set_ylabel("far end (mV)")
    lines.semilogy(freq[1:] / 1e6, amplitude[1:] * 1e6, color="black", linewidth=0.7)
    lines.set_xlim(0, 500)
    lines.set_ylim(1e-6, None)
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
