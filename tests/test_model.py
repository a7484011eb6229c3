"""The real-number model around the real controller: known codes, gains, noise seeds, bad files."""

import numpy as np
import pytest

from dolmen import blockruns, model
from dolmen.model import ModelError

IDEAL = "tests/cases/model_ideal.params"


def with_params(tmp_path, **changes):
    params = dict(blockruns.read_params(IDEAL), **changes)
    path = tmp_path / "changed.params"
    blockruns.write_params(params, path, "test parameters")
    return path


def test_ideal_loop_gives_the_exact_codes(tmp_path):
    # 0.96 D / (M (M + 1) / 2) reproduces each input that is a whole number of code steps
    result = model.run(IDEAL, [("fast", 0.25), ("fast", -0.7), ("slow", 0.79), ("fast", 0.0)], tmp_path)
    assert result["codes"] == [2150, -6020, 108072, 0]
    assert 0.3 < result["x1_peak"] < 0.44 and 0.2 < result["x2_peak"] < 0.37


def test_estimates_follow_the_input_at_both_speeds(tmp_path):
    inputs = [-0.79, -0.31, 0.123, 0.6]
    for speed, step in (("fast", 0.96 / 8256), ("slow", 0.96 / 131328)):
        codes = model.run(IDEAL, [(speed, vin) for vin in inputs], tmp_path / speed)["codes"]
        values = model.estimates(codes, speed, 0.96)
        assert np.max(np.abs(values - inputs)) < 6 * step


def test_a_doubled_dac_gain_halves_the_estimate(tmp_path):
    path = with_params(tmp_path, a1_dac=0.5, a1_dac3=0.5, a1_dac2=0.5, a1_dac1=0.5)
    codes = model.run(path, [("fast", 0.4)], tmp_path / "run")["codes"]
    assert model.estimates(codes, "fast", 0.96)[0] == pytest.approx(0.2, abs=1e-3)


def test_dac_gain_of_each_slice_count_acts_with_the_schedule(tmp_path):
    ideal = model.run(IDEAL, [("fast", 0.4), ("fast", -0.4)], tmp_path / "ideal")["codes"]
    moved = {}
    for name in ("a1_dac3", "a1_dac1"):
        path = with_params(tmp_path, **{name: 0.26})
        on = model.run(path, [("fast", 0.4), ("fast", -0.4)], tmp_path / f"{name}_on")["codes"]
        off = model.run(path, [("fast", 0.4), ("fast", -0.4)], tmp_path / f"{name}_off", slicing=False)["codes"]
        assert off == ideal
        # more DAC charge reads the input smaller, on either side
        assert abs(on[0]) < abs(ideal[0]) and abs(on[1]) < abs(ideal[1])
        moved[name] = ideal[0] - on[0]
    # three slices are on in earlier cycles than one, where CoI2 weighs the decisions more
    assert moved["a1_dac3"] > 2 * moved["a1_dac1"] > 0


def test_input_offset_moves_every_estimate(tmp_path):
    path = with_params(tmp_path, int1_offset_v=5e-3)
    values = model.estimates(model.run(path, [("slow", -0.5), ("slow", 0.5)], tmp_path / "run")["codes"], "slow", 0.96)
    assert values == pytest.approx([-0.495, 0.505], abs=2e-5)


def test_glitch_acts_only_with_the_schedule(tmp_path):
    path = with_params(tmp_path, int1_glitch3_v=5e-3, int1_glitch2_v=5e-3, int1_glitch1_v=5e-3)
    on = model.run(path, [("fast", 0.3)], tmp_path / "on", slicing=True)["codes"][0]
    off = model.run(path, [("fast", 0.3)], tmp_path / "off", slicing=False)["codes"][0]
    ideal = model.run(IDEAL, [("fast", 0.3)], tmp_path / "ideal")["codes"][0]
    assert off == ideal
    assert on != ideal


def test_noise_is_seeded(tmp_path):
    path = with_params(tmp_path, int1_noise_v=2e-3)
    runs = [model.run(path, [("fast", 0.1)] * 6, tmp_path / f"seed{seed}", seed=seed)["codes"] for seed in (1, 1, 2)]
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert len(set(runs[0])) > 1


def test_sndr_of_the_ideal_loop(tmp_path):
    slow, _ = model.sndr(IDEAL, "slow", tmp_path / "slow")
    fast, _ = model.sndr(IDEAL, "fast", tmp_path / "fast")
    # quantization alone: about 0.03 mV steps at M = 512 and 0.23 mV at M = 128
    assert slow > 90 > fast > 60


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.run(tmp_path / "none.params", [("fast", 0.1)], tmp_path / "a")
    bad = tmp_path / "bad.params"
    bad.write_text(open(IDEAL).read().replace("a2 = 0.2", "a2 = 0.2\na2 = 0.3"))
    with pytest.raises(ModelError):
        model.run(bad, [("fast", 0.1)], tmp_path / "b")
    bad.write_text(open(IDEAL).read().replace("a2 = 0.2", ""))
    with pytest.raises(ModelError):
        model.run(bad, [("fast", 0.1)], tmp_path / "c")


def test_feed_through_reaches_the_next_stages_only(tmp_path):
    # the feed-through moves what int2 and the adder take, not the integrated state of int1:
    # the bits move, while the estimate moves only through int2's sum of the feed (0.5 mV here)
    path = with_params(tmp_path, int1_feed=-0.05)
    fed = model.run(path, [("slow", 0.6)], tmp_path / "fed", bits=True)
    ideal = model.run(IDEAL, [("slow", 0.6)], tmp_path / "ideal", bits=True)
    assert fed["bits"] != ideal["bits"]
    assert model.estimates(fed["codes"], "slow", 0.96)[0] == pytest.approx(0.6, abs=1e-3)
