"""Plot a stage_sine run: the residues against the sample that the MDAC holds, on the ideal shifted transfer."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from doc.plot_transfer import THRESHOLDS, ideal_curve
from measure.stage_ramp import decisions
from measure.stage_sine import COLUMNS, evaluate, fit_gain_and_delay
from measure.transfer import read_records


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="stage_sine run folder holding conversions.txt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", default=str(Path(__file__).with_name("sine_transfer.png")))
    args = parser.parse_args()

    records = read_records(Path(args.run) / "conversions.txt", COLUMNS)
    figures = evaluate(records, args.vdd)
    dac, shift, pn = decisions(records, args.vdd)
    _, delay = fit_gain_and_delay(records["residue"], records["vin"], records["slope"], dac, shift, pn, 1 / 8,
                                  records["reference"])
    held = records["vin"] + delay * records["slope"]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for sign, style in ((1, "tab:blue"), (-1, "tab:orange")):
        vin, residue = ideal_curve(sign)
        axes.plot(vin, residue, color=style, linewidth=1, label=f"ideal, P = {sign:+d}")
        chosen = pn == sign
        axes.plot(held[chosen], records["residue"][chosen], "o", color=style, markersize=4, label=f"measured, P = {sign:+d}")
    for threshold in THRESHOLDS:
        axes.axvline(threshold, color="0.8", linewidth=0.8)
    axes.set_xlabel("differential input held by the MDAC (V)")
    axes.set_ylabel("differential residue (V)")
    axes.set_title(f"{args.title}\ncode error {figures['code_error_lsb']:.2f} LSB, tracking {figures['tracking_error_mv']:.1f} mV, "
                   f"plate lag {figures['plate_lag_ns']:.2f} ns", fontsize=8)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
