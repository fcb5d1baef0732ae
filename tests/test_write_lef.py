"""Block LEF from GDS"""

import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "write_lef.py"


def block(path, west=(0, 4, 1, 5), label=(0.5, 4.5), origin=(0, 0)):
    """Draw a 20 x 10 um cell with a met2 pin, a met3 supply pin and met1 in a subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    inner = layout.create_cell("inner")
    x, y = origin

    def box(cell, layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, 20)).insert(db.DBox(x + x1, y + y1, x + x2, y + y2))

    def text(layer, name, tx, ty):
        top.shapes(layout.layer(layer, 5)).insert(db.DText(name, db.DTrans(x + tx, y + ty)))

    # Draw the outline, the pins and the inner metal
    top.shapes(layout.layer(235, 4)).insert(db.DBox(x, y, x + 20, y + 10))
    box(top, 69, *west)
    text(69, "OUT", *label)
    box(top, 70, 9, 9, 10, 10)
    box(top, 70, 10, 9, 11, 10)
    text(70, "VDD", 10, 9.5)
    box(inner, 68, 5, 3, 8, 6)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def run(gds, lef, *options):
    command = [sys.executable, str(SCRIPT), str(gds), str(lef), "--cell", "block",
               "--outputs", "OUT", "--power", "VDD", *options]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    print(result.stdout, result.stderr)
    return result


def rectangles(text):
    found = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", text)
    return [tuple(float(value) for value in corners) for corners in found]


def area(rectangle):
    x1, y1, x2, y2 = rectangle
    return max(0.0, x2 - x1) * max(0.0, y2 - y1)


def overlap(first, second):
    return area((max(first[0], second[0]), max(first[1], second[1]),
                 min(first[2], second[2]), min(first[3], second[3])))


def test_known_macro(tmp_path):
    result = run(block(tmp_path / "block.gds"), tmp_path / "block.lef")
    assert result.returncode == 0
    assert "2 pins, obstructions on met1 met2 met3" in result.stdout
    lef = (tmp_path / "block.lef").read_text()

    # Check the header and the size
    assert re.search(r"^  SIZE 20 BY 10 ;$", lef, re.M)
    assert "  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN block 0 0 ;" in lef
    assert "SITE" not in lef and lef.rstrip().endswith("END LIBRARY")

    # Check each pin
    pins = dict(re.findall(r"  PIN (\S+)\n(.*?)\n  END \1", lef, re.S))
    assert re.findall(r"DIRECTION (\S+) ;\s+USE (\S+) ;", pins["OUT"]) == [("OUTPUT", "SIGNAL")]
    assert re.findall(r"DIRECTION (\S+) ;\s+USE (\S+) ;", pins["VDD"]) == [("INOUT", "POWER")]
    assert "LAYER met2" in pins["OUT"] and rectangles(pins["OUT"]) == [(0, 4, 1, 5)]
    assert "LAYER met3" in pins["VDD"] and rectangles(pins["VDD"]) == [(9, 9, 11, 10)]

    # Check that the obstructions leave out exactly the pins
    obstructions = dict(re.findall(r"    LAYER (\S+) ;\n((?:      RECT .*\n)+)", lef.split("  OBS\n")[1]))
    assert sorted(obstructions) == ["met1", "met2", "met3"]
    assert rectangles(obstructions["met1"]) == [(0, 0, 20, 10)]
    for metal, pin, pin_area in (("met2", (0, 4, 1, 5), 1), ("met3", (9, 9, 11, 10), 2)):
        pieces = rectangles(obstructions[metal])
        assert sum(area(piece) for piece in pieces) == pytest.approx(200 - pin_area)
        assert all(overlap(piece, pin) == 0 for piece in pieces)


@pytest.mark.parametrize("drawing, message", [
    ({"west": (3, 4, 4, 5), "label": (3.5, 4.5)}, "OUT .* edge"),
    ({"label": (5, 5)}, "OUT has no met2"),
    ({"origin": (1, 0)}, "lower-left"),
])
def test_bad_layout_fails(tmp_path, drawing, message):
    result = run(block(tmp_path / "block.gds", **drawing), tmp_path / "block.lef")
    assert result.returncode == 1
    assert re.search(message, result.stderr)
    assert not (tmp_path / "block.lef").exists()


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    for gds in (tmp_path / "missing.gds", garbled):
        result = run(gds, tmp_path / "block.lef")
        assert result.returncode != 0 and "cannot read" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run(block(tmp_path / "block.gds"), tmp_path / "block.lef", "--cell", "nocell")
    assert result.returncode == 1 and "no cell nocell" in result.stderr
