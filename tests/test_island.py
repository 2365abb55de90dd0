import klayout.db as db
import pytest

from iclevelshift.draw import DBU
from iclevelshift.gds import load_cell_module
from iclevelshift.kit import LAYERS
from iclevelshift.template import load_template

# HAND FIGURES, um
WELL_SPACE = 1.80               # NW.b1, NWells on different nets
TIE_SPACE = 0.24                # NW.f, NWell to a substrate tie
OVERHANG = 0.30                 # widest kit NWell past a side edge
MIDDLE_BAND = (1.595, 5.965)    # where a side neighbour's NWell can be
HEIGHT = 7.56                   # two rows
TAP_REACH = 0.15                # outer tap Activ from its rail line
SIDE_INSET = 2.10               # OVERHANG + WELL_SPACE
RAIL_INSET = 0.39               # TAP_REACH + TIE_SPACE
STEP = 0.005                    # one grid step


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module", params=["lsup_x1", "lsupprot_x1"])
def drawn(template, request):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(request.param)
    shapes = load_cell_module(request.param).draw(layout, cell, template)
    return layout, cell, shapes


# HELPERS

def nm(value):
    return round(value * 1000)


def box_nm(box):
    return tuple(nm(value) for value in box)


def closer_than(first, second, limit):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy < nm(limit) ** 2


def island_problems(island, vdd_well, width):
    """The island against the hand figures; names each limit it breaks."""
    x1, y1, x2, y2 = box_nm(island)
    found = []
    if closer_than(box_nm(island), box_nm(vdd_well), WELL_SPACE):
        found.append("VDD well")
    if y1 < nm(MIDDLE_BAND[1]) and y2 > nm(MIDDLE_BAND[0]):
        if x1 < nm(SIDE_INSET):
            found.append("left edge")
        if nm(width) - x2 < nm(SIDE_INSET):
            found.append("right edge")
    if y1 < nm(RAIL_INSET):
        found.append("bottom tap")
    if nm(HEIGHT) - y2 < nm(RAIL_INSET):
        found.append("top tap")
    return found


def layer_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def dbox(box):
    return db.Box(*box_nm(box))


def stray_wells(wells, island, vdd_well):
    """Merged NWell pieces, other than the island's and the VDD well's, closer than NW.b1 to the island."""
    island_piece = db.Region([piece for piece in wells.each() if piece.bbox().overlaps(dbox(island))])
    assert island_piece.count() == 1
    found = []
    for piece in wells.each():
        if piece.bbox().overlaps(dbox(island)) or piece.bbox() == dbox(vdd_well):
            continue
        if not db.Region(piece).separation_check(island_piece, nm(WELL_SPACE)).is_empty():
            found.append(piece)
    return found


