import klayout.db as kdb

from .kit import LAYERS

METALS = ("Metal1", "Metal2")


def layer_region(layout, cell, layer_name):
    index = layout.find_layer(*LAYERS[layer_name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def layer_labels(layout, cell, layer_name):
    index = layout.find_layer(*LAYERS[layer_name])
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def pin_regions(layout, cell, ports=None, error=RuntimeError):
    """Pin name -> {metal: the pin shapes its labels touch}, for ports (or every labelled pin)."""
    pins = {metal: layer_region(layout, cell, f"{metal}.pin") for metal in METALS}
    found = {}
    for metal in METALS:
        for label in layer_labels(layout, cell, f"{metal}.text"):
            if ports is not None and label.string not in ports:
                continue
            touched = pins[metal].interacting(kdb.Texts([label]))
            if touched.is_empty():
                point = label.trans.disp
                raise error(f"{cell.name}: label {label.string} at {point.x * layout.dbu:.3f}, "
                            f"{point.y * layout.dbu:.3f} on {metal}.text touches no {metal}.pin shape")
            by_metal = found.setdefault(label.string, {name: kdb.Region() for name in METALS})
            by_metal[metal] += touched
    for port in ports or ():
        if port not in found:
            raise error(f"{cell.name}: port {port} has no label on Metal1.text or Metal2.text")
    return {port: {metal: region.merged() for metal, region in by_metal.items()}
            for port, by_metal in found.items()}
