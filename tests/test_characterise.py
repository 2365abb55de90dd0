import math
from pathlib import Path

import pytest

from iclevelshift import characterise, spice
from iclevelshift.characterise import CharacterisationError, SETTLED
from iclevelshift.spice import SpiceError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CONFIG = REPO / "signoff" / "iclevelshiftcells.toml"
UPSHIFT_TABLE = CASES / "upshift_cells.toml"
UPSHIFT_MODEL = CASES / "upshift_model.spice"

GOOD_LOG = """\
  Measurements for Transient Analysis

delay               =   2.50675e-10
q_in_1              =   -3.10830e-15 from=  2.00000e-11 to=  1.78667e-09
end1                =  1.200000e+00

Total analysis time (seconds) = 0.0994567
"""


def typical_corner():
    corners = [corner for corner in spice.load_corners(CONFIG) if corner["process"] == "tt"]
    assert len(corners) == 1
    return corners[0]


def upshift_cell():
    return characterise.load_cell("upshift", UPSHIFT_TABLE)


# LOG READER

def test_parse_log_reads_every_value():
    values = spice.parse_log(GOOD_LOG, ["delay", "q_in_1", "end1"], "deck.log")
    assert values == {"delay": 2.50675e-10, "q_in_1": -3.10830e-15, "end1": 1.2}


def test_parse_log_missing_value_fails():
    with pytest.raises(SpiceError, match="no value for end2"):
        spice.parse_log(GOOD_LOG, ["delay", "end2"], "deck.log")


@pytest.mark.parametrize("line", ["delay = abc", "delay = 1.2.3", "delay = 1e", "delay = nan", "delay ="])
def test_parse_log_garbled_value_fails(line):
    with pytest.raises(SpiceError):
        spice.parse_log(f"{line}\n", ["delay"], "deck.log")


def test_parse_log_failed_measure_fails():
    text = GOOD_LOG + ("Error: measure  out1_mid  when(WHEN) : out of interval\n"
                       " .meas tran out1_mid when v(x)=0.6 rise=1 td=0.02n failed!\n")
    with pytest.raises(spice.MeasureFailed, match="out1_mid found no event") as failure:
        spice.parse_log(text, ["delay"], "deck.log")
    assert failure.value.names == ["out1_mid"]


def test_parse_log_failed_line_alone_fails():
    text = GOOD_LOG + " .meas tran out1_mid when v(x)=0.6 rise=1 td=0.02n failed!\n"
    with pytest.raises(spice.MeasureFailed, match="out1_mid"):
        spice.parse_log(text, ["delay"], "deck.log")


def test_parse_log_value_given_twice_fails():
    text = GOOD_LOG + "delay = 2.6e-10\n"
    with pytest.raises(SpiceError, match="twice"):
        spice.parse_log(text, ["delay"], "deck.log")


# EDGE FIGURES

VOLTS = {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}
HALF_NS = 2.0
QUIET = {supply: 0.0 for supply in ("VDD", "VDDH")}


def edge_values(first):
    """An output that crosses 50 % 0.05 ns after the input and takes 0.03 ns from 20 % to 80 %."""
    values = {"in1": 1.00e-9, "out1_mid": 1.05e-9, "in2": 3.00e-9, "out2_mid": 3.07e-9,
              "q_vdd_1": 0.0, "q_vddh_1": 0.0, "q_vdd_2": 0.0, "q_vddh_2": 0.0}
    for index, start in ((1, 1.04e-9), (2, 3.06e-9)):
        rising = (first == "rise") == (index == 1)
        low, high = (start, start + 0.03e-9) if rising else (start + 0.03e-9, start)
        values[f"out{index}_low"], values[f"out{index}_high"] = low, high
        values[f"end{index}"] = VOLTS["VDDH"] if rising else 0.0
        for supply in ("vdd", "vddh"):
            values[f"top_{supply}_{index}"] = 1e-6
            values[f"bottom_{supply}_{index}"] = -20e-6
            values[f"tail_{supply}_{index}"] = -1e-10
    return values


