"""Block-run fits: known loops recovered, the glitch's sign and cycle, garbled inputs fail."""

import re

import numpy as np
import pytest

from dolmen import blockruns
from dolmen.blockruns import BlockRunError, LEAVE_CYCLES

VREF = 0.96
TRUE = dict(pole=0.9985, a_in=0.2480, a_dac=0.2510, offset=0.8e-3, sq=2e-3, feed=-3.8e-3,
            p2=0.9990, a2=0.1970, off2=-0.5e-3, wu=0.031, w1=0.245, w2=0.61, c=0.2e-3)


def synthetic(true, glitches=None, dacs=None):
    """Readings of the loop equations for the deck's stimulus; glitches add to x1 when a slice
    leaves, and dacs gives the DAC gain with 3, 2 and 1 slices on."""
    u, v = blockruns.stimulus(VREF)
    spans = blockruns.slice_spans(len(u))
    x1, x2 = [0.0], [0.0]
    for k in range(len(u)):
        count = next(n for n, (first, last) in spans.items() if first <= k < last)
        dac = dacs[count] if dacs and count in dacs else true["a_dac"]
        e = true["a_in"] * (u[k] + true["offset"]) - dac * v[k] * VREF
        step = e * (1 - true["sq"] * abs(e))
        for slice_, cycle in LEAVE_CYCLES.items():
            if glitches and cycle == k:
                step += glitches[slice_]
        x1.append(true["pole"] * x1[-1] + step)
    x1 = np.array(x1) + true["feed"] * np.append(u, u[-1])
    x2 = [0.0]
    for k in range(len(u)):
        x2.append(true["p2"] * x2[-1] + true["a2"] * (x1[k] + true["off2"]))
    x2 = np.array(x2)
    total = true["wu"] * np.append(u, u[-1]) + true["w1"] * x1 + true["w2"] * x2 + true["c"]
    return u, v, dict(x1=x1, x2=x2, sum=total)


def test_stimulus_is_the_ideal_loop():
    u, v = blockruns.stimulus(VREF)
    assert len(u) == len(v) == 16
    assert set(v) == {-1.0, 1.0}
    # the input at +0.7 V first: the first decision is +1 and the bits balance the input
    assert u[0] == 0.7 and v[0] == 1.0
    assert np.mean(v[:4]) > 0 > np.mean(v[-4:])


def test_fit_recovers_a_known_loop():
    u, v, kept = synthetic(TRUE)
    _, _, leaving = synthetic(TRUE, {3: 1.5e-3, 2: -0.7e-3, 1: 0.2e-3})
    params, residuals = blockruns.fit(kept, leaving, u, v, VREF, 27.0)
    assert params["int1_pole"] == pytest.approx(TRUE["pole"], abs=1e-6)
    assert params["a1_in"] == pytest.approx(TRUE["a_in"], rel=1e-5)
    assert params["a1_dac"] == pytest.approx(TRUE["a_dac"], rel=1e-5)
    assert params["int1_offset_v"] == pytest.approx(TRUE["offset"], abs=1e-6)
    assert params["int1_settle_sq"] == pytest.approx(TRUE["sq"], rel=1e-3)
    assert params["int1_feed"] == pytest.approx(TRUE["feed"], abs=1e-7)
    assert params["a2"] == pytest.approx(TRUE["a2"], rel=1e-6)
    assert params["int2_pole"] == pytest.approx(TRUE["p2"], abs=1e-6)
    assert params["int2_offset_v"] == pytest.approx(TRUE["off2"], abs=1e-7)
    assert params["adder_u"] == pytest.approx(TRUE["wu"], rel=1e-6)
    assert params["adder_x1"] == pytest.approx(TRUE["w1"], rel=1e-6)
    assert params["adder_x2"] == pytest.approx(TRUE["w2"], rel=1e-6)
    assert params["comp_offset_v"] == pytest.approx(TRUE["c"], abs=1e-8)
    # each glitch in its own slice, with its sign
    assert params["int1_glitch3_v"] == pytest.approx(1.5e-3, abs=1e-9)
    assert params["int1_glitch2_v"] == pytest.approx(-0.7e-3, abs=1e-9)
    assert params["int1_glitch1_v"] == pytest.approx(0.2e-3, abs=1e-9)
    for name in ("a1_dac3", "a1_dac2", "a1_dac1"):
        assert params[name] == pytest.approx(TRUE["a_dac"], rel=1e-6)
    assert max(residuals.values()) < 1e-9


def test_dac_gain_of_each_slice_count_and_the_glitches_apart():
    dacs = {3: 0.2535, 2: 0.2498, 1: 0.2470}
    glitches = {3: 1.5e-3, 2: -0.7e-3, 1: 0.2e-3}
    u, v, kept = synthetic(TRUE)
    _, _, leaving = synthetic(TRUE, glitches, dacs)
    params, _ = blockruns.fit(kept, leaving, u, v, VREF, 27.0)
    assert params["a1_dac"] == pytest.approx(TRUE["a_dac"], rel=1e-5)
    assert params["a1_dac3"] == pytest.approx(dacs[3], rel=1e-5)
    assert params["a1_dac2"] == pytest.approx(dacs[2], rel=1e-5)
    assert params["a1_dac1"] == pytest.approx(dacs[1], rel=1e-5)
    for slice_, value in glitches.items():
        assert params[f"int1_glitch{slice_}_v"] == pytest.approx(value, abs=1e-8)


