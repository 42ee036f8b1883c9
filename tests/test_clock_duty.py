import numpy as np
import pytest

from measure.clock_duty import Case, high_share, holding_range, range_sentence, read_case, write_report
from measure.common import MeasureError
from test_codes import PERIOD, VDD, capture_table, square
from test_runs import write_wrdata


def clock(share):
    time = np.arange(0, 20 * PERIOD, 5e-12)
    return time, square(time, 0.0, share)


@pytest.mark.parametrize("share", [0.45, 0.55])
def test_high_share_of_a_known_clock(share):
    time, values = clock(share)
    assert high_share(time, values, VDD / 2) == pytest.approx(share, abs=0.003)
    assert high_share(time, VDD - values, VDD / 2) == pytest.approx(1 - share, abs=0.003)


def test_flat_clock_fails():
    time = np.arange(0, 10 * PERIOD, 5e-12)
    with pytest.raises(MeasureError, match="whole clock cycles"):
        high_share(time, np.zeros_like(time), VDD / 2)


def cases(missing):
    result = []
    for corner in ("ss_cold", "ff_hot"):
        for share in (0.45, 0.55):
            seen = 15 if (corner, share) in missing else 16
            result.append(Case(corner, share, share, seen, 0))
    return result


def test_range_when_every_case_holds():
    assert holding_range(cases(set())) == (0.45, 0.55)
    assert "from 45% to 55%" in range_sentence(cases(set()))


@pytest.mark.parametrize("missed", [("ss_cold", 0.45), ("ff_hot", 0.45)])
def test_a_miss_at_either_corner_narrows_the_low_side(missed):
    assert holding_range(cases({missed})) == (None, 0.55)
    assert "from 50% to 55%" in range_sentence(cases({missed}))


@pytest.mark.parametrize("missed", [("ss_cold", 0.55), ("ff_hot", 0.55)])
def test_a_miss_at_either_corner_narrows_the_high_side(missed):
    assert holding_range(cases({missed})) == (0.45, None)


def test_a_reversal_or_an_unread_case_does_not_hold():
    assert not Case("tt", 0.45, 0.45, 16, 1).holds
    assert not Case("tt", 0.45, 0.45, 16, 0, error="ramp.txt is missing").holds
    assert "only the 50% clock" in range_sentence(cases({("ss_cold", 0.45), ("ff_hot", 0.55)}))


def write_run(base, share, applied, clock_share):
    folder = base / "ss_cold_0.45" / "spec" / "ramp" / "ss_cold_clk_high_0.45"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"title\n.param vdd={VDD}\n.param clk_high=0.5\n"
                                   f".param vdd={VDD}\n.param clk_high={applied}\n")
    table = capture_table([0] * 10)
    table["v(clk)"] = square(table["time"], 0.0, clock_share)
    write_wrdata(folder / "ramp.txt", table)
    (folder / "post.log").write_text("codes_seen = 16\ncode_reversals = 0\n")
    return folder


def test_case_is_read_and_checked(tmp_path):
    write_run(tmp_path, 0.45, 0.45, 0.45)
    case = read_case(tmp_path, "ss_cold", 0.45)
    assert case.error == "" and case.holds
    assert case.measured == pytest.approx(0.45, abs=0.003)


def test_a_clock_that_did_not_follow_the_parameter_fails(tmp_path):
    write_run(tmp_path, 0.45, 0.45, 0.5)
    case = read_case(tmp_path, "ss_cold", 0.45)
    assert "high 50.00%" in case.error and not case.holds


def test_a_deck_left_at_the_default_fails(tmp_path):
    write_run(tmp_path, 0.45, 0.5, 0.45)
    assert "clk_high = 0.5, not 0.45" in read_case(tmp_path, "ss_cold", 0.45).error


def test_missing_run_is_recorded_as_a_failure(tmp_path):
    case = read_case(tmp_path, "ff_hot", 0.55)
    assert "ff_hot_0.55 is missing" in case.error
    write_report(tmp_path / "clock_duty.rst", [case], "abc1234")
    text = (tmp_path / "clock_duty.rst").read_text()
    assert "commit abc1234" in text and "not measured" in text and "ff_hot_0.55 is missing" in text
