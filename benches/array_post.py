#!/usr/bin/env python3
"""After benches/array.sp: major-carrier transitions and the largest transition-level error from its weights."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from inl import transition_levels  # noqa: E402

CAPACITORS = 9


def weights_from_log(text):
    found = {int(k): float(v) for k, v in re.findall(r"(?m)^weight_([0-8]) = (\S+)", text)}
    missing = [k for k in range(CAPACITORS) if k not in found]
    if missing:
        raise SystemExit(f"array_post: the run printed no weight for capacitor {missing}")
    return [found[k] for k in range(CAPACITORS)]


def max_error(levels):
    """Largest distance of the levels from their least-squares line against the ideal levels (offset and gain removed)."""
    codes = range(1, len(levels))
    ideal = [code - len(levels) / 2 for code in codes]
    real = [levels[code] for code in codes]
    n = len(real)
    sx, sy = sum(ideal), sum(real)
    sxx, sxy = sum(x * x for x in ideal), sum(x * y for x, y in zip(ideal, real))
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    intercept = (sy - slope * sx) / n
    return max(abs(y - (intercept + slope * x)) for x, y in zip(ideal, real))


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(log, encoding="utf-8", errors="replace") as handle:
        weights = weights_from_log(handle.read())
    for k in range(CAPACITORS):
        print(f"mct_{k} = {weights[k] - sum(weights[:k]):.6f}")
    print(f"max_error_lsb = {max_error(transition_levels(weights)):.6f}")


if __name__ == "__main__":
    main()