def test_slice_spans_follow_the_switch_offs():
    assert blockruns.slice_spans(16) == {4: (0, 5), 3: (5, 9), 2: (9, 13), 1: (13, 16)}
    with pytest.raises(BlockRunError):
        blockruns.slice_spans(12)


def test_input_and_dac_gains_are_not_swapped():
    swapped = dict(TRUE, a_in=TRUE["a_dac"] * 0.9, a_dac=TRUE["a_in"])
    u, v, kept = synthetic(swapped)
    params, _ = blockruns.fit(kept, kept, u, v, VREF, 27.0)
    assert params["a1_in"] == pytest.approx(swapped["a_in"], rel=1e-5)
    assert params["a1_dac"] == pytest.approx(swapped["a_dac"], rel=1e-5)
    assert params["int1_glitch3_v"] == 0


def test_noise_follows_temperature():
    u, v, kept = synthetic(TRUE)
    cold, _ = blockruns.fit(kept, kept, u, v, VREF, 0.0)
    hot, _ = blockruns.fit(kept, kept, u, v, VREF, 70.0)
    # 14/3 kT (Cs + Cd) / Cs^2 with Cs = 1 pF, Cd = 0.2 pF: 152 uV at 27 C
    assert cold["int1_noise_v"] == pytest.approx(152.3e-6 * np.sqrt(273.15 / 300.15), rel=2e-3)
    assert hot["int1_noise_v"] / cold["int1_noise_v"] == pytest.approx(np.sqrt(343.15 / 273.15), rel=1e-6)


def test_short_or_broken_readings_fail():
    u, v, kept = synthetic(TRUE)
    short = {name: values[:-1] for name, values in kept.items()}
    with pytest.raises(BlockRunError):
        blockruns.fit(short, short, u, v, VREF, 27.0)
    broken = dict(kept, x2=np.where(np.arange(len(kept["x2"])) == 3, np.nan, kept["x2"]))
    with pytest.raises(BlockRunError):
        blockruns.fit(broken, broken, u, v, VREF, 27.0)


def test_read_blocks(tmp_path):
    times = blockruns.read_times(2)
    path = tmp_path / "blocks.txt"
    t = np.linspace(0, times[-1] + 1e-8, 50)
    path.write_text("time x1 x2 sum\n" + "\n".join(f"{a} {2 * a} {3 * a} {4 * a}" for a in t))
    values = blockruns.read_blocks(path, times)
    assert values["x2"] == pytest.approx(3 * times)
    with pytest.raises(BlockRunError):
        blockruns.read_blocks(tmp_path / "none.txt", times)
    path.write_text("time x1 x2\n" + "\n".join(f"{a} {a} {a}" for a in t))
    with pytest.raises(BlockRunError):
        blockruns.read_blocks(path, times)
    path.write_text("time x1 x2 sum\n0 0 0 0\n1e-6 0 0 0\n")
    with pytest.raises(BlockRunError):
        blockruns.read_blocks(path, times)


def test_parameter_file_round_trip_and_garbled(tmp_path):
    params = blockruns.read_params("tests/cases/model_ideal.params")
    assert params["a1_in"] == 0.25 and params["adder_x2"] == 20.0
    blockruns.write_params(params, tmp_path / "p.params", "test")
    assert blockruns.read_params(tmp_path / "p.params") == params
    text = (tmp_path / "p.params").read_text()
    for bad in (text.replace("a2 =", "a3 ="), text.replace("a2 = ", "a2 = x"),
                text + "a2 = 0.2\n", text.replace("vref_v", "# vref_v"), text.replace("a2 = ", "a2 ")):
        (tmp_path / "bad.params").write_text(bad)
        with pytest.raises(BlockRunError):
            blockruns.read_params(tmp_path / "bad.params")
    with pytest.raises(BlockRunError):
        blockruns.write_params(dict(params, a2=float("nan")), tmp_path / "nan.params", "test")


def _extracted_netlist(tmp_path):
    """A stand-in for the extracted int1: every flat net name that the deck probes."""
    template = blockruns.TEMPLATE.read_text()
    names = {f"{a}_{b}" for a, b in re.findall(r"xdut\.(xs\d)\.(\w+)", template)}
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n" + "\n".join(f"* net {name}" for name in sorted(names | {"xs0_mq"})) + "\n")
    return path


def test_trtol_and_klu_only_on_the_extracted_int1(tmp_path):
    u, v = blockruns.stimulus(VREF)
    corner = dict(vdd=1.2, vcm=0.6)
    extracted = blockruns.deck(1, u, v, corner, "/h.spice", _extracted_netlist(tmp_path))
    schematic = blockruns.deck(1, u, v, corner, "/h.spice", tmp_path / "cells.spice", int1_schematic=True)
    assert f"{blockruns.OPTION_LINE} trtol=30 klu" in extracted.splitlines()
    assert blockruns.OPTION_LINE in schematic.splitlines()
    assert not [line for line in schematic.splitlines()
                if line.startswith(".option") and ("klu" in line or "trtol" in line)]


def test_deck_without_its_option_line_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "loop_open.sp"
    garbled.write_text(blockruns.TEMPLATE.read_text().replace(blockruns.OPTION_LINE, ".option reltol=1e-3"))
    monkeypatch.setattr(blockruns, "TEMPLATE", garbled)
    u, v = blockruns.stimulus(VREF)
    with pytest.raises(BlockRunError):
        blockruns.deck(1, u, v, dict(vdd=1.2, vcm=0.6), "/h.spice", _extracted_netlist(tmp_path))
