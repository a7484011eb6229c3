"""Device cells from the IHP SG13G2 PCells, written to one GDS for gdstk."""
import os
import sys
import tempfile

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as kdb  # noqa: E402

# PCell text and heat markers carry no connectivity. The NWell tie's own nBuLay is dropped
# too: merged with the buried layer that the DRC deck grows under a wide NWell, it leaves
# slivers under 1 um (NBL.a), and Magic reads it as a deep NWell.
DROPPED = {(63, 0), (51, 0), (32, 0)}


def _library():
    if not kdb.Technology.has_technology("sg13g2"):
        tech = kdb.Technology.create_technology("sg13g2")
        tech.load(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyt"))
    # The library writes its preprocessed modules under fixed names in the temporary folder and
    # deletes them, so two builds at once (planted faults) delete each other's files. Each
    # build gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="sg13g2-pcells-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = None
    return kdb.Library.library_by_name("SG13_dev")


def write_devices(requests, path):
    """Make each (name, pcell, parameters) once, in order, and write them as plain cells."""
    _library()
    work = kdb.Layout()
    work.dbu = 0.001
    out = kdb.Layout()
    out.dbu = 0.001
    for name, pcell, params in requests:
        proxy = work.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            raise RuntimeError(f"PCell {pcell} {params} was not made")
        cell = out.create_cell(name)
        for index in work.layer_indexes():
            info = work.get_info(index)
            if (info.layer, info.datatype) in DROPPED:
                continue
            shapes = proxy.shapes(index)
            if shapes.is_empty():
                continue
            target = out.layer(info.layer, info.datatype)
            for shape in shapes.each():
                if not shape.is_text():
                    cell.shapes(target).insert(shape)
    out.write(path)
