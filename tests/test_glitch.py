import pytest

from dolmen import glitch
from dolmen.measure import MeasureError

GOOD = """Circuit: int1_glitch
held_drift_mv = 5E-07
held_max_mv = 132.37
tries_unused = 3
move3_mv = 1.4869
move2_mv = 5.62686
move1_mv = 9.4329
glitch_mv = 9.4329
"""
STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 8.28583e-06, timestep = 2.5e-20: trouble with node \"refp\"\n"


def test_figures_of_a_run_that_went_through():
    state, figures = glitch.outcome(GOOD)
    assert state == "ran"
    assert figures["glitch_mv"] == pytest.approx(9.4329)
    assert figures["move3_mv"] == pytest.approx(1.4869)
    assert figures["held_max_mv"] == pytest.approx(132.37)
    assert "tries_unused" not in figures


def test_stop_error_and_garbled_logs():
    assert glitch.outcome(STOPPED + GOOD)[0] == "stopped"
    assert glitch.outcome("Error: no such vector a2\n" + GOOD)[0] == "failed"
    state, line = glitch.outcome(GOOD.replace("glitch_mv = 9.4329", "glitch_mv = "))
    assert (state, line) == ("failed", "no glitch_mv in the log")
    assert glitch.outcome(GOOD.replace("move2_mv = 5.62686", "move2_mv = nine"))[0] == "failed"
    assert glitch.outcome("")[0] == "failed"


def fake(logs, codes=None):
    calls = []

    def simulate(folder):
        calls.append(folder.name)
        (folder / "run.log").write_text(logs[len(calls) - 1])
        return (codes or [0] * len(logs))[len(calls) - 1]
    return simulate, calls


def netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt int1 a b\n.ends\n")
    return str(header), str(cells)


def test_second_step_after_a_stop(tmp_path):
    simulate, calls = fake([STOPPED, GOOD.replace("9.4329", "9.1406")])
    figures = glitch.run(tmp_path / "run", *netlist(tmp_path), "set num_threads=1\n", simulate=simulate)
    assert calls == ["try0", "try1"]
    assert figures["tries"] == 2
    assert figures["glitch_mv"] == pytest.approx(9.1406)
    deck = (tmp_path / "run" / "try1" / "run.sp").read_text()
    assert deck.count("tran 2n 10.29u 0 13n") == 2 and "0 20n" not in deck
    assert "$ROOT" not in deck
    assert deck.splitlines()[1] == f".include {tmp_path / 'header.spice'}"


def test_first_step_that_goes_through_counts(tmp_path):
    simulate, calls = fake([GOOD, STOPPED])
    figures = glitch.run(tmp_path / "run", *netlist(tmp_path), "", simulate=simulate)
    assert (calls, figures["tries"]) == (["try0"], 1)


def test_every_step_stopped_or_a_crash_fails(tmp_path):
    simulate, _ = fake([STOPPED] * 3)
    with pytest.raises(MeasureError, match="every try stopped"):
        glitch.run(tmp_path / "a", *netlist(tmp_path), "", simulate=simulate)
    simulate, _ = fake([GOOD], codes=[1])
    with pytest.raises(MeasureError, match="exit 1"):
        glitch.run(tmp_path / "b", *netlist(tmp_path), "", simulate=simulate)
    simulate, calls = fake(["Error: unknown subckt int2\n", GOOD])
    with pytest.raises(MeasureError, match="unknown subckt"):
        glitch.run(tmp_path / "c", *netlist(tmp_path), "", simulate=simulate)
    assert calls == ["try0"]


def test_bench_without_its_tran_lines_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.sp"
    bench.write_text("int1_glitch\n.control\ntran 2n 10.29u 0 20n\n.endc\n")
    monkeypatch.setattr(glitch, "BENCH", bench)
    with pytest.raises(MeasureError, match="twice"):
        glitch.deck(*netlist(tmp_path))
