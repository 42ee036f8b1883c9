import numpy as np
import pytest

from measure.codes import LATENCY_EDGES, captured_codes, gray_to_binary, read_capture
from measure.common import MeasureError

VDD = 1.8
PERIOD = 2.5e-9


def gray(value):
    return value ^ (value >> 1)


def square(time, first_rise, high_fraction):
    phase = ((time - first_rise) / PERIOD) % 1.0
    return np.where((time >= first_rise) & (phase < high_fraction), VDD, 0.0)


def capture_table(codes, dclk_offset=0.35e-9):
    """CLK high for the first half of each period; DCLK rising dclk_offset after each CLK fall.

    Conversion n is sampled on CLK falling at (n + 0.5) PERIOD, its hold ends at (n + 1) PERIOD,
    and its Gray code appears at the receiver just after the LATENCY_EDGES-th DCLK rising edge
    after that.
    """
    time = np.arange(0, (len(codes) + 6) * PERIOD, 10e-12)
    table = {"time": time, "v(clk)": square(time, 0.0, 0.5),
             "v(dclk)": square(time, 0.5 * PERIOD + dclk_offset, 0.5)}
    for bit in range(4):
        table[f"v(q{bit})"] = np.zeros_like(time)
    for n, code in enumerate(codes):
        first = (n + 0.5) * PERIOD + dclk_offset
        if first <= (n + 1) * PERIOD:
            first += PERIOD
        edge = first + (LATENCY_EDGES - 1) * PERIOD
        window = (time > edge + 0.2e-9) & (time <= edge + PERIOD + 0.2e-9)
        for bit in range(4):
            if (gray(code) >> bit) & 1:
                table[f"v(q{bit})"][window] = VDD
    return table


def test_gray_round_trip():
    assert [gray_to_binary(gray(k)) for k in range(16)] == list(range(16))
    assert gray_to_binary(0b1000) == 15
    assert gray_to_binary(0b0011) == 2


def test_codes_come_back_in_order():
    codes = [0, 5, 15, 7, 8, 1]
    samples, found = captured_codes(capture_table(codes), VDD, len(codes))
    assert list(found) == codes
    assert samples[1] == pytest.approx(1.5 * PERIOD, abs=1e-11)


@pytest.mark.parametrize("offset", [0.05e-9, 1.3e-9, 2.4e-9])
def test_codes_follow_dclk_phase(offset):
    # DCLK just after CLK falls, just after it rises, or just before it falls again
    codes = [3, 12, 6, 9]
    _, found = captured_codes(capture_table(codes, dclk_offset=offset), VDD, len(codes))
    assert list(found) == codes


def test_code_one_edge_off_is_read_wrong():
    codes = [3, 12, 6, 9]
    table = capture_table(codes)
    for bit in range(4):
        table[f"v(q{bit})"] = np.roll(table[f"v(q{bit})"], int(PERIOD / 10e-12))
    _, found = captured_codes(table, VDD, len(codes))
    assert list(found) != codes


def test_short_record_fails():
    table = capture_table([1, 2, 3])
    with pytest.raises(MeasureError):
        captured_codes(table, VDD, 10)


def test_missing_bit_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(clk) v(dclk) v(q0) v(q1) v(q2)\n0 0 0 0 0 0\n")
    with pytest.raises(MeasureError, match="no column v\\(q3\\)"):
        read_capture(path)
