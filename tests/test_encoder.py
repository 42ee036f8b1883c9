import pytest

from measure import encoder
from measure.codes import gray_to_binary
from measure.common import MeasureError

CASE = encoder.PARAMETERS
TIMING = dict(period_s=2.5e-9, clk_fall_s=1.29e-9, clk_high_s=1.25e-9, eval_delay_s=0.97e-9,
              eval_high_s=1.42e-9, clkd_delay_s=0.44e-9, dclk_delay_s=0.12e-9, slice_lock_s=0.24e-9,
              reset_s=1.05e-9)


def majority_level(bits):
    """Level after a plain vote of three over T0 = 1, T1..T15, T16 = 0, read from the top down."""
    padded = [1, *bits, 0]
    voted = [int(padded[k - 1] + padded[k] + padded[k + 1] >= 2) for k in range(1, 16)]
    return max((k for k in range(1, 16) if voted[k - 1]), default=0)


def thermometer(level):
    return [1] * level + [0] * (15 - level)


# reference

def test_flipped_level_known_answers():
    assert [encoder.flipped_level(5, p) for p in range(1, 10)] == [5, 5, 5, 4, 4, 6, 6, 5, 5]
    assert [encoder.flipped_level(0, p) for p in (1, 2, 3)] == [1, 1, 0]
    assert [encoder.flipped_level(15, p) for p in (15, 14, 13)] == [14, 14, 15]


def test_flipped_level_matches_a_vote_of_three():
    for level in range(16):
        for position in range(1, 16):
            bits = thermometer(level)
            bits[position - 1] ^= 1
            assert encoder.flipped_level(level, position) == majority_level(bits), (level, position)


def test_gray():
    assert [encoder.gray(level) for level in range(6)] == [0, 1, 3, 2, 6, 7]
    assert encoder.gray(15) == 8


def test_thermometer_level():
    assert encoder.thermometer_level(thermometer(0)) == 0
    assert encoder.thermometer_level(thermometer(9)) == 9
    with pytest.raises(MeasureError):
        encoder.thermometer_level([1, 0, 1] + [0] * 12)
    with pytest.raises(MeasureError):
        encoder.thermometer_level(thermometer(4)[:14])
    with pytest.raises(MeasureError):
        encoder.thermometer_level([2] + [0] * 14)


def test_vectors_for_one_level():
    vectors = encoder.vectors_for(5)
    assert len(vectors) == 1 + 15 + 30
    bits, mask, accepted = vectors[0]
    assert bits == thermometer(5) and not any(mask) and accepted == {encoder.gray(5)}

    bits, mask, accepted = vectors[4]  # bubble at T4
    assert bits == [1, 1, 1, 0, 1] + [0] * 10 and accepted == {encoder.gray(4)}

    # metastable T6, settling to the clean bit and then to the flipped one
    for bits, mask, accepted in vectors[16 + 2 * 5:16 + 2 * 6]:
        assert mask == [0] * 5 + [1] + [0] * 9
        assert accepted == {encoder.gray(5), encoder.gray(6)}
    assert vectors[26][0] == thermometer(5) and vectors[27][0] == thermometer(6)


# parameter file

def test_read_parameters_case():
    params = encoder.read_parameters(CASE)
    assert params["period_s"] == pytest.approx(2.5e-9)
    assert params["threshold15_v"] == pytest.approx(0.347448)
    assert params["samples"] == 71


