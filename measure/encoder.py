"""The encoder's self-checking bench and its reset test, both in Icarus."""
import argparse
import math
import os
import shutil
import subprocess
from pathlib import Path

from measure.codes import capturing_edges
from measure.common import MeasureError, emit, main, run_dir
from model import icarus

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "encoder.sv"
NETLIST = ROOT / "build" / "encoder" / "encoder_mapped.v"
BENCH = ROOT / "bench" / "encoder_bench.sv"
RESET = ROOT / "bench" / "encoder_reset.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
LEVELS = 15
BITS = 4
TIMEOUT_S = 120

# bench timing, in the order of the timing line; the decision lands when the slice locks
TIMING = ("period_s", "clk_fall_s", "clk_high_s", "eval_delay_s", "eval_high_s",
          "clkd_delay_s", "dclk_delay_s", "slice_lock_s", "reset_s")


def kit_verilog():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    return files


# model parameters

read_parameters = icarus.read_parameters


# reference

def gray(level):
    return level ^ (level >> 1)


def thermometer_level(bits):
    """Level of a clean thermometer given T1 first; anything else is an error."""
    bits = [int(bit) for bit in bits]
    if len(bits) != LEVELS or set(bits) - {0, 1}:
        raise MeasureError(f"not a {LEVELS}-bit code: {bits}")
    level = sum(bits)
    if bits != [1] * level + [0] * (LEVELS - level):
        raise MeasureError(f"not a clean thermometer: {''.join(map(str, bits))}")
    return level


def flipped_level(level, position):
    """Level expected from a clean thermometer of `level` with bit T`position` flipped.

    A flip at the top (T L) or just above it (T L+1) is itself a clean thermometer of the next level
    down or up. One place further out (T L-1 or T L+2) it leaves a pattern such as 1101 0 that a
    vote of three cannot tell from a bubble on either side, and the vote settles in between, on
    L-1 or L+1. Every flip further away is a lone bubble, and the vote removes it.
    """
    if not 0 <= level <= LEVELS or not 1 <= position <= LEVELS:
        raise MeasureError(f"no bit T{position} in a thermometer of level {level}")
    if position in (level - 1, level):
        return level - 1
    if position in (level + 1, level + 2):
        return level + 1
    return level


def vectors_for(level):
    """(T1-first bits, T1-first metastable mask, accepted Gray codes) for one clean level.

    The clean code comes first, then a bubble at every position, then a metastable bit at every
    position, once settling each way. A metastable bit may settle either way, so both results
    are accepted.
    """
    clean = [1] * level + [0] * (LEVELS - level)
    none = [0] * LEVELS
    vectors = [(clean, none, {gray(level)})]
    for position in range(1, LEVELS + 1):
        flipped = list(clean)
        flipped[position - 1] ^= 1
        vectors.append((flipped, none, {gray(flipped_level(level, position))}))
    for position in range(1, LEVELS + 1):
        flipped = list(clean)
        flipped[position - 1] ^= 1
        mask = list(none)
        mask[position - 1] = 1
        accepted = {gray(level), gray(flipped_level(level, position))}
        vectors.append((clean, mask, accepted))
        vectors.append((flipped, mask, accepted))
    return vectors


def write_vectors(path, timing, vectors):
    """The bench's input: one timing line, one line a vector (T15 first), and an end line."""
    lines = ["# encoder vectors, written by measure/encoder.py; value and metastable mask, T15 first",
             "timing " + " ".join(f"{float(timing[name])!r}" for name in TIMING)]
    for bits, mask, _ in vectors:
        lines.append(f"vector {''.join(map(str, reversed(bits)))} {''.join(map(str, reversed(mask)))}")
    lines.append(f"end {len(vectors)}")
    Path(path).write_text("\n".join(lines) + "\n")


# bench record