def figures(values, first="rise", load=0.01, leakage=None):
    info = {"first": first, "half": HALF_NS, "in_rail": VOLTS["VDD"], "out_rail": VOLTS["VDDH"]}
    leakage = leakage or {1: QUIET, 2: QUIET}
    return characterise.edge_figures(values, info, load, VOLTS, upshift_cell(), leakage)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_edge_delay_and_slew_are_positive(first):
    result = figures(edge_values(first), first)
    second = "fall" if first == "rise" else "rise"
    assert result[first]["delay"] == pytest.approx(0.05)
    assert result[second]["delay"] == pytest.approx(0.07)
    assert result["rise"]["slew"] == pytest.approx(0.03)
    assert result["fall"]["slew"] == pytest.approx(0.03)


@pytest.mark.parametrize("first", ["rise", "fall"])
@pytest.mark.parametrize("index", [1, 2])
def test_edge_thresholds_out_of_order_fail(first, index):
    values = edge_values(first)
    values[f"out{index}_low"], values[f"out{index}_high"] = values[f"out{index}_high"], values[f"out{index}_low"]
    with pytest.raises(CharacterisationError, match="out of order"):
        figures(values, first)


def test_edge_thresholds_at_one_time_fail():
    values = edge_values("rise")
    values["out1_high"] = values["out1_low"]
    with pytest.raises(CharacterisationError, match="out of order"):
        figures(values)


@pytest.mark.parametrize("index, target, away", [(1, 3.3, -1), (2, 0.0, 1)])
def test_edge_settled_just_inside_passes(index, target, away):
    values = edge_values("rise")
    values[f"end{index}"] = target + away * SETTLED * 3.3 * 0.99
    figures(values)


@pytest.mark.parametrize("index, target, away", [(1, 3.3, -1), (2, 0.0, 1)])
def test_edge_settled_just_past_fails(index, target, away):
    values = edge_values("rise")
    values[f"end{index}"] = target + away * SETTLED * 3.3 * 1.01
    with pytest.raises(CharacterisationError, match="not settled"):
        figures(values)


def test_edge_energy_removes_load_on_output_rise_at_output_rail():
    values = edge_values("rise")
    values.update({"q_vdd_1": -1e-15, "q_vddh_1": -50e-15, "q_vdd_2": -2e-15, "q_vddh_2": -10e-15})
    leakage = {1: {"VDD": 100.0, "VDDH": 1000.0}, 2: {"VDD": 200.0, "VDDH": 2000.0}}
    window = HALF_NS * 1e-9
    result = figures(values, load=0.01, leakage=leakage)

    # joules, then pJ
    rise_vddh = 50e-15 * 3.3 - 1000e-12 * window - 0.01e-12 * 3.3 ** 2
    rise_vdd = 1e-15 * 1.2 - 100e-12 * window
    fall_vddh = 10e-15 * 3.3 - 2000e-12 * window
    fall_vdd = 2e-15 * 1.2 - 200e-12 * window
    assert result["rise"]["energy"]["VDDH"] == pytest.approx(rise_vddh * 1e12, rel=1e-9)
    assert result["rise"]["energy"]["VDD"] == pytest.approx(rise_vdd * 1e12, rel=1e-9)
    assert result["fall"]["energy"]["VDDH"] == pytest.approx(fall_vddh * 1e12, rel=1e-9)
    assert result["fall"]["energy"]["VDD"] == pytest.approx(fall_vdd * 1e12, rel=1e-9)


def test_edge_energy_falling_first_removes_load_on_second_edge():
    values = edge_values("fall")
    values.update({"q_vddh_1": -10e-15, "q_vddh_2": -50e-15})
    result = figures(values, "fall", load=0.01)
    assert result["fall"]["energy"]["VDDH"] == pytest.approx(10e-15 * 3.3 * 1e12, rel=1e-9)
    assert result["rise"]["energy"]["VDDH"] == pytest.approx((50e-15 - 0.01e-12 * 3.3) * 3.3 * 1e12, rel=1e-9)


# WORST AND LARGEST

def candidate(rise, fall):
    return {"rise": {"delay": rise}, "fall": {"delay": fall}}


def test_slowest_picks_largest_delay_in_both_orders():
    fast, slow = candidate(0.1, 0.3), candidate(0.2, 0.1)
    assert characterise.slowest([fast, slow], "rise") is slow
    assert characterise.slowest([slow, fast], "rise") is slow
    assert characterise.slowest([fast, slow], "fall") is fast
    assert characterise.slowest([slow, fast], "fall") is fast


