#!/usr/bin/env python3
"""Agreement bench: the MSB test on the transistors and on the model, cycle by cycle."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError, environment, read, run_spice, write  # noqa: E402

CYCLES = 17
JUDGED = range(2, 17)
INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)\s*$")


def inlined(path, seen=()):
    """A project deck with its bench includes written in; the cells come from the netlist."""
    lines = []
    for line in read(path).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match[1]
        if name.startswith("circuits/") and name != "circuits/horvan_adc.spice":
            continue
        if name in seen:
            raise BenchError(f"{path}: {name} includes itself")
        lines.extend(inlined(os.path.join(ROOT, name), seen + (name,)).splitlines())
    return "\n".join(lines) + "\n"


def transistor_deck():
    body = inlined(os.path.join(ROOT, "benches", "mct_tran.sp"))
    title, rest = body.split("\n", 1)
    rest = rest.replace("$ROOT", ROOT)
    return "\n".join([title, "", ".include header.spice", ".include cells.spice", rest])


def model_trace(folder, params):
    binary = model_bench.compile_model(folder)
    trace = os.path.join(folder, "model", "trace.txt")
    os.makedirs(os.path.dirname(trace), exist_ok=True)
    model_bench.run_model(binary, os.path.join(folder, "model"),
                          [f"+params={params}", "+instance=0", "+mct=8", f"+trace={trace}"])
    values = []
    for line in read(trace).splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{trace}: unparsed line {line!r}")
        values.append(float(fields[1]))
    if len(values) < CYCLES:
        raise BenchError(f"{trace}: {len(values)} of {CYCLES} cycles")
    return values[:CYCLES]


def main():
    folder = environment("SIGNOFF_DIR")
    header = read(environment("SIGNOFF_HEADER"))
    netlist = environment("SIGNOFF_NETLIST")

    # transistors with the extracted array, capacitor 8
    names = [f"integrator_before_mv_{cycle}" for cycle in range(1, CYCLES + 1)]
    transistors = run_spice(os.path.join(folder, "transistors"), "mct_tran.sp", transistor_deck(),
                            header, netlist, names + ["mct_lsb"])
    measured = [transistors[name] for name in names]

    # the model's nominal part with the parameters of its own block runs at this corner
    params = model_bench.block_parameters(folder, header, netlist, environment("SIGNOFF_CORNER"),
                                          nominal_only=True)
    modelled = model_trace(folder, params)

    print("cycle  transistors_mv  model_mv  difference_mv")
    worst = 0.0
    for cycle in range(1, CYCLES + 1):
        difference = modelled[cycle - 1] - measured[cycle - 1]
        if cycle in JUDGED:
            worst = max(worst, abs(difference))
        print(f"{cycle:5d}  {measured[cycle - 1]:14.3f}  {modelled[cycle - 1]:8.3f}  {difference:13.3f}")
    write(os.path.join(folder, "agreement.csv"),
          "cycle,transistors_mv,model_mv\n"
          + "".join(f"{cycle},{measured[cycle - 1]:.4f},{modelled[cycle - 1]:.4f}\n"
                    for cycle in range(1, CYCLES + 1)))
    print(f"mct_lsb = {transistors['mct_lsb']:.4f}")
    print(f"integrator_error_mv = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