def moved(box, dx=0.0, dy=0.0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


# RULE FIGURES

def test_template_matches_hand_figures(template, drawn):
    width = drawn[2]["width"]
    assert template.well_space == pytest.approx(WELL_SPACE)
    assert template.tie_space == pytest.approx(TIE_SPACE)
    assert template.kit.well_overhang_widest.value == pytest.approx(OVERHANG)
    assert template.middle_band_widest == pytest.approx(MIDDLE_BAND)
    assert 2 * template.row_height == pytest.approx(HEIGHT)
    assert template.tap_half_height == pytest.approx(TAP_REACH)
    window = template.island_window(width)
    assert (window.left, window.bottom, window.right, window.top) == pytest.approx(
        (SIDE_INSET, RAIL_INSET, width - SIDE_INSET, HEIGHT - RAIL_INSET))


def test_outer_taps_reach(drawn):
    layout, cell, _ = drawn
    activ = layer_region(layout, cell, "Activ")
    bottom = [piece.bbox() for piece in activ.each() if piece.bbox().bottom < 0 < piece.bbox().top]
    top = [piece.bbox() for piece in activ.each() if piece.bbox().bottom < nm(HEIGHT) < piece.bbox().top]
    assert [box.top for box in bottom] == [nm(TAP_REACH)]
    assert [box.bottom for box in top] == [nm(HEIGHT - TAP_REACH)]


# DRAWN ISLAND

def test_island_by_hand(drawn):
    shapes = drawn[2]
    x1, y1, x2, y2 = shapes["island"]
    width = shapes["width"]
    assert y1 < MIDDLE_BAND[1] and y2 > MIDDLE_BAND[0]
    assert nm(x1) >= nm(SIDE_INSET)
    assert nm(width - x2) >= nm(SIDE_INSET)
    assert nm(y1 - TAP_REACH) >= nm(TIE_SPACE)
    assert nm(HEIGHT - TAP_REACH - y2) >= nm(TIE_SPACE)
    assert not closer_than(box_nm(shapes["island"]), box_nm(shapes["vdd_well"]), WELL_SPACE)
    assert island_problems(shapes["island"], shapes["vdd_well"], width) == []


def test_island_by_template(template, drawn):
    shapes = drawn[2]
    assert template.island_violations(db.DBox(*shapes["island"]), shapes["width"]) == []


def test_drawn_nwell(template, drawn):
    layout, cell, shapes = drawn
    wells = layer_region(layout, cell, "NWell")
    assert stray_wells(wells, shapes["island"], shapes["vdd_well"]) == []

    # The VDDH tap's NWell joins the island, so the merged piece is checked as well as the drawn box.
    island_piece = [piece.bbox() for piece in wells.each() if piece.bbox().overlaps(dbox(shapes["island"]))]
    [outline] = island_piece
    merged = (outline.left * DBU, outline.bottom * DBU, outline.right * DBU, outline.top * DBU)
    assert island_problems(merged, shapes["vdd_well"], shapes["width"]) == []
    assert template.island_violations(db.DBox(*merged), shapes["width"]) == []
    vdd_piece = db.Region([piece for piece in wells.each() if piece.bbox() == dbox(shapes["vdd_well"])])
    assert vdd_piece.count() == 1
    assert vdd_piece.separation_check(db.Region(outline), nm(WELL_SPACE)).is_empty()


def test_stray_nwell_just_inside_limit(drawn):
    layout, cell, shapes = drawn
    x1, y1, x2, y2 = shapes["island"]
    wells = layer_region(layout, cell, "NWell")
    for gap, expected in ((WELL_SPACE, 0), (WELL_SPACE - STEP, 1)):
        stray = db.Region(dbox((x2 + gap, y1, x2 + gap + 0.50, y1 + 0.50)))
        assert len(stray_wells((wells + stray).merged(), shapes["island"], shapes["vdd_well"])) == expected


# JUST PAST EACH LIMIT
# Each case moves the island to the limit and then one step further. The template knows the neighbours and
# the taps but not the cell's own VDD well, which only the hand check covers.

def to_vdd_well(island, shapes, past):
    return moved(island, dx=shapes["vdd_well"][2] + WELL_SPACE - past - island[0])


def to_right_edge(island, shapes, past):
    return moved(island, dx=shapes["width"] - SIDE_INSET + past - island[2])


def to_bottom_tap(island, shapes, past):
    return moved(island, dy=RAIL_INSET - past - island[1])


def to_top_tap(island, shapes, past):
    return moved(island, dy=HEIGHT - RAIL_INSET + past - island[3])


CASES = [
    (to_vdd_well, "VDD well", None),
    (to_right_edge, "right edge", "right neighbour's"),
    (to_bottom_tap, "bottom tap", "VSS tap at the bottom rail"),
    (to_top_tap, "top tap", "VSS tap at the top rail"),
]


@pytest.mark.parametrize("move, hand, rule", CASES, ids=[case[1] for case in CASES])
def test_island_at_limit(template, drawn, move, hand, rule):
    shapes = drawn[2]
    island = move(shapes["island"], shapes, 0.0)
    assert island_problems(island, shapes["vdd_well"], shapes["width"]) == []
    assert template.island_violations(db.DBox(*island), shapes["width"]) == []


@pytest.mark.parametrize("move, hand, rule", CASES, ids=[case[1] for case in CASES])
def test_island_past_limit(template, drawn, move, hand, rule):
    shapes = drawn[2]
    island = move(shapes["island"], shapes, STEP)
    assert island_problems(island, shapes["vdd_well"], shapes["width"]) == [hand]
    found = template.island_violations(db.DBox(*island), shapes["width"])
    if rule is None:
        assert found == []
    else:
        assert found and all(rule in line for line in found)


def test_island_past_left_edge(template, drawn):
    # Moving left also nears the VDD well, so both limits are broken.
    shapes = drawn[2]
    island = moved(shapes["island"], dx=SIDE_INSET - STEP - shapes["island"][0])
    assert island_problems(island, shapes["vdd_well"], shapes["width"]) == ["VDD well", "left edge"]
    found = template.island_violations(db.DBox(*island), shapes["width"])
    assert found and all("left neighbour's" in line for line in found)
