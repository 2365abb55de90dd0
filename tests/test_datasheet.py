import csv
import shutil
from pathlib import Path

import pytest

from iclevelshift import datasheet, delay, liberty
from iclevelshift.datasheet import DatasheetError

REPO = Path(__file__).resolve().parent.parent
CELLS_TOML = REPO / "cells" / "cells.toml"
CONFIG = REPO / "signoff" / "iclevelshiftcells.toml"
CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C")
STRESS_TEXT = """headroom_v = 0.35047
worst device: x10 gs 1.299530 V in edge_A_none_10ps_1fF
seq_headroom_v = 0.2
bound_error_v = 0.14
protected node d1 in op_A0: 0.7396 V, first-order bound 0.4672 V, extended bound 0.7965 V
vddh_max_v = 4.49970703
vddh_max binding device: x0 gs 3.299707 V to first order
vddh_max_simulated_worst_v = 3.31517
worst device at vddh_max: x0 gd 3.315170 V in edge_A_none_10ps_1fF
"""


# BUILD FOLDER

def write_stress(folder, model="sg13_lv_nmos"):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "stress_devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "w_um", "l_um", "rating_v", "pair", "worst_v", "run", "headroom_v",
                         "seq_worst_v", "seq_run", "seq_headroom_v"])
        for pair, volts in (("gs", 1.25), ("gd", 1.20), ("gb", 1.10)):
            writer.writerow(["x0", model, 1, 0.13, 1.65, pair, volts, "edge", 1.65 - volts, 1.2, "seq", 0.45])
    (folder / "stress.txt").write_text(STRESS_TEXT)


@pytest.fixture
def build(tmp_path):
    root = tmp_path / "build"
    (root / "lib").mkdir(parents=True)
    (root / "lef").mkdir()
    for path in (REPO / "lib").glob("*.lib"):
        shutil.copy(path, root / "lib")
    for path in (REPO / "lef").glob("*.lef"):
        shutil.copy(path, root / "lef")
    for corner in CORNERS:
        for cell in ("isoand_x1", "lsup_x1"):
            write_stress(root / "stress" / corner / cell)
    for cell in ("isoand_x1", "lsup_x1"):
        write_delay(root, cell)
    return root


def write_delay(root, cell):
    # made-up figures, each its own value
    values = {name: 0.5 + index for index, name in enumerate(delay.figures_of(cell))}
    delay.write_figures(root / "delay" / delay.CORNER / cell / delay.FIGURES_FILE, cell, delay.CORNER, values)
    return values


def run(build, tmp_path, cell, cells_toml=CELLS_TOML):
    return datasheet.main([cell, "--build-dir", str(build), "--out-dir", str(tmp_path / "sheets"),
                           "--config", str(CONFIG), "--cells-toml", str(cells_toml), "--no-picture"])


