#!/usr/bin/env python3
"""SNDR and third harmonic of the coherent samples that benches/track.sp prints."""

import cmath
import math
import os
import re
import sys

SAMPLES = 32
SAMPLE_LINE = re.compile(r"(?m)^sample_(\d+)\s*=\s*(\S+)\s*$")


class SpectrumError(Exception):
    pass


def read_samples(text, count=SAMPLES):
    """The values of sample_0 to sample_{count-1}, each printed exactly once."""
    found = {}
    for index, value in SAMPLE_LINE.findall(text):
        index = int(index)
        if index >= count:
            raise SpectrumError(f"sample_{index} is beyond the {count} samples")
        if index in found:
            raise SpectrumError(f"sample_{index} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SpectrumError(f"sample_{index} is not a number: {value}")
        if not math.isfinite(number):
            raise SpectrumError(f"sample_{index} is {value}")
        found[index] = number
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise SpectrumError(f"no value for sample {', '.join(map(str, missing))}")
    return [found[index] for index in range(count)]


def bin_powers(samples):
    """One-sided power of each bin from DC to N/2, for a real record of N samples."""
    n = len(samples)
    powers = []
    for k in range(n // 2 + 1):
        term = sum(x * cmath.exp(-2j * math.pi * k * i / n) for i, x in enumerate(samples))
        scale = 1 if k in (0, n // 2) else 2
        powers.append(scale * abs(term) ** 2 / n ** 2)
    return powers


def folded(harmonic, signal_bin, n):
    k = (harmonic * signal_bin) % n
    return n - k if k > n // 2 else k


def analyse(samples):
    """SNDR and HD3 in dB; the signal is the largest bin above DC, and DC is left out."""
    n = len(samples)
    powers = bin_powers(samples)
    signal_bin = max(range(1, len(powers)), key=lambda k: powers[k])
    signal = powers[signal_bin]
    rest = sum(powers[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the record has no signal or no error to measure")
    third = powers[folded(3, signal_bin, n)]
    if folded(3, signal_bin, n) in (0, signal_bin):
        raise SpectrumError(f"the third harmonic of bin {signal_bin} folds onto DC or the signal")
    return {
        "signal_bin": signal_bin,
        "sndr_db": 10 * math.log10(signal / rest),
        "hd3_dbc": 10 * math.log10(third / signal) if third > 0 else -math.inf,
    }


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            result = analyse(read_samples(handle.read()))
    except OSError as error:
        sys.exit(f"spectrum: {path}: {error.strerror}")
    except SpectrumError as error:
        sys.exit(f"spectrum: {path}: {error}")
    print(f"signal_bin = {result['signal_bin']}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"hd3_dbc = {result['hd3_dbc']:.3f}")


if __name__ == "__main__":
    main()
