"""Long records on the model, outside CI, from parameters that `signoff sim ... model` wrote.

Writes doc/model_records.rst. Run by `make model-records`, which makes the block runs first.
"""
import argparse
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from measure.common import MeasureError, read_figures
from measure.linearity import dnl_inl, worst
from measure.spectrum import sndr_db
from measure.stimulus import WARMUP
from model.driver import RECORD_SAMPLES
from model import icarus

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE_RATE_HZ = 400e6
LONG_LENGTH = 4096
LONG_BIN = 1983
SWEEP_LENGTH = 1024
SWEEP_BINS = (13, 101, 211, 307, 401, 457, 499)
HISTOGRAM_LENGTH = 4096
HISTOGRAM_BIN = 131
HISTOGRAM_AMPLITUDE_V = 0.44
CODES = 16


def read_parameters(path):
    """The `name value` lines that the model bench writes beside its run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run the model bench at this corner first")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}:{number}: not a parameter line")
        try:
            table[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {words[1]}") from None
    return table


def record(parameters, folder, length, signal_bin, amplitude=None):
    """Binary codes of a coherent record of `length` conversions."""
    values = dict(parameters)
    values["in_frequency_hz"] = signal_bin / length * SAMPLE_RATE_HZ
    values["samples"] = WARMUP + length + (RECORD_SAMPLES - WARMUP - 64)
    if amplitude is not None:
        values["in_amplitude_v"] = amplitude
    run = icarus.run(values, folder)
    return run.codes()[WARMUP:WARMUP + length], int(np.sum(run.metastable))


def histogram_thresholds(codes, amplitude):
    """Thresholds from the code density of a full-scale-plus sine (the cumulative histogram)."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasureError("the sine does not reach both end codes")
    below = np.cumsum(counts)[:-1]
    return -amplitude * np.cos(np.pi * below / len(codes))


def jobs_for_corner(corner, parameters, folder):
    """(key, parameters, folder, length, bin, amplitude) for every record of one corner."""
    jobs = [((corner, "long"), parameters, folder / "long", LONG_LENGTH, LONG_BIN, None)]
    for signal_bin in SWEEP_BINS:
        jobs.append(((corner, "sweep", signal_bin), parameters, folder / f"sweep_{signal_bin}",
                     SWEEP_LENGTH, signal_bin, None))
    jobs.append(((corner, "histogram"), parameters, folder / "histogram", HISTOGRAM_LENGTH, HISTOGRAM_BIN,
                 HISTOGRAM_AMPLITUDE_V))
    return jobs


def jobs_for_duty(parameters, duty_run, folder):
    """Each DUTY code's records, with its edges from the duty bench at the same corner."""
    figures = read_figures(duty_run / "run.log")
    figures.update(read_figures(duty_run / "post.log"))
    jobs = []
    for code in range(8):
        try:
            values = dict(parameters)
            values["eval_delay_s"] = figures[f"eval_delay_code{code}_ns"] * 1e-9
            values["eval_high_s"] = figures[f"duty_code{code}_pct"] / 100 * parameters["period_s"]
            values["clkd_delay_s"] = figures[f"clkd_after_fall_code{code}_ns"] * 1e-9
        except KeyError as missing:
            raise MeasureError(f"the duty run in {duty_run} printed no {missing}") from None
        jobs.append((("duty", code, 64), values, folder / f"duty{code}_64", 64, 31, None))
        jobs.append((("duty", code, LONG_LENGTH), values, folder / f"duty{code}_long", LONG_LENGTH, LONG_BIN, None))
    return jobs, {code: figures[f"duty_code{code}_pct"] for code in range(8)}


def run_job(job):
    key, parameters, folder, length, signal_bin, amplitude = job
    codes, metastable = record(parameters, folder, length, signal_bin, amplitude)
    return key, codes, metastable


