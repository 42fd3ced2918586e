#!/usr/bin/env python3
"""Time of every bench run in a sign-off run folder, summed by bench, as a Markdown table.

Each run is one ngspice process on one thread, so the time from its deck being
written to its log's last line stands for its CPU time when no more runs than
cores share the machine. When more did, --total MINUTES scales every share so
that they add up to a CPU total measured for the whole run (for example by
/usr/bin/time -v).
"""

import os
import sys
from collections import defaultdict


def bench_times(folder):
    totals = defaultdict(float)
    counts = defaultdict(int)
    spec = os.path.join(folder, "spec")
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in os.listdir(bench_folder):
            deck = os.path.join(bench_folder, run, "run.sp")
            log = os.path.join(bench_folder, run, "run.log")
            if os.path.exists(deck) and os.path.exists(log):
                totals[bench] += os.path.getmtime(log) - os.path.getmtime(deck)
                counts[bench] += 1
    return totals, counts


def main():
    arguments = sys.argv[1:]
    total = None
    if len(arguments) >= 2 and arguments[0] == "--total":
        total = float(arguments[1])
        arguments = arguments[2:]
    if not arguments:
        raise SystemExit("usage: bench_times.py [--total MINUTES] RUN_FOLDER...")
    rows = []
    for folder in arguments:
        totals, counts = bench_times(folder)
        rows += [(bench, counts[bench], totals[bench] / 60) for bench in sorted(totals)]
    measured = sum(minutes for _, _, minutes in rows)
    if measured == 0:
        raise SystemExit("bench_times: no finished run in " + " ".join(arguments))
    scale = total / measured if total else 1.0
    print("| Bench | Runs | Minutes |")
    print("|---|---|---|")
    for bench, runs, minutes in rows:
        print(f"| {bench} | {runs} | {minutes * scale:.1f} |")
    print(f"| all | | {measured * scale:.1f} |")


if __name__ == "__main__":
    main()
