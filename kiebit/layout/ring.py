"""Magic script of the closed guard ring, and the ring drawn around every array."""

from kiebit.layout.common import (CONTACT, RING_CONTACT_INSET, RING_WELL_SURROUND, RINGS, Pin, Rect, Script,
                                  label_box, middle, nm, on_grid)
from kiebit.params.errors import ParamError


def loop(inner, width):
    """Outer edge, four sides and four contact strips of a closed ring of this width around inner."""
    outer = inner.grown(width)
    sides = [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]

    # contact strips stop short of the corners to keep the cuts of two sides apart
    low = on_grid(width // 2 - CONTACT // 2, False)
    high = low + CONTACT
    inset = RING_CONTACT_INSET
    contacts = [
        Rect(inner.x0 + inset, inner.y0 - high, inner.x1 - inset, inner.y0 - low),
        Rect(inner.x0 + inset, inner.y1 + low, inner.x1 - inset, inner.y1 + high),
        Rect(inner.x0 - high, inner.y0 + inset, inner.x0 - low, inner.y1 - inset),
        Rect(inner.x1 + low, inner.y0 + inset, inner.x1 + high, inner.y1 - inset),
    ]
    return outer, sides, contacts


def well_around(outer, ring):
    """The N-well under an N+ ring and all it holds, or None for a ring in the substrate."""
    return outer.grown(RING_WELL_SURROUND) if ring.well else None


def paint(script, ring, sides, contacts, well):
    """Tap, contacts, li and met1 of the loop, and its well."""
    for rect in contacts:
        script.paint(rect, "mcon")
        script.paint(rect, ring.contact)
    for layer in (ring.tap, "li", "m1"):
        for rect in sides:
            script.paint(rect, layer)
    if well:
        script.paint(well, ring.well)


class RingLayout:
    """A lone ring, its hole's lower-left corner at the origin before the script moves it."""

    def __init__(self, params):
        self.params = params
        self.ring = RINGS[params.guard]
        self.inner = Rect(0, 0, nm(params.inner_width), nm(params.inner_height))
        self.outer, self.sides, self.contacts = loop(self.inner, nm(params.width))
        self.well = well_around(self.outer, self.ring)


def pins(params):
    """The ring's one pin, its left side on met1, which has no via stack to carry a named current."""
    if params.current("b"):
        raise ParamError(params.name, "currents", "b has no via stack to carry a named current")
    layout = RingLayout(params)
    return [Pin("b", "m1", layout.sides[2]).moved(-layout.outer.x0, -layout.outer.y0)]


def tcl(params, gds_path):
    """Magic script that draws the ring and writes its GDS to gds_path."""
    layout = RingLayout(params)
    script = Script(layout)
    add = script.add
    kind = "P+ tap in the substrate" if params.guard == "pplus" else "N+ tap in an N-well"

    script.begin(f"{params.name}: guard ring of {kind} around {params.inner_width:g} x {params.inner_height:g} um, "
                 f"{params.width:g} um wide", params.name)
    add("    # tap ring")
    paint(script, layout.ring, layout.sides, layout.contacts, layout.well)

    add()
    add("    # port")
    (pin,) = pins(params)
    script.port(1, "b", label_box(*middle(pin.rect.moved(-script.dx, -script.dy))), "m1")
    return script.end(params.name, gds_path)
