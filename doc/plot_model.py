"""Plot the output spectrum after calibration and g_cal converging, from one model record."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.gcal import read_summary
from measure.spectrum import coherent_bin, power_spectrum, read_codes, tone_figures
from model.bench import RECORD, TONE_FRACTION


def spectrum_plot(codes, tone_bin, title, path):
    power = power_spectrum(codes)
    full_scale = 2048.0**2 / 2
    frequency = np.arange(power.size) / len(codes) * 10.0
    figures = tone_figures(codes, tone_bin)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 5)
    axes.set_title(f"{title}\nSNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def gcal_plot(trace, true_gain, title, path):
    conversions, gcal = np.loadtxt(trace, unpack=True)
    error = 100 * (gcal * true_gain - 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.semilogx(conversions, error, linewidth=0.8)
    axes.axhline(0.2, color="grey", linewidth=0.5, linestyle="--")
    axes.axhline(-0.2, color="grey", linewidth=0.5, linestyle="--")
    axes.set_ylim(-1.5, 1.5)
    axes.set_xlabel("conversions")
    axes.set_ylabel("g_cal error (%)")
    axes.set_title(f"{title}\nafter 2^23 conversions: {error[-1]:+.3f}%", fontsize=9)
    axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="holding record.txt, summary.txt and trace.txt of one record")
    parser.add_argument("--title", required=True, help="the run that made the record")
    parser.add_argument("--spectrum", default="doc/model_spectrum.png")
    parser.add_argument("--gcal", default="doc/model_gcal.png")
    args = parser.parse_args()
    folder = Path(args.folder)
    spectrum_plot(read_codes(folder / "record.txt"), coherent_bin(RECORD, TONE_FRACTION), args.title, args.spectrum)
    gcal_plot(folder / "trace.txt", read_summary(folder / "summary.txt")["true_gain"], args.title, args.gcal)


if __name__ == "__main__":
    main()
