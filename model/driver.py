"""The sine, model and agreement benches: block decks at signoff's corner, then the real-number
model. The sine bench is the whole-circuit sine deck alone, run here so that the agreement bench
of the same signoff run can share its run."""
import argparse
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.codes import captured_codes, read_capture
from measure.common import MeasureError, emit, main, read_figures, read_table, run_dir
from measure import front, thresholds
from measure.edges import crossings
from measure.sine import INPUT_HZ, SIGNAL_BIN
from measure.spectrum import RECORD_LENGTH, sndr_db
from measure.stimulus import WARMUP
from model import icarus

ROOT = Path(__file__).resolve().parent.parent
PREAMPS = range(1, 16)
# A deck that runs this long is stopped, within the 45 and 60 minutes that signoff gives the
# model and agreement benches (signoff/jarf.toml), so that no ngspice outlives its bench.
DECK_MINUTES = 40
WORKERS = 4
# Block runs that the model and agreement benches share within one signoff run, beside their
# run folders (spec/ of a sign-off run, or a fault's own run folder).
SHARED = "shared_blocks"

# The harness clock, pulse(0 vdd 0 50p 50p 1.2n 2.5n), crosses mid-supply 25 ps into each rise
# and each fall, so it falls at 1.275 ns + n * 2.5 ns and is high for 1.25 ns.
PERIOD_S = 2.5e-9
CLK_FALL_S = 1.275e-9
CLK_HIGH_S = 1.25e-9
AMPLITUDE_V = 0.4
RESET_S = 1.05e-9
STEP_S = 1e-12
NOISE_SEED = 1937
# Conversions simulated for the 64-sample record, with its warm-up and the four DCLK edges of
# latency behind the last one.
RECORD_SAMPLES = WARMUP + RECORD_LENGTH + 4

# The sample whose stage-2 outputs the agreement bench prints from both, in the record's count.
NAMED_SAMPLE = 10

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

BLOCKS = {
    "thresholds": ("bench/thresholds.sp", ["measure.thresholds", "--nominal"]),
    "front": ("bench/front.sp", ["measure.front"]),
    "resolve": ("bench/resolve.sp", ["measure.resolve"]),
}
SINE = ("bench/sine.sp", ["measure.sine"])


def expand(path, seen=()):
    """Deck text with every .include of a project file inlined and $ROOT filled in."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(expand(ROOT / match.group(1).strip("\"'"), seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def link_cosim(lines, folder):
    """Point d_cosim at a link in the run folder.

    ngspice lowers the case of a path in sim_args, so a project path with capitals would not be
    found. The link's name is lower case.
    """
    result = []
    for line in lines:
        match = re.search(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', line)
        if match and line.lstrip().lower().startswith(".model"):
            target = Path(match.group(2))
            if not target.is_file():
                raise MeasureError(f"{target} is missing; run make encoder first")
            link = folder / f"cosim_{target.name.lower()}"
            link.unlink(missing_ok=True)
            link.symlink_to(target)
            line = line[:match.start(2)] + f"./{link.name}" + line[match.end(2):]
        result.append(line)
    return result


def write_deck(deck, folder):
    """The deck behind signoff's header and cells, as signoff runs a plain deck."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this through signoff")
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = link_cosim(expand(ROOT / deck), folder)
    text = [title, f".include {header}", f".include {netlist}", *body]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join(text) + "\n")


# ngspice goes on after many faults, and a failed meas keeps the value it had before, so the log is
# read for both.
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|aborted|timestep too small|"
                       r"undefined parameter|unable to open|unknown subckt|failed!|=\s*failed\s*$|"
                       r"^warning from checkvalid", re.IGNORECASE)


