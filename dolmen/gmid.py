"""Look-ups in the gm/ID tables that dolmen.sweep writes."""

from functools import lru_cache
from pathlib import Path

import numpy as np

from dolmen import kit

TABLES = kit.ROOT / "build" / "tables"


@lru_cache(maxsize=None)
def _load(kind, corner, tables=None):
    path = Path(tables or TABLES) / f"{kind}_{corner}.npz"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run 'make tables'")
    return dict(np.load(path))


def curves(corner, device, length, vds=0.6, tables=None):
    """Per-um quantities against VGS for one length and VDS, interpolated in L."""
    t = _load("mos", corner, tables)
    ops = list(t["ops"])
    lengths = t["lengths"]
    j = int(np.argmin(np.abs(t["vds"] - vds)))
    data = t[device][:, j]
    if length < lengths[0] or length > lengths[-1]:
        raise ValueError(f"length {length} um outside the table ({lengths[0]} to {lengths[-1]})")
    k = np.searchsorted(lengths, length)
    if lengths[k] == length:
        row = data[k]
    else:
        # log-linear in L between neighbours
        f = (np.log(length) - np.log(lengths[k - 1])) / (np.log(lengths[k]) - np.log(lengths[k - 1]))
        row = np.exp((1 - f) * np.log(np.abs(data[k - 1]) + 1e-30) + f * np.log(np.abs(data[k]) + 1e-30))
    width = float(t["width"])
    out = {op: row[:, ops.index(op)] for op in ops}
    out["vgs"] = t["vgs"]
    out["gm_id"] = out["gm"] / np.maximum(out["ids"], 1e-30)
    out["id_w"] = out["ids"] / width
    out["cgg_w"] = out["cgg"] / width
    out["gds_id"] = out["gds"] / np.maximum(out["ids"], 1e-30)
    out["ft"] = out["gm"] / (2 * np.pi * np.maximum(out["cgg"], 1e-30))
    return out


def at_gm_id(corner, device, length, gm_id, vds=0.6, tables=None):
    """Operating point (per um of width) where gm/ID equals gm_id."""
    c = curves(corner, device, length, vds, tables)
    valid = c["ids"] > 1e-13
    g = c["gm_id"][valid]
    order = np.argsort(g)
    if not (g.min() <= gm_id <= g.max()):
        raise ValueError(f"gm/ID {gm_id} outside {g.min():.1f} to {g.max():.1f} for {device} L={length}")
    pick = {}
    for key in ("vgs", "id_w", "cgg_w", "gds_id", "ft", "vth"):
        pick[key] = float(np.interp(gm_id, g[order], c[key][valid][order]))
    pick["gm_id"] = gm_id
    return pick


def ron(corner, device, length, vin, tables=None):
    """On-resistance of a 1 um wide switch (ohm) at the switched voltage vin."""
    t = _load("ron", corner, tables)
    k = int(np.argmin(np.abs(t["lengths"] - length)))
    return float(np.interp(vin, t["vin"], t[device][k]))
