import klayout.db as db
import pytest

from iclevelshift.gds import build
from iclevelshift.pcells import LIBRARY_NAME, CellLibrary
from iclevelshift.template import load_template


@pytest.mark.parametrize("name", ["isoand_x1", "lsup_x1", "lsupprot_x1", "lsdn_x1"])
def test_library_cell_matches_generated_gds(name):
    template = load_template()
    CellLibrary([name], template)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    variant = layout.create_cell(name, LIBRARY_NAME, {})
    assert variant is not None
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    layout.flatten(top.cell_index(), -1, True)

    reference, _ = build(name, template)
    reference_top = reference.cell(name)
    for index in reference.layer_indexes():
        info = reference.get_info(index)
        mine = db.Region(top.begin_shapes_rec(layout.layer(info)))
        theirs = db.Region(reference_top.begin_shapes_rec(index))
        assert (mine ^ theirs).is_empty(), f"layer {info} differs"
