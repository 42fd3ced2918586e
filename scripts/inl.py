#!/usr/bin/env python3
"""DNL and INL of every code from the ten reduced-code test counts."""

import os
import re
import sys

USAGE = """usage: inl.py CODES
CODES holds ten lines 'TIDX COUNT': TIDX 0 to 8 a capacitor and 9 the offset, once each in any order, COUNT 2 to 253.
The first line may be the header 'TIDX COUNT'. Blank lines and anything after '#' are ignored.
Writes build/inl/linearity.csv under the current directory."""

BITS = 10
CAPACITORS = 9
OFFSET_INDEX = 9
STEPS_PER_LSB = 16
OUTPUT = os.path.join("build", "inl", "linearity.csv")

LINE = re.compile(r"([0-9]+)\s+([0-9]+)", re.ASCII)
HEADER = re.compile(r"TIDX\s+COUNT", re.ASCII)

# The first decision of a measurement reads the integrator straight out of
# reset, so a transition beyond the range can stop one count short of either end.
SATURATED = (0, 255)
NEAR_SATURATED = (1, 254)


def read_counts(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not ASCII text")

    counts = {}
    first_line = {}
    for number, raw in enumerate(lines, 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"
        if HEADER.fullmatch(text):
            if number != 1:
                raise ValueError(f"{where}: the header 'TIDX COUNT' belongs on the first line")
            continue
        match = LINE.fullmatch(text)
        if not match:
            raise ValueError(f"{where}: expected two numbers, TIDX and COUNT, got {raw.strip()!r}")
        index, count = int(match[1]), int(match[2])
        if index > OFFSET_INDEX:
            raise ValueError(f"{where}: TIDX {index} is not 0 to {OFFSET_INDEX}")
        if index in counts:
            raise ValueError(f"{where}: TIDX {index} repeats line {first_line[index]}")
        if count in SATURATED:
            raise ValueError(f"{where}: count {count} of TIDX {index} is saturated")
        if count in NEAR_SATURATED:
            raise ValueError(f"{where}: count {count} of TIDX {index} is one step from saturation, "
                             "so the transition may lie beyond the range")
        if count > 255:
            raise ValueError(f"{where}: count {count} of TIDX {index} is not 2 to 253")
        counts[index] = count
        first_line[index] = number

    missing = [str(index) for index in range(OFFSET_INDEX + 1) if index not in counts]
    if missing:
        raise ValueError(f"{path}: no line for TIDX {', '.join(missing)}")
    return [counts[index] for index in range(OFFSET_INDEX + 1)]


def weights_from_counts(counts):
    offset = counts[OFFSET_INDEX]
    weights = []
    for count in counts[:CAPACITORS]:
        weights.append((count - offset) / STEPS_PER_LSB + sum(weights))
    return weights


def transition_levels(weights):
    if len(weights) != CAPACITORS:
        raise ValueError(f"expected {CAPACITORS} weights, got {len(weights)}")

    # Bit i's decision switches capacitor i - 1, and the decision on the
    # lowest set bit of c sees only the capacitors of the bits above it.
    levels = [None]
    for code in range(1, 2 ** BITS):
        lowest = (code & -code).bit_length() - 1
        levels.append(sum(weights[bit - 1] if code >> bit & 1 else -weights[bit - 1]
                          for bit in range(lowest + 1, BITS)))
    return levels


def linearity(levels):
    top = 2 ** BITS - 1
    lsb = (levels[top] - levels[1]) / (top - 1)
    dnl = {code: (levels[code + 1] - levels[code]) / lsb - 1 for code in range(1, top)}
    inl = {code: (levels[code] - levels[1]) / lsb - (code - 1) for code in range(1, top)}
    return dnl, inl


def largest(values):
    # Mirror-image codes tie up to rounding, so the lowest code within 1e-9 LSB wins.
    peak = max(abs(value) for value in values.values())
    code = next(code for code, value in values.items() if abs(value) > peak - 1e-9)
    return code, values[code]


def main(argv):
    if len(argv) != 2 or argv[1].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    path = argv[1]

    try:
        counts = read_counts(path)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1

    levels = transition_levels(weights_from_counts(counts))
    span = levels[-1] - levels[1]
    if span <= 0:
        print(f"{path}: full scale of {span:g} LSB is not positive", file=sys.stderr)
        return 1
    dnl, inl = linearity(levels)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    with open(OUTPUT, "w") as out:
        out.write("code,dnl_lsb,inl_lsb\n")
        for code in dnl:
            out.write(f"{code},{dnl[code]:.6f},{inl[code]:.6f}\n")

    for name, values in (("DNL", dnl), ("INL", inl)):
        code, value = largest(values)
        print(f"max |{name}| {abs(value):.3f} LSB at code {code} ({name} {value:+.3f})")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