def test_read_parameters_errors(tmp_path):
    with pytest.raises(MeasureError):
        encoder.read_parameters(tmp_path / "none.txt")

    lines = CASE.read_text().splitlines()
    cases = {
        "missing": [line for line in lines if not line.startswith("slice_tau_s")],
        "garbled": [line.replace("2.5e-09", "2.5e-O9") for line in lines],
        "twice": lines + ["step_s 1e-12"],
        "unknown": lines + ["gain_db 3"],
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(MeasureError):
            encoder.read_parameters(path)


# bench record

def record_text(captures, falls=(0.0, 10.0, 20.0)):
    lines = [f"fall {n} {time:.9e}" for n, time in enumerate(falls)]
    lines += [f"capture {time:.9e} {text}" for time, text in captures]
    return "\n".join(lines + ["done"]) + "\n"


def test_count_failures_third_edge():
    ends = [0.0, 10.0, 20.0]
    captures = [(float(time), "0000") for time in range(1, 30, 5)]  # edges at 1, 6, 11, ... 26
    # conversion 0 is read at 11, 1 at 21 and 2 at 31 (missing)
    captures[2] = (11.0, "0011")
    captures[4] = (21.0, "01x0")
    accepted = [{0b0011}, {0b0110}, {0b0000}]
    counts = encoder.count_failures(ends, captures, accepted)
    assert counts == {"compared": 2, "mismatches": 0, "unknown_bits": 1, "missing": 1}

    # the right code one edge early is a mismatch
    early = list(captures)
    early[1], early[2] = (6.0, "0011"), (11.0, "0000")
    counts = encoder.count_failures(ends, early, accepted)
    assert counts["mismatches"] == 1


def test_read_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(record_text([(1.0, "0000"), (6.0, "1X0z")]))
    falls, captures = encoder.read_record(path, 3)
    assert falls == [0.0, 10.0, 20.0]
    assert captures == [(1.0, "0000"), (6.0, "1x0z")]

    with pytest.raises(MeasureError):
        encoder.read_record(tmp_path / "none.txt", 3)
    with pytest.raises(MeasureError):
        encoder.read_record(path, 4)
    for text in (record_text([(1.0, "000")]), record_text([(1.0, "0020")]),
                 record_text([(1.0, "0000")]).replace("done\n", ""),
                 record_text([(1.0, "0000")]).replace("fall 1", "fall 2")):
        path.write_text(text)
        with pytest.raises(MeasureError):
            encoder.read_record(path, 3)


# reset log

def test_read_reset_log():
    assert encoder.read_reset_log("x\nreset samples 606 unknown 3 before 4\n") == (606, 3, 4)
    for text in ("", "reset samples 606 unknown 3\n", "reset samples 0 unknown 0 before 4\n",
                 "reset samples 6 unknown x before 4\n",
                 "reset samples 6 unknown 0 before 4\nreset samples 6 unknown 0 before 4\n"):
        with pytest.raises(MeasureError):
            encoder.read_reset_log(text)


# Icarus

@pytest.fixture(scope="module")
def bench_vvp(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("bench") / "encoder_bench.vvp"
    encoder.compile_bench([encoder.BENCH, encoder.RTL], "encoder_bench", vvp)
    return vvp


def test_bench_passes_the_encoder_on_every_level(bench_vvp, tmp_path):
    vectors = [vector for level in range(16) for vector in encoder.vectors_for(level)]
    encoder.write_vectors(tmp_path / "vectors.txt", TIMING, vectors)
    encoder.simulate(bench_vvp, f"+vectors={tmp_path / 'vectors.txt'}", f"+out={tmp_path / 'record.txt'}")
    falls, captures = encoder.read_record(tmp_path / "record.txt", len(vectors))
    ends = encoder.hold_ends(falls, TIMING)
    accepted = [accepted for _, _, accepted in vectors]
    counts = encoder.count_failures(ends, captures, accepted)
    assert counts == {"compared": len(vectors), "mismatches": 0, "unknown_bits": 0, "missing": 0}

    # the same record against codes one level up
    shifted = [{encoder.gray(min(15, gray_to_binary(code) + 1)) for code in codes} for codes in accepted]
    assert encoder.count_failures(ends, captures, shifted)["mismatches"] > len(vectors) // 2


def test_bench_refuses_a_cut_vector_file(bench_vvp, tmp_path):
    encoder.write_vectors(tmp_path / "vectors.txt", TIMING, encoder.vectors_for(3))
    text = (tmp_path / "vectors.txt").read_text()
    cases = {"cut": text.rsplit("vector", 1)[0], "garbled": text.replace("vector 000000000000111", "vector 00000000000011x")}
    for name, body in cases.items():
        (tmp_path / f"{name}.txt").write_text(body)
        with pytest.raises(MeasureError):
            encoder.simulate(bench_vvp, f"+vectors={tmp_path / name}.txt", f"+out={tmp_path / 'record.txt'}")
    with pytest.raises(MeasureError):
        encoder.simulate(bench_vvp, f"+vectors={tmp_path / 'none.txt'}", f"+out={tmp_path / 'record.txt'}")


def test_reset_test_on_the_rtl(tmp_path):
    vvp = tmp_path / "reset.vvp"
    encoder.compile_bench([encoder.RESET, encoder.RTL], "encoder_reset", vvp)
    samples, unknown, before = encoder.read_reset_log(encoder.simulate(vvp))
    assert samples > 600 and unknown == 0 and before >= 4
