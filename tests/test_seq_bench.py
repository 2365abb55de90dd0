import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from iclevelshift import spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lsup_x1", "lsupprot_x1")

CORNERS = {
    "typ_1p20V_3p30V_25C": {"process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25},
    "slow_1p08V_3p00V_125C": {"process": "ss", "vdd": 1.08, "vddh": 3.0, "temp": 125},
}
FIGURES = ("iddh_na", "iddh_hold_end_na", "x_hold_v")
LIMIT_NA = 100                  # iddh_na, spec rows lsup_x1_vdd_off and lsupprot_x1_vdd_off

MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)
PROBLEM = re.compile(r"error|failed", re.I)


# SIMULATION

def deck_path(cell):
    return ROOT / "benches" / f"seq_{cell}.sp"


def netlist_path(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def signoff_deck(cell, corner):
    # The models, temperature and supplies go under the title line, as signoff places them.
    title, body = deck_path(cell).read_text().split("\n", 1)
    process = corner["process"]
    header = [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
              f".include {netlist_path(cell).name}", f".temp {corner['temp']}",
              f".param vdd = {corner['vdd']}", f".param vddh = {corner['vddh']}"]
    return "\n".join([title, *header, body])


def simulate(folder, cell, corner):
    (folder / deck_path(cell).name).write_text(signoff_deck(cell, corner))
    shutil.copy(netlist_path(cell), folder)

    return spice.run_bench(folder, deck_path(cell).name)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    missing = [netlist_path(cell) for cell in CELLS if not netlist_path(cell).is_file()]
    if missing:
        pytest.fail(f"extracted netlists not found: {', '.join(map(str, missing))} (built by make extract)")
    with ThreadPoolExecutor(max_workers=len(CELLS) * len(CORNERS)) as pool:
        jobs = {(cell, name): pool.submit(simulate, tmp_path_factory.mktemp(f"{cell}_{name}"), cell, corner)
                for cell in CELLS for name, corner in CORNERS.items()}
        return {key: job.result() for key, job in jobs.items()}


# VDDH CURRENT WITH VDD OFF

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_vddh_current_with_vdd_off(runs, cell, corner):
    run = runs[(cell, corner)]
    assert run.returncode == 0, f"ngspice exit {run.returncode}\n{run.stderr[-2000:]}"
    problems = [line for line in (run.stdout + run.stderr).splitlines() if PROBLEM.search(line)]
    assert not problems, "\n".join(problems)

    values = {name: float(value) for name, value in MEASURE.findall(run.stdout)}
    missing = [name for name in FIGURES if name not in values]
    assert not missing, f"{deck_path(cell).name} did not print {missing}"

    current = values["iddh_na"]
    assert 0 < current < LIMIT_NA, f"{corner}: iddh_na {current:.4g} nA, X at {values['x_hold_v']:.3f} V in the hold"
