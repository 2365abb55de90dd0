from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from iclevelshift import bench, spice, study

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lsup_x1", "lsupprot_x1")

TEMPERATURES = {"tt": 25, "ss": 125, "ff": -40}    # C, as at the library corners
PAIRS = ((1.08, 3.6), (1.32, 3.0))                 # VDD, VDDH in V
FIGURES = ("switched", "x_rise_v", "x_fall_v", "i_low", "i_high", "i_rise_end", "i_fall_end")
OPTIONAL = ("delay_rise", "delay_fall")             # measures of an edge that may not come
STATIC_LIMIT = 1e-6                                # A from VDDH at rest


def corner_name(process, supply, high_supply, temperature):
    return study.point_name(process, supply, high_supply, temperature)


CORNERS = [(cell, process, supply, high_supply, temperature) for cell in CELLS
           for supply, high_supply in PAIRS for process, temperature in TEMPERATURES.items()]

# LATCH MISSES
# At VDD 1.32 V with VDDH 3.0 V the PMOS protection device (gate on VDD, body on VDDH) stops the falling latch
# node near VDD + |Vtp|, which leaves the opposite latch PMOS below threshold. X does not rise within 10 ns of A
# at any process; at ss and 125 C it rose within 40 ns in the first form of this bench. The falls complete.
MISSES = {
    "lsup_x1-tt_1p32V_3p00V_25C": "X -0.029 V 10 ns after A rises, VDDH 4.66 uA there, switched 0",
    "lsup_x1-ss_1p32V_3p00V_125C": "X 0.216 V 10 ns after A rises, VDDH 2.70 uA there, switched 0",
    "lsup_x1-ff_1p32V_3p00V_m40C": "X -0.035 V 10 ns after A rises, VDDH 9.79 uA there, switched 0",
    "lsupprot_x1-tt_1p32V_3p00V_25C": "X -0.045 V 10 ns after A rises, VDDH 11.0 uA there, switched 0",
    "lsupprot_x1-ss_1p32V_3p00V_125C": "X 0.077 V 10 ns after A rises, VDDH 5.74 uA there, switched 0",
    "lsupprot_x1-ff_1p32V_3p00V_m40C": "X -0.046 V 10 ns after A rises, VDDH 22.7 uA there, switched 0",
}


def case_name(cell, *corner):
    return f"{cell}-{corner_name(*corner)}"


def case(corner):
    name = case_name(*corner)
    marks = [pytest.mark.xfail(strict=True, reason=MISSES[name])] if name in MISSES else []
    return pytest.param(*corner, id=name, marks=marks)


# SIMULATION

def deck_path(cell):
    return ROOT / "benches" / f"skew_{cell}.sp"


def netlist_path(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def simulate(folder, cell, process, supply, high_supply, temperature):
    corner = {"name": corner_name(process, supply, high_supply, temperature), "process": process, "vdd": supply,
              "temp": temperature, "params": {"vddh": high_supply}}
    return bench.run(deck_path(cell), FIGURES, netlist_path(cell), corner, folder, ROOT / bench.CONFIG,
                     optional=OPTIONAL)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    missing = [netlist_path(cell) for cell in CELLS if not netlist_path(cell).is_file()]
    if missing:
        pytest.fail(f"extracted netlists not found: {', '.join(map(str, missing))} (built by make extract)")
    folders = {corner: tmp_path_factory.mktemp(case_name(*corner)) for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=min(len(CORNERS), spice.default_workers())) as pool:
        jobs = {corner: pool.submit(simulate, folder, *corner) for corner, folder in folders.items()}
        return {corner: job.result() for corner, job in jobs.items()}


# FUNCTION AND STATIC CURRENT

@pytest.mark.parametrize(("cell", "process", "supply", "high_supply", "temperature"),
                         [case(corner) for corner in CORNERS])
def test_latch_switches_at_skewed_supplies(runs, cell, process, supply, high_supply, temperature):
    values = runs[(cell, process, supply, high_supply, temperature)]
    shown = ", ".join(f"{name} {values[name]:.4g}" for name in FIGURES + OPTIONAL if name in values)

    # Every problem is collected first so that a miss reports all of its figures at once.
    problems = []
    if values["x_rise_v"] <= 0.9 * high_supply:
        problems.append(f"X at {values['x_rise_v']:.3f} V 10 ns after A rises")
    if values["x_fall_v"] >= 0.1 * high_supply:
        problems.append(f"X at {values['x_fall_v']:.3f} V 10 ns after A falls")
    if values["switched"] != (not problems):
        problems.append(f"switched is {values['switched']:g}")
    for name in ("i_low", "i_high"):
        if abs(values[name]) >= STATIC_LIMIT:
            problems.append(f"{name} {values[name] * 1e6:.3f} uA from VDDH at rest")
    assert not problems, "\n".join(problems + [shown])
