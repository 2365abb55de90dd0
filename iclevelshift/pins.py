from dataclasses import dataclass

import klayout.db as db

from .shapes import layer_region, pin_regions

PIN_WIDTH = 0.33                # um, an on-track Via1 with room to shift
FREE_BESIDE = 0.30              # um of free Metal1 beside a narrower pin
LANDING_HEIGHT = 0.21           # Via1 (0.19 um) with V1.c (0.01 um) above and below


class PinError(RuntimeError):
    pass


@dataclass(frozen=True)
class Access:
    pin: str
    width: float                # widest landing rectangle of the pin, um
    free: float                 # larger free Metal1 space beside that rectangle, um

    @property
    def ok(self):
        return self.width >= PIN_WIDTH - 1e-9 or self.free >= FREE_BESIDE - 1e-9


def _metal1_pin(layout, cell, pin):
    shapes = pin_regions(layout, cell, [pin], PinError)[pin]["Metal1"]
    if shapes.is_empty():
        raise PinError(f"{cell.name}: pin {pin} has no Metal1 pin shape")
    return shapes


def _clearance(box, others, outline, left):
    # Free space to the side, up to the cell edge, over the rectangle's height.
    edge = outline.left if left else outline.right
    best = abs(box.left - edge) if left else abs(edge - box.right)
    for other in others.each():
        shape = other.bbox()
        if shape.top <= box.bottom or shape.bottom >= box.top:
            continue
        if left and shape.right <= box.left:
            best = min(best, box.left - shape.right)
        if not left and shape.left >= box.right:
            best = min(best, shape.left - box.right)
    return best


def pin_access(layout, cell, pin):
    outline = layer_region(layout, cell, "prBoundary").bbox()
    if outline.empty():
        raise PinError(f"{cell.name}: no prBoundary")
    shapes = _metal1_pin(layout, cell, pin)
    metal = (layer_region(layout, cell, "Metal1") + layer_region(layout, cell, "Metal1.pin")).merged()
    others = metal.not_interacting(shapes).decompose_convex_to_region()
    height = round(LANDING_HEIGHT / layout.dbu)

    best = None
    for piece in shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        if box.height() < height:
            continue
        free = max(_clearance(box, others, outline, True), _clearance(box, others, outline, False))
        found = Access(pin, box.width() * layout.dbu, free * layout.dbu)
        if best is None or (found.ok, found.width, found.free) > (best.ok, best.width, best.free):
            best = found
    if best is None:
        raise PinError(f"{cell.name}: pin {pin} has no rectangle {LANDING_HEIGHT} um tall for a Via1")
    return best


def pin_access_violations(layout, cell, pins):
    found = []
    for pin in pins:
        access = pin_access(layout, cell, pin)
        if not access.ok:
            found.append(f"{cell.name}: input pin {pin} is {access.width:.3f} um wide with {access.free:.3f} um "
                         f"of free Metal1 beside it, {PIN_WIDTH} um wide or {FREE_BESIDE} um free is needed")
    return found