def log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def run_key(deck_path):
    """A digest of all that decides a run: the deck, the contents of signoff's header and cells
    without their comment lines, the .spiceinit and signoff's corner, supply, temperature, seed
    and parameters. Two runs with the same digest simulate the same circuit in the same way."""
    digest = hashlib.sha256()
    for line in deck_path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)$", line)
        if match and match.group(1) in (os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")):
            for part in Path(match.group(1)).read_text().splitlines():
                if not part.lstrip().startswith("*"):
                    digest.update(part.encode() + b"\n")
        else:
            digest.update(line.encode() + b"\n")
    digest.update(SPICEINIT.encode())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            digest.update(f"{name}={os.environ[name]}\n".encode())
    return digest.hexdigest()


def simulate(name, here, post):
    """ngspice on the deck in here, then its measurement."""
    log = here / "run.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=here, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {DECK_MINUTES} minutes") from None
    errors = log_errors(log.read_text(errors="replace"))
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({errors[0] if errors else result.returncode}), see {log}")
    environment = dict(os.environ, SIGNOFF_DIR=str(here))
    measured = subprocess.run([sys.executable, "-m", *post], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    (here / "post.log").write_text(measured.stdout + measured.stderr)
    if measured.returncode != 0:
        raise MeasureError(f"{name}: {' '.join(post)} failed: {measured.stderr.strip()[-300:]}")


def run_block(name, deck, post, folder, shared):
    """Run one deck in its own folder, then its measurement; the figures of both.

    shared is a folder of the same signoff run. A run with the same digest (run_key) that
    another bench has finished there is copied in place of a new one, and a run that another
    bench is making is waited for. A run that failed leaves no record, so it is made again.
    """
    here = folder / name
    write_deck(deck, here)
    shared.mkdir(parents=True, exist_ok=True)
    key = run_key(here / "deck.sp")
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = shared / f"{key}.done"
        source = Path(record.read_text().strip()) if record.is_file() else None
        if source is not None and (source / "run.log").is_file():
            shutil.rmtree(here)
            shutil.copytree(source, here)
            (here / "shared_from.txt").write_text(
                f"Copied from {source}, a run of the same deck, header, cells and corner.\n")
            print(f"{name}: the run of {source}, with the same digest, is used")
        else:
            simulate(name, here, post)
            record.write_text(f"{here}\n")
    figures = read_figures(here / "run.log")
    figures.update(read_figures(here / "post.log"))
    return figures


def run_blocks(names, folder, extra=None):
    """Every named block deck, side by side, one ngspice thread each. Runs are shared with the
    other bench of the same signoff run (run_block)."""
    jobs = {name: BLOCKS[name] for name in names}
    jobs.update(extra or {})
    shared = folder.parent.parent / SHARED
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_block, name, deck, post, folder, shared)
                   for name, (deck, post) in jobs.items()}
        figures = {name: future.result() for name, future in futures.items()}
    if "thresholds" in figures:
        figures["thresholds"].update(stage_tanh_limits(folder / "thresholds"))
    return figures


