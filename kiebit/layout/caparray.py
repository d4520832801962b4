"""Magic script of the cap_mim_m3_1 unit array."""

from dataclasses import dataclass

from kiebit.layout.common import Pin, Rect, Script, draw_units, grid_units, label_box, middle, nm, on_grid, um

# Unit outline from the rules of the kit's Magic generator (sky130A.tcl), from
# the lower-left corner of the bottom plate: capm inside met3 by 200 nm, the top
# plate's met4 inside capm by 195 nm, and the bottom plate's via3 column on the
# right, 1200 nm past the plate, with its met4 strip.
PLATE_SURROUND = 200
TOP_INSET = 395
STRIP_LEFT = 1360
STRIP_RIGHT = 1840
STRIP_INSET = 60
WIDTH_EXTRA = 1860

# Routing, in nm on the 5 nm grid
TRACK = 800
STUB = 1000
SPACE = 400
STRAP = 2000
TIE = 1000
SPINE = 1000
LANE = 1000
LANE_GAP = 1000
TAIL = 1000

# Unrelated met3 must stay 1340 nm from a capm (capm.11 in Magic's rules), so
# the gap that the bottom-plate spine takes past two dummies is that wide on
# the side of the next unit's plate.
CAPM_TO_MET3 = 1340


@dataclass
class Track:
    net: str
    rect: Rect


