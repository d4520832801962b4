"""Magic script of the closed guard ring, and the ring drawn around every array."""

from kiebit.layout.common import RINGS, Pin, Rect, Script, label_box, loop, middle, nm, paint, well_around
from kiebit.params.errors import ParamError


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
