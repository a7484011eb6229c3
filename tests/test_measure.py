import math

import numpy as np
import pytest

from dolmen import measure


def ideal_bits(u, m, vref=0.96):
    """Second-order CIFF loop with ideal blocks."""
    x1 = x2 = 0.0
    bits = []
    for _ in range(m):
        v = 1 if u + 8 * x1 + 20 * x2 > 0 else -1
        bits.append(1 if v > 0 else 0)
        x2 += 0.2 * x1
        x1 += 0.25 * (u - v * vref)
    return bits


def test_coi2_weights_and_code():
    assert list(measure.coi2_weights(3)) == [3, 2, 1]
    # v = +1, -1, +1 gives 3 - 2 + 1
    assert measure.coi2_code([1, 0, 1], 3) == 2
    # order matters: the early cycle weighs most
    assert measure.coi2_code([1, 0, 0], 3) == 3 - 2 - 1
    assert measure.coi2_code([0, 0, 1], 3) == -3 - 2 + 1


def test_full_scale_codes():
    m = 128
    assert measure.coi2_code([1] * m, m) == m * (m + 1) // 2
    assert measure.estimate(m * (m + 1) // 2, m, 0.96) == pytest.approx(0.96)
    assert measure.estimate(-(m * (m + 1) // 2), m, 0.96) == pytest.approx(-0.96)


@pytest.mark.parametrize("u", [-0.7, -0.25, 0.25, 0.7, 0.79])
@pytest.mark.parametrize("m", [128, 512])
def test_ideal_loop_decodes_within_quantization(u, m):
    code = measure.coi2_code(ideal_bits(u, m), m)
    error = abs(measure.estimate(code, m, 0.96) - u)
    # worst ideal quantisation error is 0.67 mV at M = 128
    assert error < (0.7e-3 if m == 128 else 0.1e-3)


def test_estimate_sign_follows_input():
    m = 128
    low = measure.estimate(measure.coi2_code(ideal_bits(-0.5, m), m), m, 0.96)
    high = measure.estimate(measure.coi2_code(ideal_bits(0.5, m), m), m, 0.96)
    assert low == pytest.approx(-0.5, abs=1e-3)
    assert high == pytest.approx(0.5, abs=1e-3)


def test_reference():
    assert measure.reference(1.0, 0.2) == pytest.approx(0.96)
    with pytest.raises(measure.MeasureError):
        measure.reference(0.2, 1.0)


def test_twos_complement():
    assert measure.twos_complement([1, 0, 0]) == 1
    assert measure.twos_complement([1, 1, 1]) == -1
    assert measure.twos_complement([0, 0, 1]) == -4
    bits = [(8256 >> i) & 1 for i in range(19)]
    assert measure.twos_complement(bits) == 8256
    bits = [((-8256) >> i) & 1 for i in range(19)]
    assert measure.twos_complement(bits) == -8256


def test_logic_levels():
    assert list(measure.logic_levels([0.01, 1.19, 0.1], 1.2)) == [0, 1, 0]
    with pytest.raises(measure.MeasureError):
        measure.logic_levels([0.6], 1.2)


def test_code_error_picks_worst_in_both_orders():
    inputs = [-0.7, 0.7]
    assert measure.code_error_pct(inputs, [-0.7016, 0.7008]) == pytest.approx(0.1)
    assert measure.code_error_pct(inputs, [-0.7008, 0.7016]) == pytest.approx(0.1)
    # a factor of 2 in the error shows
    assert measure.code_error_pct([0.0], [0.0032]) == pytest.approx(0.2)


def test_inl_known_bow():
    inputs = np.array([-0.7, -0.25, 0.25, 0.7])
    # straight line with gain and offset errors: no INL
    assert measure.inl_pct(inputs, 1.01 * inputs + 0.003) == pytest.approx(0.0, abs=1e-9)
    # one point 1.6 mV high: residual after the fit is 0.75 of it at the inner point
    bumped = inputs.copy()
    bumped[1] += 1.6e-3
    value = measure.inl_pct(inputs, bumped)
    slope, offset = np.polyfit(inputs, bumped, 1)
    expected = np.max(np.abs(bumped - slope * inputs - offset)) / 1.6 * 100
    assert value == pytest.approx(expected)
    assert 0.05 < value < 0.1
    # the same bump on another point in the other order gives the same size
    other = inputs.copy()
    other[2] -= 1.6e-3
    assert measure.inl_pct(inputs, other) == pytest.approx(value)


def test_mean_over_known_waveform():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    i = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.mean_over(t, i, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.mean_over(t, i, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, i, 0.0, 4.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over([0, 2, 1], [0, 0, 0], 0, 1)


def test_current_ratio_and_power():
    assert measure.current_ratio(12.0, 20.0) == pytest.approx(0.6)
    assert measure.current_ratio(20.0, 12.0) == pytest.approx(20 / 12)
    with pytest.raises(measure.MeasureError):
        measure.current_ratio(1.0, 0.0)
    assert measure.power_uw({"VDD1": (1.2, 19.0), "VREFP": (1.0, 2.0)}) == pytest.approx(24.8)
    with pytest.raises(measure.MeasureError):
        measure.power_uw({})


@pytest.mark.parametrize("garbled", [[], ["x", 1], [1, float("nan")], [[1, 0], [0, 1]]])
def test_garbled_inputs_fail(garbled):
    with pytest.raises(measure.MeasureError):
        measure.code_error_pct(garbled, garbled)


def test_bits_must_be_decisions():
    with pytest.raises(measure.MeasureError):
        measure.coi2_code([1, 0, 2], 3)
    with pytest.raises(measure.MeasureError):
        measure.coi2_code([1, 0], 3)
    with pytest.raises(measure.MeasureError):
        measure.estimate(10 ** 6, 128, 0.96)