def read_record(path, count):
    """CLK fall times of the `count` vectors, and (time, D as printed) at every DCLK rising edge."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "done":
        raise MeasureError(f"{path} does not end with done, so the bench did not finish")
    falls, captures = [], []
    for number, line in enumerate(lines[:-1], start=1):
        words = line.split()
        try:
            if words[0] == "fall" and len(words) == 3 and int(words[1]) == len(falls):
                falls.append(float(words[2]))
            elif words[0] == "capture" and len(words) == 3 and len(words[2]) == BITS \
                    and not set(words[2].lower()) - set("01xz"):
                captures.append((float(words[1]), words[2].lower()))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: garbled line: {line[:80]}") from None
    if len(falls) != count:
        raise MeasureError(f"{path} holds {len(falls)} CLK falls for {count} vectors")
    return falls, captures


def hold_ends(falls, timing):
    """The CLK rise that ends the hold of each CLK fall."""
    return [fall + float(timing["period_s"]) - float(timing["clk_high_s"]) for fall in falls]


def count_failures(ends, captures, accepted):
    """Mismatches, unknown output bits and missing outputs, each vector read as the receiver does:
    on the third DCLK rising edge after the CLK rise that ends its hold."""
    if len(ends) != len(accepted):
        raise MeasureError(f"{len(ends)} hold ends for {len(accepted)} vectors")
    times = [time for time, _ in captures]
    if times != sorted(times):
        raise MeasureError("the DCLK captures are out of time order")
    counts = {"compared": 0, "mismatches": 0, "unknown_bits": 0, "missing": 0}
    for end, codes in zip(ends, accepted):
        try:
            index = capturing_edges([end], times)[0]
        except MeasureError:
            counts["missing"] += 1
            continue
        text = captures[index][1]
        unknown = sum(character in "xz" for character in text)
        counts["compared"] += 1
        if unknown:
            counts["unknown_bits"] += unknown
        elif int(text, 2) not in codes:
            counts["mismatches"] += 1
    return counts


# Icarus

def compile_bench(sources, top, vvp, defines=()):
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source} is missing")
    command = ["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-s", top, "-o", str(vvp),
               *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{top} does not compile:\n{result.stderr.strip()[-600:]}")


def simulate(vvp, *plusargs):
    try:
        result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{vvp} ran past {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines() if line.startswith("error:")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{vvp} stopped with exit code {result.returncode}: "
                           f"{'; '.join(errors) or result.stderr.strip()[-300:]}")
    return text


def model_levels(params, folder):
    """Clean levels that the model's slices give for its full-scale sine; every level must appear."""
    run = icarus.run(params, folder)
    if run.metastable.any():
        raise MeasureError(f"the model left {int(run.metastable.sum())} slices metastable")
    levels = [thermometer_level(bits) for bits in run.bits]
    absent = sorted(set(range(LEVELS + 1)) - set(levels))
    if absent:
        raise MeasureError(f"the model's record never reaches levels {absent}")
    return levels


def bench():
    folder = run_dir()
    params = read_parameters(PARAMETERS)
    levels = model_levels(params, folder / "model")

    vectors = [vector for level in levels for vector in vectors_for(level)]
    write_vectors(folder / "vectors.txt", params, vectors)
    vvp = folder / "encoder_bench.vvp"
    compile_bench([BENCH, RTL], "encoder_bench", vvp)
    simulate(vvp, f"+vectors={folder / 'vectors.txt'}", f"+out={folder / 'record.txt'}")

    falls, captures = read_record(folder / "record.txt", len(vectors))
    counts = count_failures(hold_ends(falls, params), captures, [accepted for _, _, accepted in vectors])
    if counts["compared"] == 0:
        raise MeasureError("no output was compared")
    print(f"{len(levels)} model codes at levels {min(levels)} to {max(levels)}, {len(vectors)} vectors")
    emit("compared", counts["compared"])
    emit("mismatches", counts["mismatches"])
    emit("unknown_bits", counts["unknown_bits"])
    emit("missing_outputs", counts["missing"])
    emit("failures", counts["mismatches"] + counts["unknown_bits"] + counts["missing"])


# reset test

def read_reset_log(text):
    """(samples, unknown output bits, unknown bits just before each assertion) from the reset log."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["reset"]:
            if len(words) != 7 or words[1::2] != ["samples", "unknown", "before"]:
                raise MeasureError(f"garbled reset line: {line[:80]}")
            try:
                found.append(tuple(int(word) for word in words[2::2]))
            except ValueError:
                raise MeasureError(f"garbled reset line: {line[:80]}") from None
    if len(found) != 1:
        raise MeasureError(f"{len(found)} reset lines in the log, not one")
    samples, unknown, before = found[0]
    if samples <= 0:
        raise MeasureError("the reset test sampled no outputs")
    return samples, unknown, before


def reset():
    folder = run_dir()
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST} is missing; run make encoder first")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise MeasureError(f"{NETLIST} is older than {RTL}; run make encoder again")

    builds = {
        "rtl": ([RESET, RTL], ()),
        "netlist": ([RESET, NETLIST, *kit_verilog()], ("FUNCTIONAL", "UNIT_DELAY=")),
    }
    total = 0
    for name, (sources, defines) in builds.items():
        vvp = folder / f"encoder_reset_{name}.vvp"
        compile_bench(sources, "encoder_reset", vvp, defines)
        text = simulate(vvp)
        (folder / f"encoder_reset_{name}.log").write_text(text)
        samples, unknown, before = read_reset_log(text)
        print(f"{name}: {samples} samples of D while reset was held, {before} bits unknown before it")
        emit(f"unknown_outputs_{name}", unknown)
        total += unknown
    emit("unknown_outputs", total)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("test", choices=["bench", "reset"])
    arguments = parser.parse_args()
    main(bench if arguments.test == "bench" else reset)
