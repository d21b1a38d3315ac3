"""SNDR and SFDR of a coherently sampled tone."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MINIMUM_LENGTH = 64


class SpectrumError(ValueError):
    pass


# RECORD
def read_codes(path):
    """One number a line; an empty file, a blank line or anything that is not a finite number is refused."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no record at {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            value = float(line)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path}:{number}: not finite: {line!r}")
        codes.append(value)
    return check_record(codes)


def check_record(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < MINIMUM_LENGTH:
        raise SpectrumError(f"a record needs at least {MINIMUM_LENGTH} samples, not {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("the record holds a value that is not finite")
    return codes


# SPECTRUM
def power_spectrum(codes):
    """One-sided power of each bin from DC to Nyquist, for a record taken without a window."""
    codes = check_record(codes)
    spectrum = np.fft.rfft(codes - codes.mean())
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if codes.size % 2 == 0:
        power[-1] /= 2
    return power / codes.size**2


def tone_figures(codes, tone_bin):
    """SNDR and SFDR in dB of the tone in bin tone_bin; every other bin but DC counts as noise and distortion.

    The tone must be the record's largest bin, so a wrong bin or a tone that leaked over bins is refused.
    """
    power = power_spectrum(codes)
    if not 0 < tone_bin < power.size - 1:
        raise SpectrumError(f"bin {tone_bin} lies outside 1..{power.size - 2}")
    if math.gcd(int(tone_bin), len(codes)) != 1:
        raise SpectrumError(f"bin {tone_bin} shares a factor with the length {len(codes)}, so the record repeats")
    if int(np.argmax(power[1:])) + 1 != tone_bin:
        raise SpectrumError(f"the largest bin is {int(np.argmax(power[1:])) + 1}, not the tone's bin {tone_bin}")
    signal = power[tone_bin]
    others = np.delete(power, [0, tone_bin])
    rest = float(np.sum(others))
    spur = float(np.max(others))
    if rest <= 0 or spur <= 0:
        raise SpectrumError("the record holds no noise at all, so its SNDR is not a number")
    return {"sndr_db": 10 * math.log10(signal / rest), "sfdr_db": 10 * math.log10(signal / spur)}


def coherent_bin(length, fraction):
    """The bin nearest to fraction * length that shares no factor with the length, the lower one on a tie."""
    target = int(round(fraction * length))
    for offset in range(length):
        for candidate in (target - offset, target + offset):
            if 0 < candidate < length // 2 and math.gcd(candidate, length) == 1:
                return candidate
    raise SpectrumError(f"no coherent bin in a record of {length}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="one output code a line")
    parser.add_argument("--bin", type=int, required=True, help="the tone's bin")
    args = parser.parse_args()
    try:
        figures = tone_figures(read_codes(args.record), args.bin)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