def test_slowest_takes_first_on_tie():
    first, second = candidate(0.2, 0.1), candidate(0.2, 0.1)
    assert characterise.slowest([first, second], "rise") is first
    assert characterise.slowest([second, first], "rise") is second


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        characterise.slowest([], "rise")


def test_largest_in_both_orders():
    assert characterise.largest([0.002, 0.003]) == 0.003
    assert characterise.largest([0.003, 0.002]) == 0.003
    assert characterise.largest([0.002, 0.002]) == 0.002


def test_largest_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        characterise.largest([])


# LOOK-UP BETWEEN GRID POINTS

SHARE = characterise.LOOKUP_SHARE
STEP = characterise.LOOKUP_NS


@pytest.mark.parametrize("measured, looked_up", [(1.0, 1.0 + SHARE - 1e-6), (1.0 + SHARE - 1e-6, 1.0),
                                                 (0.01, 0.01 + STEP - 1e-6), (0.01 + STEP - 1e-6, 0.01)])
def test_within_limit_is_no_miss(measured, looked_up):
    # at 1 ns the share (50 ps) is the larger limit, at 10 ps the 2 ps
    assert not characterise.misses(measured, looked_up)


@pytest.mark.parametrize("measured, looked_up", [(1.0, 1.0 + SHARE + 1e-6), (1.0 + SHARE + 1e-6, 1.0),
                                                 (0.01, 0.01 + STEP + 1e-6), (0.01 + STEP + 1e-6, 0.01)])
def test_past_limit_is_a_miss(measured, looked_up):
    assert characterise.misses(measured, looked_up)


def test_share_is_of_the_smaller_value():
    # 0.0525 is inside 5 % of 1.05 but not of 1.0
    assert characterise.misses(1.0, 1.0525) and characterise.misses(1.0525, 1.0)


def test_margin_narrows_the_limit():
    inside = 1.0 + SHARE * characterise.PROBE_MARGIN - 1e-6
    past = 1.0 + SHARE * characterise.PROBE_MARGIN + 1e-6
    assert not characterise.misses(1.0, inside, characterise.PROBE_MARGIN)
    assert characterise.misses(1.0, past, characterise.PROBE_MARGIN)
    assert not characterise.misses(1.0, past)


# rows by slew, columns by load; no two corners equal, so swapped axes or rows show
TABLE_SLEWS = [0.1, 0.3]
TABLE_LOADS = [0.01, 0.02, 0.04]
TABLE_ROWS = [[1.0, 2.0, 4.0],
              [3.0, 7.0, 8.0]]


@pytest.mark.parametrize("slew, load, hand", [
    (0.1, 0.01, 1.0), (0.3, 0.01, 3.0), (0.1, 0.04, 4.0), (0.3, 0.02, 7.0),
    (0.2, 0.01, 2.0), (0.1, 0.015, 1.5), (0.2, 0.015, (1.0 + 2.0 + 3.0 + 7.0) / 4),
    (0.15, 0.035, 0.75 * (0.25 * 2.0 + 0.75 * 4.0) + 0.25 * (0.25 * 7.0 + 0.75 * 8.0)),
])
def test_bilinear_against_hand_values(slew, load, hand):
    assert characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, slew, load) == pytest.approx(hand)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.02), (0.3001, 0.02), (0.2, 0.0099), (0.2, 0.0401)])
def test_bilinear_outside_the_grid_fails(slew, load):
    with pytest.raises(CharacterisationError, match="outside"):
        characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, slew, load)


@pytest.mark.parametrize("rows", [TABLE_ROWS[:1], [[1.0, 2.0], [3.0, 7.0]], TABLE_ROWS + [[1.0, 1.0, 1.0]]])
def test_bilinear_of_wrong_shape_fails(rows):
    with pytest.raises(CharacterisationError, match="rows of"):
        characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, rows, 0.2, 0.02)


@pytest.mark.parametrize("axis", [[0.1], [0.3, 0.1], [0.1, 0.1]])
def test_axis_not_rising_fails(axis):
    with pytest.raises(CharacterisationError, match="rising"):
        characterise.interval(axis, 0.1)


def test_midpoints():
    assert characterise.midpoints([0.01, 0.04, 0.1]) == [0.025, 0.07]


