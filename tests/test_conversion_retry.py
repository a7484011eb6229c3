import re
import subprocess
import threading

import numpy as np
import pytest

from dolmen import conversion, measure
from tests.test_conversion import synthetic_run


def write_run(path, run):
    names = list(run)
    rows = np.column_stack([run[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def fake_ngspice(stalling_steps, calls, error=False, commands=None):
    """Stands in for ngspice: runs with a listed output step stop, the others write an ideal conversion."""
    lock = threading.Lock()
    commands = [] if commands is None else commands

    class Run:
        def __init__(self, command, cwd, stdout, stderr):
            deck = (cwd / "run.sp").read_text()
            step = [line for line in deck.splitlines() if line.startswith("tran")][0].split()[1]
            with lock:
                calls.append(step)
                commands.append((step, command))
            self.returncode = 1 if error else 0
            if error:
                stdout.write("Error: unknown subckt: xadc\n")
            elif step in stalling_steps:
                stdout.write("doAnalyses: TRAN:  Timestep too small; time = 1.7e-05\n")
            else:
                write_run(cwd / "conversion.txt", synthetic_run(0.25))
                stdout.write("No. of Data Rows : 100\n")
            stdout.flush()

        def wait(self, timeout=None):
            return self.returncode

        def poll(self):
            return self.returncode

    return Run


CORNER = dict(vdd=1.2, vrefp=1.0, vrefn=0.2, vcm=0.6, ibias=1e-6)


def test_deck_carries_the_case():
    text = conversion.deck(-0.7, "slow", False, "/models/header.spice", "/models/cells.spice")
    assert ".param vin=-0.7 speed=1 slicing=0" in text
    assert conversion.OPTION_LINE in text
    tight = conversion.deck(0.25, "fast", True, "/h", "/c", options="reltol=1e-4 rshunt=1e11")
    assert ".option reltol=1e-4 rshunt=1e11" in tight and conversion.OPTION_LINE not in tight
    assert ".include /models/header.spice" in text.splitlines()[1]
    assert "$ROOT" not in text
    assert "ctrl.vvp" in text and ".include" not in text.split("ctrl.vvp")[0].splitlines()[-1]


def test_first_try_that_runs_counts(signoff_env, monkeypatch):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "Popen", fake_ngspice({"20n"}, calls))
    r = conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env)
    assert r["estimate"] == pytest.approx(0.25, abs=0.7e-3)
    assert r["tries"] == 2
    assert calls == ["20n", "13n"]


def test_run_without_stop_is_one_try(signoff_env, monkeypatch):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "Popen", fake_ngspice(set(), calls))
    assert conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env)["tries"] == 1
    assert calls == ["20n"]


def test_raced_tries_prefer_the_earliest_step(signoff_env, monkeypatch):
    calls = []
    commands = []
    monkeypatch.setattr(conversion.subprocess, "Popen", fake_ngspice({"20n"}, calls, commands=commands))
    r = conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env, niceness=5, race=2)
    assert r["tries"] == 2
    assert sorted(calls) == ["13n", "20n"]
    niceness = {step: command[2] for step, command in commands}
    assert niceness == {"20n": "5", "13n": str(conversion.BACKUP_NICENESS)}


def test_every_step_stalling_fails(signoff_env, monkeypatch):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "Popen", fake_ngspice({"20n", "13n", "7n"}, calls))
    with pytest.raises(measure.MeasureError):
        conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env)
    assert len(calls) == 3


def test_other_error_is_not_retried(signoff_env, monkeypatch):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "Popen", fake_ngspice(set(), calls, error=True))
    with pytest.raises(measure.MeasureError):
        conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env)
    assert len(calls) == 1


def test_power_bench_prints_its_figures(signoff_env, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "Popen", fake_ngspice(set(), calls))
    for name, value in dict(SIGNOFF_VDD="1.2", SIGNOFF_VREFP="1.0", SIGNOFF_VREFN="0.2",
                            SIGNOFF_VCM="0.6", SIGNOFF_IBIAS="1e-6").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(conversion, "controller_power_uw", lambda workdir: 7.5)
    conversion.bench_power()
    out = capsys.readouterr().out
    assert "current_ratio = 1.0000" in out
    analog = float(re.search(r"^analog_power_uw = ([0-9.]+)$", out, re.M).group(1))
    total = float(re.search(r"^power_uw = ([0-9.]+)$", out, re.M).group(1))
    assert "ctrl_power_uw = 7.500" in out
    assert abs(total - analog - 7.5) < 2e-3
    assert "tries = 1" in out
    # each of the two conversions races its first two output steps
    assert sorted(calls) == ["13n", "13n", "20n", "20n"]


class FakeRun:
    def __init__(self, outputs):
        self.outputs = list(outputs)

    def __call__(self, command, **kwargs):
        code, text = self.outputs.pop(0)
        return subprocess.CompletedProcess(command, code, stdout=text, stderr="")


def test_controller_power_is_read_from_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion.subprocess, "run", FakeRun([(0, "violations = 0\n"),
                                                             (0, "dout = 2150\nctrl_power_uw = 7.832\n")]))
    assert conversion.controller_power_uw(tmp_path) == pytest.approx(7.832)
    assert (tmp_path / "ctrl_power.log").read_text().endswith("ctrl_power_uw = 7.832\n")


@pytest.mark.parametrize("outputs", [
    [(1, "flow stopped\n")],
    [(0, ""), (1, "ctrl_power: the netlist gave dout 2151\n")],
    [(0, ""), (0, "dout = 2150\n")],
    [(0, ""), (0, "ctrl_power_uw = 7.8\nctrl_power_uw = 7.9\n")],
])
def test_controller_power_fails_without_one_figure(tmp_path, monkeypatch, outputs):
    monkeypatch.setattr(conversion.subprocess, "run", FakeRun(outputs))
    with pytest.raises(measure.MeasureError):
        conversion.controller_power_uw(tmp_path)
