import numpy as np
import pytest

from measure.common import MeasureError, read_figures
from measure import thresholds

IDEAL = (np.arange(1, 16) - 8) * 0.05
PERIOD = 2.5e-9
FIRST_EDGE = 1.0e-9
STEPS = (-0.006, -0.004, -0.002, 0.0, 0.002, 0.004, 0.006)


def limited(x, gain, low, high):
    """A tanh stage with small-signal gain, saturating at -low and +high."""
    return np.where(x < 0, low * np.tanh(gain * x / low), high * np.tanh(gain * x / high))


def write_dc(folder, levels, stage1_limits=None, stage2_limits=(1.0, 1.0), drop=None):
    sweep = np.arange(-0.44, 0.4401, 0.002)
    first = 1.5 * 0.98 * (sweep - levels[7])
    columns = {"v-sweep": sweep, "vf": 0.98 * sweep,
               "a8": first if stage1_limits is None else limited(first, 1.0, *stage1_limits)}
    for k in range(17):
        columns[f"v(r{k})"] = np.full_like(sweep, 0.45 + (k - 8) * 0.025 * 0.98)
    for k in range(1, 16):
        columns[f"d{k}"] = limited(sweep - levels[k - 1], 5.0, *stage2_limits)
    write(folder / "thresholds_dc.txt", {name: value for name, value in columns.items() if name != drop})


def write_clocked(folder, centres, trips, invert=False):
    staircase = [centre + step for centre in centres for step in STEPS]
    time = np.arange(0, FIRST_EDGE + PERIOD * (len(staircase) + 1) + 0.5e-9, 0.02e-9)
    index = np.clip(np.floor((time - FIRST_EDGE - 0.3e-9) / PERIOD).astype(int), 0, len(staircase) - 1)
    source = np.array(staircase)[index]
    phase = (time - FIRST_EDGE) % PERIOD
    clock = np.where((time >= FIRST_EDGE) & (phase < 1.4e-9), 1.62, 0.0)
    columns = {"time": time, "v(dm)": source, "v(clke)": clock}
    # each output shows the decision on the level held before the latest edge, 0.5 ns after it
    edges = np.floor((time - FIRST_EDGE - 0.5e-9) / PERIOD).astype(int)
    decided = np.array(staircase)[np.clip(edges - 1, 0, len(staircase) - 1)]
    for k in range(1, 16):
        bit = (decided > trips[k - 1]) != invert
        columns[f"v(q{k})"] = np.where(edges >= 1, 1.62 * bit, 0.0)
    write(folder / "thresholds_clocked.txt", columns)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, monkeypatch, capsys, nominal=False):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8" if nominal else "1.62")
    if nominal:
        monkeypatch.setenv("SIGNOFF_SEED", "")
        thresholds.nominal()
    else:
        thresholds.measure()
    log = tmp_path / "post.txt"
    log.write_text(capsys.readouterr().out)
    return read_figures(log)


