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


def test_missing_noise_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = ["time", "v(vop)", "v(von)", "v(vip)", "v(vin)", "v(clk)", "v(r0)", "v(r16)", "v(vddth)"]
    names += th.WINDOW_COLUMNS
    rows = "\n".join(" ".join("0" for _ in names) for _ in range(3))
    (tmp_path / "th_tran.txt").write_text(" ".join(names) + "\n" + rows + "\n")
    (tmp_path / "run.log").write_text("no noise here\n")
    with pytest.raises(MeasureError, match="onoise_total"):
        th.measure()
