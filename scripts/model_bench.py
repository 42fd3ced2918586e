#!/usr/bin/env python3
"""Model bench: block runs give the model's parameters, then 20 mismatch instances and a sine go through the model."""

import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from inl import linearity, read_counts, transition_levels, weights_from_counts  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
SOURCES = [os.path.join(ROOT, "model", name) for name in
           ("horvan_adc_bench.sv", "horvan_adc.sv", "horvan_adc_model.sv")]
SOURCES.append(os.path.join(ROOT, "rtl", "horvan_ctrl.sv"))

CAPACITORS = 9
CODES = 1024
LSB = 1.2 / CODES
INSTANCES = 20
SEEDS = 10
WORKERS = 2

# A ramp step of 1/16 LSB puts each histogram transition within 1/32 LSB (0.018 LSB
# rms). With the end transitions' tilt, the histogram INL of two tt instances stayed
# within 0.033 LSB rms of one with 128 samples a code, under the 0.05 LSB allowed.
HITS_PER_CODE = 16
RAMP_MARGIN_LSB = 24

# coherent sines 0.5 dB below full scale: the nominal part at 31 kHz (127 cycles in
# 4096 samples), every instance near Nyquist (1913 cycles, a prime, 467.0 kHz)
SINE_SAMPLES = 4096
SINE_CYCLES = 127
NYQUIST_CYCLES = 1913
SINE_AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)

FIGURE = re.compile(r"(?m)^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})")


def write(path, text):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


# SPICE runs