def table_rows(text, first_cell):
    return [[cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines() if line.startswith(f"| {first_cell} ")]


# DELAY AGAINST THE LIBERTY

def test_delay_matches_liberty_table(build, tmp_path):
    assert run(build, tmp_path, "lsup_x1") == 0
    text = (tmp_path / "sheets" / "lsup_x1.md").read_text()
    [row] = [row for row in table_rows(text, "typ_1p20V_3p30V_25C") if row[1] == "lsup_x1" and row[2] == "A to X"
             and len(row) == 7]

    top = liberty.read(build / "lib" / "iclevelshiftcells_typ_1p20V_3p30V_25C.lib")
    [timing] = top.one("cell", "lsup_x1").one("pin", "X").find("timing")
    rise = liberty.table_value(timing.one("cell_rise"), 0.1, 0.01)
    fall = liberty.table_value(timing.one("cell_fall"), 0.1, 0.01)
    assert abs(rise - fall) > 0.5            # so that a swapped edge would show
    assert float(row[3]) == pytest.approx(rise, abs=5e-4)
    assert float(row[4]) == pytest.approx(fall, abs=5e-4)


def test_kit_cell_is_interpolated(build, tmp_path):
    assert run(build, tmp_path, "isoand_x1") == 0
    text = (tmp_path / "sheets" / "isoand_x1.md").read_text()
    kit_rows = [row for row in table_rows(text, "typ_1p20V_3p30V_25C") if row[1] == "sg13g2_nor2b_1"]
    assert kit_rows and all(float(value) > 0 for value in kit_rows[0][3:7])


def test_input_without_arc_fails(build, tmp_path):
    path = build / "lib" / "iclevelshiftcells_typ_1p20V_3p30V_25C.lib"
    head, _, tail = path.read_text().partition('      timing () {\n        related_pin : "ISO";')
    path.write_text(head + tail.split("\n      }\n", 1)[1])
    assert run(build, tmp_path, "isoand_x1") == 1


def test_leakage_follows_liberty_unit(build, tmp_path):
    path = build / "lib" / "iclevelshiftcells_typ_1p20V_3p30V_25C.lib"
    path.write_text(path.read_text().replace('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"'))
    assert run(build, tmp_path, "lsup_x1") == 0
    text = (tmp_path / "sheets" / "lsup_x1.md").read_text()
    [row] = [row for row in table_rows(text, "typ_1p20V_3p30V_25C") if row[1] == "lsup_x1" and len(row) == 3]
    leakage = float(liberty.read(path).one("cell", "lsup_x1").attributes["cell_leakage_power"])
    assert float(row[2]) == pytest.approx(leakage, rel=1e-3)


# DELAY BENCH

def test_delay_bench_figures_stand_beside_the_kit_cell(build, tmp_path):
    values = write_delay(build, "lsup_x1")
    assert run(build, tmp_path, "lsup_x1") == 0
    text = (tmp_path / "sheets" / "lsup_x1.md").read_text()
    [worst] = table_rows(text, "worst delay, 10 fF (ns)")
    assert worst == ["worst delay, 10 fF (ns)", f"{values['worst_10f_ns']:.3f}", f"{values['kit_worst_10f_ns']:.3f}",
                     "at most 1"]
    [energy] = table_rows(text, "VDDH energy of a 50 MHz cycle, 10 fF (pJ)")
    assert energy[1:3] == [f"{values['energy_pj']:.4f}", f"{values['kit_energy_pj']:.4f} (VDD energy)"]
    assert energy[3] == "at most 0.5"


def test_delay_bench_of_a_cell_without_vddh_has_no_up_shifter_rows(build, tmp_path):
    assert run(build, tmp_path, "isoand_x1") == 0
    text = (tmp_path / "sheets" / "isoand_x1.md").read_text()
    assert table_rows(text, "worst delay, 100 fF (ns)")
    assert not table_rows(text, "VDDH energy of a 50 MHz cycle, 10 fF (pJ)")


def test_missing_delay_figures_fail(build, tmp_path):
    (build / "delay" / delay.CORNER / "lsup_x1" / delay.FIGURES_FILE).unlink()
    assert run(build, tmp_path, "lsup_x1") == 1


def test_limit_text_leaves_out_stretch_rows():
    rows = [("a", None, 1.0, False), ("b", None, 0.6, True), ("c", 1, None, False)]
    assert datasheet.limit_text(rows) == "at most 1, at least 1"
    assert datasheet.limit_text([]) == ""


def test_spec_rows_read_the_include():
    rows = datasheet.spec_rows(CONFIG)
    assert [row[0] for row in rows["delay_lsup_x1.worst_10f_ns"]] == ["lsup_x1_delay", "lsup_x1_delay_below_levelup"]


# INTERPOLATION

def grid_table(values):
    group = liberty.Group("cell_rise", ["delay_template"])
    group.attributes["index_1"] = [["0.1, 0.3"]]
    group.attributes["index_2"] = [["0.01, 0.03"]]
    group.attributes["values"] = [[", ".join(map(str, row)) for row in values]]
    return group


def test_grid_points_are_exact():
    table = grid_table([[1.0, 2.0], [3.0, 5.0]])
    assert datasheet.table_at(table, 0.3, 0.01) == 3.0
    assert datasheet.table_at(table, 0.1, 0.03) == 2.0


def test_bilinear_between_points():
    table = grid_table([[1.0, 2.0], [3.0, 5.0]])
    # hand value: mean of the four corners at the centre
    assert datasheet.table_at(table, 0.2, 0.02) == pytest.approx(2.75)


def test_table_of_wrong_size_fails():
    table = grid_table([[1.0, 2.0], [3.0, 5.0]])
    table.attributes["values"] = [["1.0, 2.0", "3.0"]]
    with pytest.raises(DatasheetError, match="not 2 rows of 2"):
        datasheet.table_at(table, 0.2, 0.02)


def test_point_outside_table_fails():
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.table_at(grid_table([[1.0, 2.0], [3.0, 5.0]]), 0.31, 0.02)


# ENERGY

def kit_cell_with_states(states):
    groups = "".join(f'internal_power () {{ related_pin : "A"; when : "{when}"; rise_power (energy) {{ '
                     f'index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); '
                     f'values ("{value}, {value}", "{value}, {value}"); }} }} '
                     for when, value in states)
    return liberty.parse(f"library (kit) {{ cell (sg13g2_xor2_1) {{ pin (X) {{ {groups}}} }} }}").one("cell")


@pytest.mark.parametrize("reverse", [False, True])
def test_state_dependent_energy_fails_in_either_order(reverse):
    states = [("B", 1.0), ("!B", 2.0)]
    with pytest.raises(DatasheetError, match="state-dependent"):
        datasheet.energy_rows(kit_cell_with_states(states[::-1] if reverse else states))


# STRESS

@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)])
def test_worst_stress_in_either_order(order):
    rows = [{"model": "sg13_lv_nmos", "rating_v": "1.65", "pair": "gs", "worst_v": str(volts), "seq_worst_v": ""}
            for volts in order]
    assert datasheet.worst_stress(rows)["sg13_lv_nmos"]["gs"] == 1.4


