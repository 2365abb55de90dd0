import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fakechar import fake_data
from iclevelshift import cells, characterise, liberty, spice
from iclevelshift.liberty import LibertyError

REPO = Path(__file__).resolve().parent.parent
CONFIG = REPO / "signoff" / "iclevelshiftcells.toml"
CELLS_TOML = REPO / "cells" / "cells.toml"
UPSHIFT_TABLE = REPO / "tests" / "cases" / "upshift_cells.toml"
AREA = 7.5
REQUIRED = ("function", "ports", "supplies", "pins")


def corners():
    return {corner["name"]: corner for corner in spice.load_corners(CONFIG)}


def typical_corner():
    [corner] = [corner for corner in corners().values() if corner["process"] == "tt"]
    return corner


def other_corner():
    return next(corner for corner in corners().values() if corner["process"] != "tt")


def entry(name, cells_path=CELLS_TOML, corner=None, table=None):
    corner = corner or typical_corner()
    table = table or cells.load_cell(name, REQUIRED, cells_path)
    cell = characterise.Cell(name, table, str(cells_path))
    return name, table, fake_data(cell, corner), AREA


def written(name="isoand_x1", cells_path=CELLS_TOML, table=None):
    corner = typical_corner()
    return liberty.library_text(corner, [entry(name, cells_path, corner, table)], "pytest")


def cell_group(text, name):
    return liberty.parse(text).one("cell", name)


def pins(cell):
    return {group.arguments[0]: group for group in cell.find("pin")}


def run_sta(script_text, tmp_path):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    script = tmp_path / "script.tcl"
    script.write_text(script_text)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def sta_output(path, tmp_path):
    return run_sta(f"read_liberty {{{path}}}\n", tmp_path)


def assert_sta_reads_cleanly(path, tmp_path):
    code, output = sta_output(path, tmp_path)
    assert code == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


# WRITER

def test_writer_voltage_map_and_supplies():
    text = written()
    library = liberty.parse(text)
    assert library.attributes["voltage_map"] == [["VDD", "1.2"], ["VSS", "0"]]
    cell = library.one("cell", "isoand_x1")
    supplies = {group.arguments[0]: group.attributes for group in cell.find("pg_pin")}
    assert supplies == {"VDD": {"voltage_name": "VDD", "pg_type": "primary_power"},
                        "VSS": {"voltage_name": "VSS", "pg_type": "primary_ground"}}


def test_writer_related_rails_on_every_pin():
    found = pins(cell_group(written(), "isoand_x1"))
    assert sorted(found) == ["A", "ISO", "X"]
    for name, pin in found.items():
        assert pin.attributes.get("related_power_pin") == "VDD", name
        assert pin.attributes.get("related_ground_pin") == "VSS", name


def test_writer_isolation_attributes():
    cell = cell_group(written(), "isoand_x1")
    assert cell.attributes["is_isolation_cell"] == "true"
    assert "is_level_shifter" not in cell.attributes
    found = pins(cell)
    assert found["ISO"].attributes.get("isolation_cell_enable_pin") == "true"
    assert found["A"].attributes.get("isolation_cell_data_pin") == "true"
    assert "isolation_cell_data_pin" not in found["ISO"].attributes
    assert "isolation_cell_enable_pin" not in found["A"].attributes
    for attribute in ("isolation_cell_data_pin", "isolation_cell_enable_pin"):
        assert attribute not in found["X"].attributes


def test_writer_ramp_driver_waveform():
    library = liberty.parse(written())
    waveform = library.one("normalized_driver_waveform")
    assert waveform.arguments == ["ramp_template"]
    assert waveform.attributes["driver_waveform_name"] == "ramp"
    slews = liberty.floats(waveform.attributes["index_1"][0][0])
    shares = liberty.floats(waveform.attributes["index_2"][0][0])
    assert slews == list(characterise.SLEWS_NS)
    assert shares == [0.0, 0.2, 0.5, 0.8, 1.0]
    rows = [liberty.floats(row) for row in waveform.attributes["values"][0]]
    span = characterise.SLEW_HIGH - characterise.SLEW_LOW
    assert len(rows) == len(slews)
    for slew, row in zip(slews, rows):
        assert row == pytest.approx([share * slew / span for share in shares], rel=1e-5)
    for name in ("A", "ISO"):
        pin = pins(library.one("cell", "isoand_x1"))[name]
        assert pin.attributes["driver_waveform_rise"] == "ramp"
        assert pin.attributes["driver_waveform_fall"] == "ramp"