class CapArrayLayout:
    """Units on one pitch, top plates on met4 tracks between the rows, bottom plates joined on met3.

    In the lower half of the inner grid a row's A units reach down to the
    channel below and its B units up to the channel above, and in the upper
    half the other way round, so every channel holds at most one track for the
    row under it and one for the row over it and no stub crosses a track. A
    tracks run to a lane on the left and B tracks, if there is a group B, to
    one on the right. The bottom plates of a row are strapped across the gaps,
    and one spine in the middle gap joins the rows and runs down past the
    dummies to the bot port.
    The dummies are strapped to each other on met3 and their top plates tied
    to their bottom plates on met4.
    """

    def __init__(self, params):
        self.params = params
        self.w = nm(params.w)
        self.l = nm(params.l)
        self.unit_width = self.w + WIDTH_EXTRA
        self.unit_height = self.l + 2 * PLATE_SURROUND
        self.spine_x0 = self.unit_width + SPACE
        self.pitch_x = self.spine_x0 + SPINE + CAPM_TO_MET3 - PLATE_SURROUND
        # strip, two tracks with a space on each side, next strip
        self.pitch_y = self.unit_height - 2 * STRIP_INSET + 3 * SPACE + 2 * TRACK
        self.columns = params.columns
        self.rows = params.row_count
        self.ring = params.dummies
        self.inner_rows = len(params.rows)
        self.spine_gap = self.ring - 1 + len(params.rows[0]) // 2

        self.units, self.grid = grid_units(params, self.pitch_x, self.pitch_y)

        self.stubs = []
        self.tracks = []
        self.lanes = {}
        self.straps = []
        self.ties = []
        self._top_plates()
        self._bottom_plates()
        self._dummies()

        shapes = list(self.lanes.values()) + [self.spine, self.bounds(self.grid[self.columns - 1, 0])]
        self.outer = Rect(min(shape.x0 for shape in shapes), -TAIL,
                          max(shape.x1 for shape in shapes), (self.rows - 1) * self.pitch_y + self.unit_height)

    # unit shapes in array coordinates
    def centre(self, unit):
        return unit.x + PLATE_SURROUND + self.w // 2, unit.y + PLATE_SURROUND + self.l // 2

    def top_plate(self, unit):
        return Rect(unit.x + TOP_INSET, unit.y + TOP_INSET,
                    unit.x + PLATE_SURROUND + self.w + 5, unit.y + PLATE_SURROUND + self.l + 5)

    def strip(self, unit):
        return Rect(unit.x + self.w + STRIP_LEFT, unit.y + STRIP_INSET,
                    unit.x + self.w + STRIP_RIGHT, unit.y + self.unit_height - STRIP_INSET)

    def bounds(self, unit):
        return Rect(unit.x, unit.y, unit.x + self.unit_width, unit.y + self.unit_height)

    def goes_up(self, unit):
        lower_half = unit.row - self.ring < self.inner_rows / 2
        return (unit.group == "B") == lower_half

    def channel(self, row):
        """Lower and upper track of the channel over a row, as (y0, y1) pairs."""
        y0 = row * self.pitch_y + self.unit_height - STRIP_INSET + SPACE
        return (y0, y0 + TRACK), (y0 + TRACK + SPACE, y0 + 2 * TRACK + SPACE)

    # top plates: stubs, tracks and lanes
    def _top_plates(self):
        reach = {}
        for unit in self.units:
            if unit.group == "D":
                continue
            x, _ = self.centre(unit)
            plate = self.top_plate(unit)
            if self.goes_up(unit):
                y0, y1 = self.channel(unit.row)[0]
                stub = Rect(x - STUB // 2, plate.y1 - STUB, x + STUB // 2, y1)
                key = (unit.row, 0)
            else:
                y0, y1 = self.channel(unit.row - 1)[1]
                stub = Rect(x - STUB // 2, y0, x + STUB // 2, plate.y0 + STUB)
                key = (unit.row - 1, 1)
            self.stubs.append((unit, stub))
            reach.setdefault(key, (self.params.net(unit.group), y0, y1, []))[3].append(stub)

        left = -LANE_GAP - LANE
        right = (self.columns - 1) * self.pitch_x + self.unit_width + LANE_GAP
        self.lanes = {}
        for key in sorted(reach):
            net, y0, y1, stubs = reach[key]
            if net == "ta":
                rect = Rect(left, y0, max(stub.x1 for stub in stubs), y1)
            else:
                rect = Rect(min(stub.x0 for stub in stubs), y0, right + LANE, y1)
            self.tracks.append(Track(net, rect))
        for net, x0 in (("ta", left), ("tb", right)):
            tracks = [track.rect for track in self.tracks if track.net == net]
            if not tracks:
                continue
            self.lanes[net] = Rect(x0, min(rect.y0 for rect in tracks), x0 + LANE, max(rect.y1 for rect in tracks))

    # bottom plates: straps in each inner row and the spine
    def _strap(self, x0, x1, row):
        middle = row * self.pitch_y + self.unit_height // 2
        return Rect(x0, middle - STRAP // 2, x1, middle + STRAP // 2)

    def _bottom_plates(self):
        self.bottom_straps = []
        spine_x0 = self.spine_gap * self.pitch_x + self.spine_x0
        top = 0
        for row in range(self.ring, self.ring + self.inner_rows):
            for column in range(self.columns - 1):
                left = self.grid[column, row]
                right = self.grid[column + 1, row]
                x0 = left.x + self.unit_width
                x1 = right.x
                if left.group == "D" and right.group == "D":
                    continue
                if left.group == "D" or right.group == "D":
                    if column != self.spine_gap:
                        continue
                    x0, x1 = (spine_x0, x1) if left.group == "D" else (x0, spine_x0 + SPINE)
                strap = self._strap(x0, x1, row)
                self.bottom_straps.append(strap)
                top = max(top, strap.y1)
        self.spine = Rect(spine_x0, -TAIL, spine_x0 + SPINE, top)

    # dummies: top plate tied to the bottom plate, neighbours strapped on met3
    def _dummies(self):
        for unit in self.units:
            if unit.group != "D":
                continue
            _, y = self.centre(unit)
            plate = self.top_plate(unit)
            self.ties.append(Rect(plate.x1 - STUB, y - TIE // 2, self.strip(unit).x1, y + TIE // 2))
            right = self.grid.get((unit.column + 1, unit.row))
            if right is not None and right.group == "D":
                if not (unit.row < self.ring and unit.column == self.spine_gap):
                    self.straps.append(self._strap(unit.x + self.unit_width, right.x, unit.row))
            above = self.grid.get((unit.column, unit.row + 1))
            if above is not None and above.group == "D":
                x, _ = self.centre(unit)
                self.straps.append(Rect(x - TIE // 2, unit.y + self.unit_height // 2,
                                        x + TIE // 2, above.y + self.unit_height // 2))

    def pin_list(self):
        """Pins in port order: each top-plate lane on met4, the bottom plates' spine and a dummy strap on met3.

        Every pin lies on a block-route layer, so none has a layer change under it.
        """
        corner = self.grid[0, 0]
        x, _ = self.centre(corner)
        channel = corner.y + self.unit_height
        sub = Rect(x - TIE // 2, channel, x + TIE // 2, channel + self.pitch_y - self.unit_height)
        spine = Rect(self.spine.x0, -TAIL, self.spine.x1, 0)
        found = [(net, self.lanes[net], "m4") for net in ("ta", "tb") if net in self.lanes]
        found += [("bot", spine, "m3"), ("sub", sub, "m3")]
        return [Pin(net, layer, rect, self.params.current(net)) for net, rect, layer in found]

    def port_boxes(self):
        """Label box and layer of every port, in port order, at the middle of its pin."""
        return [(pin.net, label_box(*middle(pin.rect)), pin.layer) for pin in self.pin_list()]


def pins(params):
    layout = CapArrayLayout(params)
    return [pin.moved(-layout.outer.x0, -layout.outer.y0) for pin in layout.pin_list()]


def tcl(params, gds_path):
    """Magic script that draws the capacitor array and writes its GDS to gds_path."""
    layout = CapArrayLayout(params)
    script = Script(layout)
    add = script.add
    groups = ", ".join(f"{letter} {units}" for letter, units in params.groups)
    size = f"{um(layout.w)[:-2]} l {um(layout.l)[:-2]}"

    title = (f"{params.name}: cap_mim_m3_1 array {params.pattern}, {params.w:g} x {params.l:g} um units, "
             f"{groups}, {params.dummies} ring{'s' if params.dummies > 1 else ''} of dummies")
    script.begin(title, params.name, placed="unit")
    draw_units(script, layout, lambda unit: f"magic::gencell sky130::{params.model} {unit.name} w {size} nx 1 ny 1")

    add()
    add("    # top plates")
    for _, stub in layout.stubs:
        script.paint(stub, "m4")
    for track in layout.tracks:
        script.paint(track.rect, "m4")
    for lane in layout.lanes.values():
        script.paint(lane, "m4")

    add()
    add("    # bottom plates")
    for strap in layout.bottom_straps:
        script.paint(strap, "m3")
    script.paint(layout.spine, "m3")

    add()
    add("    # dummies")
    for tie in layout.ties:
        script.paint(tie, "m4")
    for strap in layout.straps:
        script.paint(strap, "m3")

    script.ports(layout.port_boxes())
    return script.end(params.name, gds_path)