def test_device_row_without_worst_voltage_fails(build, tmp_path):
    table = build / "stress" / "typ_1p20V_3p30V_25C" / "lsup_x1" / "stress_devices.csv"
    table.write_text(table.read_text().replace(",gs,1.25,", ",gs,,"))
    assert run(build, tmp_path, "lsup_x1") == 1


def test_stress_text_without_sequencing_headroom_fails(build, tmp_path):
    text = STRESS_TEXT.replace("seq_headroom_v = 0.2\n", "")
    (build / "stress" / "typ_1p20V_3p30V_25C" / "lsup_x1" / "stress.txt").write_text(text)
    assert run(build, tmp_path, "lsup_x1") == 1


# MISSING INPUTS

def test_missing_liberty_fails(build, tmp_path, capsys):
    (build / "lib" / "iclevelshiftcells_slow_1p08V_3p00V_125C.lib").unlink()
    assert run(build, tmp_path, "isoand_x1") == 1
    assert "Liberty not found" in capsys.readouterr().err


def test_missing_stress_table_fails(build, tmp_path, capsys):
    (build / "stress" / "fast_1p32V_3p60V_m40C" / "isoand_x1" / "stress_devices.csv").unlink()
    assert run(build, tmp_path, "isoand_x1") == 1
    assert "stress table not found" in capsys.readouterr().err


def test_stress_text_without_headroom_fails(build, tmp_path, capsys):
    (build / "stress" / "typ_1p20V_3p30V_25C" / "isoand_x1" / "stress.txt").write_text("garbled\n")
    assert run(build, tmp_path, "isoand_x1") == 1
    assert "no headroom_v" in capsys.readouterr().err


def test_cell_absent_from_table_fails(build, tmp_path, capsys):
    assert run(build, tmp_path, "nocell_x1") == 1
    assert "nocell_x1 is not in the table" in capsys.readouterr().err


def test_cell_without_nearest_fails(build, tmp_path, capsys):
    table = tmp_path / "cells.toml"
    table.write_text(CELLS_TOML.read_text().replace('nearest = "sg13g2_nor2b_1"\n', ""))
    assert run(build, tmp_path, "isoand_x1", table) == 1
    assert "isoand_x1: no nearest" in capsys.readouterr().err


# KNOWN LIMITS

def test_known_limits_are_listed(build, tmp_path):
    assert run(build, tmp_path, "lsup_x1") == 0
    text = (tmp_path / "sheets" / "lsup_x1.md").read_text()
    assert "## Known limits" in text and "VDD 1.32 V with VDDH 3.0 V" in text


def test_garbled_known_limits_fail(build, tmp_path, capsys):
    table = tmp_path / "cells.toml"
    table.write_text(CELLS_TOML.read_text().replace("known_limits = [", "known_limits = [1, "))
    assert run(build, tmp_path, "lsup_x1", table) == 1
    assert "known_limits must be a list of strings" in capsys.readouterr().err


# HIGHEST VDDH

def test_vddh_max_stands_on_the_page(build, tmp_path):
    assert run(build, tmp_path, "lsup_x1") == 0
    text = (tmp_path / "sheets" / "lsup_x1.md").read_text()
    [row] = table_rows(text, "typ_1p20V_3p30V_25C")[-1:]
    assert row == ["typ_1p20V_3p30V_25C", "4.500", "sg13_lv_nmos gs", "3.3152", "sg13_lv_nmos gd"]


@pytest.mark.parametrize("line", ["vddh_max_v = 4.49970703\n", "vddh_max_simulated_worst_v = 3.31517\n"])
def test_missing_vddh_max_figure_fails(build, tmp_path, capsys, line):
    (build / "stress" / "slow_1p08V_3p00V_125C" / "lsup_x1" / "stress.txt").write_text(STRESS_TEXT.replace(line, ""))
    assert run(build, tmp_path, "lsup_x1") == 1
    assert "no vddh_max" in capsys.readouterr().err


@pytest.mark.parametrize(("old", "new", "message"), [
    ("x0 gs 3.299707 V to first order", "x0 gs three volts", "cannot read"),
    ("binding device: x0", "binding device: x7", "not in stress_devices.csv"),
])
def test_garbled_or_unknown_binding_device_fails(build, tmp_path, capsys, old, new, message):
    (build / "stress" / "typ_1p20V_3p30V_25C" / "lsup_x1" / "stress.txt").write_text(STRESS_TEXT.replace(old, new))
    assert run(build, tmp_path, "lsup_x1") == 1
    assert message in capsys.readouterr().err
