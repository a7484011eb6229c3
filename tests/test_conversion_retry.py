import subprocess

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


def fake_ngspice(stalls, calls):
    """Stands in for ngspice: stalls on the first runs, then writes an ideal conversion."""
    def run(command, cwd, stdout, stderr, timeout):
        deck = (cwd / "run.sp").read_text()
        calls.append([line for line in deck.splitlines() if line.startswith("tran")][0])
        if len(calls) <= stalls:
            stdout.write("doAnalyses: TRAN:  Timestep too small; time = 1.7e-05\n")
        else:
            write_run(cwd / "conversion.txt", synthetic_run(0.25))
            stdout.write("No. of Data Rows : 100\n")
        return subprocess.CompletedProcess(command, 0)
    return run


CORNER = dict(vdd=1.2, vrefp=1.0, vrefn=0.2, vcm=0.6, ibias=1e-6)


def test_stalled_run_is_tried_again_with_another_step(signoff_env, monkeypatch):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "run", fake_ngspice(1, calls))
    r = conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env)
    assert r["estimate"] == pytest.approx(0.25, abs=0.7e-3)
    assert [c.split()[1] for c in calls] == ["20n", "13n"]


def test_every_step_stalling_fails(signoff_env, monkeypatch):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "run", fake_ngspice(3, calls))
    with pytest.raises(measure.MeasureError):
        conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env)
    assert len(calls) == 3


def test_other_error_is_not_retried(signoff_env, monkeypatch):
    calls = []

    def broken(command, cwd, stdout, stderr, timeout):
        calls.append(command)
        stdout.write("Error: unknown subckt: xadc\n")
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(conversion.subprocess, "run", broken)
    with pytest.raises(measure.MeasureError):
        conversion.run_case("case", 0.25, "fast", True, CORNER, signoff_env)
    assert len(calls) == 1


def test_power_bench_prints_its_figures(signoff_env, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(conversion.subprocess, "run", fake_ngspice(0, calls))
    for name, value in dict(SIGNOFF_VDD="1.2", SIGNOFF_VREFP="1.0", SIGNOFF_VREFN="0.2",
                            SIGNOFF_VCM="0.6", SIGNOFF_IBIAS="1e-6").items():
        monkeypatch.setenv(name, value)
    conversion.bench_power()
    out = capsys.readouterr().out
    assert "current_ratio = 1.0000" in out
    assert "power_uw = " in out
    assert len(calls) == 2