def run_jobs(jobs, workers):
    """Every record, one Icarus run a worker."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return {key: (codes, metastable) for key, codes, metastable in pool.map(run_job, jobs)}


def corner_rows(corner, results):
    codes, metastable = results[(corner, "long")]
    sweep = []
    for signal_bin in SWEEP_BINS:
        sweep_codes, _ = results[(corner, "sweep", signal_bin)]
        sweep.append((signal_bin / SWEEP_LENGTH * SAMPLE_RATE_HZ, sndr_db(sweep_codes, signal_bin, SWEEP_LENGTH)))
    histogram, _ = results[(corner, "histogram")]
    dnl, inl = dnl_inl(histogram_thresholds(histogram, HISTOGRAM_AMPLITUDE_V))
    return {"long": (sndr_db(codes, LONG_BIN, LONG_LENGTH), metastable), "sweep": sweep,
            "dnl": worst(dnl), "inl": worst(inl)}


def duty_rows(results, percents):
    rows = []
    for code in range(8):
        short, short_meta = results[("duty", code, 64)]
        long, long_meta = results[("duty", code, LONG_LENGTH)]
        rows.append((code, percents[code], sndr_db(short, 31), short_meta,
                     sndr_db(long, LONG_BIN, LONG_LENGTH), long_meta))
    return rows


def write_report(path, runs, duty, agreement, commit):
    lines = [
        "Model records",
        "=============",
        "",
        f"Generated by ``make model-records`` (model/records.py) on commit {commit}. Every figure",
        "below comes from the real-number model, with the parameters that the ``model`` bench",
        "printed from its block decks at each corner (schematic front end, extracted slice and",
        "adjuster), and the DUTY sweep takes each code's edges from the duty bench at ss_cold.",
        "None of it runs in CI.",
        "",
        f"Long spectrum: {LONG_LENGTH} samples, input at bin {LONG_BIN} "
        f"({LONG_BIN / LONG_LENGTH * SAMPLE_RATE_HZ / 1e6:.4f} MHz). Linearity: code density of a "
        f"{HISTOGRAM_AMPLITUDE_V} V sine at bin {HISTOGRAM_BIN} of {HISTOGRAM_LENGTH} "
        f"({HISTOGRAM_BIN / HISTOGRAM_LENGTH * SAMPLE_RATE_HZ / 1e6:.3f} MHz), terminal-based INL.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - SNDR, long record (dB)",
        "     - Metastable decisions",
        "     - Worst DNL (LSB)",
        "     - Worst INL (LSB)",
    ]
    for corner, rows in runs.items():
        sndr, metastable = rows["long"]
        lines += [f"   * - {corner}", f"     - {sndr:.2f}", f"     - {metastable}",
                  f"     - {rows['dnl']:+.3f}", f"     - {rows['inl']:+.3f}"]
    lines += ["", f"SNDR against input frequency, {SWEEP_LENGTH}-sample coherent records (dB):", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Input (MHz)"]
    lines += [f"     - {corner}" for corner in runs]
    for index, signal_bin in enumerate(SWEEP_BINS):
        lines.append(f"   * - {signal_bin / SWEEP_LENGTH * SAMPLE_RATE_HZ / 1e6:.2f}")
        lines += [f"     - {rows['sweep'][index][1]:.2f}" for rows in runs.values()]
    if duty:
        lines += ["", "SNDR against the DUTY code at ss_cold, each code's edges from the duty bench at",
                  "ss_cold:", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - DUTY", "     - Duty (%)", "     - SNDR, 64 samples (dB)", "     - Metastable",
                  f"     - SNDR, {LONG_LENGTH} samples (dB)", "     - Metastable"]
        for code, percent, short, short_meta, long, long_meta in duty:
            lines += [f"   * - {code}", f"     - {percent:.2f}", f"     - {short:.2f}", f"     - {short_meta}",
                      f"     - {long:.2f}", f"     - {long_meta}"]
    if agreement:
        lines += ["", "The model against the whole circuit on transistors at ss_cold (the agreement bench",
                  "run at ss_cold):", ""]
        lines += [f"- {line}" for line in agreement]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/records", help="folder of the signoff sim runs")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc/model_records.rst")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    base = ROOT / arguments.runs
    parameters = {corner: read_parameters(base / "model" / "spec" / "model" / corner / "parameters.txt")
                  for corner in CORNERS}
    jobs = [job for corner in CORNERS for job in jobs_for_corner(corner, parameters[corner], base / "long" / corner)]
    duty_jobs, percents = jobs_for_duty(parameters["ss_cold"], base / "duty" / "spec" / "duty" / "ss_cold",
                                        base / "long" / "duty")
    results = run_jobs(jobs + duty_jobs, arguments.jobs)
    runs = {corner: corner_rows(corner, results) for corner in CORNERS}
    duty = duty_rows(results, percents)
    agreement_log = base / "agreement" / "spec" / "agreement" / "ss_cold" / "command.log"
    agreement = [line.strip() for line in agreement_log.read_text().splitlines()
                 if "=" in line or line.startswith(("transistor codes", "model codes", "differing"))]
    write_report(arguments.out, runs, duty, agreement, arguments.commit)
    print(f"wrote {arguments.out}")