def test_probe_points_are_every_edge_midpoint_and_centre():
    points = characterise.probe_points([0.0, 1.0, 2.0], [0.0, 10.0])
    assert sorted(points) == sorted([(0.5, 0.0), (0.5, 10.0), (1.5, 0.0), (1.5, 10.0),
                                     (0.0, 5.0), (1.0, 5.0), (2.0, 5.0), (0.5, 5.0), (1.5, 5.0)])


def probe_limit(looked_up, sign):
    """The probe value that misses the look-up by exactly the probe limit, with the look-up the smaller."""
    share = SHARE * characterise.PROBE_MARGIN
    return looked_up * (1 + share) if sign > 0 else looked_up / (1 + share)


def exact_probes(centres=((0.2, 0.015),)):
    """Edge probes of the cells around centres, each equal to its look-up."""
    probes = {}
    for slew, load in centres:
        row, column = characterise.interval(TABLE_SLEWS, slew), characterise.interval(TABLE_LOADS, load)
        for point in ((TABLE_SLEWS[row], load), (TABLE_SLEWS[row + 1], load),
                      (slew, TABLE_LOADS[column]), (slew, TABLE_LOADS[column + 1])):
            probes[point] = characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, *point)
    return probes


def splits(probes):
    return characterise.splits(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, probes)


@pytest.mark.parametrize("sign", [1, -1])
def test_split_just_past_the_probe_limit(sign):
    centre = characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, 0.2, 0.015)
    limit = probe_limit(centre, sign)
    inside = centre + (limit - centre) * 0.999
    past = centre + (limit - centre) * 1.001
    assert splits({**exact_probes(), (0.2, 0.015): inside}) == (set(), set())

    # with its edges on the look-up, neither axis alone brings the centre in
    assert splits({**exact_probes(), (0.2, 0.015): past}) == ({0.2}, {0.015})


def test_edge_probe_splits_its_own_axis_only():
    slew_edge = characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, 0.2, 0.02)
    load_edge = characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, 0.3, 0.03)
    probes = {(0.2, 0.02): slew_edge * 1.1, (0.3, 0.03): load_edge, (0.1, 0.03): 3.5}
    assert splits(probes) == ({0.2}, {0.03})


def bent_cell(slew_bend, load_bend):
    """Probes of the cell (0.1 to 0.3 ns, 10 to 15 fF) whose edges bend by the given shares along each axis,
    and whose centre bends by both."""
    probes = exact_probes()
    for point in ((0.1, 0.015), (0.3, 0.015)):
        probes[point] *= 1 + load_bend
    for point in ((0.2, 0.01), (0.2, 0.02)):
        probes[point] *= 1 + slew_bend
    centre = characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, 0.2, 0.015)
    probes[(0.2, 0.015)] = centre * (1 + slew_bend + load_bend)
    return probes


@pytest.mark.parametrize("slew_bend, load_bend, added", [(0.035, 0.01, ({0.2}, set())),
                                                         (0.01, 0.035, (set(), {0.015}))])
def test_centre_takes_the_closer_axis_in_both_orders(slew_bend, load_bend, added):
    # either axis alone brings the centre within the probe limit, the larger bend's one closest
    assert splits(bent_cell(slew_bend, load_bend)) == added


def test_centre_takes_an_axis_already_being_added():
    # the slew would come closer, but another probe adds the centre's load already
    probes = bent_cell(0.035, 0.01)
    probes[(0.3, 0.015)] = characterise.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE_ROWS, 0.3, 0.015) * 1.1
    assert splits(probes) == (set(), {0.015})


def test_centre_without_its_edges_fails():
    with pytest.raises(CharacterisationError, match="without the probes of its edges"):
        splits({(0.2, 0.015): 1.0})


# TABLE REFINEMENT ON A MADE-UP CELL

def refined(monkeypatch, surface, slews=(0.1, 0.3, 1.0), loads=(0.01, 0.03, 0.1)):
    """The arc of the behavioural up-shifter with every edge run replaced by surface(slew, load) in ns,
    and the points that were run, in order."""
    run = []

    def edge_runs(pin, states, points):
        found = {}
        for slew, load in points:
            run.append((slew, load))
            edge = {"delay": surface(slew, load), "slew": surface(slew, load) / 2, "energy": {"VDD": 0.0, "VDDH": 0.1}}
            for state, _ in states:
                found[(characterise.state_text(state), slew, load)] = {"rise": edge, "fall": edge}
        return found

    monkeypatch.setattr(characterise, "SLEWS_NS", slews)
    monkeypatch.setattr(characterise, "LOADS_PF", loads)
    characteriser = characterise.Characteriser(upshift_cell(), typical_corner(), UPSHIFT_MODEL, "runs", 1)
    monkeypatch.setattr(characteriser, "edge_runs", edge_runs)
    return characteriser.arc("A"), run


