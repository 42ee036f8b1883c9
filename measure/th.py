"""Track-and-hold figures from the th bench."""
import numpy as np

from measure import lock_sweep
from measure.common import MeasureError, emit, main, read_figures, read_table, run_dir
from measure.decisions import RAIL_SHARE, decision_errors, latch_states, read_instants
from measure.edges import crossings, cycles
from measure.front import INPUT_HZ, sampling_delay
from measure.resolve import sweep_lock
from measure.spectrum import RECORD_LENGTH, signal_and_noise
from measure.window import front_window, held_inputs, instants_after

SIGNAL_BIN = 31
SETTLING_CYCLES = 4
REFERENCE_SPAN = 0.4
SETTLE_LIMIT = 5e-3
HOLD_END_MARGIN = 20e-12

PREAMPS = range(1, 16)
WINDOW_COLUMNS = (["v(clke)"] + [f"v(r{tap})" for tap in range(1, 16)]
                  + [f"v(op{k})" for k in PREAMPS] + [f"v(on{k})" for k in PREAMPS])
DECISION_COLUMNS = ["v(clkd)"] + [f"v(q{k})" for k in PREAMPS] + [f"v(qb{k})" for k in PREAMPS]
LOCK_SLICES = range(1, lock_sweep.SLICES + 1)
LOCK_COLUMNS = [f"v(lock{k})" for k in LOCK_SLICES] + [f"v(xl{k}.q)" for k in LOCK_SLICES]

# the hold ends as CLK rises and the track-and-hold tracks again
HOLD_END_COLUMN = "v(clk)"


def hold_ends(table, supply):
    """Instants at which the holds end."""
    return crossings(table["time"], table[HOLD_END_COLUMN], supply / 2, "rise")


def record_falls(falls):
    """The falling clock edges that hold the record's samples, after the settling cycles."""
    if len(falls) < SETTLING_CYCLES + RECORD_LENGTH:
        raise MeasureError(f"{len(falls)} falling clock edges, the record needs {SETTLING_CYCLES + RECORD_LENGTH}")
    return falls[SETTLING_CYCLES:SETTLING_CYCLES + RECORD_LENGTH]


def evaluation_instants(falls, evaluations):
    """The first evaluation edge after each falling edge of the record."""
    return instants_after(evaluations, record_falls(falls))


def held_samples(time, difference, instants):
    """The output difference at each evaluation instant."""
    if instants[-1] > time[-1]:
        raise MeasureError("the run ends before the last evaluation instant")
    return np.interp(instants, time, difference)


def settle_time(time, difference, falls, ends, scale):
    """Worst time from a falling edge until the input-referred output stays within the limit of its held value."""
    worst = 0.0
    for fall in falls[SETTLING_CYCLES:SETTLING_CYCLES + RECORD_LENGTH]:
        later = ends[ends > fall]
        if len(later) == 0:
            raise MeasureError(f"no hold end after {fall * 1e9:.3f} ns")
        end = later[0] - HOLD_END_MARGIN
        window = (time >= fall) & (time <= end)
        if window.sum() < 10:
            raise MeasureError(f"too few points in the hold after {fall * 1e9:.3f} ns")
        error = np.abs(difference[window] - np.interp(end, time, difference)) * scale
        outside = np.nonzero(error > SETTLE_LIMIT)[0]
        if len(outside) == 0:
            continue
        worst = max(worst, time[window][outside[-1]] - fall)
    return worst


def lock_rows(time, clke, supply, first_fall):
    """The CLKE cycles of the lock sweep: the first lock_sweep.CYCLES after the first CLK fall."""
    rows = cycles(time, clke, supply / 2)
    rows = rows[rows[:, 0] > first_fall]
    if len(rows) < lock_sweep.CYCLES:
        raise MeasureError(f"{len(rows)} whole CLKE cycles, the lock sweep needs {lock_sweep.CYCLES}")
    return rows[:lock_sweep.CYCLES]


