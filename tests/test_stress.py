from dataclasses import replace
from pathlib import Path

import pytest

from iclevelshift import characterise, spice, stress
from iclevelshift.stress import Device, StressError

NETLIST = """\
* two devices
.subckt pair X A VDD VSS
X0 X A VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.6u pre_layout=0
X1 X A mid VDD sg13_lv_pmos w=0.84u
+ l=0.13u
Cw0 A VSS 1.5e-16
.ends pair
"""


def device(name="x0", model="sg13_hv_nmos", length=0.6):
    return Device(name, model, "d", "g", "s", "b", 1.0, length)


# NETLIST

def test_netlist_ports_devices_and_continuations():
    ports, devices = stress.parse_netlist(NETLIST, "pair")
    assert ports == ["x", "a", "vdd", "vss"]
    assert [(item.name, item.model, item.gate, item.source) for item in devices] == [
        ("x0", "sg13_hv_nmos", "a", "vss"), ("x1", "sg13_lv_pmos", "a", "mid")]
    assert devices[0].length == pytest.approx(0.6)
    assert devices[1].width == pytest.approx(0.84)


@pytest.mark.parametrize("line", ["L0 X A 1n", "X2 X A VSS", "X2 X A VSS VSS nmos w=1u l=abc", "X2 X A VSS VSS nmos 1u",
                                  "Cw1 A VSS"])
def test_garbled_netlist_line_fails(line):
    text = NETLIST.replace(".ends pair", f"{line}\n.ends pair")
    with pytest.raises(StressError, match="netlist line"):
        stress.parse_netlist(text, "pair")


@pytest.mark.parametrize(("text", "fingers"), [("", 1), (" ng=2", 2)])
def test_finger_count_is_read(text, fingers):
    _, devices = stress.parse_netlist(f".subckt c X A\nX0 X A 0 0 sg13_hv_nmos w=2u l=0.6u{text}\n.ends\n", "c")
    assert devices[0].fingers == fingers


@pytest.mark.parametrize("text", ["ng=0", "ng=1.5", "ng=two"])
def test_garbled_finger_count_fails(text):
    with pytest.raises(StressError):
        stress.parse_netlist(f".subckt c X A\nX0 X A 0 0 sg13_hv_nmos w=2u l=0.6u {text}\n.ends\n", "c")


def test_missing_subcircuit_fails():
    with pytest.raises(StressError, match="no subcircuit other"):
        stress.parse_netlist(NETLIST, "other")


# RATINGS

def test_unrated_device_type_fails():
    with pytest.raises(StressError, match="has no rating"):
        stress.rating(device(model="nokit_nmos"))


@pytest.mark.parametrize("model, length", [("sg13_hv_nmos", 0.595), ("sg13_hv_pmos", 0.495)])
def test_thick_device_below_its_rated_length_fails(model, length):
    with pytest.raises(StressError, match="rated only from"):
        stress.rating(device(model=model, length=length))


@pytest.mark.parametrize("model, length", [("sg13_hv_nmos", 0.6), ("sg13_hv_pmos", 0.5), ("sg13_lv_nmos", 0.13)])
def test_rated_lengths_pass(model, length):
    assert stress.rating(device(model=model, length=length)) in (1.65, 3.3)


def test_headroom_at_and_past_the_rating():
    assert stress.headroom(3.3, 3.3001) == pytest.approx(-0.0001)
    assert stress.headroom(3.3, 3.3000) == 0.0
    assert stress.headroom(3.3, 3.3 + 0.5 * stress.VNTOL) == 0.0
    assert stress.headroom(3.3, 3.3 + 2 * stress.VNTOL) < 0


# WORST PICKING

