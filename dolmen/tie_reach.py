"""Reach of the substrate ties: how far each part of N+ active in the substrate lies from a P+ tie.

The kit's latch-up rule LU.b bounds this distance for any portion of N+ active. Its deck only
asks whether a whole shape touches the widened ties, so a long NMOS with a tie at one end
passes there, and we measure the distance point by point instead.
"""

import argparse
import json
import math
import os
import sys

import numpy as np

from dolmen.measure import MeasureError

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
STEP = 0.05  # um between sample points, so a figure is at most 0.036 um low


def kit_limit(pdk_root=None):
    """LU.b distance in um, from the kit's own rule values."""
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", RULES)
    try:
        with open(path) as handle:
            value = json.load(handle)["drc_rules"]["LU_b"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"LU.b value not read from {path}: {error}") from None
    return float(value)


def boxes(region, dbu, what):
    """Axis-aligned boxes in um that tile a Manhattan region."""
    import klayout.db as db

    out = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not part.is_box():
                raise MeasureError(f"{what}: a part that is not a rectangle near {part.bbox()}")
            box = part.bbox()
            out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(out, dtype=float).reshape(-1, 4)


def layers(path, top=None):
    """N+ active in the substrate and the P+ ties there, as boxes in um."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: not read ({error})") from None
    if top:
        if not layout.has_cell(top):
            raise MeasureError(f"{path}: no cell {top}")
        cell = layout.cell(top)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise MeasureError(f"{path}: {len(tops)} top cells, name one")
        cell = layout.cell(tops[0])

    def shapes(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    active = shapes(ACTIV)
    if active.is_empty():
        raise MeasureError(f"{path}: no Activ in {cell.name}")
    substrate = db.Region(cell.bbox()) - shapes(NWELL) - shapes(PWELL_BLOCK)
    n_plus = (active - shapes(PSD) - shapes(NSD_BLOCK)) & substrate
    ties = (active & shapes(PSD)) & substrate
    dbu = layout.dbu
    return boxes(n_plus, dbu, "N+ active"), boxes(ties, dbu, "P+ tie")


def distance_to_boxes(points, ties):
    """Distance from each point to the nearest tie box."""
    dx = np.maximum(np.maximum(ties[None, :, 0] - points[:, None, 0], points[:, None, 0] - ties[None, :, 2]), 0.0)
    dy = np.maximum(np.maximum(ties[None, :, 1] - points[:, None, 1], points[:, None, 1] - ties[None, :, 3]), 0.0)
    return np.sqrt(dx * dx + dy * dy).min(axis=1)


def reach(n_plus, ties, step=STEP):
    """Worst distance of each N+ box, with its place: rows of (distance, x, y)."""
    n_plus = np.asarray(n_plus, dtype=float).reshape(-1, 4)
    ties = np.asarray(ties, dtype=float).reshape(-1, 4)
    if len(n_plus) == 0:
        raise MeasureError("no N+ active in the substrate")
    if len(ties) == 0:
        raise MeasureError("no P+ tie in the substrate")
    if not (np.all(np.isfinite(n_plus)) and np.all(np.isfinite(ties))):
        raise MeasureError("a box that is not finite")
    rows = []
    for x0, y0, x1, y1 in n_plus:
        if x1 <= x0 or y1 <= y0:
            raise MeasureError(f"empty box {x0, y0, x1, y1}")
        xs = np.linspace(x0, x1, int(math.ceil((x1 - x0) / step)) + 1)
        ys = np.linspace(y0, y1, int(math.ceil((y1 - y0) / step)) + 1)
        grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)

        # ties within reach of the box's far corner, to keep the arrays small
        centre = np.array([[(x0 + x1) / 2, (y0 + y1) / 2]])
        gap = distance_to_boxes(centre, ties)[0]
        bound = gap + math.hypot(x1 - x0, y1 - y0)
        dx = np.maximum(np.maximum(ties[:, 0] - centre[0, 0], centre[0, 0] - ties[:, 2]), 0.0)
        dy = np.maximum(np.maximum(ties[:, 1] - centre[0, 1], centre[0, 1] - ties[:, 3]), 0.0)
        near = ties[np.hypot(dx, dy) <= bound]

        distance = distance_to_boxes(grid, near)
        worst = int(np.argmax(distance))
        rows.append((float(distance[worst]), float(grid[worst, 0]), float(grid[worst, 1])))
    return rows


def report(path, top=None, limit=None):
    limit = kit_limit() if limit is None else limit
    n_plus, ties = layers(path, top)
    rows = reach(n_plus, ties)
    beyond = sorted((row for row in rows if row[0] > limit), reverse=True)
    worst = max(rows)
    lines = [f"layout = {path}",
             f"n_plus_boxes = {len(n_plus)}",
             f"ties = {len(ties)}",
             f"limit_um = {limit:g}",
             f"worst_um = {worst[0]:.3f} at ({worst[1]:.3f}, {worst[2]:.3f})",
             f"beyond = {len(beyond)}"]
    lines += [f"  {distance:.3f} um at ({x:.3f}, {y:.3f})" for distance, x, y in beyond]
    return lines, len(beyond)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Distance from N+ active in the substrate to the nearest P+ tie")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--limit", type=float, default=None, help="um, default the kit's LU.b value")
    args = parser.parse_args(argv)
    try:
        lines, beyond = report(args.gds, args.top, args.limit)
    except MeasureError as error:
        print(f"tie reach: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if beyond else 0


if __name__ == "__main__":
    sys.exit(main())
