from dataclasses import dataclass
from decimal import Decimal

import klayout.db as kdb

from iclevelshift.kit import LAYERS

METALS = ("Metal1", "Metal2")
NEEDED = ("Activ", "Cont", "Metal1")   # GatPoly too for inputs, Via1 for pins on Metal2


class AntennaError(RuntimeError):
    pass


@dataclass(frozen=True)
class PinAntenna:
    pin: str
    thin_gate_area: Decimal     # um2, exact to the database unit
    thick_gate_area: Decimal
    diffusion_area: Decimal

    @property
    def gate_area(self):
        return self.thin_gate_area + self.thick_gate_area


# LAYOUT ACCESS

def _layer_index(layout, layer_name):
    return layout.find_layer(*LAYERS[layer_name])


def _region(layout, cell, layer_name):
    index = _layer_index(layout, layer_name)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, layer_name):
    index = _layer_index(layout, layer_name)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def _missing_layer(cell, layer_name):
    layer, datatype = LAYERS[layer_name]
    return AntennaError(f"{cell.name}: layer {layer_name} ({layer}/{datatype}) has no shapes; "
                        f"the antenna areas need it")


def _um(value, dbu):
    return f"{value * dbu:.3f}"


# PIN LABELS

def _pin_regions(layout, cell, wanted):
    pins = {metal: _region(layout, cell, f"{metal}.pin").merged() for metal in METALS}
    found = {}
    for metal in METALS:
        for label in _labels(layout, cell, f"{metal}.text"):
            if wanted is not None and label.string not in wanted:
                continue
            touched = pins[metal].interacting(kdb.Texts([label]))
            if touched.is_empty():
                point = label.trans.disp
                raise AntennaError(f"{cell.name}: pin {label.string}: label at "
                                   f"{_um(point.x, layout.dbu)}, {_um(point.y, layout.dbu)} "
                                   f"on {metal}.text touches no {metal}.pin shape")
            by_metal = found.setdefault(label.string, {name: kdb.Region() for name in METALS})
            by_metal[metal] += touched
    if wanted is not None:
        for pin in wanted:
            if pin not in found:
                raise AntennaError(f"{cell.name}: pin {pin} has no label on Metal1.text "
                                   f"or Metal2.text")
    return found


# CONNECTIVITY

class _Nets:
    def __init__(self, layout, cell, needed):
        used = ("Activ", "GatPoly", "ThickGateOx", "Cont", "Metal1", "Metal1.pin", "Via1",
                "Metal2", "Metal2.pin")
        region = {name: _region(layout, cell, name) for name in used}
        for name in needed:
            if region[name].is_empty():
                raise _missing_layer(cell, name)

        self.dbu = layout.dbu
        self.activ = region["Activ"].merged()
        self.poly = region["GatPoly"].merged()
        self.thick_oxide = region["ThickGateOx"].merged()
        # the gates cut the diffusion, so a transistor does not join its source and drain
        self.diff = self.activ - self.poly
        self.metal = {metal: (region[metal] + region[f"{metal}.pin"]).merged() for metal in METALS}
        cont = region["Cont"]
        via1 = region["Via1"]

        l2n = kdb.LayoutToNetlist(cell.name, layout.dbu)
        conductors = (("diff", self.diff), ("poly", self.poly), ("cont", cont),
                      ("metal1", self.metal["Metal1"]), ("via1", via1),
                      ("metal2", self.metal["Metal2"]))
        for name, layer in conductors:
            l2n.register(layer, name)
            l2n.connect(layer)
        l2n.connect(cont, self.diff)
        l2n.connect(cont, self.poly)
        l2n.connect(cont, self.metal["Metal1"])
        l2n.connect(via1, self.metal["Metal1"])
        l2n.connect(via1, self.metal["Metal2"])
        l2n.extract_netlist()
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(cell.name)

    def nets_touching(self, by_metal):
        nets = []
        for net in self.circuit.each_net():
            for metal, shapes in by_metal.items():
                if shapes.is_empty():
                    continue
                if not self.l2n.shapes_of_net(net, self.metal[metal], True).interacting(shapes).is_empty():
                    nets.append(net)
                    break
        return nets

    def shapes(self, nets, layer):
        result = kdb.Region()
        for net in nets:
            result += self.l2n.shapes_of_net(net, layer, True)
        return result.merged()


def _area(region, dbu):
    return Decimal(region.area()) * Decimal(repr(dbu)) ** 2


# AREAS

def pin_antennas(layout, cell, directions=None):
    # An input must reach a gate and an output a diffusion. Without directions every labelled pin
    # is measured and nothing is checked.
    wanted = None if directions is None else list(directions)
    regions = _pin_regions(layout, cell, wanted)
    needed = list(NEEDED)
    if "input" in (directions or {}).values():
        needed.append("GatPoly")
    if any(not by_metal["Metal2"].is_empty() for by_metal in regions.values()):
        needed.append("Via1")
    nets = _Nets(layout, cell, needed)
    dbu = layout.dbu

    result = {}
    for pin, by_metal in regions.items():
        on_net = nets.nets_touching(by_metal)
        gates = (nets.shapes(on_net, nets.poly) & nets.activ).merged()
        thick = gates.overlapping(nets.thick_oxide)
        thin = gates.not_overlapping(nets.thick_oxide)
        partial = thick.not_inside(nets.thick_oxide)
        if not partial.is_empty():
            box = partial.bbox()
            raise AntennaError(f"{cell.name}: pin {pin}: gate at {_um(box.left, dbu)}, "
                               f"{_um(box.bottom, dbu)} is only partly under ThickGateOx")
        diffusion = nets.shapes(on_net, nets.diff)
        result[pin] = PinAntenna(pin, _area(thin, dbu), _area(thick, dbu), _area(diffusion, dbu))

    for pin, direction in (directions or {}).items():
        figures = result[pin]
        if direction == "input" and not figures.gate_area:
            raise AntennaError(f"{cell.name}: input pin {pin} reaches no gate "
                               f"(no GatPoly over Activ on its net)")
        if direction == "output" and not figures.diffusion_area:
            raise AntennaError(f"{cell.name}: output pin {pin} reaches no diffusion "
                               f"(no source/drain Activ on its net)")
    return result
