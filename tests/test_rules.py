import klayout.db as db
import pytest
from measure import figures, run as run_script

ACTIVE, PSD, NWELL, METAL2 = (1, 0), (14, 0), (31, 0), (10, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x):
    return [(ACTIVE, (x, 0, x + 1, 1)), (PSD, (x - 0.03, -0.03, x + 1.03, 1.03))]


def run(path):
    return run_script("rules.py", path)


@pytest.mark.parametrize("gap, distance", [(15, 15.0), (25, 25.0)])
def test_tie_distance(tmp_path, gap, distance):
    path = write(tmp_path / "tie.gds", [(ACTIVE, (0, 0, 1, 1))] + tie(gap))
    assert figures(run(path))["tie_distance_um"] == pytest.approx(distance, abs=0.05)


@pytest.mark.parametrize("first, second", [(-5, 0), (0, -5)])
def test_farthest_active_is_taken(tmp_path, first, second):
    shapes = [(ACTIVE, (first, 0, first + 1, 1)), (ACTIVE, (second, 3, second + 1, 4))] + tie(10)
    assert figures(run(write(tmp_path / "two.gds", shapes)))["tie_distance_um"] == pytest.approx(15.0, abs=0.05)


def test_active_in_a_well_is_left_out(tmp_path):
    shapes = [(ACTIVE, (0, 0, 1, 1)), (ACTIVE, (-40, 0, -39, 1)), (NWELL, (-41, -1, -38, 2))] + tie(5)
    assert figures(run(write(tmp_path / "well.gds", shapes)))["tie_distance_um"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("width, space, count", [(0.5, 0.20, 1), (0.5, 0.30, 0), (0.2, 0.22, 0)])
def test_wide_spacing(tmp_path, width, space, count):
    lines = [(METAL2, (0, 0, 3, width)), (METAL2, (0, width + space, 3, 2 * width + space))]
    path = write(tmp_path / "lines.gds", [(ACTIVE, (0, 5, 1, 6))] + tie(2) + lines)
    assert figures(run(path))["wide_spacing_violations"] == count


def test_missing_layout_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\x00\x01\x02" * 10)
    assert run(path).returncode != 0


def test_layout_without_ties_fails(tmp_path):
    assert run(write(tmp_path / "bare.gds", [(ACTIVE, (0, 0, 1, 1))])).returncode != 0
