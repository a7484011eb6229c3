"""Kit paths, corners and a plain ngspice runner for sizing sweeps."""

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
ROOT = Path(__file__).resolve().parent.parent

# Same corners as the locked limits; the extra tt_hot serves gm sizing at 70 C
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "slow_cold": dict(process="ss", vdd=1.08, temp=0, res="wcs", cap="wcs"),
    "fast_hot": dict(process="ff", vdd=1.32, temp=70, res="bcs", cap="bcs"),
    "tt_hot": dict(process="tt", vdd=1.2, temp=70, res="typ", cap="typ"),
    "slow_hot": dict(process="ss", vdd=1.08, temp=70, res="wcs", cap="wcs"),
}


def run_spiceinit_text(workdir):
    """The .spiceinit that signoff wrote for the run holding workdir, else the kit's lines."""
    for folder in Path(workdir).parents:
        candidate = folder / "spice" / ".spiceinit"
        if candidate.exists():
            return candidate.read_text()
    return spiceinit_text()


def spiceinit_text():
    """ngspice start-up lines with the kit's compiled models named in full."""
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def header(corner):
    c = CORNERS[corner]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, workdir, name="run", timeout=600):
    """Run one ngspice deck in batch mode; raise on any error or time-out."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if l.lower().startswith("error") or "fatal" in l.lower()
           or "timestep too small" in l.lower()]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {path}: {bad[:3] or proc.returncode}")
    return log


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with 'set wr_singlescale'."""
    import numpy as np
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1:
        raise ValueError(f"{path}: expected {columns + 1} columns, found {data.shape[1]}")
    return data