def slice_decisions(table, instants, supply):
    """The state of every slice's second latch at each instant, one row per preamp."""
    return np.array([latch_states(table["time"], table[f"v(q{k})"], table[f"v(qb{k})"], instants, supply)
                     for k in PREAMPS])


def measure():
    folder = run_dir()
    columns = ["time", "v(vop)", "v(von)", "v(vip)", "v(vin)", "v(clk)", "v(r0)", "v(r16)", "v(vddth)"]
    columns += WINDOW_COLUMNS + DECISION_COLUMNS + LOCK_COLUMNS
    table = read_table(folder / "th_tran.txt", columns)
    figures = read_figures(folder / "run.log")
    if "onoise_total" not in figures:
        raise MeasureError("run.log holds no onoise_total from the noise analysis")

    time = table["time"]
    supply = float(np.median(table["v(vddth)"]))
    falls = crossings(time, table["v(clk)"], supply / 2, "fall")
    ends = hold_ends(table, supply)
    difference = table["v(vop)"] - table["v(von)"]

    span = float(np.mean(table["v(r16)"] - table["v(r0)"]))
    if span <= 0.05:
        raise MeasureError(f"ladder span {span:.4f} V; the replica followers are not working")
    scale = REFERENCE_SPAN / span

    evaluations = crossings(time, table["v(clke)"], supply / 2, "rise")
    held = record_falls(falls)
    instants = evaluation_instants(falls, evaluations)
    samples = held_samples(time, difference, instants)

    # preamp k compares the follower difference with tap k less tap 16 - k
    taps = [float(np.mean(table[f"v(r{tap})"])) for tap in range(17)]
    thresholds = [taps[k] - taps[16 - k] for k in PREAMPS]
    stage2 = [table[f"v(op{k})"] - table[f"v(on{k})"] for k in PREAMPS]
    delay = np.mean(instants - held)
    # the deck's input is x(t) = 0.4 sin(w t), with no phase
    aperture = sampling_delay(held, samples, INPUT_HZ)
    signal, distortion = signal_and_noise(samples, SIGNAL_BIN)
    noise = figures["onoise_total"]

    emit("sndr_db", 10 * np.log10(signal / distortion))
    emit("noise_uv", noise * scale * 1e6)
    emit("sndr_with_noise_db", 10 * np.log10(signal / (distortion + noise**2)))
    emit("settle_ns", settle_time(time, difference, falls, ends, scale) * 1e9)
    emit("follower_gain", span / REFERENCE_SPAN)
    emit("eval_delay_ns", delay * 1e9)
    emit("aperture_ns", aperture * 1e9)

    # decisions against the input held at the end of each hold
    clkd_starts = crossings(time, table["v(clkd)"], RAIL_SHARE * supply, "rise")
    clke_falls = crossings(time, table["v(clke)"], supply / 2, "fall")
    reads = read_instants(instants, evaluations, clke_falls, clkd_starts)
    _, held_input = held_inputs(time, difference, held, ends)
    errors, judged = decision_errors(held_input, thresholds, slice_decisions(table, reads, supply), span / 8)
    emit("decision_errors", errors)
    emit("decisions_judged", judged)

    # lock sweep, then the window that closes at the hold end less the lock time
    rows = lock_rows(time, table["v(clke)"], supply, falls[0])
    lock = sweep_lock(time, [table[f"v(lock{k})"] for k in LOCK_SLICES],
                      [table[f"v(xl{k}.q)"] for k in LOCK_SLICES], rows, supply)
    error, settle, margin, window = front_window(time, difference, thresholds, stage2, span / 8,
                                                 held, instants, ends, lock)
    emit("lock_ns", lock * 1e9)
    emit("front_error_lsb", error)
    emit("front_settle_ns", settle * 1e9)
    emit("eval_margin_ns", margin * 1e9)
    emit("window_ns", window * 1e9)


if __name__ == "__main__":
    main(measure)
