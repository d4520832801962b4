"""Magic script of the pnp_05v5 centroid array."""

from kiebit.layout.common import (CONTACT, LABEL, RING_GAP, RING_WIDTH, RINGS, Pin, Rect, Script, draw_units,
                                  grid_units, label_box, middle, paint_ring, tap_ring)
from kiebit.params.errors import ParamError

# Outline of the kit's fixed W3p40L3p40 cell (sky130_fd_pr__rf_pnp_05v5_W3p40L3p40),
# in nm from its lower-left corner. Magic steps arrays of it at 6.44 um, where
# the collector taps of two neighbours abut and the N-wells keep their 1.27 um.
PITCH = 6440
SIZE = 6700
COLLECTOR = (130, 6570)
BASE_OUTER = (945, 5755)
BASE_INNER = (1305, 5395)
EMITTER_M1 = (1825, 4875)

# Every signal unit gets the same via1 field on its emitter pad, so the single
# unit and the eight see one emitter contact
VIA_INSET = 300
STRAP = 600
TRACK = 400
CONTACT_INSET = 100
TIE = 500
TIE_OVERLAP = 200


class PnpArrayLayout:
    """Units on the kit's pitch, bases on met1 and emitters on met2, dummies shorted to the collector on li.

    Every signal unit has a met1 ring with contacts on its base ring and a via1
    field with a met2 pad on its emitter. The bases are strapped on met1 across
    every channel of the inner grid. The eight emitters are strapped on met2
    round the single unit, with one link left out, and the single unit's track
    leaves through that gap in the channel to its right and runs up past the
    dummies. Each dummy is covered in li, which joins its emitter and base to
    the collector taps, and the collector taps are tied on li to the ring.
    """

    def __init__(self, params):
        self.params = params
        self.ring = RINGS["pplus"]
        self.columns = params.columns
        self.rows = params.row_count
        self.units, self.grid = grid_units(params, PITCH, PITCH)
        self.signal = [unit for unit in self.units if unit.group != "D"]
        self.single = next(unit for unit in self.units if unit.group == "S")

        self._bases()
        self._emitters()
        self._dummies()

        self.array = Rect(COLLECTOR[0], COLLECTOR[0], (self.columns - 1) * PITCH + COLLECTOR[1],
                          (self.rows - 1) * PITCH + COLLECTOR[1])
        self.inner = self.array.grown(RING_GAP)
        self.outer, self.ring_sides, self.ring_contacts = tap_ring(self.inner)
        self._collector_ties()

    def local(self, unit, x0, y0, x1, y1):
        return Rect(unit.x + x0, unit.y + y0, unit.x + x1, unit.y + y1)

    def centre(self, unit):
        return unit.x + SIZE // 2, unit.y + SIZE // 2

    def bounds(self, unit):
        return self.local(unit, 0, 0, SIZE, SIZE)

    # bases: a met1 ring on each signal unit's base ring, straps across the channels
    def base_ring(self, unit):
        (low, high), (inner_low, inner_high) = BASE_OUTER, BASE_INNER
        return [self.local(unit, low, low, high, inner_low), self.local(unit, low, inner_high, high, high),
                self.local(unit, low, inner_low, inner_low, inner_high),
                self.local(unit, inner_high, inner_low, high, inner_high)]

    def base_contacts(self, unit):
        middle = (BASE_OUTER[0] + BASE_INNER[0]) // 2
        far = BASE_OUTER[0] + BASE_OUTER[1] - middle
        low, high = BASE_INNER[0] + CONTACT_INSET, BASE_INNER[1] - CONTACT_INSET
        half = CONTACT // 2
        return [self.local(unit, low, middle - half, high, middle + half),
                self.local(unit, low, far - half, high, far + half),
                self.local(unit, middle - half, low, middle + half, high),
                self.local(unit, far - half, low, far + half, high)]

    def _bases(self):
        self.base_straps = []
        half = STRAP // 2
        for unit in self.signal:
            x, y = self.centre(unit)
            right = self.grid.get((unit.column + 1, unit.row))
            if right is not None and right.group != "D":
                self.base_straps.append(Rect(unit.x + BASE_OUTER[1], y - half, right.x + BASE_OUTER[0], y + half))
            above = self.grid.get((unit.column, unit.row + 1))
            if above is not None and above.group != "D":
                self.base_straps.append(Rect(x - half, unit.y + BASE_OUTER[1], x + half, above.y + BASE_OUTER[0]))

    # emitters: a via1 field and met2 pad on each, the eight strapped, the single unit's track
    def emitter_pad(self, unit):
        return self.local(unit, EMITTER_M1[0], EMITTER_M1[0], EMITTER_M1[1], EMITTER_M1[1])

    def emitter_vias(self, unit):
        return self.emitter_pad(unit).grown(-VIA_INSET)

    def _emitters(self):
        single = self.single
        # the eight in order round the single unit, from the one above it, so
        # the link left out is the one between the last and the first
        steps = [(0, 1), (-1, 1), (-1, 0), (-1, -1), (0, -1), (1, -1), (1, 0), (1, 1)]
        ring = [self.grid[single.column + dx, single.row + dy] for dx, dy in steps]
        half = STRAP // 2
        self.emitter_straps = []
        for first, second in zip(ring, ring[1:]):
            low, high = sorted([first, second], key=lambda unit: (unit.row, unit.column))
            x, y = self.centre(low)
            if low.row == high.row:
                self.emitter_straps.append(Rect(low.x + EMITTER_M1[1], y - half, high.x + EMITTER_M1[0], y + half))
            else:
                self.emitter_straps.append(Rect(x - half, low.y + EMITTER_M1[1], x + half, high.y + EMITTER_M1[0]))

        # up the channel right of the single unit, to the top of the array
        _, y = self.centre(single)
        channel = single.x + PITCH + COLLECTOR[0]
        top = (self.rows - 1) * PITCH + COLLECTOR[1]
        self.single_track = [Rect(single.x + EMITTER_M1[1], y - TRACK // 2, channel + TRACK // 2, y + TRACK // 2),
                             Rect(channel - TRACK // 2, y - TRACK // 2, channel + TRACK // 2, top)]

    # dummies: emitter, base and collector joined on li over the whole unit
    def _dummies(self):
        self.dummy_covers = [self.local(unit, COLLECTOR[0], COLLECTOR[0], COLLECTOR[1], COLLECTOR[1])
                             for unit in self.units if unit.group == "D"]

    # collector taps tied to the ring on li, one tie at the middle of every edge unit
    def _collector_ties(self):
        self.collector_ties = []
        ring_middle = RING_WIDTH // 2
        half = TIE // 2
        for unit in self.units:
            x, y = self.centre(unit)
            if unit.row == 0:
                self.collector_ties.append(Rect(x - half, self.inner.y0 - ring_middle, x + half, self.array.y0 + TIE_OVERLAP))
            if unit.row == self.rows - 1:
                self.collector_ties.append(Rect(x - half, self.array.y1 - TIE_OVERLAP, x + half, self.inner.y1 + ring_middle))
            if unit.column == 0:
                self.collector_ties.append(Rect(self.inner.x0 - ring_middle, y - half, self.array.x0 + TIE_OVERLAP, y + half))
            if unit.column == self.columns - 1:
                self.collector_ties.append(Rect(self.array.x1 - TIE_OVERLAP, y - half, self.inner.x1 + ring_middle, y + half))

    def pin_list(self):
        """Pins in port order, on the metal that joins each net. No pin has a via stack, so none may
        be named a current."""
        track = self.single_track[1]
        found = [
            ("e1", Rect(track.x0, track.y1 - 2 * LABEL, track.x1, track.y1), "m2"),
            ("e8", self.emitter_straps[0], "m2"),
            ("b", self.base_straps[0], "m1"),
            ("c", self.ring_sides[2], "m1"),
        ]
        for net, _, _ in found:
            if self.params.current(net):
                raise ParamError(self.params.name, "currents", f"{net} has no via stack to carry a named current")
        return [Pin(net, layer, rect) for net, rect, layer in found]

    def port_boxes(self):
        """Label box and layer of every port, in port order, at the middle of its pin."""
        return [(pin.net, label_box(*middle(pin.rect)), pin.layer) for pin in self.pin_list()]


def pins(params):
    layout = PnpArrayLayout(params)
    return [pin.moved(-layout.outer.x0, -layout.outer.y0) for pin in layout.pin_list()]


def tcl(params, gds_path):
    """Magic script that draws the pnp array and writes its GDS to gds_path."""
    layout = PnpArrayLayout(params)
    script = Script(layout)
    add = script.add

    title = (f"{params.name}: pnp_05v5 {params.unit} array {params.pattern}, "
             f"{params.dummies} ring{'s' if params.dummies > 1 else ''} of dummies")
    script.begin(title, params.name, placed="unit")
    draw_units(script, layout, lambda unit: f"magic::gencell sky130::{params.model} {unit.name} nx 1 ny 1")

    add()
    add("    # bases")
    for unit in layout.signal:
        for rect in layout.base_contacts(unit):
            script.paint(rect, "mcon")
        for rect in layout.base_ring(unit):
            script.paint(rect, "m1")
    for strap in layout.base_straps:
        script.paint(strap, "m1")

    add()
    add("    # emitters")
    for unit in layout.signal:
        script.paint(layout.emitter_vias(unit), "via1")
        script.paint(layout.emitter_pad(unit), "m2")
    for strap in layout.emitter_straps:
        script.paint(strap, "m2")
    for rect in layout.single_track:
        script.paint(rect, "m2")

    add()
    add("    # dummies on the collector")
    for rect in layout.dummy_covers:
        script.paint(rect, "li")

    add()
    add("    # tap ring")
    paint_ring(script, layout.ring, layout.ring_sides, layout.ring_contacts)
    for rect in layout.collector_ties:
        script.paint(rect, "li")

    script.ports(layout.port_boxes())
    return script.end(params.name, gds_path)
