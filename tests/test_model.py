import math

import numpy as np
import pytest

from measure.common import MeasureError
from measure.sine import ideal_codes
from measure.spectrum import sndr_db
from model.icarus import PARAMETER_NAMES, build, read_output, run, simulate, write_parameters

LSB = 0.05
THRESHOLDS = (np.arange(1, 16) - 8) * LSB
FIRST_FALL = 1.275e-9
PERIOD = 2.5e-9


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"))


def ideal(**changes):
    """Unit gain, no noise, ideal ladder, fast stages with high gain and a long evaluation."""
    params = dict(
        step_s=1e-12, period_s=PERIOD, clk_fall_s=FIRST_FALL, clk_high_s=1.25e-9, samples=3, reset_s=1e-9,
        in_amplitude_v=0.4, in_frequency_hz=193.75e6, in_phase_rad=0.0,
        th_gain=1.0, th_a3_per_v2=0.0, th_tau_s=5e-12, aperture_s=0.0, noise_v=0.0, noise_seed=1,
        stage1_gain=100.0, stage1_tau_s=5e-12, stage1_limit_v=0.5,
        stage2_gain=100.0, stage2_tau_s=5e-12, stage2_limit_v=0.5,
        eval_delay_s=0.95e-9, eval_high_s=1.41e-9, clkd_delay_s=0.5e-9, dclk_delay_s=0.12e-9,
        slice_lock_s=20e-12, slice_tau_s=10e-12, slice_vref_v=0.5,
    )
    params.update({f"threshold{k}_v": value for k, value in enumerate(THRESHOLDS, start=1)})
    params.update(changes)
    return params


def at_every_sample(value, frequency):
    """Amplitude and phase that put `value` on every CLK fall (at fs) or alternate it (at fs / 2)."""
    return dict(in_amplitude_v=value, in_frequency_hz=frequency,
                in_phase_rad=math.pi / 2 - 2 * math.pi * frequency * FIRST_FALL)


def bits(row):
    return "".join(str(bit) for bit in row)


def test_ideal_converter_gives_ideal_codes(vvp, tmp_path):
    result = run(ideal(samples=64), tmp_path, vvp)

    expected_input = 0.4 * np.sin(2 * np.pi * 193.75e6 * result.fall_times)
    assert result.fall_times == pytest.approx(FIRST_FALL + PERIOD * np.arange(64), abs=1e-15)
    assert result.inputs == pytest.approx(expected_input, abs=1e-9)
    assert result.held == pytest.approx(result.inputs, abs=1e-9)
    assert np.array_equal(result.bits, (expected_input[:, None] > THRESHOLDS).astype(int))
    assert not result.metastable.any()
    assert np.array_equal(np.sign(result.end), np.sign(result.held[:, None] - THRESHOLDS))

    codes = result.codes()
    reference = ideal_codes(result.fall_times)
    assert np.array_equal(codes, reference)
    assert np.array_equal(codes, result.bits.sum(axis=1))
    assert sndr_db(codes, 31) == pytest.approx(sndr_db(reference, 31), abs=1e-9)
    assert 25.2 <= sndr_db(codes, 31) <= 26.2


def test_threshold_polarity(vvp, tmp_path):
    # A DC input 10 mV above threshold 5.
    dc = dict(in_amplitude_v=0.14, in_frequency_hz=0.0, in_phase_rad=-math.pi / 2)
    nominal = run(ideal(**dc), tmp_path / "nominal", vvp)
    assert nominal.inputs == pytest.approx(-0.14)
    assert [bits(row) for row in nominal.bits] == ["111110000000000"] * 3

    moved = run(ideal(**dc, threshold5_v=-0.13), tmp_path / "moved", vvp)
    assert [bits(row) for row in moved.bits] == ["111100000000000"] * 3


def test_decision_locks(vvp, tmp_path):
    # Every sample is +0.4 V and the input is at -0.4 V when the hold ends, 1.25 ns after CLK falls.
    swing = dict(**at_every_sample(0.4, 400e6), slice_lock_s=0.2e-9, eval_high_s=1.2e-9)

    locked = run(ideal(**swing, eval_delay_s=0.95e-9), tmp_path / "locked", vvp)
    assert [bits(row) for row in locked.bits] == ["1" * 15] * 3

    # The swing comes 50 ps before the lock, so most of the window still holds the sample.
    inside = run(ideal(**swing, eval_delay_s=1.1e-9), tmp_path / "inside", vvp)
    assert [bits(row) for row in inside.bits] == ["1" * 15] * 3

    # The lock window now ends 0.15 ns after the hold, so the slices see the next sample.
    late = run(ideal(**swing, eval_delay_s=1.2e-9), tmp_path / "late", vvp)
    assert (late.edge > 0).all()
    assert [bits(row) for row in late.bits] == ["0" * 15] * 3
    assert not late.metastable.any()


