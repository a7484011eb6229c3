import math

import pytest

from sizing import slice_weights


def test_ktc_of_four_slices_is_that_of_one_picofarad():
    # (14/3) kT (Cs + Cd)/Cs^2 with Cs = 1 pF and Cd = 0.2 pF at 300 K
    ktc, _ = slice_weights.cycle_noise(4, 300.0, 1e-9)
    assert ktc == pytest.approx(math.sqrt(14 / 3 * 1.380649e-23 * 300 * 1.2e-12 / 1e-24) * 1e6, rel=1e-9)
    assert ktc == pytest.approx(152.3, abs=0.1)


def test_fewer_slices_raise_ktc_power_as_one_over_s():
    four, _ = slice_weights.cycle_noise(4, 300.0, 1.0)
    one, _ = slice_weights.cycle_noise(1, 300.0, 1.0)
    assert (one / four) ** 2 == pytest.approx(4.0, rel=1e-9)


def test_noise_at_x_is_referred_with_the_noise_gain():
    ktc, total = slice_weights.cycle_noise(2, 300.0, 100.0)
    assert total ** 2 == pytest.approx(ktc ** 2 + 120.0 ** 2, rel=1e-9)


@pytest.mark.parametrize("arguments", [(0, 300.0, 100.0), (2, 0.0, 100.0), (2, 300.0, -1.0),
                                       (2, float("nan"), 100.0)])
def test_impossible_inputs_fail(arguments):
    with pytest.raises(ValueError):
        slice_weights.cycle_noise(*arguments)


def test_figure_is_read_once():
    assert slice_weights.figure("x\ncurrent_ua = 15.5891\n", "current_ua") == 15.5891
    for log in ("", "current_ua = 1\ncurrent_ua = 2\n", "current_ua = -3\n", "current_ua = nan\n",
                "current_ua = 15.5891 uA\n"):
        with pytest.raises(RuntimeError):
            slice_weights.figure(log, "current_ua")
