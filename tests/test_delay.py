import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from iclevelshift import bench, datasheet, delay, spice
from iclevelshift.bench import BenchError
from iclevelshift.delay import DelayError
from iclevelshift.kit import STDCELL_LIBERTY, STDCELL_LIBERTY_DIR, kit_root
from iclevelshift.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "iclevelshiftcells.toml"
BENCHES = ROOT / "benches"
MADE_UP = ROOT / "tests" / "cases" / "delay" / "made_up_cells.spice"
CELLS = ("isoand_x1", "lsdn_x1", "lsup_x1", "lsupprot_x1")
UP_SHIFTERS = ("lsup_x1", "lsupprot_x1")

# TYPICAL CORNER
VDD = 1.2
VDDH = 3.3
LN2 = math.log(2)
# the made-up up-shifter's memory after 10 ns, with its 500 ns time constant
MEMORY = math.exp(-10e-9 / 500e-9)


def made_up_netlist(folder, **values):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "made_up.spice"
    lines = [f".param case_{name}={value:.6g}" for name, value in values.items()]
    path.write_text("\n".join(lines + [f'.include "{MADE_UP}"']) + "\n")
    return path


def run_made_up(folder, cell, **values):
    netlist = made_up_netlist(Path(folder) / "netlist", **values)
    return delay.run(cell, Path(folder) / "run", netlist, CONFIG, benches=BENCHES)


UP_VALUES = {"rup": 100e3, "rdown": 100e3, "kup": 0.0, "kdown": 0.0, "gleak_low": 0.0, "gleak_high": 0.0}

# Each case of the made-up cells, by name: cell and the values of its case_* parameters. The made-up up-shifter
# carries the kit cells of its bench, so a run takes about half a minute; the cases run side by side.
MADE_UP_CASES = {
    "up_rise_slower": ("lsup_x1", dict(UP_VALUES, rup=100e3, rdown=50e3)),
    "up_fall_slower": ("lsup_x1", dict(UP_VALUES, rup=50e3, rdown=100e3)),
    "up_rise_history": ("lsup_x1", dict(UP_VALUES, kup=0.5, kdown=0.2)),
    "up_fall_history": ("lsup_x1", dict(UP_VALUES, kup=0.2, kdown=0.5)),
    "up_low_leaks": ("lsup_x1", dict(UP_VALUES, gleak_low=3e-9, gleak_high=1e-9)),
    "up_high_leaks": ("lsup_x1", dict(UP_VALUES, gleak_low=1e-9, gleak_high=3e-9)),
    "iso_a_slower": ("isoand_x1", dict(rup=5e3, rdown_a=20e3, rdown_iso=10e3)),
    "iso_iso_slower": ("isoand_x1", dict(rup=5e3, rdown_a=10e3, rdown_iso=20e3)),
    "dn_rise_slower": ("lsdn_x1", dict(rup=20e3, rdown=10e3)),
    "dn_fall_slower": ("lsdn_x1", dict(rup=10e3, rdown=20e3)),
}


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    with ThreadPoolExecutor(max_workers=min(len(MADE_UP_CASES), spice.default_workers())) as pool:
        jobs = {name: pool.submit(run_made_up, tmp_path_factory.mktemp(name), cell, **values)
                for name, (cell, values) in MADE_UP_CASES.items()}
        return {name: job.result() for name, job in jobs.items()}


# MADE-UP CELLS AGAINST A HAND CALCULATION
# Each delay is ln 2 x R x C; the static currents are G x VDDH; the energy of a cycle is C x VDDH^2 plus the
# conductances' share, half a period in each state.

@pytest.mark.parametrize("name", ("up_rise_slower", "up_fall_slower"))
def test_up_shifter_worst_delay_either_order(made_up, name):
    values = made_up[name]
    rup, rdown = (MADE_UP_CASES[name][1][key] for key in ("rup", "rdown"))
    assert values["rise_10f"] == pytest.approx(LN2 * rup * 10e-15, rel=0.02)
    assert values["fall_10f"] == pytest.approx(LN2 * rdown * 10e-15, rel=0.02)
    assert values["worst_10f_ns"] == pytest.approx(LN2 * max(rup, rdown) * 10e-15 * 1e9, rel=0.02)
    assert values["worst_100f_ns"] == pytest.approx(LN2 * max(rup, rdown) * 100e-15 * 1e9, rel=0.02)
    assert values["history_pct"] < 0.5