def quarter_points(slews, loads):
    """Points at a quarter, a half and three quarters of every table cell, along and across it."""
    def quarters(axis):
        return sorted({round(low + (high - low) * share, 9)
                       for low, high in zip(axis, axis[1:]) for share in (0.0, 0.25, 0.5, 0.75, 1.0)})
    return [(slew, load) for slew in quarters(slews) for load in quarters(loads)]


def test_plane_needs_no_new_point(monkeypatch):
    arc, run = refined(monkeypatch, lambda slew, load: 0.1 + 0.5 * slew + 4.0 * load)
    assert arc["slews"] == [0.1, 0.3, 1.0] and arc["loads"] == [0.01, 0.03, 0.1]
    assert arc["added_slews"] == [] and arc["added_loads"] == []
    assert len(run) == 9 + 12 + 4 and len(set(run)) == len(run)


def bump(slew, load):
    """1 ns with a bump of height 3 % along each axis in every table cell of a 0.1 to 0.3 ns, 10 to 30 fF grid.
    Each edge midpoint misses its look-up by 3 %, within the probe limit, and each centre by 6 %."""
    across = (slew - 0.1) / 0.2
    down = (load - 0.01) / 0.02
    return 1.0 + 0.12 * (across * (1 - across) + down * (1 - down))


def dome(slew, load):
    """1 ns with a dome of 8 % inside the cell 0.1 to 0.3 ns, 10 to 30 fF, flat on its edges."""
    across = (slew - 0.1) / 0.2
    down = (load - 0.01) / 0.02
    return 1.0 + 1.28 * across * (1 - across) * down * (1 - down)


def test_centre_miss_of_one_axis_splits_that_axis(monkeypatch):
    arc, run = refined(monkeypatch, bump, slews=(0.1, 0.3), loads=(0.01, 0.03))
    assert len(arc["added_slews"] + arc["added_loads"]) == 1
    assert len(set(run)) == len(run)


def test_dome_splits_both_axes(monkeypatch):
    arc, run = refined(monkeypatch, dome, slews=(0.1, 0.3), loads=(0.01, 0.03))
    assert 0.2 in arc["added_slews"] and 0.02 in arc["added_loads"]
    assert len(set(run)) == len(run)


@pytest.mark.parametrize("surface, slews, loads", [
    (bump, (0.1, 0.3), (0.01, 0.03)),
    (dome, (0.1, 0.3), (0.01, 0.03)),
    (lambda slew, load: 0.05 + 0.8 * math.sqrt(load) + 0.3 * math.sqrt(slew), (0.01, 0.1, 1.0), (0.001, 0.01, 0.1)),
    (lambda slew, load: 0.3 + 2.0 * load + 0.5 * (1 - math.exp(-slew / 0.2)), (0.1, 0.3, 1.0), (0.01, 0.03, 0.1)),
])
def test_refined_tables_hold_between_points(monkeypatch, surface, slews, loads):
    arc, _ = refined(monkeypatch, surface, slews, loads)
    for slew, load in quarter_points(arc["slews"], arc["loads"]):
        looked_up = characterise.bilinear(arc["slews"], arc["loads"], arc["cell_rise"], slew, load)
        assert not characterise.misses(surface(slew, load), looked_up), (slew, load)


def test_step_that_never_settles_fails(monkeypatch):
    with pytest.raises(CharacterisationError, match="still miss ngspice between grid points"):
        refined(monkeypatch, lambda slew, load: 1.0 if slew < 0.17 else 2.0)


# LEAKAGE

def test_leakage_books_high_input_to_its_rail():
    cell = upshift_cell()
    values = {"i_vdd": -1e-9, "i_vddh": -2e-9, "i_a": -3e-9}
    high = characterise.leakage_power(cell, VOLTS, {"A": 1}, values)
    low = characterise.leakage_power(cell, VOLTS, {"A": 0}, values)
    assert high["VDD"] == pytest.approx((1e-9 + 3e-9) * 1.2 * 1e12)
    assert low["VDD"] == pytest.approx(1e-9 * 1.2 * 1e12)
    assert high["VDDH"] == low["VDDH"] == pytest.approx(2e-9 * 3.3 * 1e12)


