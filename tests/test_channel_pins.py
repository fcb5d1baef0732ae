# Pins of the routed control as the channel reads them

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import channel  # noqa: E402


def control(moved=None, missing=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("control")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 60000, 60000))
    places = {name: ("west", 3.0 * k + 5) for k, name in enumerate(channel.CONTROL_WEST)}
    places.update({name: ("south", 3.0 * k + 5) for k, name in enumerate(channel.CONTROL_SOUTH)})
    places.update({name: ("north", 2.0 * k + 5) for k, name in enumerate(channel.CONTROL_NORTH)})
    if moved:
        places[moved] = ("east", 30.0)
    for name, (side, at) in places.items():
        if name == missing:
            continue
        if side in ("west", "east"):
            x = 0.0 if side == "west" else 59.2
            box, layer = db.DBox(x, at - 0.15, x + 0.8, at + 0.15), "met3"
        else:
            y = 0.0 if side == "south" else 59.515
            box, layer = db.DBox(at - 0.07, y, at + 0.07, y + 0.485), "met2"
        cell.shapes(layout.layer(*channel.PIN[layer])).insert(box)
        centre = box.center()
        cell.shapes(layout.layer(*channel.TEXT[layer])).insert(db.DText(name, centre.x, centre.y))
    return layout, cell


def test_reads_every_pin_on_its_side():
    layout, cell = control()
    pins = channel.control_pins(cell)
    print(f"read {len(pins)} pins")
    assert len(pins) == 24
    layer, box = pins["rst_b"]
    assert layer == "met2" and box.bottom == 0.0
    layer, box = pins["fire"]
    assert layer == "met3" and box.left == 0.0 and abs(box.center().y - 5.0) < 1e-6


@pytest.mark.parametrize("moved, missing, message", [
    ("fire", None, "fire is on the east, not the west"),
    ("count[3]", None, "count\\[3\\] is on the east, not the north"),
    (None, "rst_b", "rst_b is missing"),
])
def test_refuses_a_moved_or_missing_pin(moved, missing, message):
    with pytest.raises(SystemExit, match=message):
        layout, cell = control(moved, missing)
        channel.control_pins(cell)
