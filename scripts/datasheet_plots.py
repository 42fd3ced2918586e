#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder: linearity, spectrum and the agreement run."""

import math
import os
import sys

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy
except ImportError as missing:
    print(f"datasheet_plots: {missing.name} is not installed; "
          "python3 -m pip install matplotlib numpy (the README's set-up)", file=sys.stderr)
    sys.exit(1)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
from inl import linearity, read_counts, transition_levels, weights_from_counts  # noqa: E402

STAMP = "made by scripts/datasheet_plots.py from {}"


def fail(message):
    print(f"datasheet_plots: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not os.path.exists(path):
        fail(f"{path}: missing; run make test first")
    return path


def instance_linearity(folder):
    """DNL and INL of one instance, from its histogram and from its ten counts."""
    step = model_bench.LSB / model_bench.HITS_PER_CODE
    start = -(model_bench.CODES / 2 + model_bench.RAMP_MARGIN_LSB) * model_bench.LSB
    counts = read_counts(need(os.path.join(folder, "counts.txt")))
    reduced = linearity(transition_levels(weights_from_counts(counts)))
    histogram = model_bench.read_histogram(need(os.path.join(folder, "histogram.txt")))
    measured = linearity(model_bench.histogram_levels(histogram, start, step))
    return reduced, measured


def worst_instance(model_folder):
    worst, worst_rms = None, -1.0
    for number in range(1, model_bench.INSTANCES + 1):
        folder = os.path.join(model_folder, f"instance_{number:02d}")
        (_, reduced), (_, measured) = instance_linearity(folder)
        codes = range(1, model_bench.CODES - 1)
        rms = math.sqrt(sum((reduced[c] - measured[c]) ** 2 for c in codes) / len(codes))
        if rms > worst_rms:
            worst, worst_rms = number, rms
    return worst, worst_rms


def plot_linearity(model_folder, output, source):
    number, rms = worst_instance(model_folder)
    (reduced_dnl, reduced_inl), (measured_dnl, measured_inl) = instance_linearity(
        os.path.join(model_folder, f"instance_{number:02d}"))
    codes = list(range(1, model_bench.CODES - 1))
    figure, axes = plt.subplots(2, 2, figsize=(9, 5), sharex=True, sharey="row")
    for column, (dnl, inl, title) in enumerate(((measured_dnl, measured_inl, "ramp histogram"),
                                                (reduced_dnl, reduced_inl, "ten test counts"))):
        axes[0][column].plot(codes, [dnl[c] for c in codes], linewidth=0.6)
        axes[1][column].plot(codes, [inl[c] for c in codes], linewidth=0.6)
        axes[0][column].set_title(f"instance {number}, {title}")
        axes[1][column].set_xlabel("code")
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("INL (LSB)")
    figure.suptitle(f"model at tt, the worst of 20 instances: {rms:.3f} LSB rms apart", fontsize=10)
    figure.text(0.01, 0.01, STAMP.format(source), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_spectrum(model_folder, output, source):
    codes = [int(line) for line in open(need(os.path.join(model_folder, "sine", "codes.txt"))).read().split()]
    if len(codes) != model_bench.SINE_SAMPLES:
        fail(f"{model_folder}/sine/codes.txt: {len(codes)} codes")
    values = numpy.array(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    power_db = 10 * numpy.log10(power / power.max() + 1e-20)
    sndr_db = model_bench.sndr(codes, model_bench.SINE_CYCLES)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(numpy.arange(len(power_db)) / model_bench.SINE_SAMPLES, power_db, linewidth=0.5)
    axis.set_xlabel("frequency (fraction of the 1 MS/s rate)")
    axis.set_ylabel("dB below the tone")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model at tt, nominal part with noise, {model_bench.SINE_SAMPLES} codes: SNDR {sndr_db:.1f} dB",
                   fontsize=10)
    figure.text(0.01, 0.01, STAMP.format(source), fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_agreement(agreement_folder, output, source):
    rows = open(need(os.path.join(agreement_folder, "agreement.csv"))).read().split()
    if rows[0] != "cycle,transistors_mv,model_mv":
        fail(f"{agreement_folder}/agreement.csv: unexpected header")
    cycles, transistors, model = [], [], []
    for row in rows[1:]:
        cycle, measured, modelled = row.split(",")
        cycles.append(int(cycle))
        transistors.append(float(measured))
        model.append(float(modelled))
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(cycles, transistors, "o-", label="transistors, extracted array", markersize=4)
    axis.plot(cycles, model, "x--", label="model", markersize=5)
    axis.set_xlabel("cycle of the MSB test (value before its decision)")
    axis.set_ylabel("integrator output, N less P (mV)")
    axis.legend(fontsize=8)
    worst = max(abs(transistors[i] - model[i]) for i in range(len(cycles)) if 2 <= cycles[i] <= 16)
    axis.set_title(f"MSB test at tt: largest difference over cycles 2 to 16 is {worst:.2f} mV", fontsize=10)
    figure.text(0.01, 0.01, STAMP.format(source), fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "horvan")
    source = sys.argv[2] if len(sys.argv) > 2 else run
    model_folder = os.path.join(run, "spec", "model", "tt")
    agreement_folder = os.path.join(run, "spec", "agreement", "tt")
    absent = [folder for folder in (model_folder, agreement_folder) if not os.path.isdir(folder)]
    if absent:
        fail(f"no run folder {' or '.join(absent)}; make test (or signoff run signoff/horvan.toml) writes them")
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    plot_linearity(model_folder, os.path.join(ROOT, "doc", "model_linearity.png"), source)
    plot_spectrum(model_folder, os.path.join(ROOT, "doc", "model_spectrum.png"), source)
    plot_agreement(agreement_folder, os.path.join(ROOT, "doc", "agreement.png"), source)


if __name__ == "__main__":
    main()
