import numpy as np
import pytest

import measure.th as th
from measure.common import MeasureError

PERIOD = 2.5e-9


def clock(time):
    # high tracks, falls at 1.2 ns and every period after
    phase = np.mod(time - 1.2e-9, PERIOD)
    return np.where((time >= 1.2e-9) & (phase < PERIOD / 2), 0.0, 1.8)


def test_held_samples_pick_the_evaluation_instant():
    falls = 1.2e-9 + PERIOD * np.arange(th.SETTLING_CYCLES + 64)
    time = np.linspace(0, falls[-1] + 2e-9, 200001)
    evaluations = falls + 0.95e-9
    samples = th.held_samples(time, time * 1e9, th.evaluation_instants(falls, evaluations))
    expected = (falls[th.SETTLING_CYCLES:] + 0.95e-9) * 1e9
    assert samples == pytest.approx(expected, abs=1e-3)


def test_short_record_fails():
    falls = 1.2e-9 + PERIOD * np.arange(30)
    time = np.linspace(0, 80e-9, 1001)
    with pytest.raises(MeasureError, match="falling clock edges"):
        th.evaluation_instants(falls, falls + 1e-9)


def settling_wave(time, falls, taus):
    wave = np.zeros_like(time)
    for fall, tau in zip(falls, taus):
        after = time >= fall
        wave[after] = 0.1 * np.exp(-(time[after] - fall) / tau)
    return wave


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time_is_the_worst_cycle(order):
    count = th.SETTLING_CYCLES + 64
    falls = 1.2e-9 + PERIOD * np.arange(count)
    rises = falls + PERIOD / 2
    taus = np.full(count, 50e-12)
    taus[th.SETTLING_CYCLES + (10 if order > 0 else 50)] = 150e-12
    time = np.arange(0, falls[-1] + PERIOD, 1e-12)
    wave = settling_wave(time, falls, taus)
    # 0.1 V decaying to 5 mV takes tau ln 20
    assert th.settle_time(time, wave, falls, rises, 1.0) == pytest.approx(150e-12 * np.log(20), abs=3e-12)
    # the input-referred scale matters: half the scale settles sooner
    assert th.settle_time(time, wave, falls, rises, 0.5) == pytest.approx(150e-12 * np.log(10), abs=3e-12)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("onoise_total = 2e-4\n")
    with pytest.raises(MeasureError, match="missing"):
        th.measure()


def write_columns(folder, names):
    rows = "\n".join(" ".join("0" for _ in names) for _ in range(3))
    (folder / "th_tran.txt").write_text(" ".join(names) + "\n" + rows + "\n")


BASE_COLUMNS = ["time", "v(vop)", "v(von)", "v(vip)", "v(vin)", "v(clk)", "v(r0)", "v(r16)", "v(vddth)"]


def test_missing_noise_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_columns(tmp_path, BASE_COLUMNS + th.WINDOW_COLUMNS + th.DECISION_COLUMNS + th.LOCK_COLUMNS)
    (tmp_path / "run.log").write_text("no noise here\n")
    with pytest.raises(MeasureError, match="onoise_total"):
        th.measure()


@pytest.mark.parametrize("missing", ["v(qb15)", "v(clkd)", "v(xl3.q)", "v(lock1)"])
def test_missing_decision_and_lock_columns_fail(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = BASE_COLUMNS + th.WINDOW_COLUMNS + th.DECISION_COLUMNS + th.LOCK_COLUMNS
    write_columns(tmp_path, [name for name in names if name != missing])
    (tmp_path / "run.log").write_text("onoise_total = 2e-4\n")
    with pytest.raises(MeasureError, match="no column"):
        th.measure()


def test_holds_end_as_clk_rises():
    time = np.arange(0, 20e-9, 1e-12)
    table = {"time": time, th.HOLD_END_COLUMN: clock(time)}
    ends = th.hold_ends(table, 1.8)
    # CLK falls at 1.2 ns and rises a half period later
    assert ends[:3] == pytest.approx(1.2e-9 + PERIOD / 2 + PERIOD * np.arange(3), abs=2e-12)


def test_slice_decisions_read_each_preamp():
    time = np.arange(0, 10e-9, 1e-11)
    table = {"time": time}
    for k in th.PREAMPS:
        high = k % 2 == 1
        table[f"v(q{k})"] = np.full_like(time, 1.8 if high else 0.0)
        table[f"v(qb{k})"] = np.full_like(time, 0.0 if high else 1.8)
    table["v(qb7)"] = np.full_like(time, 1.8)
    states = th.slice_decisions(table, np.array([2e-9, 5e-9]), 1.8)
    assert states.shape == (15, 2)
    assert states[:, 0].tolist() == [1, 0, 1, 0, 1, 0, -1, 0, 1, 0, 1, 0, 1, 0, 1]