def test_one_high_threshold(tmp_path, monkeypatch, capsys):
    levels = IDEAL.copy()
    levels[5] += 0.02
    write_dc(tmp_path, levels)
    write_clocked(tmp_path, levels, levels + 0.001)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["linearity_ok"] == 1
    assert figures["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["inl_max_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["slice_offset_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["preamp_offset_mv"] == pytest.approx(20 / np.sqrt(15), abs=0.01)
    assert figures["ladder_offset_mv"] == pytest.approx(0, abs=0.01)
    assert figures["stage1_gain"] == pytest.approx(1.5, rel=1e-3)
    assert figures["stage2_gain"] == pytest.approx(5 / (1.5 * 0.98), rel=0.01)


def test_slice_offsets_of_both_signs(tmp_path, monkeypatch, capsys):
    offsets = np.resize([0.003, -0.001, 0.001, -0.003], 15)
    write_dc(tmp_path, IDEAL)
    write_clocked(tmp_path, IDEAL, IDEAL + offsets)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["slice_offset_mv"] == pytest.approx(1e3 * np.sqrt(np.mean(offsets ** 2)), abs=1e-3)
    assert figures["dnl_max_lsb"] == pytest.approx(0.12, abs=1e-3)


def test_large_error_fails_the_sample(tmp_path, monkeypatch, capsys):
    levels = IDEAL.copy()
    levels[9] -= 0.03
    write_dc(tmp_path, levels)
    write_clocked(tmp_path, levels, levels + 0.001)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["linearity_ok"] == 0
    assert figures["dnl_max_lsb"] == pytest.approx(0.6, abs=1e-3)


def test_inverted_slice_fails(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, IDEAL)
    write_clocked(tmp_path, IDEAL, IDEAL + 0.001, invert=True)
    with pytest.raises(MeasureError, match="not monotonic"):
        run(tmp_path, monkeypatch, capsys)


def test_offset_beyond_staircase_fails(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, IDEAL)
    write_clocked(tmp_path, IDEAL, IDEAL + 0.009)
    with pytest.raises(MeasureError, match="did not bracket"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_clocked_record_fails(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, IDEAL)
    with pytest.raises(MeasureError, match="missing"):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_sweep_fails(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, IDEAL)
    write_clocked(tmp_path, IDEAL, IDEAL + 0.001)
    path = tmp_path / "thresholds_dc.txt"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        run(tmp_path, monkeypatch, capsys)


def test_output_that_never_crosses_fails(tmp_path, monkeypatch, capsys):
    levels = IDEAL.copy()
    levels[0] = -0.6
    write_dc(tmp_path, levels)
    write_clocked(tmp_path, IDEAL, IDEAL + 0.001)
    with pytest.raises(MeasureError, match="zero crossing"):
        run(tmp_path, monkeypatch, capsys)


def test_nominal_thresholds_are_the_clocked_ones(tmp_path, monkeypatch, capsys):
    levels = IDEAL * 0.97
    write_dc(tmp_path, levels)
    write_clocked(tmp_path, levels, levels + 0.001)
    figures = run(tmp_path, monkeypatch, capsys, nominal=True)
    for k in range(1, 16):
        assert figures[f"threshold{k}_mv"] == pytest.approx(1e3 * levels[k - 1] + 1, abs=1e-3)
    # a 3% short range is 0.03 LSB on every step
    assert figures["dnl_worst_lsb"] == pytest.approx(0.03, abs=1e-4)
    assert figures["inl_worst_lsb"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("first", [True, False])
def test_nominal_dnl_takes_the_worst_step(tmp_path, monkeypatch, capsys, first):
    levels = IDEAL.copy()
    # threshold 2 high by 4 mV (steps +0.08, -0.08), threshold 13 low by 3 mV (steps -0.06, +0.06)
    levels[1] += 0.004
    levels[12] -= 0.003
    if not first:
        levels = -levels[::-1]
    write_dc(tmp_path, levels)
    write_clocked(tmp_path, levels, levels + 0.001)
    figures = run(tmp_path, monkeypatch, capsys, nominal=True)
    assert figures["dnl_worst_lsb"] == pytest.approx(0.08, abs=1e-4)
    assert figures["threshold2_mv" if first else "threshold14_mv"] == pytest.approx(-295 if first else 297, abs=1e-3)


def test_nominal_refuses_a_mismatch_sample(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, IDEAL)
    write_clocked(tmp_path, IDEAL, IDEAL + 0.001)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "10001")
    with pytest.raises(MeasureError, match="without mismatch"):
        thresholds.nominal()


def test_nominal_without_clocked_record_fails(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, IDEAL)
    with pytest.raises(MeasureError, match="missing"):
        run(tmp_path, monkeypatch, capsys, nominal=True)


@pytest.mark.parametrize("bits, expected", [
    ([0, 0, 1, 0, 1, 1, 1], -0.625e-3),
    ([0, 0, 0, 1, 0, 1, 1], 0.625e-3),
])
def test_a_flip_next_to_the_threshold_takes_the_middle(bits, expected):
    # a metastable latch reads the level next to the threshold the other way, as at ff_hot
    levels = np.array([-7.5, -3.5, -1.25, 0.0, 1.25, 3.5, 7.5]) * 1e-3
    found = thresholds.window_threshold(levels, np.array(bits, dtype=bool), 0.0)
    assert found == pytest.approx(expected, abs=1e-9)


def test_a_flip_far_from_the_threshold_fails():
    levels = np.array([-7.5, -3.5, -1.25, 0.0, 1.25, 3.5, 7.5]) * 1e-3
    bits = levels > 0.0005
    bits[1] = True
    with pytest.raises(MeasureError, match="not monotonic"):
        thresholds.window_threshold(levels, bits, 0.0)


@pytest.mark.parametrize("offset", [0.011, -0.011])
def test_outer_levels_bracket_a_large_slice_offset(offset):
    levels = np.array([-12.5, -7.5, -3.5, -1.25, 0.0, 1.25, 3.5, 7.5, 12.5]) * 1e-3
    bits = levels > offset
    found = thresholds.window_threshold(levels, bits, 0.0)
    assert found == pytest.approx(np.sign(offset) * 0.010, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.2, 0.3), (0.3, 0.2)])
def test_output_limit_takes_the_smaller_end(low, high):
    sweep = np.arange(-0.44, 0.4401, 0.01)
    found = thresholds.output_limit(limited(sweep, 4.0, low, high))
    assert found == pytest.approx(0.2, rel=1e-3)


def test_inverted_or_garbled_output_limit_fails():
    sweep = np.arange(-0.44, 0.4401, 0.01)
    with pytest.raises(MeasureError, match="not from negative to positive"):
        thresholds.output_limit(-limited(sweep, 4.0, 0.2, 0.2))
    values = limited(sweep, 4.0, 0.2, 0.2)
    values[-1] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        thresholds.output_limit(values)


@pytest.mark.parametrize("nominal", [False, True])
def test_stage_gains_and_limits_in_both_modes(tmp_path, monkeypatch, capsys, nominal):
    write_dc(tmp_path, IDEAL, stage1_limits=(0.35, 0.3), stage2_limits=(0.16, 0.18))
    write_clocked(tmp_path, IDEAL, IDEAL + 0.001)
    figures = run(tmp_path, monkeypatch, capsys, nominal=nominal)
    assert figures["follower_gain"] == pytest.approx(0.98, rel=1e-3)
    assert figures["stage1_gain"] == pytest.approx(1.5, rel=1e-3)
    assert figures["stage2_gain"] == pytest.approx(5 / (1.5 * 0.98), rel=0.01)
    assert figures["stage1_limit_v"] == pytest.approx(0.3 * np.tanh(1.5 * 0.98 * 0.44 / 0.3), rel=1e-3)
    assert figures["stage2_limit_v"] == pytest.approx(0.16, rel=1e-3)


def test_nominal_without_stage_output_fails(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, IDEAL, drop="a8")
    write_clocked(tmp_path, IDEAL, IDEAL + 0.001)
    with pytest.raises(MeasureError, match="no column a8"):
        run(tmp_path, monkeypatch, capsys, nominal=True)


def test_tanh_limit_recovers_a_known_limit():
    from measure.thresholds import tanh_limit
    for limit in (0.6, 0.87):
        output = limit * np.tanh(1.64 * 0.44 / limit)
        assert tanh_limit(1.64, 0.44, output) == pytest.approx(limit, rel=1e-6)


def test_tanh_limit_refuses_an_uncompressed_output():
    from measure.thresholds import tanh_limit
    with pytest.raises(MeasureError):
        tanh_limit(1.64, 0.44, 0.8)
    with pytest.raises(MeasureError):
        tanh_limit(1.64, -0.44, 0.5)


def test_tanh_limits_take_the_smaller_end():
    from measure.thresholds import tanh_limits
    sweep = np.linspace(-0.44, 0.44, 89)
    first = 0.8 * np.tanh(1.6 * sweep / 0.8)
    second = 1.1 * np.tanh(3.5 * first / 1.1)
    dc = {"v-sweep": sweep, "a8": first * np.where(sweep > 0, 1.0, 1.02), "d8": second}
    stage1, stage2 = tanh_limits(dc, 0.0, 1.6, 3.5)
    assert stage1 == pytest.approx(0.8, rel=1e-3)
    assert stage2 == pytest.approx(1.1, rel=2e-2)
