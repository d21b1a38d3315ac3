"""Plot a stage_sine run: the residues against the sample that the MDAC holds, on the ideal shifted transfer."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from doc.plot_transfer import plot_residues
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

    plot_residues(held, records["residue"], pn, "differential input held by the MDAC (V)",
                  f"{args.title}\ncode error {figures['code_error_lsb']:.2f} LSB, tracking {figures['tracking_error_mv']:.1f} mV, "
                  f"plate lag {figures['plate_lag_ns']:.2f} ns", args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