@pytest.mark.parametrize("name", ("up_rise_history", "up_fall_history"))
def test_up_shifter_history_either_order(made_up, name):
    values = made_up[name]
    kup, kdown = (MADE_UP_CASES[name][1][key] for key in ("kup", "kdown"))
    assert values["rise_after"] / values["rise_10f"] == pytest.approx(1 + kup * MEMORY, rel=0.01)
    assert values["fall_after"] / values["fall_10f"] == pytest.approx(1 + kdown * MEMORY, rel=0.01)
    assert values["history_pct"] == pytest.approx(100 * max(kup, kdown) * MEMORY, abs=1.0)


@pytest.mark.parametrize("name", ("up_low_leaks", "up_high_leaks"))
def test_up_shifter_static_current_and_energy_either_order(made_up, name):
    values = made_up[name]
    low, high = (MADE_UP_CASES[name][1][key] for key in ("gleak_low", "gleak_high"))
    assert values["iddh_low_na"] == pytest.approx(low * VDDH * 1e9, rel=0.01)
    assert values["iddh_high_na"] == pytest.approx(high * VDDH * 1e9, rel=0.01)
    assert values["iddh_static_na"] == pytest.approx(max(low, high) * VDDH * 1e9, rel=0.01)
    # C x VDDH^2 of 10 fF, and each conductance for half of the 20 ns period
    energy = 10e-15 * VDDH ** 2 + VDDH ** 2 * (low + high) / 2 * 20e-9
    assert values["energy_pj"] == pytest.approx(energy * 1e12, rel=0.02)


@pytest.mark.parametrize("name", ("iso_a_slower", "iso_iso_slower"))
def test_isoand_worst_delay_over_both_inputs(made_up, name):
    values = made_up[name]
    rdown_a, rdown_iso = (MADE_UP_CASES[name][1][key] for key in ("rdown_a", "rdown_iso"))
    assert values["a_fall_10f"] == pytest.approx(LN2 * rdown_a * 10e-15, rel=0.02)
    assert values["iso_fall_10f"] == pytest.approx(LN2 * rdown_iso * 10e-15, rel=0.02)
    assert values["worst_100f_ns"] == pytest.approx(LN2 * max(rdown_a, rdown_iso) * 100e-15 * 1e9, rel=0.02)


@pytest.mark.parametrize("name", ("dn_rise_slower", "dn_fall_slower"))
def test_lsdn_worst_delay_either_order(made_up, name):
    values = made_up[name]
    rup, rdown = (MADE_UP_CASES[name][1][key] for key in ("rup", "rdown"))
    assert values["worst_10f_ns"] == pytest.approx(LN2 * max(rup, rdown) * 10e-15 * 1e9, rel=0.02)
    assert values["worst_100f_ns"] == pytest.approx(LN2 * max(rup, rdown) * 100e-15 * 1e9, rel=0.02)
    assert values["slew_rise_ns"] == pytest.approx(0.1, rel=0.01)


# FAILURES

def test_edge_that_never_comes_fails(tmp_path):
    # 100 MOhm into 10 fF: X is nowhere near half way when the opposite edge comes
    with pytest.raises(SpiceError, match="failed|found no event"):
        run_made_up(tmp_path, "lsdn_x1", rup=1e8, rdown=1e4)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="netlist not found"):
        delay.run("lsup_x1", tmp_path / "run", tmp_path / "absent.spice", CONFIG, benches=BENCHES)


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells here\n")
    with pytest.raises(SpiceError):
        delay.run("lsdn_x1", tmp_path / "run", netlist, CONFIG, benches=BENCHES)


