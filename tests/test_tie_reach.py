import klayout.db as klayout_db
import numpy as np
import pytest

from dolmen import tie_reach
from dolmen.measure import MeasureError


def write(path, boxes):
    """GDS with one top cell; boxes are (layer, x0, y0, x1, y1) in um."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(klayout_db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0, y0, x1, y1)]


# an 80 um NMOS with a tie 0.2 um beyond each end
DEVICE = [(ACTIV, 0.0, 0.0, 80.0, 0.15)]
ENDS = tie(-1.0, 0.0, -0.2, 0.8) + tie(80.2, 0.0, 81.0, 0.8)


def test_middle_of_long_device_is_half_its_length_away(tmp_path):
    lines, beyond = tie_reach.report(write(tmp_path / "a.gds", DEVICE + ENDS), limit=20.0)
    assert "worst_um = 40.200 at (40.000," in "\n".join(lines)
    assert beyond == 1


def test_one_tie_gives_the_far_end(tmp_path):
    gds = write(tmp_path / "a.gds", DEVICE + tie(-1.0, 0.0, -0.2, 0.8))
    rows = tie_reach.reach(*tie_reach.layers(gds))
    assert max(rows)[0] == pytest.approx(80.2, abs=1e-6)
    assert max(rows)[1] == pytest.approx(80.0)


def test_ties_across_the_channel_bring_it_within_reach(tmp_path):
    facing = [box for x in range(0, 81, 12) for box in tie(x, 5.0, x + 0.78, 5.78)]
    lines, beyond = tie_reach.report(write(tmp_path / "a.gds", DEVICE + ENDS + facing), limit=20.0)
    assert beyond == 0
    worst = float(lines[4].split()[2])
    assert worst == pytest.approx(7.515, abs=0.04)  # halfway between two facing ties, 5 um below them


def test_well_parts_are_neither_device_nor_tie(tmp_path):
    # P+ in NWell is a PMOS, not a tie, and N+ in NWell is a well tap, not a substrate device
    well = [(NWELL, 30.0, -3.0, 50.0, 3.0)] + tie(39.0, 1.0, 41.0, 2.0) + [(ACTIV, 45.0, 1.0, 46.0, 2.0)]
    lines, _ = tie_reach.report(write(tmp_path / "a.gds", DEVICE + ENDS + well), limit=20.0)
    text = "\n".join(lines)
    assert "n_plus_boxes = 2" in text  # the device, cut in two by the well
    assert "ties = 2" in text
    worst = float(lines[4].split()[2])
    assert worst == pytest.approx(30.2, abs=0.01)  # from the well's edge at x = 30


def test_distance_is_euclidean():
    ties = [[3.0, 4.0, 5.0, 6.0]]
    points = [[0.0, 0.0], [10.0, 0.0], [4.0, 5.0], [4.0, 0.0]]
    distances = tie_reach.distance_to_boxes(np.array(points), np.array(ties))
    assert distances == pytest.approx([5.0, 6.4031, 0.0, 4.0], abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    near = [0.0, 0.0, 2.0, 0.15]
    far = [0.0, 30.0, 2.0, 30.15]
    ties = [[-1.0, 0.0, -0.5, 0.5]]
    rows = tie_reach.reach([near, far][::order], ties)
    assert max(rows)[0] == pytest.approx(29.755, abs=0.001)  # hypot(2.5, 29.65)
    assert max(rows)[2] == pytest.approx(30.15)
    assert min(rows)[0] == pytest.approx(2.5)


def test_cli_exit_codes(tmp_path, capsys):
    assert tie_reach.main([write(tmp_path / "a.gds", DEVICE + ENDS), "--limit", "41"]) == 0
    assert tie_reach.main([write(tmp_path / "b.gds", DEVICE + ENDS), "--limit", "20"]) == 1
    assert "40.200 um at (40.000," in capsys.readouterr().out
    assert tie_reach.main([str(tmp_path / "missing.gds")]) == 2


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such layout"):
        tie_reach.layers(str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(MeasureError):
        tie_reach.layers(str(garbled))
    with pytest.raises(MeasureError, match="no P\\+ tie"):
        tie_reach.reach(*tie_reach.layers(write(tmp_path / "a.gds", DEVICE)))
    with pytest.raises(MeasureError, match="no cell"):
        tie_reach.layers(write(tmp_path / "b.gds", DEVICE + ENDS), top="int1")
    with pytest.raises(MeasureError):
        tie_reach.reach([[0.0, 0.0, float("nan"), 1.0]], [[2.0, 0.0, 3.0, 1.0]])


def test_limit_comes_from_the_kit(tmp_path):
    assert tie_reach.kit_limit() == 20.0
    with pytest.raises(MeasureError, match="LU.b"):
        tie_reach.kit_limit(str(tmp_path / "nokit"))