def test_writer_area_is_given_one():
    assert float(cell_group(written(), "isoand_x1").attributes["area"]) == AREA


def test_writer_thresholds_are_percent():
    library = liberty.parse(written())
    assert library.attributes["input_threshold_pct_rise"] == "50"
    assert library.attributes["slew_lower_threshold_pct_fall"] == "20"
    assert library.attributes["slew_upper_threshold_pct_rise"] == "80"


# OPENSTA

def test_sta_reads_written_library(tmp_path):
    path = tmp_path / "isoand.lib"
    path.write_text(written())
    assert_sta_reads_cleanly(path, tmp_path)


@pytest.mark.parametrize("corner", sorted(corners()))
def test_sta_reads_committed_library(corner, tmp_path):
    path = REPO / "lib" / f"{liberty.LIBRARY}_{corner}.lib"
    assert path.is_file(), f"{path} is not committed"
    assert_sta_reads_cleanly(path, tmp_path)


def test_sta_check_sees_a_warning(tmp_path):
    # an arc from a pin the cell does not have must show, or a clean read proves nothing
    path = tmp_path / "broken.lib"
    text = written().replace('related_pin : "A";', 'related_pin : "Q";', 1)
    path.write_text(text)
    _, output = sta_output(path, tmp_path)
    assert "Warning" in output


