import numpy as np
import pytest

from measure.common import MeasureError
from measure.runs import bench_figures, deck_parameter, duty_by_code, model_record, sine_codes
from measure.spectrum import RECORD_LENGTH
from measure.stimulus import WARMUP
from model.icarus import build, read_run, run
from test_codes import VDD, capture_table
from test_model import ideal

EXTRA_SAMPLES = 4


def write_wrdata(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"))


def test_last_param_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param vdd=1.62\n.param clk_high=0.5\n"
                    "V1 a 0 pulse(0 {vdd} 0 50p 50p {clk_high*2.5n-50p} 2.5n)\n"
                    ".param vdd=1.98 signoff_spare0=0\n.param clk_high=0.45\n")
    assert deck_parameter(deck, "clk_high") == pytest.approx(0.45)
    assert deck_parameter(deck, "vdd") == pytest.approx(1.98)
    with pytest.raises(MeasureError, match="sets no high"):
        deck_parameter(deck, "high")


def test_missing_figure_names_the_log(tmp_path):
    (tmp_path / "post.log").write_text("codes_seen = 16\n")
    assert bench_figures(tmp_path, ["codes_seen"]) == {"codes_seen": 16}
    with pytest.raises(MeasureError, match="prints no code_reversals"):
        bench_figures(tmp_path, ["codes_seen", "code_reversals"])
    with pytest.raises(MeasureError, match="run folder .*nothing is missing"):
        bench_figures(tmp_path / "nothing", ["codes_seen"])


def test_deck_log_alone_and_post_log_winning(tmp_path):
    with pytest.raises(MeasureError, match="neither run.log nor post.log"):
        bench_figures(tmp_path, ["power_mw"])
    (tmp_path / "run.log").write_text("power_mw = 36.5\nth_mw = 6.1\n")
    assert bench_figures(tmp_path, ["power_mw"]) == {"power_mw": 36.5}
    (tmp_path / "post.log").write_text("power_mw = 12.0\n")
    assert bench_figures(tmp_path, ["power_mw", "th_mw"]) == {"power_mw": 12.0, "th_mw": 6.1}


def test_duty_codes_in_order(tmp_path):
    (tmp_path / "post.log").write_text("".join(f"duty_code{code}_pct = {50 + 2 * code}\n"
                                               for code in reversed(range(8))))
    assert list(duty_by_code(tmp_path)) == [50, 52, 54, 56, 58, 60, 62, 64]
    (tmp_path / "post.log").write_text("duty_code0_pct = 50\n")
    with pytest.raises(MeasureError, match="duty_code1_pct"):
        duty_by_code(tmp_path)


def test_sine_codes_skip_the_warmup(tmp_path):
    codes = [(5 * n) % 16 for n in range(WARMUP + RECORD_LENGTH)]
    write_wrdata(tmp_path / "sine.txt", capture_table(codes))
    (tmp_path / "run.sp").write_text(f"title\n.param vdd={VDD}\n")
    assert list(sine_codes(tmp_path)) == codes[WARMUP:]
    (tmp_path / "run.sp").write_text("title\n")
    with pytest.raises(MeasureError, match="sets no vdd"):
        sine_codes(tmp_path)


def test_sine_codes_take_the_supply_from_the_given_header(tmp_path):
    # run.sp's supply, three times the capture's, reads no bit high
    codes = [(3 * n + 1) % 16 for n in range(WARMUP + RECORD_LENGTH)]
    write_wrdata(tmp_path / "sine.txt", capture_table(codes))
    (tmp_path / "header.spice").write_text(f"* tt\n.param vdd={VDD}\n")
    (tmp_path / "run.sp").write_text(f"title\n.param vdd={3 * VDD}\n")
    assert list(sine_codes(tmp_path, tmp_path / "header.spice")) == codes[WARMUP:]
    try:
        assert list(sine_codes(tmp_path)) != codes[WARMUP:]
    except MeasureError:
        pass
    with pytest.raises(MeasureError, match="missing"):
        sine_codes(tmp_path, tmp_path / "none.spice")


def test_model_record_reads_back_its_run(vvp, tmp_path):
    length, signal_bin = 16, 3
    params = ideal(samples=WARMUP + length + EXTRA_SAMPLES, in_frequency_hz=signal_bin / length * 400e6)
    result = run(params, tmp_path, vvp)

    written, codes, metastable = model_record(tmp_path, length, signal_bin)
    assert written["in_frequency_hz"] == params["in_frequency_hz"]
    assert list(codes) == list(result.codes()[WARMUP:WARMUP + length])
    assert len(set(codes)) > 4
    assert metastable == 0
    with pytest.raises(MeasureError, match="not bin 5"):
        model_record(tmp_path, length, 5)
    with pytest.raises(MeasureError, match="expected 32"):
        model_record(tmp_path, 32, 6)


def test_garbled_or_missing_model_run_fails(vvp, tmp_path):
    with pytest.raises(MeasureError, match="model run folder"):
        read_run(tmp_path / "nothing")
    run(ideal(samples=WARMUP + 4), tmp_path, vvp)
    params = tmp_path / "params.txt"
    text = params.read_text()
    params.write_text(text.replace("th_gain 1.0", "th_gain one"))
    with pytest.raises(MeasureError, match="no value for th_gain"):
        read_run(tmp_path)
    params.write_text("\n".join(line for line in text.splitlines() if not line.startswith("samples")))
    with pytest.raises(MeasureError, match="lacks samples"):
        read_run(tmp_path)
    params.write_text(text)
    (tmp_path / "model.txt").unlink()
    with pytest.raises(MeasureError, match="model.txt is missing"):
        read_run(tmp_path)