def test_leakage_of_supplies_alone_leaves_input_out():
    values = {"i_vdd": -1e-9, "i_vddh": -2e-9, "i_a": -3e-9}
    power = characterise.leakage_power(upshift_cell(), VOLTS, {"A": 1}, values, inputs=False)
    assert power == pytest.approx({"VDD": 1e-9 * 1.2 * 1e12, "VDDH": 2e-9 * 3.3 * 1e12})


# DECKS

def test_edge_deck_thresholds_on_each_pin_rail():
    deck, names, info = characterise.edge_deck(upshift_cell(), typical_corner(), UPSHIFT_MODEL, VOLTS,
                                               "A", {}, 0.1, 0.01, "rise")
    assert (info["in_rail"], info["out_rail"]) == (1.2, 3.3)
    assert ".meas tran in1 when v(a)=0.6 rise=1" in deck
    assert ".meas tran out1_mid when v(x)=1.65 rise=1" in deck
    assert ".meas tran out1_low when v(x)=0.66 rise=1" in deck
    assert ".meas tran out1_high when v(x)=2.64 rise=1" in deck
    assert "vVDDH VDDH 0 3.3" in deck
    assert {"q_vdd_1", "q_vddh_1"} <= set(names)


@pytest.mark.parametrize("edge, start, output", [("rise", "0 0", "rise"), ("fall", "0 1.2", "fall")])
def test_edge_deck_starts_from_the_settled_level(edge, start, output):
    deck, names, info = characterise.edge_deck(upshift_cell(), typical_corner(), UPSHIFT_MODEL, VOLTS,
                                               "A", {}, 0.1, 0.01, edge)
    assert f"vA A 0 pwl({start} " in deck
    assert info["first"] == output
    assert f".meas tran in1 when v(a)=0.6 {edge}=1" in deck


# NGSPICE RUNS

def test_run_deck_with_ngspice_error_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nxfoo a 0 nosuch\n.tran 10p 1n\n.meas tran va find v(a) at=0.5n\n.end\n"
    with pytest.raises(SpiceError):
        spice.run_deck(tmp_path / "run", deck, ["va"])


def test_run_deck_with_failed_measure_fails(tmp_path):
    deck = ("* failed measure\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.tran 10p 1n\n"
            ".meas tran cross when v(a)=2 rise=1\n.end\n")
    with pytest.raises(SpiceError, match="failed|out of interval"):
        spice.run_deck(tmp_path / "run", deck, ["cross"])


def test_run_deck_reads_measure(tmp_path):
    deck = ("* good deck\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.tran 10p 1n\n"
            ".meas tran cross when v(a)=0.5 rise=1\n.end\n")
    values = spice.run_deck(tmp_path / "run", deck, ["cross"])
    assert values["cross"] == pytest.approx(0.5e-9, rel=1e-3)


def test_run_deck_without_ngspice_fails(tmp_path):
    with pytest.raises(SpiceError, match="nongspice not found"):
        spice.run_deck(tmp_path / "run", "* deck\n.end\n", ["x"], ngspice="nongspice")


# MULTI-RAIL CHARACTERISATION OF A BEHAVIOURAL UP-SHIFTER

SLEWS = (0.01, 0.04, 0.1)
LOADS = (0.001, 0.004, 0.01)
SWITCH_OHMS = 10e3
OUTPUT_FARADS = 2e-15
INPUT_FARADS = 2e-15
INPUT_OHMS = 10e6
RAIL_OHMS = 1e6

# 5 % covers the tanh switch and the time step, and is far inside the 40 % or more that a factor of 2,
# a wrong rail or a load left in the energy would give.
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def upshift(tmp_path_factory):
    corner = typical_corner()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "SLEWS_NS", SLEWS)
        patch.setattr(characterise, "LOADS_PF", LOADS)
        characteriser = characterise.Characteriser(upshift_cell(), corner, UPSHIFT_MODEL,
                                                   tmp_path_factory.mktemp("upshift"), spice.default_workers())
        return characteriser.characterise(), characteriser.volts


def tau_ns(load):
    return SWITCH_OHMS * (OUTPUT_FARADS + load * 1e-12) * 1e9


