"""Plot the measured residues of a stage_ramp run on the ideal shifted transfer."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.stage_ramp import COLUMNS, evaluate, logic
from measure.transfer import decode_all, ideal_residue, read_records

THRESHOLDS = (-0.375, -0.125, 0.125, 0.375)


def ideal_curve(pn, vref=0.5):
    vin = np.linspace(-vref, vref, 2001)
    bits = np.array([[int(value > threshold) for threshold in THRESHOLDS] for value in vin])
    dac, shift = decode_all(bits)
    return vin, ideal_residue(vin, dac, shift, pn, 1 / 8, vref)


def plot_residues(inputs, residues, pn, xlabel, title, out):
    """Measured residues of each PN sign over the ideal shifted transfer, written to out."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for sign, style in ((1, "tab:blue"), (-1, "tab:orange")):
        vin, residue = ideal_curve(sign)
        axes.plot(vin, residue, color=style, linewidth=1, label=f"ideal, P = {sign:+d}")
        chosen = pn == sign
        axes.plot(inputs[chosen], residues[chosen], "o", color=style, markersize=4, label=f"measured, P = {sign:+d}")
    for threshold in THRESHOLDS:
        axes.axvline(threshold, color="0.8", linewidth=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("differential residue (V)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="stage_ramp run folder holding conversions.txt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="stage_ramp at typ, schematic")
    parser.add_argument("--out", default=str(Path(__file__).with_name("residue_transfer.png")))
    args = parser.parse_args()

    records = read_records(Path(args.run) / "conversions.txt", COLUMNS)
    figures = evaluate(records, args.vdd)
    pn = 2 * logic(records["pn"], args.vdd) - 1

    plot_residues(records["vin"], records["residue"], pn, "differential input (V)",
                  f"{args.title}: residue error {figures['residue_error_mv']:.3f} mV", args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
