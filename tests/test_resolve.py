import numpy as np
import pytest

from measure import resolve
from measure.common import MeasureError

SUPPLY = 1.62
STEP = 10e-12
END = 45.5e-9
CYCLES = 18
CHANGE = 14
WORKING = {"eval": 1.0e-9, "high": 1.4e-9, "clkd": 0.45e-9, "dclk": 0.12e-9}
CODE0 = {"eval": 0.98e-9, "high": 1.25e-9, "clkd": 0.47e-9, "dclk": 0.15e-9}

# DCLK's falling edge trails CLKD's by this much, unlike its rise, so a swapped edge shows
DCLK_FALL = 0.3e-9
LOCK = {True: 0.283e-9, False: 0.251e-9}
START = 1e-3


def ramp(time, times, levels, edge=50e-12):
    """Levels that change at the given times over straight edges, passing halfway edge/2 later."""
    value = np.full_like(time, levels[0])
    for when, before, after in zip(times, levels[:-1], levels[1:]):
        value = value + np.clip((time - when) / edge, 0, 1) * (after - before)
    return value


def tau_for(settle):
    """Regeneration time constant that brings the latch difference from START to 90% of the supply in settle."""
    return settle / np.log(0.9 * SUPPLY / START)


def write_wave(folder, settle_ns=(0.5,), wrong_cycle=None, wrong_swing=None, lock=LOCK,
               invert_lock=False, duty_changes=True, drop=None, working_code=4):
    time = np.arange(0, END, STEP)
    half = 25e-12
    falls = [1.25e-9 + 2.5e-9 * cycle for cycle in range(CYCLES + 1)]
    timing = [WORKING if cycle < CHANGE else CODE0 for cycle in range(CYCLES)]
    rises = [falls[cycle] + timing[cycle]["eval"] for cycle in range(CYCLES)]
    highs = [timing[cycle]["high"] if cycle != CHANGE else 1.3e-9 for cycle in range(CYCLES)]
    ends = [rise + high for rise, high in zip(rises, highs)]

    clk = ramp(time, [t - half for fall in falls for t in (fall, fall + 1.25e-9)], [SUPPLY] + [0.0, SUPPLY] * len(falls))
    clke = ramp(time, [t - half for pair in zip(rises, ends) for t in pair], [0.0] + [SUPPLY, 0.0] * CYCLES)
    clkd_times, dclk_times = [], []
    for cycle in range(CYCLES):
        clkd = timing[cycle]["clkd"]
        clkd_times += [rises[cycle] + clkd - half, ends[cycle] + clkd - half]
        dclk_times += [rises[cycle] + clkd + DCLK_FALL - half, ends[cycle] + clkd + timing[cycle]["dclk"] - half]
    columns = {"time": time, "v(clk)": clk, "v(clke)": clke,
               "v(clkd)": ramp(time, clkd_times, [SUPPLY] + [0.0, SUPPLY] * CYCLES),
               "v(dclk)": ramp(time, dclk_times, [SUPPLY] + [0.0, SUPPLY] * CYCLES)}
    for bit in range(3):
        level = SUPPLY * ((working_code >> bit) & 1)
        columns[f"v(duty{bit})"] = ramp(time, [38e-9], [level, 0.0 if duty_changes else level], edge=100e-12)

    # slice under test, and the swing case
    lp = np.full_like(time, SUPPLY)
    ln = np.full_like(time, SUPPLY)
    q = np.zeros_like(time)
    qsw = np.zeros_like(time)
    ip = np.where(time < 20e-9, 0.405, 0.395)
    swp = ip.copy()
    for cycle in range(CYCLES):
        rise, end = rises[cycle], ends[cycle]
        positive = rise < 20e-9
        settle = settle_ns[cycle % len(settle_ns)] * 1e-9
        high = (time >= rise) & (time < end)
        loser = ln if positive else lp
        loser[high] = SUPPLY - np.minimum(START * np.exp((time[high] - rise) / tau_for(settle)), SUPPLY)
        decided = positive if cycle != wrong_cycle else not positive
        q[time >= rise + settle] = SUPPLY if decided else 0.0
        swung = positive if cycle != wrong_swing else not positive
        qsw[time >= rise + settle] = SUPPLY if swung else 0.0
        swp[(time >= falls[cycle + 1]) & (time < falls[cycle + 1] + 0.9e-9)] = 0.325 if positive else 0.475
    columns.update({"v(xdut.lp)": lp, "v(xdut.ln)": ln, "v(q)": q, "v(ip)": ip, "v(in)": 0.8 - ip,
                    "v(vdds)": np.full_like(time, SUPPLY), "v(qsw)": qsw, "v(swp)": swp, "v(swn)": 0.8 - swp})

    # lock sweep: slot s of block m swings (12 m + s) x 10 ps after the edge, the sign alternating
    for slot in range(resolve.LOCK_SLICES):
        times, levels = [], [0.01]
        out = np.zeros_like(time)
        for cycle in range(2, CHANGE):
            positive = cycle % 2 == 0
            sign = 1 if positive else -1
            delay = (12 * ((cycle - 2) // 2) + slot) * 10e-12
            times += [rises[cycle] + delay - half, falls[cycle + 1]]
            levels += [-0.15 * sign, -0.01 * sign]
            right = delay >= lock[positive]
            upper = (positive if right else not positive) != invert_lock
            out[time >= rises[cycle] + 0.5e-9] = SUPPLY if upper else 0.0
        columns[f"v(xl{slot + 1}.l)"] = ramp(time, times, levels)
        columns[f"v(xl{slot + 1}.q)"] = out

    names = [name for name in columns if name != drop]
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "resolve_wave.txt", data, header=" ".join(names), comments="")
    codes = folder / "codes.sp"
    codes.write_text(f"* test codes\n.param duty_b0={working_code & 1} duty_b1={(working_code >> 1) & 1} "
                     f"duty_b2={working_code >> 2} delay_b0=0 delay_b1=0 delay_b2=1\n")
    return codes


def run(monkeypatch, folder, capsys, codes=None, corner="ss_cold"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(resolve, "CODES", str(codes or folder / "codes.sp"))
    resolve.measure()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("settle", [[0.5, 0.9, 0.6], [0.9, 0.5, 0.6]])
def test_worst_settling_and_right_decisions(tmp_path, monkeypatch, capsys, settle):
    write_wave(tmp_path, settle)
    found = run(monkeypatch, tmp_path, capsys)
    assert found["settle_ns"] == pytest.approx(0.9, abs=0.015)
    assert found["regen_tau_ps"] == pytest.approx(tau_for(0.9e-9) * 1e12, rel=0.01)
    assert found["decision_ok"] == 1
    assert found["swing_ok"] == 1
    assert found["swing_right"] == found["cycles"] == 12


def test_edges_at_the_working_code_and_at_duty_0(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path)
    found = run(monkeypatch, tmp_path, capsys)
    for suffix, timing in (("", WORKING), ("_duty0", CODE0)):
        assert found[f"eval_delay{suffix}_ns"] == pytest.approx(timing["eval"] * 1e9, abs=1e-3)
        assert found[f"eval_high{suffix}_ns"] == pytest.approx(timing["high"] * 1e9, abs=1e-3)
        assert found[f"clkd_delay{suffix}_ns"] == pytest.approx(timing["clkd"] * 1e9, abs=1e-3)
        assert found[f"dclk_delay{suffix}_ns"] == pytest.approx(timing["dclk"] * 1e9, abs=1e-3)


@pytest.mark.parametrize("lock", [{True: 0.283e-9, False: 0.251e-9}, {True: 0.251e-9, False: 0.283e-9}])
def test_lock_time_is_the_worse_sign(tmp_path, monkeypatch, capsys, lock):
    write_wave(tmp_path, lock=lock)
    found = run(monkeypatch, tmp_path, capsys)
    assert found["lock_ns"] == pytest.approx(0.29, abs=1e-4)
    # the hold ends 0.25 ns after the working edge
    assert found["lock_margin_ns"] == pytest.approx(0.25 - 0.29, abs=1e-3)


def test_lock_margin_takes_the_nearest_hold_end():
    hold_ends = np.array([1.25e-9, 3.75e-9, 6.25e-9])
    edges_at = np.array([1.0e-9, 3.6e-9])
    assert resolve.lock_margin(edges_at, hold_ends, 0.1e-9) == pytest.approx(0.05e-9)
    assert resolve.lock_margin(edges_at[::-1], hold_ends, 0.1e-9) == pytest.approx(0.05e-9)
    with pytest.raises(MeasureError):
        resolve.lock_margin(np.array([7e-9]), hold_ends, 0.1e-9)
    with pytest.raises(MeasureError):
        resolve.lock_margin(np.array([]), hold_ends, 0.1e-9)


def test_inverted_lock_decisions_fail(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path, invert_lock=True)
    with pytest.raises(MeasureError, match="still changed"):
        run(monkeypatch, tmp_path, capsys)


@pytest.mark.parametrize("lock, message", [(0.8e-9, "still changed"), (-0.1e-9, "below")])
def test_lock_time_outside_the_sweep_fails(tmp_path, monkeypatch, capsys, lock, message):
    write_wave(tmp_path, lock={True: 0.1e-9, False: lock})
    with pytest.raises(MeasureError, match=message):
        run(monkeypatch, tmp_path, capsys)


def test_wrong_decision_of_either_sign_fails(tmp_path, monkeypatch, capsys):
    for cycle in (4, 11):
        write_wave(tmp_path, wrong_cycle=cycle)
        assert run(monkeypatch, tmp_path, capsys)["decision_ok"] == 0


def test_swing_decision_of_either_sign_fails(tmp_path, monkeypatch, capsys):
    for cycle in (3, 12):
        write_wave(tmp_path, wrong_swing=cycle)
        found = run(monkeypatch, tmp_path, capsys)
        assert found["swing_ok"] == 0
        assert found["swing_right"] == found["cycles"] - 1
        assert found["decision_ok"] == 1


def test_duty_pins_that_never_change_fail(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path, duty_changes=False)
    with pytest.raises(MeasureError, match="expected 0"):
        run(monkeypatch, tmp_path, capsys)


def test_missing_and_garbled_input_fail(tmp_path, monkeypatch, capsys):
    codes = write_wave(tmp_path)
    (tmp_path / "resolve_wave.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        run(monkeypatch, tmp_path, capsys, codes)
    for column in ("v(dclk)", "v(xl7.q)"):
        write_wave(tmp_path, drop=column)
        with pytest.raises(MeasureError, match="no column"):
            run(monkeypatch, tmp_path, capsys)
    path = tmp_path / "resolve_wave.txt"
    write_wave(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        run(monkeypatch, tmp_path, capsys)


def test_lock_time_takes_the_last_wrong_swing():
    delays = np.arange(0, 300e-12, 10e-12)
    right = delays >= 150e-12
    right[17] = False
    assert resolve.lock_time(delays, right) == pytest.approx(180e-12)
    shuffled = np.random.default_rng(1).permutation(delays.size)
    assert resolve.lock_time(delays[shuffled], right[shuffled]) == pytest.approx(180e-12)


def test_lock_time_refuses_a_coarse_sweep():
    delays = np.array([0, 10, 20, 45, 55]) * 1e-12
    with pytest.raises(MeasureError, match="steps 25.0 ps"):
        resolve.lock_time(delays, np.array([False, False, False, True, True]))
    with pytest.raises(MeasureError, match="no usable"):
        resolve.lock_time([], [])


@pytest.mark.parametrize("tau", [40e-12, 80e-12])
@pytest.mark.parametrize("swap", [False, True])
def test_regeneration_tau_of_an_exponential(tau, swap):
    time = np.arange(0, 1e-9, 10e-12)
    difference = np.minimum(START * np.exp(time / tau), SUPPLY)
    high, low = np.full_like(time, SUPPLY), SUPPLY - difference
    if swap:
        high, low = low, high
    found = resolve.regeneration_tau(time, high, low, 0.0, 1e-9, SUPPLY)
    assert found == pytest.approx(tau, rel=0.01)


def test_regeneration_that_stalls_fails():
    time = np.arange(0, 1e-9, 10e-12)
    low = SUPPLY - np.minimum(START * np.exp(time / 40e-12), 0.5)
    with pytest.raises(MeasureError, match="never reached"):
        resolve.regeneration_tau(time, np.full_like(time, SUPPLY), low, 0.0, 1e-9, SUPPLY)
    with pytest.raises(MeasureError, match="samples of regeneration"):
        resolve.regeneration_tau(time[::20], np.full_like(time, SUPPLY)[::20],
                                 SUPPLY - np.minimum(START * np.exp(time / 40e-12), SUPPLY)[::20],
                                 0.0, 1e-9, SUPPLY)