def test_metastable_slice_keeps_its_bit(vvp, tmp_path):
    # A slow track pole turns the input into a clean staircase of +0.125 V and -0.125 V, and
    # threshold 6 sits 0.1 mV above the negative level: 1.6 mV after both stages, so the slice
    # needs 20 + 30 ln(0.5 / 0.0016) = 192 ps.
    staircase = dict(**at_every_sample(0.125, 200e6), th_tau_s=1.0, threshold6_v=-0.1249,
                     stage1_gain=4.0, stage1_tau_s=10e-12, stage1_limit_v=0.4,
                     stage2_gain=4.0, stage2_tau_s=10e-12, stage2_limit_v=0.4,
                     slice_lock_s=20e-12, slice_tau_s=30e-12)

    short = run(ideal(**staircase, eval_high_s=0.15e-9), tmp_path / "short", vvp)
    assert short.held == pytest.approx([0.125, -0.125, 0.125], abs=1e-6)
    assert [bits(row) for row in short.bits] == ["111111111100000", "111111000000000", "111111111100000"]
    assert list(short.metastable) == [0, 1, 0]

    long = run(ideal(**staircase, eval_high_s=1.4e-9), tmp_path / "long", vvp)
    assert [bits(row) for row in long.bits] == ["111111111100000", "111110000000000", "111111111100000"]
    assert list(long.metastable) == [0, 0, 0]


def test_stage_two_slews_to_its_limit(vvp, tmp_path):
    # Full-scale steps of the held input between -0.4 V and +0.4 V, read at threshold 8 (0 V).
    # Stage 1 saturates within a few ps, so stage 2 moves from -limit towards +limit on its own
    # pole, where a linear stage would aim at 16 V.
    limit, tau = 0.4, 200e-12
    step = dict(**at_every_sample(0.4, 200e6), th_tau_s=1.0,
                stage1_gain=4.0, stage1_tau_s=2e-12, stage1_limit_v=0.2,
                stage2_gain=10.0, stage2_tau_s=tau, stage2_limit_v=limit)
    delays = [50e-12, 100e-12]
    rising = [run(ideal(**step, eval_delay_s=delay), tmp_path / f"edge{index}", vvp).edge[2, 7]
              for index, delay in enumerate(delays)]

    expected = [limit - 2 * limit * math.exp(-delay / tau) for delay in delays]
    slope = (rising[1] - rising[0]) / (delays[1] - delays[0])
    expected_slope = (expected[1] - expected[0]) / (delays[1] - delays[0])
    assert slope == pytest.approx(expected_slope, rel=0.1)
    assert slope < 0.1 * (16.0 - rising[0]) / tau

    settled = run(ideal(**step, eval_delay_s=delays[0]), tmp_path / "settled", vvp)
    assert settled.end[1:, 7] == pytest.approx([-limit, limit], rel=0.01)


def test_missing_parameter_fails(vvp, tmp_path):
    params = ideal()
    del params["slice_tau_s"]
    with pytest.raises(MeasureError, match="missing model parameters: slice_tau_s"):
        run(params, tmp_path, vvp)


def test_unknown_parameter_fails(vvp, tmp_path):
    with pytest.raises(MeasureError, match="unknown model parameters: stage3_gain"):
        run(ideal(stage3_gain=2.0), tmp_path, vvp)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("slice_tau_s", "# slice_tau_s"), "missing parameter slice_tau_s"),
    (lambda text: text + "stage3_gain 2.0\n", "unknown parameter stage3_gain"),
    (lambda text: text.replace("th_gain 1.0", "th_gain one"), "cannot read a value for th_gain"),
    (lambda text: text.replace("th_gain 1.0", "th_gain 1.0 2.0"), "cannot read a value for th_gain"),
])
def test_model_refuses_a_bad_parameter_file(vvp, tmp_path, edit, message):
    path = tmp_path / "params.txt"
    write_parameters(ideal(), path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=rf"exit code [1-9]\d*: error: .*{message}"):
        simulate(vvp, path, tmp_path / "model.txt", steps=10_000)


def test_garbled_output_fails(vvp, tmp_path):
    run(ideal(samples=2), tmp_path, vvp)
    good = (tmp_path / "model.txt").read_text().splitlines()
    assert read_output(tmp_path / "model.txt", 2, 1.25e-9).bits.shape == (2, 15)

    broken = tmp_path / "broken.txt"
    index = next(number for number, line in enumerate(good) if line.startswith("sample 1 "))
    words = good[index].split()
    garbled = [" ".join(words[:2] + ["3.775e-0x"] + words[3:]), " ".join(words[:-1]),
               " ".join(words[:5] + ["0" * 14 + "2"] + words[6:]), "edge 1 0.1"]
    for line in garbled:
        broken.write_text("\n".join(good[:index] + [line] + good[index + 1:]) + "\n")
        with pytest.raises(MeasureError, match="garbled line"):
            read_output(broken, 2, 1.25e-9)

    broken.write_text("\n".join(good[:-1]) + "\n")
    with pytest.raises(MeasureError, match="does not end with done"):
        read_output(broken, 2, 1.25e-9)

    broken.write_text("\n".join(line for line in good if not line.startswith("end 1 ")) + "\n")
    with pytest.raises(MeasureError, match="1 end records for 2 samples"):
        read_output(broken, 2, 1.25e-9)


def test_model_reads_every_listed_parameter(vvp, tmp_path):
    assert set(ideal()) == set(PARAMETER_NAMES)
    path = tmp_path / "params.txt"
    write_parameters(ideal(), path)
    lines = path.read_text().splitlines()
    for name in PARAMETER_NAMES:
        path.write_text("\n".join(line for line in lines if line.split()[0] != name) + "\n")
        with pytest.raises(MeasureError, match=f"missing parameter {name}$"):
            simulate(vvp, path, tmp_path / "model.txt", steps=10_000)