def test_missing_deck_fails(tmp_path):
    netlist = made_up_netlist(tmp_path, rup=1e4, rdown=1e4)
    with pytest.raises(BenchError, match="bench deck not found"):
        delay.run("lsdn_x1", tmp_path / "run", netlist, CONFIG, benches=tmp_path)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(DelayError, match="no delay bench"):
        delay.run("nokit_x1", tmp_path / "run", MADE_UP, CONFIG, benches=BENCHES)


def test_deck_without_title_fails():
    with pytest.raises(BenchError, match="title"):
        bench.deck(".tran 1p 1n\n.end\n", "", "", [])


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="no corner"):
        bench.find_corner(CONFIG, "nokit_corner")


def test_figures_round_trip(tmp_path):
    values = {name: float(index) for index, name in enumerate(delay.figures_of("lsdn_x1"))}
    path = tmp_path / "figures.txt"
    delay.write_figures(path, "lsdn_x1", delay.CORNER, values)
    assert delay.read_figures(path, "lsdn_x1") == values


@pytest.mark.parametrize("text, message", (
    ("worst_10f_ns = fast\n", "cannot read"),
    ("worst_10f_ns 0.2\n", "cannot read"),
    ("worst_10f_ns = 0.2\n", "no worst_100f_ns"),
))
def test_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(DelayError, match=message):
        delay.read_figures(path, "lsdn_x1")


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(DelayError, match="not found"):
        delay.read_figures(tmp_path / "figures.txt", "lsdn_x1")


# THE DECKS OF THE TWO UP-SHIFTERS

@pytest.mark.parametrize("kind", ("delay", "skew"))
def test_up_shifter_decks_differ_only_in_the_cell(kind):
    first = (BENCHES / f"{kind}_lsup_x1.sp").read_text()
    second = (BENCHES / f"{kind}_lsupprot_x1.sp").read_text()
    assert second == first.replace("lsup_x1", "lsupprot_x1")


# DRAWN CELLS AGAINST THE LIBERTY
# The bench's delays, static currents and energy at typ against our Liberty of the same corner, read at the
# bench's own input slew at the pin and its load. Every edge is compared on its own, so that a swapped edge or
# a factor of two shows at the load where rise and fall differ most (lsdn_x1 at 10 fF, the others at 100 fF). A delay may differ by 10 % or 10 ps, whichever is
# more: the buffer's edge is not the Liberty's straight ramp, which tells most on the shortest delays (isoand_x1's
# ISO to X fall, 0.051 ns in the bench and 0.045 ns in the Liberty).
DELAY_SHARE = 0.10
DELAY_FLOOR_NS = 0.010

