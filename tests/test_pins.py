import klayout.db as db
import pytest

from iclevelshift.gds import build
from iclevelshift.kit import LAYERS
from iclevelshift.pins import PinError, pin_access, pin_access_violations
from iclevelshift.template import load_template


def cell_with(pin_box, others=(), label=(None, None), width=2.88):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def add(name, box):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))

    add("prBoundary", (0, 0, width, 3.78))
    add("Metal1", pin_box)
    add("Metal1.pin", pin_box)
    for box in others:
        add("Metal1", box)
    x, y = label
    if x is None:
        x, y = (pin_box[0] + pin_box[2]) / 2, (pin_box[1] + pin_box[3]) / 2
    cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText("A", db.DTrans(x, y)))
    return layout, cell


# WIDTH

def test_pin_at_width_passes():
    layout, cell = cell_with((1.0, 1.0, 1.33, 1.26), others=[(0.80, 1.0, 0.82, 1.26), (1.51, 1.0, 1.6, 1.26)])
    assert pin_access(layout, cell, "A").ok


def test_pin_one_step_narrow_with_little_room_fails():
    layout, cell = cell_with((1.0, 1.0, 1.325, 1.26), others=[(0.70, 1.0, 0.82, 1.26), (1.62, 1.0, 1.7, 1.26)])
    access = pin_access(layout, cell, "A")
    assert access.width == pytest.approx(0.325)
    assert access.free == pytest.approx(0.295)
    assert not access.ok
    assert pin_access_violations(layout, cell, ["A"])


# FREE METAL1 BESIDE

@pytest.mark.parametrize("left, right", [(0.30, 0.18), (0.18, 0.30)])
def test_narrow_pin_with_room_on_either_side_passes(left, right):
    layout, cell = cell_with((1.0, 1.0, 1.26, 1.26),
                             others=[(0.5, 1.0, 1.0 - left, 1.26), (1.26 + right, 1.0, 1.9, 1.26)])
    access = pin_access(layout, cell, "A")
    assert access.free == pytest.approx(0.30)
    assert access.ok


@pytest.mark.parametrize("left, right", [(0.295, 0.18), (0.18, 0.295)])
def test_narrow_pin_just_short_of_room_fails(left, right):
    layout, cell = cell_with((1.0, 1.0, 1.26, 1.26),
                             others=[(0.5, 1.0, 1.0 - left, 1.26), (1.26 + right, 1.0, 1.9, 1.26)])
    assert not pin_access(layout, cell, "A").ok


def test_cell_edge_limits_the_free_space():
    layout, cell = cell_with((0.25, 1.0, 0.51, 1.26), others=[(0.69, 1.0, 0.8, 1.26)], width=2.88)
    access = pin_access(layout, cell, "A")
    assert access.free == pytest.approx(0.25)
    assert not access.ok


def test_metal_beside_but_off_the_pin_height_is_free():
    layout, cell = cell_with((1.0, 1.0, 1.26, 1.26), others=[(0.5, 1.5, 0.98, 1.8), (1.44, 1.0, 1.9, 1.26)])
    assert pin_access(layout, cell, "A").free == pytest.approx(1.0)


# MISSING OR BROKEN INPUT

def test_missing_label_fails():
    layout, cell = cell_with((1.0, 1.0, 1.4, 1.26))
    with pytest.raises(PinError, match="port B has no label"):
        pin_access(layout, cell, "B")


def test_label_off_the_pin_fails():
    layout, cell = cell_with((1.0, 1.0, 1.4, 1.26), label=(2.0, 2.0))
    with pytest.raises(PinError, match="label A at 2.000, 2.000 on Metal1.text touches no Metal1.pin shape"):
        pin_access(layout, cell, "A")


def test_pin_too_short_for_a_via_fails():
    layout, cell = cell_with((1.0, 1.0, 1.4, 1.205))
    with pytest.raises(PinError, match="no rectangle"):
        pin_access(layout, cell, "A")


# LIBRARY CELLS

def test_isoand_x1_inputs_are_reachable():
    layout, cell = build("isoand_x1", load_template())
    assert pin_access_violations(layout, cell, ["A", "ISO"]) == []


def test_pin_on_metal2_only_is_not_judged_here():
    layout, cell = cell_with((1.0, 1.0, 1.4, 1.26), label=(0.1, 0.1))
    for name in ("Metal2", "Metal2.pin"):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(2.0, 1.0, 2.4, 1.26))
    cell.shapes(layout.layer(*LAYERS["Metal2.text"])).insert(db.DText("B", db.DTrans(2.2, 1.1)))
    with pytest.raises(PinError, match="pin B has no Metal1 pin shape"):
        pin_access(layout, cell, "B")