def ramp_ns(slew):
    return slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW)


def test_upshift_arc(upshift):
    data, volts = upshift
    assert volts == {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}
    [arc] = data["arcs"]
    assert (arc["pin"], arc["sense"]) == ("A", "positive_unate")
    assert arc["slews"] == list(SLEWS) and arc["loads"] == list(LOADS)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_upshift_delay_matches_rc(upshift, kind):
    data, volts = upshift
    arc = data["arcs"][0]
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            measured = arc[kind][row][column]
            hand = math.log(2) * tau_ns(load)
            assert measured == pytest.approx(hand, rel=TOLERANCE), (slew, load)

            # output threshold at half of VDD, or an input swung to VDDH
            wrong_output = tau_ns(load) * math.log(volts["VDDH"] / (volts["VDDH"] - volts["VDD"] / 2))
            assert abs(measured - wrong_output) > 0.5 * hand
            if slew == SLEWS[-1]:
                early = (0.5 - volts["VDD"] / 2 / volts["VDDH"]) * ramp_ns(slew)
                assert abs(measured - (hand - early)) > 0.5 * hand


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
def test_upshift_slew_matches_rc(upshift, kind):
    arc = upshift[0]["arcs"][0]
    for row in range(len(SLEWS)):
        for column, load in enumerate(LOADS):
            assert arc[kind][row][column] == pytest.approx(math.log(4) * tau_ns(load), rel=TOLERANCE)


def test_upshift_input_capacitance(upshift):
    data, volts = upshift
    slew, load = data["nominal"]["slew"], data["nominal"]["load"]
    ramp = ramp_ns(slew)
    half = characterise.half_period(ramp, load, upshift_cell())

    # the 10 Mohm input resistor adds its charge over the time A is high in each half
    rise = INPUT_FARADS + (half - ramp / 2) * 1e-9 / INPUT_OHMS
    fall = INPUT_FARADS - ramp / 2 * 1e-9 / INPUT_OHMS
    assert data["capacitance"]["A"]["rise"] == pytest.approx(rise * 1e12, rel=TOLERANCE)
    assert data["capacitance"]["A"]["fall"] == pytest.approx(fall * 1e12, rel=TOLERANCE)


def test_upshift_leakage(upshift):
    data, volts = upshift
    by_state = {entry["state"]["A"]: entry["power_pw"] for entry in data["leakage"]}
    rail = volts["VDDH"] ** 2 / RAIL_OHMS * 1e12
    input_power = volts["VDD"] ** 2 / INPUT_OHMS * 1e12
    assert by_state[0]["VDDH"] == pytest.approx(rail, rel=TOLERANCE)
    assert by_state[1]["VDDH"] == pytest.approx(rail, rel=TOLERANCE)
    assert abs(by_state[0]["VDD"]) < TOLERANCE * input_power
    assert by_state[1]["VDD"] == pytest.approx(input_power, rel=TOLERANCE)


def test_upshift_output_energy_from_vddh(upshift):
    data, volts = upshift
    energy = data["arcs"][0]["energy"]["VDDH"]
    internal = OUTPUT_FARADS * volts["VDDH"] ** 2 * 1e12
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            assert energy["rise"][row][column] == pytest.approx(internal, rel=TOLERANCE)
            assert abs(energy["fall"][row][column]) < TOLERANCE * internal


def test_upshift_no_energy_from_idle_vdd(upshift):
    # VDD only sets the switch point in the model, so any energy is the input's leakage booked to VDD
    # and taken off an edge run that never saw it (0.15 fJ or more here)
    energy = upshift[0]["arcs"][0]["energy"]["VDD"]
    for edge in ("rise", "fall"):
        for row in energy[edge]:
            assert all(abs(value) < 1e-5 for value in row), (edge, row)


# CONVERGENCE NOTES

@pytest.mark.parametrize("notes", [
    "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n",
    "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\n",
])
def test_parse_log_accepts_a_stepping_fallback(notes):
    assert spice.parse_log(notes + GOOD_LOG, ["delay"], "deck.log") == {"delay": 2.50675e-10}


def test_parse_log_fails_when_the_operating_point_fails():
    text = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
            "Error: no convergence in operating point\n") + GOOD_LOG
    with pytest.raises(SpiceError, match="no convergence"):
        spice.parse_log(text, ["delay"], "deck.log")