def extracted(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    missing = [extracted(cell) for cell in CELLS if not extracted(cell).is_file()]
    if missing:
        pytest.fail(f"extracted netlists not found: {', '.join(map(str, missing))} (built by make extract)")
    with ThreadPoolExecutor(max_workers=min(len(CELLS), spice.default_workers())) as pool:
        jobs = {cell: pool.submit(delay.run, cell, tmp_path_factory.mktemp(cell), extracted(cell), CONFIG,
                                  benches=BENCHES)
                for cell in CELLS}
        return {cell: job.result() for cell, job in jobs.items()}


def our_liberty(cell):
    path = ROOT / "lib" / f"iclevelshiftcells_{delay.CORNER}.lib"
    return datasheet.liberty_cell(path, cell)


def kit_liberty(cell):
    path = kit_root() / STDCELL_LIBERTY_DIR / STDCELL_LIBERTY[delay.CORNER]
    return datasheet.liberty_cell(path, cell)


def arc(group, output, related):
    for pin in group.find("pin", output):
        for timing in pin.find("timing"):
            if timing.attributes.get("related_pin") == related:
                return timing
    raise AssertionError(f"no arc {related} to {output}")


def table_ns(group, unit, output, related, kind, slew_ns, load_ff):
    timing = arc(group, output, related)
    slew, load = datasheet.lookup_point(unit, slew_ns, load_ff / 1000.0)
    return datasheet.table_at(timing.find(kind)[0], slew, load) * unit["ns"]


# (figure, related pin, Liberty table, slew figure in ns, load in fF)
EDGES = {
    "isoand_x1": [(f"{pin}_{edge}_{load}f", pin.upper(), f"cell_{edge}", f"{pin}_slew_{slew}_ns", load)
                  for pin, pairs in (("a", (("rise", "rise"), ("fall", "fall"))),
                                     ("iso", (("rise", "fall"), ("fall", "rise"))))
                  for edge, slew in pairs for load in (10, 100)],
    "lsdn_x1": [(f"{edge}_{load}f", "A", f"cell_{edge}", f"slew_{edge}_ns", load)
                for edge in ("rise", "fall") for load in (10, 100)],
}
EDGES["lsup_x1"] = EDGES["lsupprot_x1"] = EDGES["lsdn_x1"]


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_delays_match_the_liberty(drawn, cell):
    values = drawn[cell]
    group, unit = our_liberty(cell)
    problems = []
    for figure, related, kind, slew, load in EDGES[cell]:
        expected = table_ns(group, unit, "X", related, kind, values[slew], load)
        measured = values[figure] * 1e9
        if abs(measured - expected) > max(DELAY_SHARE * expected, DELAY_FLOOR_NS):
            problems.append(f"{figure}: {measured:.4f} ns in the bench, {expected:.4f} ns in the Liberty")
    assert not problems, "\n".join(problems)


def leakage_nw(group, unit, when, rail):
    for power in group.find("leakage_power"):
        if power.attributes.get("when") == when and power.attributes.get("related_pg_pin") == rail:
            return float(power.attributes["value"]) * unit["nW"]
    raise AssertionError(f"no leakage when {when} on {rail}")


@pytest.mark.parametrize("cell", UP_SHIFTERS)
def test_drawn_static_current_matches_the_liberty(drawn, cell):
    values = drawn[cell]
    group, unit = our_liberty(cell)
    for figure, when in (("iddh_low_na", "!A"), ("iddh_high_na", "A")):
        expected = leakage_nw(group, unit, when, "VDDH") / VDDH
        assert values[figure] == pytest.approx(expected, rel=0.10), f"{figure} against the Liberty's {when}"


def internal_pj(group, unit, rail, slew_ns):
    energies = datasheet.energy_rows(group, unit, slew_ns, 0.01)
    found = energies[("A to X", rail)]
    return found["rise_power"] + found["fall_power"]


def test_kit_energy_matches_its_liberty(drawn):
    # the kit buffer's VDD energy of a cycle: its load's C x VDD^2 and its internal energy at the same point
    values = drawn["lsup_x1"]
    group, unit = kit_liberty("sg13g2_buf_1")
    slew = (values["slew_rise_ns"] + values["slew_fall_ns"]) / 2
    expected = 10e-3 * VDD ** 2 + internal_pj(group, unit, "all", slew)
    assert values["kit_energy_pj"] == pytest.approx(expected, rel=0.10)


# The first core's fall from the settled state takes 7.8 ns of contention, and the Liberty's internal energy
# is read from that state. At 50 MHz each fall comes 10 ns after a rise, at 0.7 ns, so the bench's cycle takes
# far less than the Liberty's two edges.
@pytest.mark.xfail(strict=True, reason="first core: 0.68 pJ (lsup_x1) and 0.73 pJ (lsupprot_x1) a cycle at 50 MHz "
                                       "against 2.46 pJ and 2.09 pJ from C x VDDH^2 and the Liberty's settled edges")
@pytest.mark.parametrize("cell", UP_SHIFTERS)
def test_drawn_energy_matches_the_liberty(drawn, cell):
    values = drawn[cell]
    group, unit = our_liberty(cell)
    slew = (values["slew_rise_ns"] + values["slew_fall_ns"]) / 2
    expected = 10e-3 * VDDH ** 2 + internal_pj(group, unit, "VDDH", slew)
    assert values["energy_pj"] == pytest.approx(expected, rel=0.25)
