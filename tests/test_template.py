import json
import re

import klayout.db as db
import pytest

from iclevelshift.kit import LAYERS, MAXIMAL_DECK, RULE_TABLE, STDCELL_LEF, KitError, kit_file
from iclevelshift.template import DIGITAL_CHECKS, load_template

STEP = 0.005                    # one grid step into a violation
ROW = 3.78
WIDTH = 8.64                    # an 18-site two-row cell


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def table():
    return json.loads(kit_file(RULE_TABLE).read_text())["drc_rules"]


# HELPERS

def deck_check(text, name):
    end = text.index(f'.output("{name}"')
    return text.rindex("->", 0, end), text.index("\n", end) + 1


def write_deck(tmp_path, edit):
    text = kit_file(MAXIMAL_DECK).read_text()
    path = tmp_path / "sg13g2_maximal.drc"
    path.write_text(edit(text))
    return path


def write_table(tmp_path, edit):
    table = json.loads(kit_file(RULE_TABLE).read_text())
    edit(table["drc_rules"])
    path = tmp_path / "sg13g2_tech_default.json"
    path.write_text(json.dumps(table))
    return path


def kit_cell(name, bottom=1.75, top=4.17, left=0.24, right=0.24, tap=0.15, height=ROW):
    return dict(name=name, bottom=bottom, top=top, left=left, right=right, tap=tap, height=height)


