"""Build and run the real-number model (model/jarf.sv) in Icarus Verilog."""
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.codes import capturing_edges, gray_to_binary
from measure.common import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "jarf.sv", ROOT / "rtl" / "encoder.sv"]
LEVELS = 15

PARAMETER_NAMES = (
    "step_s", "period_s", "clk_fall_s", "clk_high_s", "samples", "reset_s",
    "in_amplitude_v", "in_frequency_hz", "in_phase_rad",
    "th_gain", "th_a3_per_v2", "th_tau_s", "aperture_s", "noise_v", "noise_seed",
    *(f"threshold{k}_v" for k in range(1, LEVELS + 1)),
    "stage1_gain", "stage1_tau_s", "stage1_limit_v",
    "stage2_gain", "stage2_tau_s", "stage2_limit_v",
    "eval_delay_s", "eval_high_s", "clkd_delay_s", "dclk_delay_s",
    "slice_lock_s", "slice_tau_s", "slice_vref_v",
)

# About 20 us a time step on one core, so this leaves room for a loaded machine.
TIMEOUT_BASE_S = 60.0
TIMEOUT_PER_STEP_S = 100e-6
RECORD_WIDTHS = {"sample": 7, "edge": 2 + LEVELS, "end": 2 + LEVELS}


@dataclass
class ModelRun:
    fall_times: np.ndarray     # CLK falling edges, s
    inputs: np.ndarray         # input at the sampling instants, V
    held: np.ndarray           # held value with noise, V
    bits: np.ndarray           # second-latch bits after each evaluation, N x 15, T1 first
    metastable: np.ndarray     # metastable slices in each evaluation
    edge: np.ndarray           # stage-2 outputs at the evaluation edge, N x 15, V
    end: np.ndarray            # stage-2 outputs at the hold end, N x 15, V
    capture_times: np.ndarray  # DCLK rising edges, s
    capture_gray: np.ndarray   # D at each of them
    hold_s: float              # CLK low time, from each fall to the rise that ends the hold

    def codes(self):
        """Binary code of every sample, taken on the third DCLK rising edge after its hold ends."""
        ends = self.fall_times + self.hold_s
        return np.array([gray_to_binary(int(self.capture_gray[index]))
                         for index in capturing_edges(ends, self.capture_times)])


def build(folder):
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "jarf.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"the model does not compile:\n{result.stderr.strip()}")
    return vvp


def write_parameters(params, path):
    missing = [name for name in PARAMETER_NAMES if name not in params]
    unknown = sorted(set(params) - set(PARAMETER_NAMES))
    if missing:
        raise MeasureError(f"missing model parameters: {', '.join(missing)}")
    if unknown:
        raise MeasureError(f"unknown model parameters: {', '.join(unknown)}")
    lines = ["# model parameters, written by model/icarus.py"]
    for name in PARAMETER_NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(vvp, params_path, out_path, steps):
    timeout = TIMEOUT_BASE_S + TIMEOUT_PER_STEP_S * steps
    command = ["vvp", str(vvp), f"+params={params_path}", f"+out={out_path}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasureError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model ran past its limit of {timeout:.0f} s") from None
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("error:")]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors) or result.stderr.strip()[-300:]
        raise MeasureError(f"the model stopped with exit code {result.returncode}: {detail}")


def _numbers(words):
    values = [float(word) for word in words]
    if not all(math.isfinite(value) for value in values):
        raise ValueError
    return values


def read_output(path, samples, hold_s):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "done":
        raise MeasureError(f"{path} does not end with done, so the run did not finish")

    records = {kind: {} for kind in RECORD_WIDTHS}
    captures = []
    for number, line in enumerate(lines[:-1], start=1):
        words = line.split()
        try:
            kind = words[0]
            if kind == "capture" and len(words) == 3:
                time, gray = _numbers(words[1:2])[0], int(words[2])
                if not 0 <= gray < 2 ** 4:
                    raise ValueError
                captures.append((time, gray))
                continue
            if len(words) != RECORD_WIDTHS.get(kind):
                raise ValueError
            n = int(words[1])
            if n in records[kind] or not 0 <= n < samples:
                raise ValueError
            if kind == "sample":
                bits = words[5]
                if len(bits) != LEVELS or set(bits) - {"0", "1"}:
                    raise ValueError
                records[kind][n] = (*_numbers(words[2:5]), [int(bit) for bit in bits], int(words[6]))
            else:
                records[kind][n] = _numbers(words[2:])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: garbled line: {line[:80]}") from None

    for kind, found in records.items():
        if len(found) != samples:
            raise MeasureError(f"{path} holds {len(found)} {kind} records for {samples} samples")
    if not captures:
        raise MeasureError(f"{path} holds no captures")

    sample = [records["sample"][n] for n in range(samples)]
    return ModelRun(
        fall_times=np.array([row[0] for row in sample]),
        inputs=np.array([row[1] for row in sample]),
        held=np.array([row[2] for row in sample]),
        bits=np.array([row[3] for row in sample]),
        metastable=np.array([row[4] for row in sample]),
        edge=np.array([records["edge"][n] for n in range(samples)]),
        end=np.array([records["end"][n] for n in range(samples)]),
        capture_times=np.array([time for time, _ in captures]),
        capture_gray=np.array([gray for _, gray in captures]),
        hold_s=float(hold_s),
    )


def run(params, folder, vvp=None):
    """Write the parameters into folder, run the model there and read its records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path, out_path = folder / "params.txt", folder / "model.txt"
    write_parameters(params, params_path)
    if vvp is None:
        vvp = build(folder)
    samples = int(params["samples"])
    if params["step_s"] <= 0:
        raise MeasureError("step_s must be positive")
    steps = (samples + 5) * params["period_s"] / params["step_s"]
    out_path.unlink(missing_ok=True)
    simulate(vvp, params_path, out_path, steps)
    return read_output(out_path, samples, params["period_s"] - params["clk_high_s"])


def read_parameters(path):
    """`name value` lines, with an optional note after the value, as the model bench and
    write_parameters leave them. Every parameter must be given once, as a finite number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] not in PARAMETER_NAMES:
            raise MeasureError(f"{path}:{number}: unknown parameter {words[0]}")
        if words[0] in params:
            raise MeasureError(f"{path}:{number}: {words[0]} given twice")
        try:
            value = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: no value for {words[0]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[0]} is {value}")
        params[words[0]] = value
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return params


def read_run(folder):
    """Parameters and records of a finished run, read back from its folder without running it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"model run folder {folder} is missing")
    params = read_parameters(folder / "params.txt")
    return params, read_output(folder / "model.txt", int(params["samples"]),
                               params["period_s"] - params["clk_high_s"])