def test_sta_check_sees_a_truncated_file(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text(written()[:400])
    code, output = sta_output(path, tmp_path)
    assert code != 0 and "Error" in output


# LEVEL SHIFTER

def test_upshift_is_level_shifter_low_to_high():
    text = written("upshift", UPSHIFT_TABLE)
    library = liberty.parse(text)
    assert ["VDDH", "3.3"] in library.attributes["voltage_map"]
    cell = library.one("cell", "upshift")
    assert cell.attributes["is_level_shifter"] == "true"
    assert cell.attributes["level_shifter_type"] == "LH"
    assert "is_isolation_cell" not in cell.attributes
    found = pins(cell)
    assert found["X"].attributes["related_power_pin"] == "VDDH"
    assert found["A"].attributes["related_power_pin"] == "VDD"
    assert found["A"].attributes["level_shifter_data_pin"] == "true"
    for pin in found.values():
        assert pin.attributes["related_ground_pin"] == "VSS"
    supplies = {group.arguments[0]: group.attributes["pg_type"] for group in cell.find("pg_pin")}
    assert supplies == {"VDD": "primary_power", "VDDH": "primary_power", "VSS": "primary_ground"}


def test_downshift_is_level_shifter_high_to_low():
    table = copy.deepcopy(cells.load_cell("upshift", REQUIRED, UPSHIFT_TABLE))
    table["pins"]["A"]["level"], table["pins"]["X"]["level"] = "VDDH", "VDD"
    cell = cell_group(written("upshift", UPSHIFT_TABLE, table), "upshift")
    assert cell.attributes["level_shifter_type"] == "HL"
    found = pins(cell)
    assert found["X"].attributes["related_power_pin"] == "VDD"
    assert found["A"].attributes["related_power_pin"] == "VDDH"


def test_sta_reads_level_shifter(tmp_path):
    path = tmp_path / "upshift.lib"
    path.write_text(written("upshift", UPSHIFT_TABLE))
    assert_sta_reads_cleanly(path, tmp_path)


# READER

def arc_table(text, kind, pin="A"):
    output = pins(cell_group(text, "isoand_x1"))["X"]
    [timing] = [group for group in output.find("timing") if group.attributes["related_pin"] == pin]
    return timing.one(kind)


@pytest.mark.parametrize("kind", characterise.TIMING)
def test_table_value_round_trip(kind):
    name, table, data, area = entry("isoand_x1")
    text = liberty.library_text(typical_corner(), [(name, table, data, area)], "pytest")
    arc = next(arc for arc in data["arcs"] if arc["pin"] == "A")
    found = arc_table(text, kind)
    for row, slew in enumerate(arc["slews"]):
        for column, load in enumerate(arc["loads"]):
            assert liberty.table_value(found, slew, load) == pytest.approx(arc[kind][row][column], rel=1e-5)


@pytest.mark.parametrize("slew, load", [(0.02, 0.001), (0.01, 0.002), (1.1, 0.1)])
def test_table_value_off_grid_fails(slew, load):
    with pytest.raises(LibertyError, match="not a grid point"):
        liberty.table_value(arc_table(written(), "cell_rise"), slew, load)


@pytest.mark.parametrize("kind", characterise.TIMING)
@pytest.mark.parametrize("slew, load", [(0.02, 0.002), (0.5, 0.07), (0.01, 0.1), (1.0, 0.001)])
def test_table_lookup_of_a_plane(kind, slew, load):
    # the made-up tables are planes in slew and load, which a bilinear look-up gives exactly
    name, table, data, area = entry("isoand_x1")
    text = liberty.library_text(typical_corner(), [(name, table, data, area)], "pytest")
    arc = next(arc for arc in data["arcs"] if arc["pin"] == "A")
    base = arc[kind][0][0] - arc["slews"][0] * 0.2 - arc["loads"][0] * 4.0
    found = liberty.table_lookup(arc_table(text, kind), slew, load)
    assert found == pytest.approx(base + slew * 0.2 + load * 4.0, rel=1e-5)


@pytest.mark.parametrize("slew, load", [(0.009, 0.01), (1.01, 0.01), (0.1, 0.0009), (0.1, 0.11)])
def test_table_lookup_outside_the_grid_fails(slew, load):
    with pytest.raises(LibertyError, match="outside"):
        liberty.table_lookup(arc_table(written(), "cell_rise"), slew, load)


@pytest.mark.parametrize("attribute", ["index_1", "index_2", "values"])
def test_table_lookup_without_an_attribute_fails(attribute):
    table = arc_table(written(), "cell_rise")
    del table.attributes[attribute]
    with pytest.raises(LibertyError, match="needs index_1, index_2 and values"):
        liberty.table_lookup(table, 0.1, 0.01)


def test_table_lookup_of_a_short_row_fails():
    table = arc_table(written(), "cell_rise")
    table.attributes["values"][0][1] = "1, 2"
    with pytest.raises(LibertyError, match="rows of"):
        liberty.table_lookup(table, 0.1, 0.01)


def test_table_lookup_agrees_with_opensta(tmp_path):
    corner = "fast_1p32V_3p60V_m40C"
    path = REPO / "lib" / f"{liberty.LIBRARY}_{corner}.lib"
    slew, load = 0.6, 0.06
    (tmp_path / "top.v").write_text("module top (a, iso, x);\n  input a, iso;\n  output x;\n"
                                    "  isoand_x1 u (.A(a), .ISO(iso), .X(x));\nendmodule\n")
    code, output = run_sta(f"read_liberty {{{path}}}\nread_verilog {{{tmp_path / 'top.v'}}}\nlink_design top\n"
                           f"set_input_transition {slew} [get_ports iso]\nset_load {load} [get_ports x]\n"
                           "report_dcalc -from u/ISO -to u/X -digits 6\n", tmp_path)
    assert code == 0, output

    # report_dcalc gives the ISO rise (X fall) first, each edge's delay before its slew
    found = [float(value) for value in re.findall(r"^Table value = (\S+)$", output, re.M)]
    assert len(found) == 4, output
    output = pins(liberty.read(path).one("cell", "isoand_x1"))["X"]
    [timing] = [group for group in output.find("timing") if group.attributes["related_pin"] == "ISO"]
    ours = [liberty.table_lookup(timing.one(kind), slew, load)
            for kind in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")]
    assert ours == pytest.approx(found, rel=1e-4)
    assert ours[0] != pytest.approx(ours[2], rel=0.05), "rise and fall tables are too alike to tell apart"


@pytest.mark.parametrize("text", [
    "library (x) { a : b;",
    "library (x) { cell (y) { a : b; }",
    "library (x) { foo bar; }",
    "library (x) { a : b; } }",
    "library (x) { a : b }",
    "library (x) { a (1, 2) ",
    "",
])
def test_garbled_library_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


@pytest.mark.parametrize("text", ["library (x", "library (x) { cell (y", "library (x) { foo"])
def test_truncated_library_fails_cleanly(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_read_names_the_garbled_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(written().replace("}", "", 1))
    with pytest.raises(LibertyError, match="garbled.lib"):
        liberty.read(path)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.read(tmp_path / "nothing.lib")


# LEF AREA

LEF = "MACRO isoand_x1\n  CLASS CORE ;\n{sizes}  SYMMETRY X Y ;\nEND isoand_x1\n"


def test_lef_area_of_one_size(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(LEF.format(sizes="  SIZE 2.880 BY 3.780 ;\n"))
    assert liberty.lef_area(path) == pytest.approx(2.88 * 3.78)


@pytest.mark.parametrize("sizes", ["", "  SIZE 2.880 BY 3.780 ;\n  SIZE 2.880 BY 3.780 ;\n",
                                   "  SIZE 2.880 BY ;\n"])
def test_lef_area_without_exactly_one_size_fails(sizes, tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(LEF.format(sizes=sizes))
    with pytest.raises(LibertyError, match="SIZE"):
        liberty.lef_area(path)


def test_lef_area_of_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.lef_area(tmp_path / "nothing.lef")


# CHARACTERISATION DATA

def test_check_data_accepts_own_cell_and_corner():
    corner = typical_corner()
    _, _, data, _ = entry("isoand_x1", corner=corner)
    liberty.check_data(data, corner["name"], "isoand_x1")


def test_check_data_of_another_corner_fails():
    _, _, data, _ = entry("isoand_x1", corner=other_corner())
    with pytest.raises(LibertyError, match="given for isoand_x1"):
        liberty.check_data(data, typical_corner()["name"], "isoand_x1")


def test_check_data_of_another_cell_fails():
    corner = typical_corner()
    _, _, data, _ = entry("upshift", UPSHIFT_TABLE, corner)
    with pytest.raises(LibertyError, match="given for isoand_x1"):
        liberty.check_data(data, corner["name"], "isoand_x1")


@pytest.mark.parametrize("key", ["cell", "corner", "leakage", "arcs", "capacitance"])
def test_check_data_missing_key_fails(key):
    corner = typical_corner()
    _, _, data, _ = entry("isoand_x1", corner=corner)
    del data[key]
    with pytest.raises(LibertyError, match=f"has no {key}"):
        liberty.check_data(data, corner["name"], "isoand_x1")


def test_writer_refuses_data_of_another_corner():
    name, table, data, area = entry("isoand_x1", corner=other_corner())
    with pytest.raises(LibertyError):
        liberty.library_text(typical_corner(), [(name, table, data, area)], "pytest")


# COMMAND

def write_data(char_dir, corner_name, data):
    path = char_dir / corner_name / "isoand_x1.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def run_main(tmp_path, corner_name):
    return liberty.main(["isoand_x1", "--corner", corner_name, "--config", str(CONFIG),
                         "--char-dir", str(tmp_path / "char"), "--lef-dir", str(REPO / "lef"),
                         "--out-dir", str(tmp_path / "lib"), "--cells-toml", str(CELLS_TOML)])


def test_main_writes_library(tmp_path):
    corner = typical_corner()
    write_data(tmp_path / "char", corner["name"], entry("isoand_x1", corner=corner)[2])
    assert run_main(tmp_path, corner["name"]) == 0
    written_path = tmp_path / "lib" / f"{liberty.LIBRARY}_{corner['name']}.lib"
    assert liberty.read(written_path).one("cell", "isoand_x1")


def test_main_without_data_fails(tmp_path, capsys):
    corner = typical_corner()
    assert run_main(tmp_path, corner["name"]) == 1
    assert "characterisation data not found" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_main_with_garbled_data_fails(tmp_path, capsys):
    corner = typical_corner()
    path = tmp_path / "char" / corner["name"] / "isoand_x1.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "isoand_x1",')
    assert run_main(tmp_path, corner["name"]) == 1
    assert "isoand_x1.json" in capsys.readouterr().err


def test_main_with_data_of_another_corner_fails(tmp_path, capsys):
    corner = typical_corner()
    write_data(tmp_path / "char", corner["name"], entry("isoand_x1", corner=other_corner())[2])
    assert run_main(tmp_path, corner["name"]) == 1
    assert "given for isoand_x1" in capsys.readouterr().err


def test_main_with_unknown_corner_fails(tmp_path, capsys):
    assert run_main(tmp_path, "nocorner") == 1
    assert "no corner nocorner" in capsys.readouterr().err


# INPUT ON A RAIL THE CELL HAS NO PIN FOR

def test_down_shifter_input_states_its_own_level():
    text = written("lsdn_x1")
    cell = liberty.parse(text).one("cell", "lsdn_x1")
    pin = cell.one("pin", "A")
    assert pin.attributes["related_power_pin"] == "VDD"
    assert pin.attributes["input_signal_level"] == "VDDH"
    assert cell.attributes["level_shifter_type"] == "HL"
    assert [pg.arguments[0] for pg in cell.find("pg_pin")] == ["VDD", "VSS"]


def test_up_shifter_input_needs_no_signal_level():
    pin = liberty.parse(written("lsup_x1")).one("cell", "lsup_x1").one("pin", "A")
    assert "input_signal_level" not in pin.attributes