def write_cells(tmp_path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {name: layout.layer(*LAYERS[name]) for name in ("prBoundary", "NWell", "Activ", "Metal1", "Cont")}
    width = 1.92
    for spec in cells:
        cell = layout.create_cell(spec["name"])

        def add(layer, *box):
            cell.shapes(layers[layer]).insert(db.DBox(*box))

        add("prBoundary", 0, 0, width, spec["height"])
        add("NWell", -spec["left"], spec["bottom"], width + spec["right"], spec["top"])
        for line in (0, spec["height"]):
            add("Activ", 0, line - spec["tap"], width, line + spec["tap"])
            add("Metal1", 0, line - 0.22, width, line + 0.22)
            for x in (0.24, 0.72, 1.20, 1.68):
                add("Cont", x - 0.08, line - 0.08, x + 0.08, line + 0.08)
    path = tmp_path / "cells.gds"
    layout.write(str(path))
    return path


def template_of(tmp_path, cells):
    return load_template(gds=write_cells(tmp_path, cells))


# KIT MEASUREMENTS

def test_kit_measurements(template):
    kit = template.kit
    assert (kit.site_width, kit.row_height) == (0.48, 3.78)
    assert kit.well_bottom_lowest.value == pytest.approx(1.595)
    assert kit.well_bottom_lowest.cells == ("sg13g2_dlhq_1",)
    assert kit.well_bottom_common.value == pytest.approx(1.75)
    assert kit.well_top_highest.value == pytest.approx(4.17)
    assert kit.well_overhang_widest.value == pytest.approx(0.30)
    assert "sg13g2_slgcp_1" in kit.well_overhang_widest.cells
    assert template.tap_half_height == pytest.approx(0.15)
    assert template.rail_half_width == pytest.approx(0.22)
    assert template.tap_contact_offset == pytest.approx(0.24)
    assert template.nwell_one_row.bottom == pytest.approx(1.75)
    assert template.nwell_one_row.top == pytest.approx(4.17)
    assert template.nwell_one_row.overhang == pytest.approx(0.24)


# DERIVED EDGES

def test_thick_oxide_margin(template, table):
    assert (table["TGO_b"], table["TGO_e"]) == (0.27, 0.86)
    assert template.thick_oxide_margin == pytest.approx(max(0.15 + 0.27, 0.86 / 2))
    assert template.thick_oxide_margin == pytest.approx(0.43)
    assert template.thick_oxide_span(1) == pytest.approx((0.43, ROW - 0.43))


def test_island_insets(template, table):
    assert (table["NW_b1"], table["NW_f"]) == (1.8, 0.24)
    assert template.island_side_inset == pytest.approx(0.30 + 1.80)
    assert template.island_rail_inset == pytest.approx(0.15 + 0.24)
    assert template.middle_band == pytest.approx((1.75, 2 * ROW - 1.75))
    assert template.middle_band == pytest.approx((1.75, 5.81))
    assert template.middle_band_widest == pytest.approx((1.595, 2 * ROW - 1.595))
    window = template.island_window(WIDTH)
    assert (window.left, window.bottom, window.right, window.top) == pytest.approx((2.10, 0.39, WIDTH - 2.10, 7.17))


def test_gate_gap(template, table):
    assert (table["pSD_i1"], table["pSD_j1"]) == (0.4, 0.4)
    assert template.gate_gap == pytest.approx(0.40 + 0.40)


def test_digital_values(template):
    assert template.thick_pmos_enclosure == pytest.approx(0.31)
    assert template.thick_nmos_space == pytest.approx(0.31)
    assert template.thick_tie_enclosure == pytest.approx(0.24)


# ONE-ROW GEOMETRY

def test_rails_and_grids(template):
    rails = template.rails(1.92)
    assert [net for net, _ in rails] == ["VSS", "VDD"]
    assert rails[0][1] == db.DBox(0, -0.22, 1.92, 0.22)
    assert rails[1][1] == db.DBox(0, ROW - 0.22, 1.92, ROW + 0.22)
    assert [net for net, _ in template.rails(1.92, rows=2)] == ["VSS", "VDD", "VSS"]
    assert template.tap_contact_xs(1.92) == pytest.approx([0.24, 0.72, 1.20, 1.68])
    assert template.pin_tracks(1.92) == pytest.approx([0.48, 0.96, 1.44])
    with pytest.raises(ValueError):
        template.tap_contact_xs(1.90)


# LIMITS

def island(left=2.10, bottom=0.39, right=WIDTH - 2.10, top=2 * ROW - 0.39):
    return db.DBox(left, bottom, right, top)


def test_island_at_limit(template):
    assert template.island_violations(island(), WIDTH) == []


@pytest.mark.parametrize("edge, rule", [
    (dict(left=2.10 - STEP), "NW.b1"),
    (dict(right=WIDTH - 2.10 + STEP), "NW.b1"),
    (dict(bottom=0.39 - STEP), "NW.f"),
    (dict(top=2 * ROW - 0.39 + STEP), "NW.f"),
])
def test_island_step_in(template, edge, rule):
    found = template.island_violations(island(**edge), WIDTH)
    assert found and all(rule in line for line in found)


@pytest.mark.parametrize("rows", [1, 2])
def test_thick_oxide_at_limit(template, rows):
    top = rows * ROW - 0.43
    assert template.thick_oxide_violations(db.DBox(0.5, 0.43, 3.0, top), rows) == []
    assert len(template.thick_oxide_violations(db.DBox(0.5, 0.43 - STEP, 3.0, top), rows)) == 1
    assert len(template.thick_oxide_violations(db.DBox(0.5, 0.43, 3.0, top + STEP), rows)) == 1


def test_gate_gap_at_limit(template):
    pmos = db.DBox(1.00, 4.00, 1.50, 4.50)
    assert template.gate_gap_violations(pmos, db.DBox(1.00, 2.70, 1.50, 4.00 - 0.80)) == []
    assert len(template.gate_gap_violations(pmos, db.DBox(1.00, 2.70, 1.50, 4.00 - 0.80 + STEP))) == 1
    assert template.gate_gap_violations(pmos, db.DBox(1.60, 2.70, 2.10, 3.90)) == []


@pytest.mark.parametrize("kind, limit, place", [
    ("thick_pmos", 0.31, lambda d: db.DBox(d, 1.0, 2.0, 2.0)),
    ("thick_ties", 0.24, lambda d: db.DBox(d, 1.0, 2.0, 2.0)),
    ("thick_nmos", 0.31, lambda d: db.DBox(-d - 1.0, 1.0, -d, 2.0)),
])
def test_digital_limits(template, kind, limit, place):
    well = db.DBox(0, 0, 5.0, 5.0)
    assert template.well_violations(well, **{kind: [place(limit)]}) == []
    assert len(template.well_violations(well, **{kind: [place(limit - STEP)]})) == 1


# BROKEN INPUTS

@pytest.mark.parametrize("name", DIGITAL_CHECKS)
def test_deck_without_check(tmp_path, name):
    def drop(text):
        start, stop = deck_check(text, name)
        return text[:start] + text[stop:]

    path = write_deck(tmp_path, drop)
    with pytest.raises(KitError, match=re.escape(name)) as failure:
        load_template(deck=path)
    assert str(path) in str(failure.value)


def test_deck_without_any_check(tmp_path):
    def drop(text):
        for name in DIGITAL_CHECKS:
            start, stop = deck_check(text, name)
            text = text[:start] + text[stop:]
        return text

    with pytest.raises(KitError, match="dig"):
        load_template(deck=write_deck(tmp_path, drop))


@pytest.mark.parametrize("name", DIGITAL_CHECKS)
def test_deck_garbled_value(tmp_path, name):
    def garble(text):
        start, stop = deck_check(text, name)
        block = re.sub(r"(\d+\.\d)(\d+)\.um", r"\1x\2.um", text[start:stop])
        assert "x" in block
        return text[:start] + block + text[stop:]

    with pytest.raises(KitError, match=re.escape(name)):
        load_template(deck=write_deck(tmp_path, garble))


@pytest.mark.parametrize("name", ["NW_b1", "NW_f", "TGO_b", "TGO_e", "pSD_i1", "pSD_j1", "Cnt_a"])
def test_table_missing_rule(tmp_path, name):
    path = write_table(tmp_path, lambda rules: rules.pop(name))
    with pytest.raises(KitError, match=name) as failure:
        load_template(rule_table=path)
    assert str(path) in str(failure.value)


@pytest.mark.parametrize("value", ["0.27", "0.2x7", None, True, [0.27]])
def test_table_value_not_a_number(tmp_path, value):
    path = write_table(tmp_path, lambda rules: rules.update(TGO_b=value))
    with pytest.raises(KitError, match="TGO_b"):
        load_template(rule_table=path)


def test_table_not_json(tmp_path):
    path = tmp_path / "sg13g2_tech_default.json"
    path.write_text('{"drc_rules": {"NW_b1": 1.8,')
    with pytest.raises(KitError, match="JSON"):
        load_template(rule_table=path)


def test_table_contact_clash(tmp_path):
    path = write_table(tmp_path, lambda rules: rules.update(Cnt_c=0.10))
    with pytest.raises(KitError, match="Cnt.c"):
        load_template(rule_table=path)


def test_lef_without_site(tmp_path):
    path = tmp_path / "sg13g2_stdcell.lef"
    path.write_text(re.sub(r"SITE\s+CoreSite\s*\n.*?END\s+CoreSite", "", kit_file(STDCELL_LEF).read_text(), flags=re.S))
    with pytest.raises(KitError, match="SITE CoreSite"):
        load_template(lef=path)


def test_missing_file(tmp_path):
    with pytest.raises(KitError, match="missing"):
        load_template(deck=tmp_path / "sg13g2_maximal.drc")


def test_layout_without_row_cells(tmp_path):
    with pytest.raises(KitError, match="prBoundary"):
        template_of(tmp_path, [kit_cell("tall", height=2 * ROW)])


# PICKS IN EITHER ORDER

def ordered(cells, reverse):
    return cells[::-1] if reverse else cells


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_well_bottom(tmp_path, reverse):
    cells = [kit_cell("cell_a", bottom=1.60), kit_cell("cell_b"), kit_cell("cell_c")]
    result = template_of(tmp_path, ordered(cells, reverse))
    assert result.kit.well_bottom_lowest.value == pytest.approx(1.60)
    assert result.kit.well_bottom_lowest.cells == ("cell_a",)
    assert result.middle_band_widest == pytest.approx((1.60, 2 * ROW - 1.60))
    assert result.middle_band == pytest.approx((1.75, 2 * ROW - 1.75))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("bottoms, common", [((1.75, 1.60, 1.75), 1.75), ((1.60, 1.75, 1.60), 1.60)])
def test_common_well_bottom(tmp_path, reverse, bottoms, common):
    cells = [kit_cell(f"cell_{index}", bottom=bottom) for index, bottom in enumerate(bottoms)]
    result = template_of(tmp_path, ordered(cells, reverse))
    assert result.kit.well_bottom_common.value == pytest.approx(common)
    assert result.nwell_one_row.bottom == pytest.approx(common)


@pytest.mark.parametrize("reverse", [False, True])
def test_highest_well_top(tmp_path, reverse):
    cells = [kit_cell("cell_a", top=4.30), kit_cell("cell_b", top=4.17)]
    result = template_of(tmp_path, ordered(cells, reverse))
    assert result.kit.well_top_highest.value == pytest.approx(4.30)
    assert result.kit.well_top_highest.cells == ("cell_a",)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("sides", [((0.30, 0.24), (0.24, 0.27)), ((0.24, 0.30), (0.27, 0.24))])
def test_widest_overhang(tmp_path, reverse, sides):
    (left_a, right_a), (left_b, right_b) = sides
    cells = [kit_cell("cell_a", left=left_a, right=right_a), kit_cell("cell_b", left=left_b, right=right_b)]
    result = template_of(tmp_path, ordered(cells, reverse))
    assert result.kit.well_overhang_widest.value == pytest.approx(0.30)
    assert result.kit.well_overhang_widest.cells == ("cell_a",)
    assert result.island_side_inset == pytest.approx(0.30 + 1.80)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_tap(tmp_path, reverse):
    cells = [kit_cell("cell_a", tap=0.18), kit_cell("cell_b", tap=0.15)]
    result = template_of(tmp_path, ordered(cells, reverse))
    assert result.tap_half_height == pytest.approx(0.18)
    assert result.island_rail_inset == pytest.approx(0.18 + 0.24)
    assert result.thick_oxide_margin == pytest.approx(max(0.18 + 0.27, 0.86 / 2))


def test_thick_oxide_margin_from_tap_side(tmp_path):
    path = write_table(tmp_path, lambda rules: rules.update(TGO_e=0.80))
    assert load_template(rule_table=path).thick_oxide_margin == pytest.approx(max(0.15 + 0.27, 0.80 / 2))


def test_middle_band_from_mirror(tmp_path):
    result = template_of(tmp_path, [kit_cell("cell_a", bottom=2.00, top=6.00)])
    assert result.middle_band == pytest.approx((2 * ROW - 6.00, 6.00))
