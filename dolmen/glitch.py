"""int1_glitch under signoff: benches/int1_glitch.sp for one corner and seed, tried with each
output step in turn until a run goes through."""

import os
import re
import subprocess
import sys
from pathlib import Path

from dolmen import blockruns, kit
from dolmen.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "int1_glitch.sp"
TRAN = "tran 2n 10.29u 0 20n"
STEPS = ["20n", "13n", "7n"]
FIGURES = ("held_drift_mv", "held_max_mv", "move3_mv", "move2_mv", "move1_mv", "glitch_mv")


def deck(header, netlist, step="20n"):
    """The bench with the corner's models and cells ahead of it and the given output step."""
    text = BENCH.read_text()
    if text.count(TRAN) != 2:
        raise MeasureError(f"{BENCH} should hold '{TRAN}' twice")
    text = text.replace(TRAN, TRAN.replace(" 20n", f" {step}")).replace("$ROOT", str(ROOT))
    text = blockruns.extracted_names(text, Path(netlist).read_text())
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def outcome(log_text):
    """('ran', figures), ('stopped', line) or ('failed', line) for one run's log."""
    lines = log_text.splitlines()
    stopped = [line.strip() for line in lines if "timestep too small" in line.lower()]
    if stopped:
        return "stopped", stopped[0]
    errors = [line.strip() for line in lines if line.lower().startswith(("error", "fatal"))]
    if errors:
        return "failed", errors[0]
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return "failed", f"{match.group(1)} is not a number: {match.group(2)!r}"
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return "failed", f"no {', '.join(missing)} in the log"
    return "ran", figures


def run(workdir, header, netlist, init_text, steps=STEPS, simulate=None):
    """Figures of the first try that goes through, with 'tries' the number of runs it took."""
    simulate = simulate or _ngspice
    for attempt, step in enumerate(steps):
        folder = Path(workdir) / f"try{attempt}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(init_text)
        (folder / "run.sp").write_text(deck(header, netlist, step))
        returncode = simulate(folder)
        state, result = outcome((folder / "run.log").read_text())
        if state == "ran" and returncode != 0:
            state, result = "failed", f"exit {returncode}"
        if state == "failed":
            raise MeasureError(f"ngspice failed ({result}), see {folder / 'run.log'}")
        if state == "ran":
            return dict(result, tries=attempt + 1)
        print(f"{result} with a {step} output step", file=sys.stderr)
    raise MeasureError(f"every try stopped with 'timestep too small' ({', '.join(steps)} output steps)")


def _ngspice(folder):
    with open(folder / "run.log", "w") as log:
        return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run under signoff")
    try:
        figures = run(workdir, header, netlist, kit.run_spiceinit_text(workdir))
    except (MeasureError, blockruns.BlockRunError) as error:
        raise SystemExit(f"int1_glitch: {error}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"tries = {figures['tries']}")


if __name__ == "__main__":
    main()
