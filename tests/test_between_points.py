import re
from pathlib import Path

import pytest

from iclevelshift import bench, characterise, liberty

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "iclevelshiftcells.toml"

# cell, related pin, corner, input slew (ns), load (pF), figures
CASES = [
    ("isoand_x1", "ISO", "fast_1p32V_3p60V_m40C", 0.6, 0.06, ("cell_fall", "fall_transition")),
    ("isoand_x1", "ISO", "typ_1p20V_3p30V_25C", 0.6, 0.06, ("cell_fall", "fall_transition")),
    ("isoand_x1", "ISO", "slow_1p08V_3p00V_125C", 0.6, 0.06, ("cell_fall", "fall_transition")),
    ("lsup_x1", "A", "typ_1p20V_3p30V_25C", 0.02, 0.06, ("cell_rise", "rise_transition")),
]


def with_point(text, slew, load):
    """The deck with its slew and load parameters set to the point."""
    for name, value in (("slew", f"{slew:g}n"), ("load", f"{load * 1000:g}f")):
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"the deck sets {name} {count} times, not once")
    return text


def simulate(cell, corner_name, slew, load, figures, folder):
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"extracted netlist not found: {netlist} (it is built by make extract)")
    source = folder / f"between_{cell}.sp"
    source.write_text(with_point((CASES_DIR / f"between_{cell}.sp").read_text(), slew, load))
    corner = bench.find_corner(CONFIG, corner_name)
    values = bench.run(source, list(figures), netlist, corner, folder / "run", config=CONFIG)
    return {figure: values[figure] * 1e9 for figure in figures}


def timing_group(corner_name, cell, pin):
    path = ROOT / "lib" / f"iclevelshiftcells_{corner_name}.lib"
    timings = [timing for timing in liberty.read(path).one("cell", cell).one("pin", "X").find("timing")
               if timing.attributes.get("related_pin") == pin]
    assert len(timings) == 1, f"{path}: expected one {pin} timing group in {cell} pin X"
    return timings[0]


def disagreements(cell, pin, corner, slew, load, figures, folder):
    timing = timing_group(corner, cell, pin)
    simulated = simulate(cell, corner, slew, load, figures, folder)
    wrong = []
    for figure in figures:
        looked_up = liberty.table_lookup(timing.one(figure), slew, load)
        if characterise.misses(simulated[figure], looked_up):
            wrong.append(f"{figure}: ngspice {simulated[figure]:.5f} ns, look-up {looked_up:.5f} ns")
    return wrong


# DECK

def test_deck_without_the_parameter_fails():
    with pytest.raises(ValueError, match="sets load 0 times"):
        with_point(".param slew = 1n\n", 0.6, 0.06)


def test_deck_setting_the_parameter_twice_fails():
    with pytest.raises(ValueError, match="sets slew 2 times"):
        with_point(".param slew = 1n\n.param slew = 2n\n.param load = 1f\n", 0.6, 0.06)


def test_deck_gets_the_point():
    text = with_point(".param slew = 1n\n.param load = 1f\n", 0.02, 0.06)
    assert text == ".param slew = 0.02n\n.param load = 60f\n"


# TABLES AGAINST NGSPICE

# Each deck first meets its table on a grid point, so that a miss between points is the table's.
@pytest.mark.parametrize("cell, pin, corner, slew, load, figures", [
    ("isoand_x1", "ISO", "fast_1p32V_3p60V_m40C", 0.3, 0.03, ("cell_fall", "fall_transition")),
    ("lsup_x1", "A", "typ_1p20V_3p30V_25C", 0.01, 0.03, ("cell_rise", "rise_transition")),
], ids=["isoand_x1", "lsup_x1"])
def test_deck_matches_the_table_on_a_grid_point(tmp_path, cell, pin, corner, slew, load, figures):
    wrong = disagreements(cell, pin, corner, slew, load, figures, tmp_path)
    assert not wrong, "; ".join(wrong)


@pytest.mark.parametrize("cell, pin, corner, slew, load, figures", CASES,
                         ids=[f"{case[0]}-{case[2]}-{case[3]}ns-{case[4] * 1000:g}fF" for case in CASES])
def test_table_look_up_matches_ngspice_between_grid_points(tmp_path, cell, pin, corner, slew, load, figures):
    wrong = disagreements(cell, pin, corner, slew, load, figures, tmp_path)
    assert not wrong, "; ".join(wrong)
