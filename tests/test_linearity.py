import numpy as np
import pytest

from measure.linearity import dnl_inl, linearity_ok, rms, terminal_rms, worst

IDEAL = (np.arange(1, 16) - 8) * 0.05


def test_ideal_thresholds_are_linear():
    dnl, inl = dnl_inl(IDEAL)
    assert len(dnl) == 14 and len(inl) == 15
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)


def test_one_high_threshold():
    levels = IDEAL.copy()
    levels[5] += 0.02
    dnl, inl = dnl_inl(levels)
    assert dnl[4] == pytest.approx(0.4)
    assert dnl[5] == pytest.approx(-0.4)
    assert inl[5] == pytest.approx(0.4)
    assert inl[4] == pytest.approx(0)


def test_span_error_is_dnl_not_inl():
    dnl, inl = dnl_inl(IDEAL * 1.1)
    assert np.allclose(dnl, 0.1)
    assert np.allclose(inl, 0)


def test_terminal_line_tilts_with_end_threshold():
    levels = IDEAL.copy()
    levels[-1] += 0.014
    dnl, inl = dnl_inl(levels)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert inl[7] == pytest.approx(-0.14)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([-0.1, 0.3, -0.2]) == 0.3


def test_limits():
    assert linearity_ok(np.array([0.5, -0.2]), np.array([0.6, 0])) == 1
    assert linearity_ok(np.array([0.51, 0]), np.array([0.1])) == 0
    assert linearity_ok(np.array([0.1, 0]), np.array([-0.61])) == 0


def test_rms_figures():
    assert rms([0.003, -0.003]) == pytest.approx(0.003)
    levels = IDEAL.copy()
    levels[7] += 0.004
    assert terminal_rms(levels) == pytest.approx(0.004 / np.sqrt(15))


def test_bad_input_fails():
    with pytest.raises(ValueError):
        dnl_inl([0.0, 0.05])
    with pytest.raises(ValueError):
        dnl_inl([0.0, float("nan"), 0.1])
