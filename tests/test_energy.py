import re
from pathlib import Path

import pytest

from iclevelshift import datasheet, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "iclevelshiftcells.toml"
NETLIST = ROOT / "build" / "extracted" / "lsupprot_x1.spice"
LIBERTY = ROOT / "lib" / "iclevelshiftcells_fast_1p32V_3p60V_m40C.lib"
CORNER = "fast_1p32V_3p60V_m40C"

SLEW_NS = 0.01                  # 20 % to 80 %
LOAD_PF = 0.001
START_NS = 0.05
STOP_NS = 30.0
TOLERANCE = 0.03

# Signoff's arcs decks run at reltol 1e-3, where the operating point leaves the leakage-held node e1 some 0.2 V
# below the value that tighter tolerances converge to. These runs stand in for its energy item at this corner.
OPTIONS = ".option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-6 gmin=1e-15"

MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)


def corner():
    return {entry["name"]: entry for entry in spice.load_corners(CONFIG)}[CORNER]


def edge_deck(edge):
    volts = {"VDD": corner()["vdd"], "VDDH": corner()["params"]["vddh"]}
    ramp = SLEW_NS / 0.6
    before, after = (0.0, volts["VDD"]) if edge == "rise" else (volts["VDD"], 0.0)
    wave = spice.pwl([(0, before), (START_NS * 1e-9, before), ((START_NS + ramp) * 1e-9, after)])
    window = f"from={START_NS}n to={STOP_NS}n"
    tail = f"from={STOP_NS - 2}n to={STOP_NS}n"
    return "\n".join([
        f"* lsupprot_x1 {edge} energy at {CORNER}",
        spice.header(corner()),
        f'.include "{NETLIST}"',
        OPTIONS,
        "xdut X A VDD VDDH VSS lsupprot_x1",
        f"vVDD VDD 0 {volts['VDD']}",
        f"vVDDH VDDH 0 {volts['VDDH']}",
        "vVSS VSS 0 0",
        f"vA A 0 {wave}",
        f"cload X 0 {LOAD_PF}p",
        f".tran 1p {STOP_NS}n 0 5p",
        f".meas tran q_vdd integ i(vvdd) {window}",
        f".meas tran q_vddh integ i(vvddh) {window}",
        f".meas tran i_vdd avg i(vvdd) {tail}",
        f".meas tran i_vddh avg i(vvddh) {tail}",
        ".end",
        "",
    ]), volts


def simulated_pj(tmp_path, edge):
    deck, volts = edge_deck(edge)
    values = spice.run_deck(tmp_path / edge, deck, ["q_vdd", "q_vddh", "i_vdd", "i_vddh"])
    seconds = (STOP_NS - START_NS) * 1e-9
    joules = 0.0
    for supply in ("VDD", "VDDH"):
        name = supply.lower()
        # the sources deliver negative current; their final current is the leakage of the new state
        joules += -(values[f"q_{name}"] - values[f"i_{name}"] * seconds) * volts[supply]
    if edge == "rise":
        joules -= LOAD_PF * 1e-12 * volts["VDDH"] ** 2
    return joules * 1e12


def liberty_pj(edge):
    group, unit = datasheet.liberty_cell(LIBERTY, "lsupprot_x1")
    rails = datasheet.energy_rows(group, unit, SLEW_NS, LOAD_PF)
    return sum(values[f"{edge}_power"] for (arc, _), values in rails.items() if arc == "A to X")


@pytest.fixture(scope="module")
def energies(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"extracted netlist not found: {NETLIST} (it is built by make extract)")
    folder = tmp_path_factory.mktemp("energy")
    return {edge: simulated_pj(folder, edge) for edge in ("rise", "fall")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_energy_of_each_edge(energies, edge):
    ours = liberty_pj(edge)
    assert energies[edge] == pytest.approx(ours, rel=TOLERANCE), \
        f"{edge}: ngspice {energies[edge]:.4f} pJ, Liberty {ours:.4f} pJ"


def test_rise_and_fall_differ_enough_to_catch_a_swap(energies):
    assert abs(energies["fall"] - energies["rise"]) > 2 * TOLERANCE * max(energies.values())