def stage_tanh_limits(folder):
    """The preamp stages' tanh limits, from the thresholds deck's DC sweep."""
    dc, _ = thresholds.read_run(folder)
    middle = thresholds.dc_thresholds(dc)[thresholds.COUNT // 2]
    follower, stage1, stage2 = thresholds.stage_gains(dc, middle)
    first, second = thresholds.tanh_limits(dc, middle, follower * stage1, stage2)
    return {"stage1_tanh_limit_v": first, "stage2_tanh_limit_v": second}


def figure(figures, block, name):
    value = figures[block].get(name)
    if value is None or not math.isfinite(value):
        raise MeasureError(f"the {block} deck printed no {name}")
    return value


def parameters(figures, duty0=False):
    """The model's parameters, each with the block figure that it comes from."""
    def get(block, name, scale=1.0):
        return figure(figures, block, name) * scale, f"{block}.{name}"

    suffix = "_duty0" if duty0 else ""
    lock, lock_from = get("resolve", "lock_ns", 1e-9)
    regeneration, regeneration_from = get("resolve", "regen_tau_ps", 1e-12)
    settle, _ = get("resolve", "settle_ns", 1e-9)
    follower, _ = get("thresholds", "follower_gain")
    stage1, _ = get("thresholds", "stage1_gain")
    table = {
        "step_s": (STEP_S, "time step"),
        "period_s": (PERIOD_S, "bench clock"),
        "clk_fall_s": (CLK_FALL_S + figure(figures, "front", "clk_lag_ps") * 1e-12,
                       "bench clock and front.clk_lag_ps"),
        "clk_high_s": (CLK_HIGH_S, "bench clock"),
        "reset_s": (RESET_S, "bench reset"),
        "samples": (RECORD_SAMPLES, "record"),
        "in_amplitude_v": (AMPLITUDE_V, "bench input"),
        "in_frequency_hz": (INPUT_HZ, "bench input"),
        "in_phase_rad": (0.0, "bench input"),
        "th_gain": get("front", "th_gain"),
        "th_a3_per_v2": get("front", "th_a3_per_v2"),
        "th_tau_s": get("front", "track_tau_ps", 1e-12),
        "aperture_s": get("front", "aperture_ns", 1e-9),
        "noise_v": get("front", "noise_uv", 1e-6),
        "noise_seed": (NOISE_SEED, "fixed seed"),
        "stage1_gain": (follower * stage1, "thresholds.follower_gain * thresholds.stage1_gain"),
        "stage1_tau_s": get("thresholds", "stage1_tau_ps", 1e-12),
        "stage1_limit_v": get("thresholds", "stage1_tanh_limit_v"),
        "stage2_gain": get("thresholds", "stage2_gain"),
        "stage2_tau_s": get("thresholds", "stage2_tau_ps", 1e-12),
        "stage2_limit_v": get("thresholds", "stage2_tanh_limit_v"),
        "eval_delay_s": get("resolve", f"eval_delay{suffix}_ns", 1e-9),
        "eval_high_s": get("resolve", f"eval_high{suffix}_ns", 1e-9),
        "clkd_delay_s": get("resolve", f"clkd_delay{suffix}_ns", 1e-9),
        "dclk_delay_s": get("resolve", f"dclk_delay{suffix}_ns", 1e-9),
        "slice_lock_s": (lock, lock_from),
        "slice_tau_s": (regeneration, regeneration_from),
        # The 10 mV case settles at lock + tau ln(vref / 10 mV), which sets vref.
        "slice_vref_v": (0.01 * math.exp((settle - lock) / regeneration),
                         "resolve.settle_ns, lock_ns and regen_tau_ps"),
    }
    for k in PREAMPS:
        table[f"threshold{k}_v"] = get("thresholds", f"threshold{k}_mv", 1e-3)
    return table


def print_parameters(table, label):
    for name, (value, source) in table.items():
        print(f"parameter {label}: {name} {value:.6g} from {source}")


def write_parameters(table, path):
    """The parameters as `name value source` lines, for the long records outside CI."""
    Path(path).write_text("".join(f"{name} {value:.9g} {source}\n" for name, (value, source) in table.items()))


def run_model(table, folder):
    values = {name: value for name, (value, _) in table.items()}
    run = icarus.run(values, folder)
    codes = run.codes()[WARMUP:WARMUP + RECORD_LENGTH]
    return run, codes, sndr_db(codes, SIGNAL_BIN)


def model_bench():
    folder = run_dir()
    figures = run_blocks(BLOCKS, folder)
    working = parameters(figures)
    duty0 = parameters(figures, duty0=True)
    print_parameters(working, "working code")
    print_parameters({name: duty0[name] for name in duty0 if name.startswith(("eval", "clkd", "dclk"))}, "DUTY 0")
    write_parameters(working, folder / "parameters.txt")
    run, codes, sndr = run_model(working, folder / "model")
    run0, codes0, sndr0 = run_model(duty0, folder / "model_duty0")
    print("codes:", *codes)
    print("codes at DUTY 0:", *codes0)
    emit("sndr_db", sndr)
    emit("sndr_duty0_db", sndr0)
    emit("duty_gain_db", sndr - sndr0)
    emit("metastable", float(np.sum(run.metastable)))
    emit("metastable_duty0", float(np.sum(run0.metastable)))


def read_stage2(folder):
    columns = ["time", "v(clk)", "v(xdut.xcore.xthp.h)", "v(xdut.xcore.xthn.h)", "v(xdut.xcore.clke)"]
    for k in PREAMPS:
        columns += [f"v(xdut.xcore.op{k})", f"v(xdut.xcore.on{k})"]
    return read_table(folder / "sine_stage2.txt", columns)


def transistor_sampling(table, vdd):
    """First CLK pin fall and the sampling instant after it, from the whole circuit's hold nodes."""
    time = table["time"]
    falls = crossings(time, table["v(clk)"], vdd / 2, "fall")
    rises = crossings(time, table["v(clk)"], vdd / 2, "rise")
    hold = table["v(xdut.xcore.xthp.h)"] - table["v(xdut.xcore.xthn.h)"]
    hold_falls, held = front.held_values(time, hold, falls, rises, time[-1])

    def source(instants):
        return AMPLITUDE_V * np.sin(2 * np.pi * INPUT_HZ * instants)

    aperture, _, _ = front.sampling_model(hold_falls, held, source, INPUT_HZ)
    return float(falls[0]), aperture


def transistor_stage2(table, vdd, sample_times):
    """Stage-2 differentials of the whole-circuit run at each sample's evaluation edge and hold end."""
    time = table["time"]
    evaluations = crossings(time, table["v(xdut.xcore.clke)"], vdd / 2, "rise")
    hold_ends = crossings(time, table["v(clk)"], vdd / 2, "rise")
    differences = [table[f"v(xdut.xcore.op{k})"] - table[f"v(xdut.xcore.on{k})"] for k in PREAMPS]
    edge, end = [], []
    for sample in sample_times:
        later = evaluations[evaluations > sample]
        ends = hold_ends[hold_ends > sample]
        if len(later) == 0 or len(ends) == 0:
            raise MeasureError(f"the run ends before the evaluation of the sample at {sample * 1e9:.3f} ns")
        edge.append([np.interp(later[0], time, d) for d in differences])
        end.append([np.interp(ends[0], time, d) for d in differences])
    return np.array(edge), np.array(end)


def sine_bench():
    """The whole-circuit sine deck and its measurement, with their figures as printed."""
    folder = run_dir()
    figures = run_blocks([], folder, extra={"sine": SINE})
    for line in (folder / "sine" / "post.log").read_text().splitlines():
        if "=" not in line:
            print(line)
    for name, value in figures["sine"].items():
        emit(name, value)


def agreement_bench():
    folder = run_dir()
    figures = run_blocks(BLOCKS, folder, extra={"sine": SINE})
    working = parameters(figures)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the transistors' own sampling instants, so only what follows the hold is compared
    stage2 = read_stage2(folder / "sine")
    first_fall, aperture = transistor_sampling(stage2, vdd)
    working["clk_fall_s"] = (first_fall, "sine, first CLK pin fall")
    working["aperture_s"] = (aperture, "sine, hold nodes fitted at the hold ends")
    print_parameters(working, "working code")

    sample_times, transistor = captured_codes(read_capture(folder / "sine" / "sine.txt"), vdd,
                                              WARMUP + RECORD_LENGTH)
    transistor = transistor[WARMUP:]
    run, codes, sndr = run_model(working, folder / "model")
    transistor_sndr = figure(figures, "sine", "sndr_db")
    differ = np.nonzero(codes != transistor)[0]
    print("transistor codes:", *transistor)
    print("model codes:     ", *codes)
    print("differing samples:", *differ if len(differ) else ["none"])

    # one named held sample, at the preamp nearest its held input
    named = WARMUP + NAMED_SAMPLE
    edge, end = transistor_stage2(stage2, vdd, sample_times[named:named + 1])
    thresholds = np.array([working[f"threshold{k}_v"][0] for k in PREAMPS])
    preamp = int(np.argmin(np.abs(thresholds - run.held[named])))
    print(f"named sample {NAMED_SAMPLE} (CLK falls at {sample_times[named] * 1e9:.3f} ns), "
          f"preamp {preamp + 1}")

    emit("error_db", abs(sndr - transistor_sndr))
    emit("aperture_ns", aperture * 1e9)
    emit("aperture_front_ns", figure(figures, "front", "aperture_ns"))
    emit("model_sndr_db", sndr)
    emit("transistor_sndr_db", transistor_sndr)
    emit("codes_differ", float(len(differ)))
    emit("named_preamp", float(preamp + 1))
    emit("stage2_edge_transistor_mv", edge[0][preamp] * 1e3)
    emit("stage2_edge_model_mv", run.edge[named][preamp] * 1e3)
    emit("stage2_end_transistor_mv", end[0][preamp] * 1e3)
    emit("stage2_end_model_mv", run.end[named][preamp] * 1e3)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["sine", "model", "agreement"])
    arguments = parser.parse_args()
    main({"sine": sine_bench, "model": model_bench, "agreement": agreement_bench}[arguments.bench])