# SETTLING

def test_supply_current_just_past_quiet_fails():
    values = edge_values("rise")
    values["tail_vddh_1"] = -1.02 * characterise.QUIET * 20e-6
    with pytest.raises(characterise.Unsettled, match="VDDH still carries"):
        figures(values)


def test_supply_current_just_inside_quiet_passes():
    values = edge_values("rise")
    values["tail_vddh_1"] = -0.98 * characterise.QUIET * 20e-6
    figures(values)


def test_static_current_is_not_taken_for_movement():
    values = edge_values("rise")
    values["tail_vddh_1"] = -0.303e-6 - 1e-10
    leakage = {1: {"VDD": 0.0, "VDDH": 0.303e-6 * VOLTS["VDDH"] * 1e12}, 2: QUIET}
    figures(values, leakage=leakage)


# LONGER RUNS

def test_late_measure_fails_run_all(monkeypatch):
    def late(*job):
        raise spice.MeasureFailed("deck.log: measures out1_mid found no event in the run", ["out1_mid"])

    monkeypatch.setattr(spice, "run_deck", late)
    with pytest.raises(spice.MeasureFailed):
        spice.run_all({"a": ("x", "deck", ["out1_mid"])}, 1)
    results = spice.run_all({"a": ("x", "deck", ["out1_mid"])}, 1, late=True)
    assert isinstance(results["a"], spice.MeasureFailed)


def stretched_runs(monkeypatch, settle_after):
    """Characteriser whose runs settle only once their half period has been doubled settle_after times."""
    cell = upshift_cell()
    seen = []

    def fake_run_all(jobs, workers, late=False):
        results = {}
        for key, (run_dir, deck, names) in jobs.items():
            seen.append(deck)
            attempt = sum(1 for text in seen if text.splitlines()[0] == deck.splitlines()[0]) - 1
            if attempt < settle_after:
                results[key] = spice.MeasureFailed("late", ["out1_mid"])
            else:
                edge = "rise" if " rise at " in deck.splitlines()[0] else "fall"
                values = edge_values(edge)
                results[key] = {name: value for name, value in values.items() if not name.endswith("2")}
        return results

    monkeypatch.setattr(spice, "run_all", fake_run_all)
    characteriser = characterise.Characteriser(cell, typical_corner(), UPSHIFT_MODEL, "runs", 1)
    characteriser.leakage = {state: QUIET for state in ("A0", "A1")}
    return characteriser, seen


def test_late_output_is_run_again_longer(monkeypatch):
    characteriser, seen = stretched_runs(monkeypatch, 2)
    figures_by_point = characteriser.edge_runs("A", [({}, 1)], [(0.1, 0.01)])
    assert len(seen) == 2 * 3
    point = figures_by_point[("none", 0.1, 0.01)]
    assert point["rise"]["delay"] > 0 and point["fall"]["delay"] > 0


def test_output_late_after_every_retry_fails(monkeypatch):
    characteriser, seen = stretched_runs(monkeypatch, characterise.LONGER + 1)
    with pytest.raises(characterise.CharacterisationError, match="found no event|late"):
        characteriser.edge_runs("A", [({}, 1)], [(0.1, 0.01)])
    assert len(seen) == 2 * (characterise.LONGER + 1)


# LEVELS WITHOUT A PIN

def test_input_on_a_rail_the_cell_lacks_is_read_from_the_corner():
    cell = characterise.load_cell("lsdn_x1")
    assert cell.levels["A"] == "VDDH" and "VDDH" not in cell.supplies
    assert spice.rail_voltages(typical_corner(), cell.rails)["VDDH"] == pytest.approx(3.3)


def test_level_on_a_ground_fails(tmp_path):
    text = UPSHIFT_TABLE.read_text().replace('level = "VDD"', 'level = "VSS"', 1)
    table = tmp_path / "cells.toml"
    table.write_text(text)
    with pytest.raises(CharacterisationError, match="needs a power rail as level"):
        characterise.load_cell("upshift", table)


def test_driver_current_on_a_missing_rail_is_left_out():
    cell = characterise.load_cell("lsdn_x1")
    values = {"i_vdd": -1e-10, "i_a": -1e-9}
    power = characterise.leakage_power(cell, {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}, {"A": 1}, values)
    assert power == {"VDD": pytest.approx(120.0)}