def mismatch_header(header, seed):
    """The corner's header with each kit library's mismatch section and a fixed seed."""
    lines = []
    for line in header.splitlines():
        match = re.match(r"(?i)\.lib\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            path, section = match[1], match[2]
            wanted = section + "_mismatch"
            if re.search(r"(?im)^\.lib\s+" + re.escape(wanted) + r"\s*$", read(path)):
                line = f".lib {path} {wanted}"
        elif re.match(r"(?i)\.option", line) and "seed=" in line:
            line = re.sub(r"seed=\S*", f"seed={seed}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if f"seed={seed}" not in text:
        text += f".option seed={seed}\n"
    return text


def spiceinit(header):
    """Compact-model loads for ngspice, from the kit that the header names."""
    match = re.search(r"(?im)^\.lib\s+(\S+)/models/\S+", header)
    if not match:
        raise BenchError("the header names no kit model library")
    osdi = os.path.join(match[1], "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.exists(path):
            raise BenchError(f"{path}: missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def with_kit_cells(cells, deck_text, header):
    """The netlist, with the kit's standard cells that the deck uses and the netlist lacks."""
    wanted = sorted(set(re.findall(r"\b(sg13g2_[a-z0-9]+_[0-9]+)\b", deck_text)))
    missing = [name for name in wanted
               if not re.search(r"(?im)^\.subckt\s+" + name + r"\b", cells)]
    if not missing:
        return cells
    match = re.search(r"(?im)^\.lib\s+(\S+)/libs\.tech/", header)
    if not match:
        raise BenchError("the header names no kit")
    library = os.path.join(match[1], "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    text = read(library)
    for name in missing:
        block = re.search(r"(?ims)^\.subckt\s+" + name + r"\b.*?^\.ends\b[^\n]*", text)
        if not block:
            raise BenchError(f"{library}: no {name}")
        cells += "\n" + block[0] + "\n"
    return cells


def run_spice(folder, deck_name, deck_text, header, netlist, expected):
    os.makedirs(folder, exist_ok=True)
    write(os.path.join(folder, "header.spice"), header)
    write(os.path.join(folder, ".spiceinit"), spiceinit(header))
    write(os.path.join(folder, "cells.spice"), with_kit_cells(read(netlist), deck_text, header))
    shutil.copyfile(os.path.join(ROOT, "benches", "sources.inc"), os.path.join(folder, "sources.inc"))
    write(os.path.join(folder, deck_name), deck_text)
    log = os.path.join(folder, deck_name.rsplit(".", 1)[0] + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = read(log)
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in expected if name not in values]
    if status != 0 or missing:
        raise BenchError(f"{log}: ngspice exited with {status}"
                         + (f" and printed no {', '.join(missing)}" if missing else ""))
    return values


def composed(deck_path):
    """A project bench deck with the corner's header and cells in place of its own includes."""
    lines = read(deck_path).splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)\.include\s+circuits/", line):
            continue
        if re.match(r"(?i)\.include\s+benches/sources\.inc", line):
            body.append(".include sources.inc")
            continue
        body.append(line)
    return "\n".join([lines[0], "", ".include header.spice", ".include cells.spice"] + body) + "\n"


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# Extracted array

def array_couplings(netlist):
    """Capacitances of the extracted cdac_array by net pair, and its MIM devices by geometry."""
    text = read(netlist)
    match = re.search(r"(?ims)^\.subckt\s+cdac_array\b(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"{netlist}: no cdac_array")
    wiring, devices = {}, {}
    for line in match[1].splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("+"):
            continue
        if fields[0][0] in "Cc":
            pair = frozenset(fields[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + float(fields[3])
        elif fields[0][0] in "Rr" and set(fields[1:3]) <= {"untied_substrate", "0", "AVSS"}:
            # the extraction ties its substrate node to ground, as the fold below assumes
            continue
        elif fields[0][0] in "Xx" and "cap_cmim" in fields:
            options = dict(item.split("=", 1) for item in fields if "=" in item)
            key = (fields[1], fields[2], options.get("w"), options.get("l"))
            devices[key] = devices.get(key, 0) + 1
        else:
            raise BenchError(f"{netlist}: unexpected device in cdac_array: {line.strip()}")
    return wiring, devices


def bridge_size():
    """The bridge's drawn width, as the schematic gives it to the layout script."""
    text = read(os.path.join(ROOT, "circuits", "cdac_array.spice"))
    match = re.search(r"(?m)^XCBP\s.*\bw=([0-9.]+u)", text)
    if not match:
        raise BenchError("circuits/cdac_array.spice: no bridge XCBP with its width")
    return match[1]


def array_parameters(netlist, unit, bridge):
    size = bridge_size()
    wiring, devices = array_couplings(netlist)
    per_side = []
    for near, far in (("P", "N"), ("N", "P")):
        x, a = "X" + near, "A" + near
        mirror = {"X" + far: x, "A" + far: a, "BT" + far: "BT" + near}
        for k in range(CAPACITORS):
            mirror[f"B{far}{k}"] = f"B{near}{k}"

        # units of each capacitor, as drawn
        for k in range(CAPACITORS):
            top = x if k >= 4 else a
            units = devices.get((top, f"B{near}{k}", "2.6u", "2.6u"), 0)
            if units != 1 << (k - 4 if k >= 4 else k):
                raise BenchError(f"{netlist}: capacitor {k} of side {near} has {units} units")
        if devices.get((a, "BT" + near, "2.6u", "2.6u"), 0) != 1:
            raise BenchError(f"{netlist}: side {near} has no single termination unit")
        if devices.get((a, x, size, size), 0) != 1:
            raise BenchError(f"{netlist}: side {near} has no {size} bridge")

        # wiring, with the other side's nets folded in as the mirror image of ours
        values = {"bridge_f": bridge, "x_parasitic_f": 0.0, "a_parasitic_f": 0.0,
                  "x_to_termination_f": 0.0, "a_to_termination_f": 0.0}
        for k in range(CAPACITORS):
            values[f"x_to_bottom_{k}_f"] = 0.0
            values[f"a_to_bottom_{k}_f"] = 0.0
        for pair, value in wiring.items():
            nets = sorted(pair)
            for node, name in ((x, "x"), (a, "a")):
                if node not in nets:
                    continue
                other = nets[0] if nets[1] == node else nets[1]
                sign = 1.0
                if other in mirror:
                    # a net of the other side moves opposite to its mirror on ours
                    values[f"{name}_parasitic_f"] += 2 * value
                    other, sign = mirror[other], -1.0
                if other in ("AVSS", "untied_substrate"):
                    values[f"{name}_parasitic_f"] += value
                elif other == node:
                    pass
                elif other == (a if node == x else x):
                    values["bridge_f"] += sign * value / 2
                elif other == "BT" + near:
                    values[f"{name}_to_termination_f"] += sign * value
                elif re.fullmatch(f"B{near}[0-8]", other):
                    values[f"{name}_to_bottom_{other[-1]}_f"] += sign * value
                else:
                    raise BenchError(f"{netlist}: {node} couples to {other}, which the model has no place for")
        per_side.append(values)

    # X to A is met once from each end, so each end adds half
    merged = {name: 0.5 * (per_side[0][name] + per_side[1][name]) for name in per_side[0]}
    merged["termination_f"] = unit
    return merged


# Model runs

def compile_model(folder):
    binary = os.path.join(folder, "horvan_adc_bench.vvp")
    status = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if status.returncode != 0:
        raise BenchError("the model does not compile:\n" + status.stdout)
    return binary


def run_model(binary, folder, arguments):
    os.makedirs(folder, exist_ok=True)
    log = os.path.join(folder, "model.log")
    with open(log, "w") as out:
        status = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = read(log)
    if status != 0 or "model run finished" not in text or re.search(r"(?im)^(FATAL|ERROR)", text):
        raise BenchError(f"{log}: the model run failed")
    return text


def read_histogram(path):
    histogram = [None] * CODES
    for line in read(path).splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}: unparsed line {line!r}")
        histogram[int(fields[0])] = int(fields[1])
    if None in histogram:
        raise BenchError(f"{path}: codes missing")
    return histogram


def histogram_levels(histogram, start, step):
    """Transition into each code, at the middle of the ramp step where the code begins."""
    if histogram[0] == 0 or histogram[-1] == 0:
        raise BenchError("the ramp does not reach both ends of the range")
    levels = [None]
    below = histogram[0]
    for code in range(1, CODES):
        levels.append((start + step * (below - 0.5)) / LSB)
        below += histogram[code]
    return levels


def offset_and_gain(levels):
    """Code offset at zero input (LSB) and gain error (%) of a least-squares line through the transitions."""
    codes = range(1, CODES)
    ideal = [code - CODES // 2 for code in codes]
    measured = [levels[code] for code in codes]
    count = len(ideal)
    mean_ideal, mean_measured = sum(ideal) / count, sum(measured) / count
    slope = (sum((i - mean_ideal) * (m - mean_measured) for i, m in zip(ideal, measured))
             / sum((i - mean_ideal) ** 2 for i in ideal))
    intercept = mean_measured - slope * mean_ideal
    return -intercept / slope, 100 * (1 / slope - 1)


def instance_run(binary, folder, params, number, start, step, samples):
    histogram_file = os.path.join(folder, "histogram.txt")
    counts_file = os.path.join(folder, "counts.txt")
    run_model(binary, folder, [f"+params={params}", f"+instance={number}",
                               f"+ramp_from={start:.9f}", f"+ramp_step={step:.12f}", f"+ramp_samples={samples}",
                               f"+histogram={histogram_file}", f"+counts={counts_file}"])
    return histogram_file, counts_file


def fft_power(values):
    """Power in each bin 0 to N/2 of a record whose length is a power of two (radix-2 FFT)."""
    count = len(values)
    if count < 2 or count & (count - 1):
        raise BenchError(f"a record of {count} samples is no power of two")
    bits = count.bit_length() - 1
    data = [complex(values[int(format(n, f"0{bits}b")[::-1], 2)]) for n in range(count)]
    size = 2
    while size <= count:
        turn = [complex(math.cos(2 * math.pi * k / size), -math.sin(2 * math.pi * k / size))
                for k in range(size // 2)]
        for start in range(0, count, size):
            for k in range(size // 2):
                even, odd = data[start + k], data[start + k + size // 2] * turn[k]
                data[start + k], data[start + k + size // 2] = even + odd, even - odd
        size *= 2
    return [abs(value) ** 2 for value in data[:count // 2 + 1]]


def sndr(codes, cycles):
    """SNDR of a coherent record in dB: the signal bin against every other bin but DC."""
    mean = sum(codes) / len(codes)
    power = fft_power([code - mean for code in codes])
    signal = power[cycles]
    rest = sum(power[1:]) - signal
    return 10 * math.log10(signal / rest)


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def sine_run(binary, folder, params, number, cycles):
    codes_file = os.path.join(folder, "codes.txt")
    run_model(binary, folder, [f"+params={params}", f"+instance={number}", "+noise=1",
                               f"+sine_samples={SINE_SAMPLES}", f"+sine_cycles={cycles}",
                               f"+sine_amplitude={SINE_AMPLITUDE:.6f}", f"+codes={codes_file}"])
    codes = [int(line) for line in read(codes_file).split()]
    if len(codes) != SINE_SAMPLES:
        raise BenchError(f"{folder}: the sine run gave {len(codes)} of {SINE_SAMPLES} codes")
    return sndr(codes, cycles)


def block_parameters(folder, header, netlist, corner, nominal_only=False):
    """Block runs at the corner; writes model.params in the folder, prints it and returns its path.

    With nominal_only the spreads and noise are not run: they leave the model's nominal
    part (instance 0 with the noise off) as it is, and the model keeps them at zero.
    """
    blocks = os.path.join(folder, "blocks")
    params = {}
    sources = {}

    def take(values, names, deck):
        for name in names:
            params[name] = values[name]
            sources[name] = deck

    # capacitors of the kit at this corner, and the unit's spread
    caps = run_spice(os.path.join(blocks, "caps"), "caps.sp", read(os.path.join(DECKS, "caps.sp")),
                     header, netlist, ["unit_f", "bridge_cap_f", "csr_f"])
    take(caps, ["unit_f", "csr_f"], "caps.sp")
    params["feedback_f"] = 8 * caps["unit_f"]
    sources["feedback_f"] = "caps.sp, 8 units"

    if not nominal_only:
        spread = run_spice(os.path.join(blocks, "caps_mismatch"), "caps_mismatch.sp",
                           read(os.path.join(DECKS, "caps_mismatch.sp")), mismatch_header(header, 1), netlist,
                           ["unit_sigma"])
        take(spread, ["unit_sigma"], "caps_mismatch.sp, 200 units, seed 1")
        # the kit's MIM spread scales with the inverse square root of the area
        bridge_um = float(bridge_size().rstrip("u"))
        params["bridge_sigma"] = spread["unit_sigma"] * 2.6 / bridge_um
        sources["bridge_sigma"] = f"caps_mismatch.sp, scaled to {bridge_um} um"

    # extracted array, and what the other blocks hang on X and A
    for name, value in array_parameters(netlist, caps["unit_f"], caps["bridge_cap_f"]).items():
        params[name] = value
        sources[name] = "extracted cdac_array with caps.sp"
    loads = run_spice(os.path.join(blocks, "loads"), "loads.sp", read(os.path.join(DECKS, "loads.sp")),
                      header, netlist, ["x_load_f", "a_load_f"])
    params["x_parasitic_f"] += loads["x_load_f"]
    params["a_parasitic_f"] += loads["a_load_f"]
    sources["x_parasitic_f"] = sources["a_parasitic_f"] = "extracted cdac_array and loads.sp"

    # the plates' tracking through their gates and the source, at three inputs
    tracking = run_spice(os.path.join(blocks, "tracking"), "tracking.sp", read(os.path.join(DECKS, "tracking.sp")),
                         header, netlist, ["tracking_tau_0v3_s", "tracking_tau_0v6_s", "tracking_tau_0v9_s"])
    for name, level in (("low", "0v3"), ("mid", "0v6"), ("high", "0v9")):
        params[f"tracking_tau_{name}_s"] = tracking[f"tracking_tau_{level}_s"]
        sources[f"tracking_tau_{name}_s"] = f"tracking.sp, {level.replace('v', '.')} V"

    # OTA gain, bandwidth and the PH2 feedback factor, which sets the summing node's own load
    ota = run_spice(os.path.join(blocks, "ota_ac"), "ota_ac.sp", read(os.path.join(DECKS, "ota_ac.sp")),
                    header, netlist, ["ota_gain", "ota_gbw_hz", "ota_beta"])
    take(ota, ["ota_gain", "ota_gbw_hz"], "ota_ac.sp")
    # ota_ac.sp loads each summing node with 32 units on X and CsR
    params["summing_parasitic_f"] = (params["feedback_f"] / ota["ota_beta"] - params["feedback_f"]
                                     - 32 * caps["unit_f"] - caps["csr_f"])
    sources["summing_parasitic_f"] = f"ota_ac.sp, feedback factor {ota['ota_beta']:.4f}"

    if not nominal_only:
        # offsets over fixed seeds, two runs at a time
        ota_offset_deck = composed(os.path.join(ROOT, "benches", "ota_offset.sp"))
        comparator_deck = read(os.path.join(DECKS, "comparator_hold.sp"))
        if comparator_deck.count(".param offset_only=0\n") != 1:
            raise BenchError("comparator_hold.sp: no single .param offset_only=0")
        offset_deck = comparator_deck.replace(".param offset_only=0\n", ".param offset_only=1\n")
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            ota_runs = [pool.submit(run_spice, os.path.join(blocks, f"ota_offset_{seed}"), "ota_offset.sp",
                                    ota_offset_deck, mismatch_header(header, seed), netlist, ["offset_mv"])
                        for seed in range(1, SEEDS + 1)]
            comparator_runs = [pool.submit(run_spice, os.path.join(blocks, f"comparator_{seed}"), "comparator_hold.sp",
                                           offset_deck, mismatch_header(header, seed), netlist,
                                           ["comparator_offset_raw_v"])
                               for seed in range(1, SEEDS + 1)]
            ota_offsets = [run.result()["offset_mv"] * 1e-3 for run in ota_runs]
            comparator_offsets = [run.result()["comparator_offset_raw_v"] for run in comparator_runs]
        params["ota_offset_sigma_v"] = sigma(ota_offsets)
        sources["ota_offset_sigma_v"] = f"ota_offset.sp, seeds 1 to {SEEDS}"
        params["comparator_offset_sigma_v"] = sigma(comparator_offsets)
        sources["comparator_offset_sigma_v"] = f"comparator_hold.sp, seeds 1 to {SEEDS}, first stage"

        # noise, an estimate from .noise
        comparator = run_spice(os.path.join(blocks, "comparator"), "comparator_hold.sp", comparator_deck, header,
                               netlist, ["comparator_noise_v"])
        take(comparator, ["comparator_noise_v"], "comparator_hold.sp, .noise weighted by the decision window")
        sampling = run_spice(os.path.join(blocks, "sampling_noise"), "sampling_noise.sp",
                             read(os.path.join(DECKS, "sampling_noise.sp")), header, netlist, ["sampling_noise_v"])
        take(sampling, ["sampling_noise_v"], "sampling_noise.sp, .noise")

    # the nominal comparator's own offset, which settles the first test-mode decision
    # on an integrator that sits at exactly zero; the model's decision is 1 for input <= -offset
    trip = run_spice(os.path.join(blocks, "comparator_trip"), "comparator_trip.sp",
                     read(os.path.join(DECKS, "comparator_trip.sp")), header, netlist, ["comparator_trip_v"])
    params["comparator_offset_v"] = -trip["comparator_trip_v"]
    sources["comparator_offset_v"] = "comparator_trip.sp, integrator leg, nominal"

    params["ota_offset_v"] = 0.0
    sources["ota_offset_v"] = "nominal part"

    params_file = os.path.join(folder, "model.params")
    lines = [f"# model parameters at {corner}"]
    for name in sorted(params):
        lines.append(f"{name} {params[name]:.9g}  # {sources[name]}")
    write(params_file, "\n".join(lines) + "\n")
    print(f"parameters at {corner}, in {params_file}:")
    for name in sorted(params):
        print(f"  {name:28s} {params[name]:12.6g}   {sources[name]}")
    if nominal_only:
        print("  not run for the nominal part: the unit's spread, the offset spreads and the noise")

    return params_file


def main():
    started = time.time()
    folder = environment("SIGNOFF_DIR")
    header = read(environment("SIGNOFF_HEADER"))
    netlist = environment("SIGNOFF_NETLIST")
    params_file = block_parameters(folder, header, netlist, environment("SIGNOFF_CORNER"))

    # instances: a ramp histogram and the ten test counts each
    binary = compile_model(folder)
    step = LSB / HITS_PER_CODE
    start = -(CODES / 2 + RAMP_MARGIN_LSB) * LSB
    samples = (CODES + 2 * RAMP_MARGIN_LSB) * HITS_PER_CODE
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {number: pool.submit(instance_run, binary, os.path.join(folder, f"instance_{number:02d}"),
                                    params_file, number, start, step, samples)
                for number in range(1, INSTANCES + 1)}
        sine = pool.submit(sine_run, binary, os.path.join(folder, "sine"), params_file, 0, SINE_CYCLES)
        sines = {number: pool.submit(sine_run, binary, os.path.join(folder, f"sine_{number:02d}"),
                                     params_file, number, NYQUIST_CYCLES)
                 for number in range(1, INSTANCES + 1)}
        outputs = {number: run.result() for number, run in runs.items()}
        nominal_db = sine.result()
        nyquist_db = {number: run.result() for number, run in sines.items()}

    worst_rms, worst_max = 0.0, 0.0
    offsets, gains = [], []
    print("instance  rms_lsb  max_lsb  reduced_max_inl  histogram_max_inl  offset_lsb  gain_error_%  counts")
    for number, (histogram_file, counts_file) in sorted(outputs.items()):
        try:
            counts = read_counts(counts_file)
        except ValueError as error:
            raise BenchError(f"instance {number}: {error}")
        _, reduced = linearity(transition_levels(weights_from_counts(counts)))
        levels = histogram_levels(read_histogram(histogram_file), start, step)
        _, measured = linearity(levels)
        offset, gain = offset_and_gain(levels)
        offsets.append(offset)
        gains.append(gain)
        differences = [reduced[code] - measured[code] for code in range(1, CODES - 1)]
        rms = math.sqrt(sum(value * value for value in differences) / len(differences))
        largest = max(abs(value) for value in differences)
        worst_rms, worst_max = max(worst_rms, rms), max(worst_max, largest)
        print(f"{number:8d}  {rms:7.3f}  {largest:7.3f}  {max(abs(v) for v in reduced.values()):15.3f}"
              f"  {max(abs(v) for v in measured.values()):17.3f}  {offset:10.3f}  {gain:12.4f}"
              f"  {' '.join(str(c) for c in counts)}")

    print(f"sines with noise, {SINE_SAMPLES} codes each: the nominal part at {SINE_CYCLES} cycles "
          f"({SINE_CYCLES / SINE_SAMPLES * 1e3:.2f} kHz), every instance at {NYQUIST_CYCLES} cycles "
          f"({NYQUIST_CYCLES / SINE_SAMPLES * 1e3:.2f} kHz)")
    print("instance  sndr_db")
    for number, value in sorted(nyquist_db.items()):
        print(f"{number:8d}  {value:7.2f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    print(f"inl_rms_error_lsb = {worst_rms:.4f}")
    print(f"inl_max_error_lsb = {worst_max:.4f}")
    print(f"offset_3sigma_lsb = {3 * sigma(offsets):.3f}")
    print(f"gain_error_3sigma_percent = {3 * sigma(gains):.4f}")
    print(f"sndr_db = {median(nyquist_db.values()):.2f}")
    print(f"sndr_worst_db = {min(nyquist_db.values()):.2f}")
    print(f"sndr_nominal_31khz_db = {nominal_db:.2f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