@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_stress_takes_the_largest_run(order):
    devices = [device()]
    runs = {"first": 2.5, "second": 3.1}
    results = {name: {("x0", "gs"): runs[name], ("x0", "gd"): 1.0, ("x0", "gb"): 0.5} for name in order}
    table = stress.worst_stress(devices, results)
    assert table[("x0", "gs")].run == "second"
    assert table[("x0", "gs")].headroom == pytest.approx(0.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_headroom_in_both_orders(order):
    entries = [stress.Worst("x0", "gs", "a", 3.0, 0.3), stress.Worst("x1", "gd", "b", 1.6, 0.05)]
    table = {index: entries[index] for index in order}
    assert stress.smallest(table).device == "x1"


def test_no_devices_fails():
    with pytest.raises(StressError):
        stress.smallest({})


# RUN LOGS

def log_with(tmp_path, lines):
    path = tmp_path / "deck.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_device_line_fails(tmp_path):
    path = log_with(tmp_path, ["stress x0 gs 1.2", "stress x0 gd 1.1"])
    with pytest.raises(StressError, match="no stress for x0 gb"):
        stress.read_stress(path, [device()])


def test_garbled_stress_value_fails(tmp_path):
    path = log_with(tmp_path, ["stress x0 gs 1.2", "stress x0 gd abc", "stress x0 gb 0.1"])
    with pytest.raises(StressError, match="cannot read"):
        stress.read_stress(path, [device()])


def test_missing_log_fails(tmp_path):
    with pytest.raises(StressError, match="no log"):
        stress.read_stress(tmp_path / "none.log", [device()])


# KNOWN VOLTAGE

def known_cell(tmp_path):
    netlist = tmp_path / "known.spice"
    netlist.write_text(".subckt known X A VDD VSS\n"
                       "X0 X A VSS VSS sg13_hv_nmos w=1u l=0.6u\n"
                       "R0 X VDD 10k\n"
                       ".ends known\n")
    table = tmp_path / "cells.toml"
    table.write_text('[known]\nfunction = "!A"\nports = ["X", "A", "VDD", "VSS"]\n'
                     'supplies = { VDD = "power", VSS = "ground" }\n'
                     '[known.pins.A]\ndirection = "input"\nlevel = "VDD"\n'
                     '[known.pins.X]\ndirection = "output"\nlevel = "VDD"\n')
    return netlist, characterise.load_cell("known", table)


def typical():
    return [corner for corner in spice.load_corners("signoff/iclevelshiftcells.toml") if corner["process"] == "tt"][0]


def test_checker_reports_a_known_voltage(tmp_path):
    # A sits at exactly 2.5 V on the gate of a device whose source and body are at 0 V
    netlist, cell = known_cell(tmp_path)
    ports, devices = stress.parse_netlist(netlist.read_text(), "known")
    volts = {"VDD": 1.2, "VSS": 0.0}
    runs = [("static", ["vVDD VDD 0 1.2", "vA A 0 2.5"], 0.001, 1.0, 0.01)]
    results = stress.run_stress(cell, devices, ports, runs, spice.header(typical()), netlist, volts,
                                tmp_path / "runs", 1)
    assert results["static"][("x0", "gs")] == pytest.approx(2.5, abs=1e-6)
    assert results["static"][("x0", "gb")] == pytest.approx(2.5, abs=1e-6)


def test_unknown_node_in_a_run_fails(tmp_path):
    netlist, cell = known_cell(tmp_path)
    ports, devices = stress.parse_netlist(netlist.read_text(), "known")
    ghost = [Device("x9", "sg13_hv_nmos", "x", "nosuch", "vss", "vss", 1.0, 0.6)]
    runs = [("static", ["vVDD VDD 0 1.2", "vA A 0 1.2"], 0.001, 1.0, 0.01)]
    with pytest.raises((StressError, spice.SpiceError)):
        stress.run_stress(cell, ghost, ports, runs, spice.header(typical()), netlist, {"VDD": 1.2, "VSS": 0.0},
                          tmp_path / "runs", 1)


# PROTECTED NODES

def test_protected_nodes_of_a_protected_leg():
    devices = [
        Device("mn1", "sg13_lv_nmos", "d1", "a", "vss", "vss", 1.08, 0.13),
        Device("mnp1", "sg13_hv_nmos", "l", "vdd", "d1", "vss", 0.8, 0.6),
        Device("mpp1", "sg13_hv_pmos", "l", "vdd", "u1", "vddh", 1.2, 0.5),
        Device("mpc1", "sg13_hv_pmos", "u1", "u2", "vddh", "vddh", 0.3, 0.7),
    ]
    found = {(item.node, item.kind, tuple(holder.name for holder in item.holders))
             for item in stress.protected_nodes(devices, ["x", "a", "vdd", "vddh", "vss"])}
    assert found == {("d1", "nmos", ("mn1",)), ("u1", "pmos", ("mpc1",))}


@pytest.mark.parametrize("levels, off", [({"g": 0.0, "s": 0.0, "d": 0.7}, True),
                                         ({"g": 1.2, "s": 0.0, "d": 0.7}, False)])
def test_nmos_holder_is_off_only_with_its_gate_at_its_source(levels, off):
    holder = Device("mn1", "sg13_lv_nmos", "d", "g", "s", "s", 1.0, 0.13)
    assert stress.holder_off(holder, levels) is off


@pytest.mark.parametrize("text, volts", [("10k", 1e4), ("1.5meg", 1.5e6), ("2m", 2e-3), ("0.13u", 1.3e-7),
                                         ("1e-15", 1e-15)])
def test_spice_values(text, volts):
    assert stress.value(text, "here") == pytest.approx(volts)


@pytest.mark.parametrize("text", ["1x", "abc", "1.2.3u"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(StressError, match="cannot read the value"):
        stress.value(text, "here")


# VDDH,MAX

def shifter_cell(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[shifter]\nfunction = "A"\nports = ["X", "A", "VDD", "VDDH", "VSS"]\n'
                     'supplies = { VDD = "power", VDDH = "power", VSS = "ground" }\n'
                     '[shifter.pins.A]\ndirection = "input"\nlevel = "VDD"\n'
                     '[shifter.pins.X]\ndirection = "output"\nlevel = "VDDH"\n')
    return characterise.load_cell("shifter", table)


PORTS = ["x", "a", "vdd", "vddh", "vss"]
SUPPLIES = {"VDD": 1.2, "VDDH": 3.0, "VSS": 0.0}
LEG = [
    Device("mn1", "sg13_lv_nmos", "d1", "a", "vss", "vss", 1.08, 0.13),
    Device("mnp1", "sg13_hv_nmos", "l", "vdd", "d1", "vss", 0.8, 0.6),
    Device("mpp1", "sg13_hv_pmos", "l", "vdd", "u1", "vddh", 1.2, 0.5),
    Device("mpc1", "sg13_hv_pmos", "u1", "u2", "vddh", "vddh", 0.3, 0.7),
    Device("mpp2", "sg13_hv_pmos", "r", "vdd", "u2", "vddh", 1.2, 0.5),
    Device("mpc2", "sg13_hv_pmos", "u2", "u1", "vddh", "vddh", 0.3, 0.7),
]


def fixed_bounds(item, volts, gate):
    # a 0.7 V threshold with no body effect
    return gate - 0.7 if item.kind == "nmos" else gate + 0.7


def limit_of(tmp_path, devices, volts=SUPPLIES):
    cell = shifter_cell(tmp_path)
    return stress.vddh_max(cell, devices, PORTS, volts, stress.protected_nodes(devices, PORTS), fixed_bounds)


def test_first_order_ranges_of_a_protected_leg(tmp_path):
    cell = shifter_cell(tmp_path)
    ranges = stress.first_order_ranges(cell, LEG, PORTS, SUPPLIES, stress.protected_nodes(LEG, PORTS),
                                       lambda item: fixed_bounds(item, SUPPLIES, 1.2))
    assert ranges["d1"] == pytest.approx((0.0, 0.5))
    assert ranges["u1"] == pytest.approx((1.9, 3.0))
    assert ranges["l"] == (0.0, 3.0)
    assert ranges["a"] == (0.0, 1.2)
    assert ranges["vddh"] == (3.0, 3.0)


def test_vddh_max_of_a_gate_on_vdd_is_the_rating_above_vdd(tmp_path):
    # MPP1 and MNP1 see VDDH - VDD from gate to body and drain, so VDDH may reach 3.3 V + 1.2 V
    vddh, device, pair, volts = limit_of(tmp_path, LEG)
    assert vddh == pytest.approx(4.5, abs=1e-3)
    assert device in ("mnp1", "mpp1", "mpp2")
    assert volts == pytest.approx(3.3, abs=1e-3)


def test_vddh_just_past_its_maximum_puts_a_device_past_its_rating(tmp_path):
    cell = shifter_cell(tmp_path)
    items = stress.protected_nodes(LEG, PORTS)

    def margin(vddh):
        volts = dict(SUPPLIES, VDDH=vddh)
        return stress.tightest(LEG, stress.first_order_ranges(cell, LEG, PORTS, volts, items,
                                                              lambda item: fixed_bounds(item, volts, volts["VDD"])))[0]

    assert margin(4.499) >= 0
    assert margin(4.501) < 0


OUTPUT_GATE = Device("mnx", "sg13_hv_nmos", "x", "a", "vss", "vss", 1.0, 0.6)      # X full swing on its drain
HIGH_GATE = Device("mpx", "sg13_hv_pmos", "vss", "l", "vddh", "vddh", 1.0, 0.5)   # l full swing on its gate


@pytest.mark.parametrize("order", [1, -1])
def test_vddh_max_takes_the_lower_limit_in_both_orders(tmp_path, order):
    # mnx allows VDDH up to 3.3 V, the leg up to 4.5 V
    devices = (LEG + [OUTPUT_GATE])[::order]
    vddh, device, pair, volts = limit_of(tmp_path, devices)
    assert vddh == pytest.approx(3.3, abs=1e-3)
    assert (device, pair) == ("mnx", "gd")


def test_vddh_max_may_lie_below_the_corner(tmp_path):
    vddh, device, pair, volts = limit_of(tmp_path, LEG + [HIGH_GATE], dict(SUPPLIES, VDDH=3.4))
    assert vddh == pytest.approx(3.3, abs=1e-3)
    assert (device, pair) == ("mpx", "gs")


def test_device_past_its_rating_at_any_vddh_fails(tmp_path):
    # A at 1.8 V on the thin pull-down's gate, past 1.65 V whatever VDDH is
    with pytest.raises(StressError, match="mn1 gs is past its rating at 1.8000 V even with VDDH at VDD"):
        limit_of(tmp_path, LEG, dict(SUPPLIES, VDD=1.8))


def test_pmos_bound_above_vddh_holds_the_node_at_vddh(tmp_path):
    cell = shifter_cell(tmp_path)
    volts = dict(SUPPLIES, VDDH=1.5)
    ranges = stress.first_order_ranges(cell, LEG, PORTS, volts, stress.protected_nodes(LEG, PORTS),
                                       lambda item: fixed_bounds(item, volts, volts["VDD"]))
    assert ranges["u1"] == (1.5, 1.5)


def test_no_limiting_device_fails(tmp_path):
    thin = [Device("mn0", "sg13_lv_nmos", "an", "a", "vss", "vss", 0.5, 0.13)]
    with pytest.raises(StressError, match="no device limits VDDH"):
        limit_of(tmp_path, thin)


def test_cell_without_vddh_fails(tmp_path):
    with pytest.raises(StressError, match="no VDDH"):
        limit_of(tmp_path, LEG, {"VDD": 1.2, "VSS": 0.0})


def test_pmos_protection_off_vddh_fails(tmp_path):
    guard = Device("mpp9", "sg13_hv_pmos", "l", "vdd", "u1", "vdd", 1.2, 0.5)
    item = stress.Protected("u1", guard, "l", (LEG[3],), "pmos")
    with pytest.raises(StressError, match="body on vdd"):
        stress.Bounds("", tmp_path).first_order(item, SUPPLIES, 1.2)


# CONVERGED OPERATING POINT

EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted" / "lsup_x1.spice"
COLD = "fast_1p32V_3p60V_m40C"


def latch_node(tmp_path, name, options):
    if not EXTRACTED.is_file():
        pytest.fail(f"extracted netlist not found: {EXTRACTED} (it is built by make extract)")
    corner = {entry["name"]: entry for entry in spice.load_corners("signoff/iclevelshiftcells.toml")}[COLD]
    cell = characterise.load_cell("lsup_x1")
    ports, _ = stress.parse_netlist(EXTRACTED.read_text(), "lsup_x1")
    volts = spice.rail_voltages(corner, cell.rails)
    deck = stress.operating_point_deck(cell, spice.header(corner), EXTRACTED.resolve(), volts, {"A": 1}, ["u1"],
                                       ports)
    if options is not None:
        deck = deck.replace(stress.OPERATING_POINT_OPTIONS, options)
    spice.run_deck(tmp_path / name, deck, [])
    return stress.read_nodes(tmp_path / name / "deck.log", ["u1"])["u1"]


def test_leakage_held_node_is_read_at_its_converged_level(tmp_path):
    # u1 of lsup_x1 with A high at the cold corner, held only by leakage
    checker = latch_node(tmp_path, "checker", None)
    tight = latch_node(tmp_path, "tight", ".option gmin=1e-15 reltol=1e-8 abstol=1e-16 vntol=1e-9")
    loose = latch_node(tmp_path, "loose", ".option gmin=1e-15")
    assert checker == pytest.approx(tight, abs=1e-3)
    assert abs(loose - tight) > 0.1


# SETTLED SEQUENCING

def test_settled_runs_cover_every_move_in_every_state(tmp_path):
    cell = shifter_cell(tmp_path)
    runs = stress.settled_sequencing_runs(cell, SUPPLIES)
    assert len(runs) == len(stress.SETTLED_MOVES) * 2
    names = {name for name, *_ in runs}
    assert "vdd_up_A0" in names and "vddh_down_vdd_off_A1" in names


def supply_levels(sources, supply):
    line = next(source for source in sources if source.startswith(f"v{supply} "))
    values = line.split("pwl(")[1].rstrip(")").split()
    return [float(value) for value in values[1::2]]


@pytest.mark.parametrize(("move", "vdd", "vddh"), [("vdd_up", (0, 0, 1.2), (3, 3, 3)),
                                                   ("vddh_up_vdd_off", (0, 0, 0), (0, 0, 3)),
                                                   ("vdd_down", (1.2, 1.2, 0), (3, 3, 3))])
def test_each_run_holds_its_first_levels_before_the_ramp(tmp_path, move, vdd, vddh):
    cell = shifter_cell(tmp_path)
    sources = {name: sources for name, sources, *_ in stress.settled_sequencing_runs(cell, SUPPLIES)}[f"{move}_A1"]
    assert supply_levels(sources, "VDD") == pytest.approx(vdd)
    assert supply_levels(sources, "VDDH") == pytest.approx(vddh)


def test_settled_runs_need_vddh(tmp_path):
    _, cell = known_cell(tmp_path)
    with pytest.raises(StressError):
        stress.settled_sequencing_runs(cell, {"VDD": 1.2, "VSS": 0.0})


def test_settled_runs_refuse_vddh_level_inputs(tmp_path):
    cell = shifter_cell(tmp_path)
    cell.levels["A"] = "VDDH"
    with pytest.raises(StressError):
        stress.settled_sequencing_runs(cell, SUPPLIES)



# SEQUENCING

def test_cell_with_vddh_has_the_settled_runs(tmp_path):
    cell = shifter_cell(tmp_path)
    assert stress.sequencing_runs(cell, SUPPLIES) == stress.settled_sequencing_runs(cell, SUPPLIES)


def down_shifter(tmp_path):
    table = tmp_path / "down.toml"
    table.write_text('[down]\nfunction = "A"\nports = ["X", "A", "VDD", "VSS"]\n'
                     'supplies = { VDD = "power", VSS = "ground" }\n'
                     '[down.pins.A]\ndirection = "input"\nlevel = "VDDH"\n'
                     '[down.pins.X]\ndirection = "output"\nlevel = "VDD"\n')
    return characterise.load_cell("down", table)


def test_vddh_level_inputs_keep_their_vdd_off_edges(tmp_path):
    names = [name for name, *_ in stress.sequencing_runs(down_shifter(tmp_path), SUPPLIES)]
    assert names[:2] == ["sequence_A0", "sequence_A1"]
    assert len([name for name in names if name.startswith("vdd_off_A_")]) == 4


def test_vddh_level_input_on_a_cell_with_vddh_fails(tmp_path):
    cell = shifter_cell(tmp_path)
    cell.levels["A"] = "VDDH"
    with pytest.raises(StressError):
        stress.sequencing_runs(cell, SUPPLIES)


# SECOND CORE

BIASGATE2 = Path(__file__).resolve().parent.parent / "study" / "biasgate2.spice"


def test_guards_of_the_second_core(tmp_path):
    # diode-connected bias devices and keepers to a rail are not guards, and an inverter output beside MN1 is
    # driven, not protected
    ports, devices = stress.parse_netlist(BIASGATE2.read_text(), "biasgate2")
    found = {(item.node, item.guard.name, item.kind) for item in stress.protected_nodes(devices, ports)}
    assert found == {("u1", "xmpp1", "pmos"), ("u2", "xmpp2", "pmos"), ("uo", "xmpop", "pmos")}
    assert stress.bias_nets(shifter_cell(tmp_path), devices, ports) == ["p1", "p2", "p3", "vb", "vn"]


# a PMOS leg gated on vb, which a diode pair makes between VDDH and VSS
BIASED = [replace(device, gate="vb") if device.name.startswith("mpp") else device for device in LEG] + [
    Device("mpd", "sg13_hv_pmos", "vb", "vb", "vddh", "vddh", 1.0, 0.5),
    Device("mnd", "sg13_hv_nmos", "vb", "vb", "vss", "vss", 0.3, 4.0),
]


class MadeUpBounds(stress.Bounds):
    def sweep(self, device, bias, vds):
        return bias


def item_at(devices, node):
    return next(item for item in stress.protected_nodes(devices, PORTS) if item.node == node)


def test_bound_of_a_guard_on_an_inner_net_by_hand(tmp_path, monkeypatch):
    # u1 = 0.5 + 0.6 + 0.1 (3.3 - u1), so u1 = 1.43 / 1.1 = 1.3 V
    monkeypatch.setattr(stress.threshold, "threshold", lambda vbs: -(0.6 + 0.1 * vbs))
    item = item_at(BIASED, "u1")
    assert item.guard.gate == "vb"
    bound = MadeUpBounds("", tmp_path).first_order(item, dict(SUPPLIES, VDDH=3.3), 0.5)
    assert bound == pytest.approx(1.3, abs=1e-3)


def test_nmos_bound_on_an_inner_net_by_hand(tmp_path, monkeypatch):
    # d1 = 1.25 - (0.5 + 0.2 d1), so d1 = 0.75 / 1.2 = 0.625 V
    monkeypatch.setattr(stress.threshold, "threshold", lambda vsb: 0.5 + 0.2 * vsb)
    guard = Device("mnp1", "sg13_hv_nmos", "l", "vn", "d1", "vss", 0.8, 0.6)
    item = stress.Protected("d1", guard, "l", (BIASED[0],), "nmos")
    assert MadeUpBounds("", tmp_path).first_order(item, SUPPLIES, 1.25) == pytest.approx(0.625, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_range_takes_both_states_in_either_order(order):
    states = [{"vb": 0.5}, {"vb": 0.6}][::order]
    assert stress.gate_range("vb", SUPPLIES, states) == (0.5, 0.6)
    assert stress.gate_range("vdd", SUPPLIES, states) == (1.2, 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_pmos_node_takes_the_lower_gate_level_in_either_order(tmp_path, order):
    cell = shifter_cell(tmp_path)
    states = [{"vb": 0.5}, {"vb": 0.6}][::order]

    def bound_of(item):
        low, high = stress.gate_range(item.guard.gate, SUPPLIES, states)
        return fixed_bounds(item, SUPPLIES, high if item.kind == "nmos" else low)

    ranges = stress.first_order_ranges(cell, BIASED, PORTS, SUPPLIES, stress.protected_nodes(BIASED, PORTS),
                                       bound_of, states)
    assert ranges["u1"] == pytest.approx((1.2, 3.0))
    assert ranges["vb"] == (0.5, 0.6)


def test_inverter_output_beside_an_nmos_guard_stays_within_vdd(tmp_path):
    devices = [
        Device("mni", "sg13_lv_nmos", "an", "a", "vss", "vss", 1.0, 0.13),
        Device("mpi", "sg13_lv_pmos", "an", "a", "vdd", "vdd", 1.0, 0.13),
        Device("mn1", "sg13_hv_nmos", "l", "vn", "an", "vss", 1.0, 0.6),
        Device("mpv", "sg13_lv_pmos", "vn", "vss", "vdd", "vdd", 1.0, 0.13),
        Device("mpk", "sg13_hv_pmos", "vn", "vb", "vddh", "vddh", 1.0, 0.5),
    ]
    ranges = stress.first_order_ranges(shifter_cell(tmp_path), devices, PORTS, SUPPLIES, [], None,
                                       [{"vn": 1.21, "vb": 2.4}, {"vn": 1.2, "vb": 2.4}])
    assert ranges["an"] == (0.0, 1.21)
    assert ranges["vn"] == (1.2, 1.21)


def tracking_bias(supplies):
    # vb at 15 % of VDDH in both states
    return {name: {"vb": 0.15 * supplies["VDDH"]} for name in ("op_A0", "op_A1")}


def test_vddh_max_with_a_bias_that_follows_vddh(tmp_path):
    # mpp1 sees VDDH - vb = 0.85 VDDH from gate to body, so VDDH may reach 3.3 V / 0.85
    cell = shifter_cell(tmp_path)
    items = stress.protected_nodes(BIASED, PORTS)
    vddh, device, pair, volts = stress.vddh_max(cell, BIASED, PORTS, SUPPLIES, items, fixed_bounds, tracking_bias)
    assert vddh == pytest.approx(3.3 / 0.85, abs=1e-3)
    assert vddh <= 3.3 / 0.85
    assert volts == pytest.approx(3.3, abs=1e-3)


@pytest.mark.parametrize(("vddh", "past"), [(3.3 / 0.85 - 0.002, False), (3.3 / 0.85 + 0.002, True)])
def test_bias_gated_leg_just_past_its_vddh_max(tmp_path, vddh, past):
    cell = shifter_cell(tmp_path)
    items = stress.protected_nodes(BIASED, PORTS)
    volts = dict(SUPPLIES, VDDH=vddh)
    states = list(tracking_bias(volts).values())

    def bound_of(item):
        return fixed_bounds(item, volts, stress.gate_range(item.guard.gate, volts, states)[0])

    margin = stress.tightest(BIASED, stress.first_order_ranges(cell, BIASED, PORTS, volts, items, bound_of,
                                                                states))[0]
    assert (margin < 0) is past


def test_inner_nets_without_operating_points_fail(tmp_path):
    cell = shifter_cell(tmp_path)
    with pytest.raises(StressError, match="need operating points"):
        stress.vddh_max(cell, BIASED, PORTS, SUPPLIES, stress.protected_nodes(BIASED, PORTS), fixed_bounds)


@pytest.mark.parametrize("states", [[], [{"vn": 1.2}], [{"vb": 0.5}, {}]])
def test_gate_level_missing_from_the_operating_points_fails(states):
    with pytest.raises(StressError, match="vb"):
        stress.gate_range("vb", SUPPLIES, states)


@pytest.mark.parametrize("lines", [["node vb 0.5"], ["node vb abc", "node u1 1.3"], []])
def test_garbled_or_missing_operating_point_fails(tmp_path, lines):
    path = log_with(tmp_path, lines)
    with pytest.raises(StressError):
        stress.read_nodes(path, ["vb", "u1"])


def test_missing_operating_point_log_fails(tmp_path):
    with pytest.raises(StressError, match="no log"):
        stress.read_nodes(tmp_path / "none.log", ["vb"])
