"""Writes the datasheet's PNG plots into doc/plots/ from signoff and model-records run folders."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError
from measure.linearity import dnl_inl
from measure.runs import SAMPLE_RATE_HZ, bench_figures, duty_by_code, model_record, sine_codes
from measure.sine import SIGNAL_BIN
from measure.spectrum import RECORD_LENGTH, power_spectrum, sndr_db
from model.records import (HISTOGRAM_AMPLITUDE_V, HISTOGRAM_BIN, HISTOGRAM_LENGTH, LONG_BIN,
                           LONG_LENGTH, SWEEP_BINS, SWEEP_LENGTH, histogram_thresholds)

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DUTY_LOW_PCT = 52
DUTY_HIGH_PCT = 58
# A full-scale sine on codes 0 to 15 has an amplitude of 8 codes, so 32 codes^2 of power.
FULL_SCALE_POWER = 32.0
FLOOR_DB = -90.0
SIZE = (6.4, 4.0)
DPI = 90


def figure(title, caption):
    fig, axes = plt.subplots(figsize=SIZE)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def spectrum_axes(axes, codes, length, signal_bin):
    power = power_spectrum(codes, length) / FULL_SCALE_POWER
    level = 10 * np.log10(np.maximum(power, 10 ** (FLOOR_DB / 10)))
    frequency = np.arange(len(level)) / length * SAMPLE_RATE_HZ / 1e6
    axes.plot(frequency[1:], level[1:], color="tab:blue", linewidth=0.8,
              marker="o" if length <= 64 else None, markersize=3)
    axes.plot(frequency[signal_bin], level[signal_bin], "o", color="tab:red", markersize=4)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_xlim(0, SAMPLE_RATE_HZ / 2e6)
    axes.set_ylim(FLOOR_DB, 5)


def read_duty(core):
    return {corner: duty_by_code(core / "spec" / "duty" / corner) for corner in CORNERS}


def duty_plot(duty, name, target):
    fig, axes = figure("Evaluation duty against DUTY, extracted adjuster",
                       f"duty bench, core configuration, {name}")
    for corner in CORNERS:
        axes.plot(np.arange(8), duty[corner], "o-", color=COLOURS[corner], label=corner, markersize=4)
    axes.axhline(DUTY_LOW_PCT, color="0.4", linestyle="--", linewidth=0.8)
    axes.axhline(DUTY_HIGH_PCT, color="0.4", linestyle="--", linewidth=0.8)
    axes.text(7, DUTY_LOW_PCT - 0.3, "DUTY 0 at most 52%", ha="right", va="top", fontsize=7)
    axes.text(0, DUTY_HIGH_PCT + 0.3, "DUTY 7 at least 58%", ha="left", va="bottom", fontsize=7)
    axes.set_xlabel("DUTY code")
    axes.set_ylabel("CLKE high (% of 2.5 ns)")
    axes.legend(fontsize=8)
    save(fig, target)


def read_transistor_spectrum(jarf):
    # the sine bench runs its deck in a folder of its own, with signoff's header beside it
    bench = jarf / "spec" / "sine" / "tt"
    folder = bench / "sine"
    codes = sine_codes(folder, bench / "header.spice")
    sndr = sndr_db(codes, SIGNAL_BIN)
    printed = bench_figures(folder, ["sndr_db"])["sndr_db"]
    if abs(sndr - printed) > 0.005:
        raise MeasureError(f"SNDR {sndr:.4f} dB from {folder / 'sine.txt'} differs from the bench's "
                           f"sndr_db = {printed}")
    return codes, sndr


def transistor_spectrum_plot(spectrum, name, target):
    codes, sndr = spectrum
    fig, axes = figure(f"Whole circuit at tt, {RECORD_LENGTH} samples at 193.75 MHz: SNDR {sndr:.2f} dB",
                       f"sine bench, schematic front end with extracted slice and adjuster, {name}")
    spectrum_axes(axes, codes, RECORD_LENGTH, SIGNAL_BIN)
    save(fig, target)


def read_model_spectrum(records):
    _, codes, metastable = model_record(records / "long" / "tt" / "long", LONG_LENGTH, LONG_BIN)
    return codes, metastable


def model_spectrum_plot(spectrum, name, target):
    codes, metastable = spectrum
    sndr = sndr_db(codes, LONG_BIN, LONG_LENGTH)
    input_mhz = LONG_BIN / LONG_LENGTH * SAMPLE_RATE_HZ / 1e6
    fig, axes = figure(f"Model at tt, {LONG_LENGTH} samples at {input_mhz:.2f} MHz: SNDR {sndr:.2f} dB",
                       f"real-number model, long record, {metastable} metastable decisions, {name}")
    spectrum_axes(axes, codes, LONG_LENGTH, LONG_BIN)
    save(fig, target)


def read_linearity(records):
    linearity = {}
    for corner in CORNERS:
        _, codes, _ = model_record(records / "long" / corner / "histogram", HISTOGRAM_LENGTH, HISTOGRAM_BIN)
        linearity[corner] = dnl_inl(histogram_thresholds(codes, HISTOGRAM_AMPLITUDE_V))
    return linearity


def linearity_plot(linearity, name, target):
    fig, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    dnl_axes.set_title("DNL and INL from a sine histogram, model", fontsize=10)
    fig.text(0.01, 0.01, f"real-number model, {HISTOGRAM_AMPLITUDE_V} V sine at bin {HISTOGRAM_BIN} of "
             f"{HISTOGRAM_LENGTH}, terminal-based INL, {name}", fontsize=7, color="0.3")
    for corner, (dnl, inl) in linearity.items():
        dnl_axes.plot(np.arange(1, 15), dnl, "o-", color=COLOURS[corner], label=corner, markersize=3)
        inl_axes.plot(np.arange(0, 15), inl, "o-", color=COLOURS[corner], label=corner, markersize=3)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("Code (DNL) or threshold below it (INL)")
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, color="0.85", linewidth=0.6)
        axes.axhline(0, color="0.4", linewidth=0.6)
    dnl_axes.legend(fontsize=7, ncol=3)
    save(fig, target)


def read_frequency_sweep(records):
    sndr = {}
    for corner in CORNERS:
        sndr[corner] = []
        for signal_bin in SWEEP_BINS:
            _, codes, _ = model_record(records / "long" / corner / f"sweep_{signal_bin}", SWEEP_LENGTH, signal_bin)
            sndr[corner].append(sndr_db(codes, signal_bin, SWEEP_LENGTH))
    return sndr


def frequency_plot(sndr, name, target):
    fig, axes = figure("SNDR against input frequency, model",
                       f"real-number model, {SWEEP_LENGTH}-sample coherent records, {name}")
    frequencies = np.array(SWEEP_BINS) / SWEEP_LENGTH * SAMPLE_RATE_HZ / 1e6
    for corner in CORNERS:
        axes.plot(frequencies, sndr[corner], "o-", color=COLOURS[corner], label=corner, markersize=4)
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(0, SAMPLE_RATE_HZ / 2e6)
    axes.legend(fontsize=8)
    save(fig, target)


def read_duty_sweep(records):
    folder = records / "long" / "duty"
    short, long, percent = [], [], []
    for code in range(8):
        params, codes, _ = model_record(folder / f"duty{code}_64", RECORD_LENGTH, SIGNAL_BIN)
        short.append(sndr_db(codes, SIGNAL_BIN))
        percent.append(100 * params["eval_high_s"] / params["period_s"])
        _, codes, _ = model_record(folder / f"duty{code}_long", LONG_LENGTH, LONG_BIN)
        long.append(sndr_db(codes, LONG_BIN, LONG_LENGTH))
    return short, long, percent


def duty_sndr_plot(sweep, name, target):
    short, long, percent = sweep
    fig, axes = figure("SNDR against the DUTY code at ss_cold, model",
                       f"real-number model, each code's edges from the duty bench at ss_cold, {name}")
    codes = np.arange(8)
    axes.plot(codes, short, "o-", color="tab:blue", label=f"{RECORD_LENGTH} samples", markersize=4)
    axes.plot(codes, long, "s-", color="tab:orange", label=f"{LONG_LENGTH} samples", markersize=4)
    axes.set_xticks(codes, [f"{code}\n{value:.1f}%" for code, value in zip(codes, percent)], fontsize=8)
    axes.set_xlabel("DUTY code and CLKE duty")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=8)
    save(fig, target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff", help="signoff run folder holding jarf/ and core/")
    parser.add_argument("--signoff-name", help="how the plots name that run (default: its folder)")
    parser.add_argument("--records", default="build/records", help="make model-records run folder")
    parser.add_argument("--records-name", help="how the plots name that run (default: its folder)")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()

    signoff = ROOT / arguments.signoff
    records = ROOT / arguments.records
    signoff_name = arguments.signoff_name or str(arguments.signoff)
    records_name = arguments.records_name or str(arguments.records)
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # Every run is read before the first PNG is written, so a missing file leaves the old set whole.
    plots = [
        (duty_plot, read_duty(signoff / "core"), signoff_name, "duty_code.png"),
        (transistor_spectrum_plot, read_transistor_spectrum(signoff / "jarf"), signoff_name,
         "spectrum_transistor.png"),
        (model_spectrum_plot, read_model_spectrum(records), records_name, "spectrum_model.png"),
        (linearity_plot, read_linearity(records), records_name, "linearity_model.png"),
        (frequency_plot, read_frequency_sweep(records), records_name, "sndr_frequency_model.png"),
        (duty_sndr_plot, read_duty_sweep(records), records_name, "sndr_duty_model.png"),
    ]
    for plot, data, name, file_name in plots:
        plot(data, name, out / file_name)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
