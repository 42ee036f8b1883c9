"""Figures and records read back from finished signoff and model-records run folders."""
import re
from pathlib import Path

import numpy as np

from measure.codes import captured_codes, read_capture
from measure.common import MeasureError, read_figures
from measure.spectrum import RECORD_LENGTH
from measure.stimulus import WARMUP
from model import icarus
from model.records import SAMPLE_RATE_HZ

DUTY_CODES = 8


def run_folder(path):
    path = Path(path)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} is missing")
    return path


def deck_parameter(deck, name):
    """The value a deck ends up with for one .param, the last definition winning as in ngspice."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    pattern = re.compile(rf"^\.param\b.*?\b{re.escape(name)}\s*=\s*([^\s{{}}]+)", re.IGNORECASE)
    values = [match.group(1) for line in deck.read_text().splitlines() if (match := pattern.match(line))]
    if not values:
        raise MeasureError(f"{deck} sets no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise MeasureError(f"{deck}: {name} = {values[-1]} is not a number") from None


def bench_figures(folder, names):
    """Named figures from a bench run's logs, post.log winning over run.log.

    A deck without a post script (power) prints its figures in run.log alone.
    """
    folder = run_folder(folder)
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder} holds neither run.log nor post.log")
    figures = {}
    for log in logs:
        figures.update(read_figures(log))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{logs[-1]} prints no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def duty_by_code(folder):
    """Evaluation duty in percent for DUTY 0 to 7, from a duty bench run."""
    names = [f"duty_code{code}_pct" for code in range(DUTY_CODES)]
    figures = bench_figures(folder, names)
    return np.array([figures[name] for name in names])


def sine_codes(folder, deck=None):
    """The 64 codes of a whole-circuit sine run, taken as the sine bench takes them, with the
    supply that deck (the run's run.sp unless given) sets."""
    folder = run_folder(folder)
    vdd = deck_parameter(deck or folder / "run.sp", "vdd")
    _, codes = captured_codes(read_capture(folder / "sine.txt"), vdd, WARMUP + RECORD_LENGTH)
    return codes[WARMUP:]


def model_record(folder, length, signal_bin):
    """Codes and metastable decisions of one coherent model record, checked against its input."""
    folder = run_folder(folder)
    params, run = icarus.read_run(folder)
    expected_hz = signal_bin / length * SAMPLE_RATE_HZ
    if not np.isclose(params["in_frequency_hz"], expected_hz, rtol=1e-9):
        raise MeasureError(f"{folder} ran at {params['in_frequency_hz']:.6g} Hz, not bin {signal_bin} "
                           f"of {length} ({expected_hz:.6g} Hz)")
    codes = run.codes()[WARMUP:WARMUP + length]
    if len(codes) != length:
        raise MeasureError(f"{folder} holds {len(codes)} codes after the warm-up, expected {length}")
    return params, codes, int(np.sum(run.metastable))
