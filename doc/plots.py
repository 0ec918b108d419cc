"""Writes the datasheet plots in doc/ from the runs of `make plots`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from post import loopgain, rawfile

RUNS = Path("build/plots/spec")
OUT = Path(__file__).resolve().parent


def loop_plot():
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=80)
    for load in ("10p", "100p"):
        folder = RUNS / "stability" / f"tt_cload_{load}"
        freq, gain = loopgain.from_runs(rawfile.read(folder / "loop_v.raw"), rawfile.read(folder / "loop_i.raw"))
        found = loopgain.margins(freq, gain)
        label = f"{load}F: {found['pm_deg']:.0f} deg at {found['ugf_hz'] / 1e6:.1f} MHz"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    magnitude.set_title("Loop gain at tt, OTA and network extracted (stability bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "loop_gain_tt.png")


def wake_plot():
    record = rawfile.read(RUNS / "wake" / "tt_cload_100p" / "wake.raw")
    time = record["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3), dpi=80)
    axis.plot(time, record["v(sense)"], label="far end")
    axis.plot(time, record["v(pd)"], label="pd", linewidth=0.8)
    axis.set_xlim(0, 6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.set_title("Wake-up into 100 pF at tt, OTA and network extracted (wake bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "wake_tt.png")


if __name__ == "__main__":
    loop_plot()
    wake_plot()
