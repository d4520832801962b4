"""Shapes, units, routing, pins, tap rings and the Magic script shared by the array generators."""

import math
from dataclasses import dataclass, replace

from kiebit.params.errors import ParamError

# Routing, in nm on the 5 nm grid
GRID = 5
TRACK = 400
SPACE = 300
LANE = 400
UNIT_GAP = 340
EDGE_GAP = 200
GATE_GAP = 100
RING_GAP = 300
STRIP = 230
STRIP_OVERLAP = 200
PAD = 360
VIA_MIN = 260
VIA_M2_END = 50
TIE = 500
LABEL = 200
# via1 contact inside a met1 lane, 70 nm short of each edge
LANE_VIA_INSET = 70

# The kit wants every N-diffusion within 15 um of a P-tap (LU.2) and every
# P-diffusion within 15 um of an N-tap (LU.3). Magic grows the tap contacts by
# 14.915 um to judge it, so we keep each diffusion inside 14.5 um of a contact.
LATCHUP_REACH = 14500
# gap in the middle of a tap strip, which keeps the ring one polygon with one hole
STRIP_GAP = 1000

# Unit outline from the rules of the kit's Magic device generator (sky130A.tcl),
# for a unit drawn with topc 1, botc 0 and guard 0
DIFF_CONTACT_EDGE = 145
GATE_EXTENSION = 130
POLY_CONTACT_HALF = 165
POLY_SURROUND = 80
CONTACT = 170
MCON_M1_END = 60
GATE_PAD_HALF_HEIGHT = 115
LI_EDGE = 60
LI_DIFF_OVERHANG = 20
M1_EDGE = 30
M1_SPACE = 140
LMIN_FINGERS = 260

# Gate contact centre past the diffusion edge, and whether the generator
# paints the unit's own N-well (180 nm around diffusion and poly)
UNITS = {
    "nfet_01v8": (275, False),
    "nfet_01v8_lvt": (275, False),
    "pfet_01v8": (320, True),
    "pfet_01v8_lvt": (320, True),
}
WELL_SURROUND = 180


@dataclass(frozen=True)
class Ring:
    tap: str
    contact: str
    well: str


# Tap ring kinds, as Magic's tap, tap-contact and well types
RINGS = {
    "pplus": Ring("psd", "psc", ""),
    "nwell": Ring("nsd", "nsc", "nwell"),
}
RING_WIDTH = 500
RING_CONTACT_INSET = 100
RING_WELL_SURROUND = 180


# Average current of one cut, and of one um of wire width, at 90 C in mA, from
# the kit's technology LEF (sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY)
CUT_MA = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
WIRE_MA_PER_UM = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17}

# Cut size, space and border of the cut arrays that Magic writes for a
# contact (squares-grid in the cifoutput section of the kit's tech file)
CUT_ARRAYS = {"via1": (150, 170, 55), "via2": (200, 200, 40), "via3": (200, 200, 60), "via4": (800, 800, 190)}

# contact from a metal to the one above, and that metal
VIA_UP = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4")}

# met3 past a via2 contact: 30 nm puts the cut 70 nm inside, past the 65 nm rule,
# and keeps two pads on neighbouring 0.4 um tracks 340 nm apart
M3_PAD_MARGIN = 30
# least met3 pad length, for the 0.24 um2 minimum area
M3_PAD_MIN = 700


def nm(value):
    return round(value * 1000)


def um(value):
    return f"{value / 1000:.3f}um"


def on_grid(value, up):
    steps = -(-value // GRID) if up else value // GRID
    return steps * GRID


def cuts_needed(current, via):
    """Cuts of a via for a DC current in mA, and never fewer than one."""
    return max(1, math.ceil(round(current / CUT_MA[via], 9)))


def cuts_across(via, length):
    """Cuts that Magic puts across one side of a contact of this length."""
    size, space, border = CUT_ARRAYS[via]
    return max(0, (length - 2 * border + space) // (size + space))


def contact_length(via, cuts):
    """Least side of a contact that holds this many cuts in a line."""
    size, space, border = CUT_ARRAYS[via]
    return on_grid(cuts * (size + space) - space + 2 * border, True)


def wire_width(current, layer, least):
    """Width of a wire on a layer for a DC current in mA, at least least."""
    return max(least, on_grid(math.ceil(current / WIRE_MA_PER_UM[layer] * 1000), True))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


@dataclass(frozen=True)
class Pin:
    """A pad that a route lands on: its net, layer and rectangle, the DC current in mA it is
    drawn for, and the cuts drawn at each layer change under it, as (via, count) pairs."""

    net: str
    layer: str
    rect: Rect
    current: float = 0.0
    cuts: tuple = ()
    # the area that holds every cut of the stack
    stack: Rect = None

    def moved(self, dx, dy):
        stack = self.stack.moved(dx, dy) if self.stack else None
        return replace(self, rect=self.rect.moved(dx, dy), stack=stack)


def track_pad(net, track, x, current):
    """Pin at x on a horizontal met2 track: via2 cuts along the track for the current, met3 over them.

    Returns the pin and its shapes as (rect, layer). The track is stretched to hold the pad.
    """
    rows = cuts_across("via2", track.y1 - track.y0 - 2 * VIA_M2_END)
    if rows < 1:
        raise ValueError(f"track of {net} is too narrow for a via2 cut")
    cuts = cuts_needed(current, "via2")
    length = contact_length("via2", -(-cuts // rows))
    x0 = on_grid(x - length // 2, False)
    contact = Rect(x0, track.y0 + VIA_M2_END, x0 + length, track.y1 - VIA_M2_END)
    pad = contact.grown(M3_PAD_MARGIN)
    if pad.x1 - pad.x0 < M3_PAD_MIN:
        extra = on_grid((M3_PAD_MIN - (pad.x1 - pad.x0) + 1) // 2, True)
        pad = Rect(pad.x0 - extra, pad.y0, pad.x1 + extra, pad.y1)
    track.ends.extend([contact.x0 - PAD // 2, contact.x1 + PAD // 2])
    drawn = cuts_across("via2", length) * rows
    return Pin(net, "m3", pad, current, (("via2", drawn),), pad), [(contact, "via2"), (pad, "m3")]


@dataclass
class Track:
    net: str
    y0: int
    y1: int
    vias: list
    ends: list

    @property
    def centre(self):
        return (self.y0 + self.y1) // 2

    @property
    def x0(self):
        return min([x - PAD // 2 for x in self.vias] + self.ends)

    @property
    def x1(self):
        return max([x + PAD // 2 for x in self.vias] + self.ends)


@dataclass(frozen=True)
class Unit:
    group: str
    column: int
    row: int
    x: int
    y: int
    turned: bool = False

    @property
    def name(self):
        return f"{self.group}_{self.column}_{self.row}"


def grid_units(params, pitch_x, pitch_y):
    """Every unit of a parameter set on a plain grid, and the same units by (column, row)."""
    units = [Unit(group, column, row, column * pitch_x, row * pitch_y) for group, column, row in params.units]
    return units, {(unit.column, unit.row): unit for unit in units}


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


def tap_ring(inner):
    """Outer edge, four sides and four contact strips of the array's ring around inner."""
    return loop(inner, RING_WIDTH)


def ring_well(outer, ring):
    return well_around(outer, ring)


def paint_ring(script, ring, sides, contacts, well=None):
    paint(script, ring, sides, contacts, well)


class Device:
    """Outline of one unit as the kit's generator draws it, from its lower-left corner."""

    def __init__(self, params):
        if params.device not in UNITS:
            raise ParamError(params.name, "device",
                             f"{params.device!r} has no unit outline in the layout generator")
        reach, self.has_well = UNITS[params.device]
        self.model = params.model
        self.w = nm(params.w)
        self.l = nm(params.l)
        self.fingers = params.fingers
        if self.fingers > 1 and self.l < LMIN_FINGERS:
            raise ParamError(params.name, "l", f"{params.l} um is below the {LMIN_FINGERS / 1000} um that "
                             "keeps every gate contact of a multi-finger unit on one side")
        self.pitch = self.l + 2 * DIFF_CONTACT_EDGE
        self.width = self.fingers * self.pitch + 2 * DIFF_CONTACT_EDGE
        self.gate_centre = GATE_EXTENSION + self.w + reach
        self.height = self.gate_centre + POLY_CONTACT_HALF

        # gate contacts of the first and last finger, met1 reach past the gate centre
        reach = max(self.l - 2 * POLY_SURROUND, CONTACT) / 2 + MCON_M1_END
        first = DIFF_CONTACT_EDGE + self.pitch / 2
        last = self.width - first
        self.gate_bar = Rect(on_grid(round(first - reach), False), self.gate_centre - GATE_PAD_HALF_HEIGHT,
                             on_grid(round(last + reach), True), self.gate_centre + GATE_PAD_HALF_HEIGHT)

    @property
    def bounds(self):
        """The cell's bounding box, which takes in the unit's own well."""
        outline = Rect(0, 0, self.width, self.height)
        if not self.has_well:
            return outline
        return Rect(-WELL_SURROUND, -WELL_SURROUND, self.width + WELL_SURROUND,
                    self.gate_centre + max(WELL_SURROUND, POLY_CONTACT_HALF))

    def strips(self):
        """(x, is_source) of each diffusion contact strip, drains on the even ones."""
        return [(DIFF_CONTACT_EDGE + index * self.pitch, index % 2 == 1) for index in range(self.fingers + 1)]

    def gencell(self, name):
        return (f"magic::gencell sky130::{self.model} {name} w {um(self.w)[:-2]} l {um(self.l)[:-2]} "
                f"nf {self.fingers} m 1 guard 0 topc 1 botc 0")


class ArrayLayout:
    """Placement and routing of an array of units, in nm, before the ring's corner is moved to the origin.

    Even rows are turned by a half turn, so gate contacts face outwards and the
    sources of a row pair face one shared channel. A subclass names each
    group's gate and drain nets, the order of a row's tracks outwards from the
    row, the lanes on each side and the track of each port.
    """

    source_width = TRACK
    # nets whose lanes run up to pins on the top edge, even with one track
    edge_nets = ()

    def __init__(self, params):
        self.params = params
        self.device = Device(params)
        if params.guard not in RINGS:
            raise ParamError(params.name, "guard", f"{params.guard!r} has no ring in the layout generator")
        self.ring = RINGS[params.guard]
        self.rows = len(params.rows)
        self.columns = max(column for _, column, _ in params.units) + 1
        self.unit_pitch = self.device.width + UNIT_GAP
        self.right_edge = (self.columns - 1) * self.unit_pitch + self.device.width

        # tap strips between row pairs only where the ring alone leaves a diffusion out of reach
        self._build(strips=False)
        if self.uncovered():
            self._build(strips=True)
        far = self.uncovered()
        if far:
            unit, distance = far[0]
            raise ParamError(params.name, "w", f"{params.w} um leaves unit {unit} {distance / 1000:.3f} um from "
                             f"the nearest tap, past the {LATCHUP_REACH / 1000:g} um that latch-up allows")

    def _build(self, strips):
        self.tracks = []
        self.row_y = []
        self.gate_tracks = {}
        self.drain_tracks = {}
        self.source_tracks = {}
        self.strip_rows = []
        self._stack(strips)
        self.units = [Unit(group, column, row, column * self.unit_pitch, self.row_y[row], row % 2 == 0)
                      for group, column, row in self.params.units]
        self._connect()
        self._lanes()
        self.outer, self.ring_sides, self.ring_contacts = tap_ring(self.inner)
        self.well = ring_well(self.outer, self.ring)
        self._tap_strips()
        self._dummies()
        self._pins()

    def gate_net(self, group):
        raise NotImplementedError

    def drain_net(self, group):
        raise NotImplementedError

    def gate_order(self, row):
        raise NotImplementedError

    def drain_order(self, row):
        raise NotImplementedError

    def lane_nets(self):
        raise NotImplementedError

    def port_tracks(self):
        raise NotImplementedError

    def row_groups(self, row):
        return {group for group, _, y in self.params.units if y == row and group != "D"}

    def net_tracks(self, net):
        return [track for track in self.tracks if track.net == net and track.vias]

    def track_width(self, net):
        """Track height for the net's DC current on met2."""
        least = self.source_width if net == "s" else TRACK
        return wire_width(self.params.current(net), "m2", least)

    # channels and rows from the bottom up
    def _track(self, net, y, width=None):
        track = Track(net, y, y + (width or self.track_width(net)), [], [])
        self.tracks.append(track)
        return track

    def _run(self, nets, y):
        """Tracks of nets stacked upwards from y, and the top of the last."""
        run = {}
        for net in nets:
            run[net] = self._track(net, y)
            y = run[net].y1 + SPACE
        return run, y - SPACE

    def _stack(self, strips):
        height = self.device.height
        y = 0
        for row in range(self.rows):
            if row % 2 == 0:
                if row > 0 and row + 1 == self.rows:
                    y += self._lone_row_shift(y)
                self.gate_tracks[row], top = self._run(reversed(self.gate_order(row)), y)
                self.row_y.append(top + GATE_GAP)
                self.drain_tracks[row], top = self._run(
                    self.drain_order(row), self.row_y[row] + height - GATE_EXTENSION + EDGE_GAP)
                source = self._track("s", top + SPACE)
                self.source_tracks[row] = source
                y = source.y1
                if row + 1 < self.rows:
                    self.drain_tracks[row + 1], top = self._run(reversed(self.drain_order(row + 1)),
                                                                source.y1 + SPACE)
                    self.source_tracks[row + 1] = source
                    y = top + EDGE_GAP - GATE_EXTENSION
            else:
                self.row_y.append(y)
                self.gate_tracks[row], top = self._run(self.gate_order(row), y + height + GATE_GAP)
                y = top + SPACE
                if strips and row + 1 < self.rows:
                    self.strip_rows.append(y)
                    y += RING_WIDTH + SPACE
        self.top = max(track.y1 for track in self.tracks)

    def gate_centre(self, row):
        """Height of the middle of a row's gates, whose units are turned in even rows."""
        device = self.device
        if row % 2 == 0:
            return self.row_y[row] + device.height - GATE_EXTENSION - device.w // 2
        return self.row_y[row] + GATE_EXTENSION + device.w // 2

    def _lone_row_shift(self, y):
        """Space that puts the gates of a lone last row as far above the row before as the first
        pair's gates are apart, so that an odd number of rows keeps its middle row at the centroid."""
        gates = sum(self.track_width(net) + SPACE for net in self.gate_order(self.rows - 1))
        row_y = y + gates - SPACE + GATE_GAP
        lone = row_y + self.device.height - GATE_EXTENSION - self.device.w // 2
        wanted = self.gate_centre(self.rows - 2) + self.gate_centre(1) - self.gate_centre(0)
        return max(0, on_grid(wanted - lone, True))

    # unit shapes in array coordinates
    def local(self, unit, rect):
        width, height = self.device.width, self.device.height
        if unit.turned:
            rect = Rect(width - rect.x1, height - rect.y1, width - rect.x0, height - rect.y0)
        return rect.moved(unit.x, unit.y)

    def bounds(self, unit):
        return self.local(unit, self.device.bounds)

    def diffusion(self, unit):
        return self.local(unit, Rect(0, GATE_EXTENSION, self.device.width, GATE_EXTENSION + self.device.w))

    # strips and stubs onto their tracks
    def _connect(self):
        self.strips = []
        self.stubs = []
        for unit in self.units:
            if unit.group == "D":
                continue
            diffusion = self.diffusion(unit)
            for x, is_source in self.device.strips():
                if unit.turned:
                    x = self.device.width - x
                if is_source:
                    track = self.source_tracks[unit.row]
                else:
                    track = self.drain_tracks[unit.row][self.drain_net(unit.group)]
                self.strips.append((unit.x + x, diffusion, track))
                track.vias.append(unit.x + x)
            bar = self.local(unit, self.device.gate_bar)
            track = self.gate_tracks[unit.row][self.gate_net(unit.group)]
            x = unit.x + on_grid(self.device.width // 2, False)
            self.stubs.append((x, bar, track))
            track.vias.append(x)

        # one via1 cut lands each strip, so a strip may carry no more than one cut's current
        for net in {track.net for track in self.tracks}:
            landed = [x for x, _, track in self.strips if track.net == net]
            current = self.params.current(net)
            if landed and current / len(landed) > CUT_MA["via1"]:
                raise ParamError(self.params.name, "currents", f"{current} mA on {net} is "
                                 f"{current / len(landed):.3f} mA a diffusion strip, past the "
                                 f"{CUT_MA['via1']} mA of its via1 cut")

    def junction_current(self, net, track):
        """Most DC current through the via where a track meets its lane: the track's own share of
        the net's strips, or all the rest where the pin sits on this track."""
        landed = [strip_track for _, _, strip_track in self.strips if strip_track.net == net]
        if not landed:
            return 0.0
        share = sum(1 for strip_track in landed if strip_track is track) / len(landed)
        return self.params.current(net) * max(share, 1 - share)

    def lane_width(self, net, tracks):
        """Lane width for the net's current on met1 and for the via1 cuts of its busiest junction."""
        current = self.params.current(net)
        width = wire_width(current, "m1", LANE)
        for track in tracks:
            rows = cuts_across("via1", track.y1 - track.y0 - 2 * VIA_M2_END)
            cuts = cuts_needed(self.junction_current(net, track), "via1")
            width = max(width, contact_length("via1", -(-cuts // rows)) + 2 * LANE_VIA_INSET)
        return on_grid(width, True)

    # lanes that join the tracks of one net across rows
    def _lanes(self):
        self.lanes = []
        for side, nets in self.lane_nets().items():
            offset = SPACE
            for net in nets:
                tracks = self.net_tracks(net)
                if len(tracks) < 2 and net not in self.edge_nets:
                    continue
                width = self.lane_width(net, tracks)
                x0 = -offset - width if side == "left" else self.right_edge + offset
                lane = Rect(x0, min(t.y0 for t in tracks), x0 + width, max(t.y1 for t in tracks))
                self.lanes.append((net, lane, tracks))
                for track in tracks:
                    track.vias.append(x0 + width // 2)
                    track.ends.extend([lane.x0, lane.x1])
                offset += width + SPACE
        self._edge_pads()
        left = min([lane.x0 for _, lane, _ in self.lanes] + [0])
        right = max([lane.x1 for _, lane, _ in self.lanes] + [self.right_edge])
        self.inner = Rect(left - RING_GAP, -RING_GAP, right + RING_GAP, self.top + RING_GAP)

    def _edge_pads(self):
        """Pads at the top of each edge-pin lane, all in one row above the top track.

        via1 cuts take the lane up to a met2 pad, and via2 cuts above them the
        pad up to met3. Every pad starts at the same height, so pads of two nets
        with the same current are images of each other.
        """
        self.edge_shapes = []
        self.edge_pins = {}
        laned = [(net, lane) for net, lane, _ in self.lanes if net in self.edge_nets]
        if not laned:
            return
        bottom = self.top + SPACE
        top = bottom
        for index, (net, lane) in enumerate(laned):
            current = self.params.current(net)
            lower = cuts_needed(current, "via1")
            upper = cuts_needed(current, "via2")
            lower_across = cuts_across("via1", lane.x1 - lane.x0 - 2 * LANE_VIA_INSET)
            upper_across = cuts_across("via2", lane.x1 - lane.x0 - 2 * VIA_M2_END)
            if not lower_across or not upper_across:
                raise ParamError(self.params.name, "currents", f"the {net} lane is too narrow for its pad's cuts")
            lower_contact = Rect(lane.x0 + LANE_VIA_INSET, bottom, lane.x1 - LANE_VIA_INSET,
                                 bottom + contact_length("via1", -(-lower // lower_across)))
            upper_y0 = lower_contact.y1 + SPACE
            upper_contact = Rect(lane.x0 + VIA_M2_END, upper_y0, lane.x1 - VIA_M2_END,
                                 upper_y0 + contact_length("via2", -(-upper // upper_across)))
            metal2 = Rect(lane.x0, bottom - VIA_M2_END, lane.x1, upper_contact.y1 + VIA_M2_END)
            pad = upper_contact.grown(M3_PAD_MARGIN)
            if pad.y1 - pad.y0 < M3_PAD_MIN:
                pad = Rect(pad.x0, pad.y0, pad.x1, pad.y0 + M3_PAD_MIN)
                metal2 = Rect(metal2.x0, metal2.y0, metal2.x1, max(metal2.y1, pad.y1))
            drawn = ((("via1", cuts_across("via1", lower_contact.y1 - lower_contact.y0) * lower_across),
                      ("via2", cuts_across("via2", upper_contact.y1 - upper_contact.y0) * upper_across)))
            self.edge_pins[net] = Pin(net, "m3", pad, current, drawn, metal2)
            self.edge_shapes.extend([(lower_contact, "via1"), (metal2, "m2"), (upper_contact, "via2"),
                                     (pad, "m3")])
            top = max(top, metal2.y1, pad.y1)
            laned[index] = (net, Rect(lane.x0, lane.y0, lane.x1, metal2.y1))
        lanes = dict(laned)
        self.lanes = [(net, lanes.get(net, lane), tracks) for net, lane, tracks in self.lanes]
        self.top = top

    # tap strips from the ring's sides, a gap in the middle
    def _tap_strips(self):
        self.tap_strips = []
        self.strip_contacts = []
        middle = on_grid((self.inner.x0 + self.inner.x1) // 2, False)
        low = on_grid(RING_WIDTH // 2 - CONTACT // 2, False)
        for y in self.strip_rows:
            halves = [(self.inner.x0, middle - STRIP_GAP // 2), (middle + STRIP_GAP // 2, self.inner.x1)]
            for x0, x1 in halves:
                self.tap_strips.append(Rect(x0, y, x1, y + RING_WIDTH))
                self.strip_contacts.append(Rect(x0 + RING_CONTACT_INSET, y + low, x1 - RING_CONTACT_INSET,
                                                y + low + CONTACT))

    def tap_contacts(self):
        """(y0, y1) of the tap contacts that run the whole width (the ring's bottom and top and the
        strips), and (x0, x1) of those that run the whole height (the ring's sides)."""
        bottom, top, left, right = self.ring_contacts
        across = sorted([(bottom.y0, bottom.y1), (top.y0, top.y1)]
                        + [(contact.y0, contact.y1) for contact in self.strip_contacts])
        return across, [(left.x0, left.x1), (right.x0, right.x1)]

    def uncovered(self):
        """(unit, distance) of each unit whose diffusion reaches past LATCHUP_REACH from every tap
        contact, farthest first. A strip's middle gap is far narrower than the reach, so each strip
        counts as running the whole width."""
        across, sides = self.tap_contacts()
        far = []
        for unit in self.units:
            diffusion = self.diffusion(unit)
            distance = min(_farthest(across, diffusion.y0, diffusion.y1),
                           _farthest(sides, diffusion.x0, diffusion.x1))
            if distance > LATCHUP_REACH:
                far.append((unit.name, distance))
        return sorted(far, key=lambda item: -item[1])

    # pins: edge pads, a via2 pad on each other port's track, the ring's left side
    def _pins(self):
        self.pins = []
        self.pin_shapes = list(self.edge_shapes)
        tracks = self.port_tracks()
        for net in self.params.ports:
            if net in self.edge_pins:
                self.pins.append(self.edge_pins[net])
            elif net == "b":
                self.pins.append(Pin("b", "m1", self.ring_sides[2], self.params.current("b")))
            else:
                track = tracks[net]
                # rounded towards the centre, so that pins of two images stay images of each other
                up = track.x0 + track.x1 < self.right_edge
                x = on_grid((track.x0 + track.x1) // 2, up)
                pin, shapes = track_pad(net, track, x, self.params.current(net))
                self.pins.append(pin)
                self.pin_shapes.extend(shapes)

    # dummies tied to the ring on li
    def _dummies(self):
        device = self.device
        cover = Rect(LI_EDGE, GATE_EXTENSION - LI_DIFF_OVERHANG, device.width - LI_EDGE,
                     device.gate_centre + CONTACT // 2)
        # met1 too, because a lone gate pad of a short gate is under the minimum met1 area
        metal = Rect(M1_EDGE, GATE_EXTENSION, device.width - M1_EDGE, device.gate_bar.y1)
        self.dummy_covers = []
        self.dummy_metal = []
        self.dummy_ties = []
        for row in range(self.rows):
            dummies = [unit for unit in self.units if unit.row == row and unit.group == "D"]
            for unit in dummies:
                self.dummy_covers.append(self.local(unit, cover))
                self.dummy_metal.append(self.local(unit, metal))
            diffusion = self.diffusion(dummies[0])
            middle = on_grid((diffusion.y0 + diffusion.y1) // 2, False)
            y0, y1 = middle - TIE // 2, middle + TIE // 2
            half = on_grid(device.width // 2, False)
            left = [unit for unit in dummies if unit.x < self.right_edge // 2]
            right = [unit for unit in dummies if unit.x > self.right_edge // 2]
            if left:
                inner = max(unit.x for unit in left) + half
                self.dummy_ties.append(Rect(self.inner.x0 - RING_WIDTH // 2, y0, inner, y1))
            if right:
                inner = min(unit.x for unit in right) + half
                self.dummy_ties.append(Rect(inner, y0, self.inner.x1 + RING_WIDTH // 2, y1))


def _farthest(contacts, low, high):
    """Distance from the nearer of the two contacts around [low, high] to the point of it farthest from both."""
    below = max((end for _, end in contacts if end <= low), default=None)
    above = min((start for start, _ in contacts if start >= high), default=None)
    if below is None or above is None:
        raise ValueError(f"{low} to {high} nm does not lie between two tap contacts")
    point = min(max((below + above) // 2, low), high)
    return min(point - below, above - point)


class Script:
    """Magic Tcl, every shape moved so that the ring's lower-left corner is the origin."""

    def __init__(self, layout):
        self.dx = -layout.outer.x0
        self.dy = -layout.outer.y0
        self.lines = []

    def add(self, line=""):
        self.lines.append(line)

    def box(self, rect):
        rect = rect.moved(self.dx, self.dy)
        self.add(f"    box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")

    def paint(self, rect, layer):
        self.box(rect)
        self.add(f"    paint {layer}")

    def via1(self, x, track):
        """via1 at x on a met2 track, met1 widened across it for the end enclosure."""
        y0, y1 = track.y0 + VIA_M2_END, track.y1 - VIA_M2_END
        self.paint(Rect(x - VIA_MIN // 2, y0, x + VIA_MIN // 2, y1), "via1")
        self.paint(Rect(x - PAD // 2, y0, x + PAD // 2, y1), "m1")

    def lane_via(self, lane, track):
        """via1 across the whole junction of a met1 lane and a met2 track."""
        self.paint(Rect(lane.x0 + LANE_VIA_INSET, track.y0 + VIA_M2_END, lane.x1 - LANE_VIA_INSET,
                        track.y1 - VIA_M2_END), "via1")

    def coordinates(self, rect):
        rect = rect.moved(self.dx, self.dy)
        return " ".join(um(value)[:-2] for value in (rect.x0, rect.y0, rect.x1, rect.y1))

    def begin(self, title, name, placed=None):
        """Title line and the start of the drawing proc, after the proc placed_at that checks where a kit cell landed."""
        add = self.add
        add(f"# {title}")
        add()
        if placed:
            add(f"proc {placed}_at {{name x0 y0 x1 y1}} {{")
            add("    select cell $name")
            add("    set placed [lmap value [box values] {magic::i2u $value}]")
            add("    foreach got $placed want [list $x0 $y0 $x1 $y1] {")
            add("        if {abs($got - $want) > 0.001} {")
            add(f'            error "{placed} $name is at $placed, the layout generator expects $x0 $y0 $x1 $y1"')
            add("        }")
            add("    }")
            add("}")
            add()
        add("proc draw_cell {} {")
        add("    drc off")
        add(f"    cellname rename (UNNAMED) {name}")
        add(f"    load {name}")
        add()

    def place(self, name, bounds, gencell, placed="unit", turned=False):
        """A kit cell drawn by its generator at the lower-left corner of bounds, then checked against bounds."""
        self.box(Rect(bounds.x0, bounds.y0, bounds.x0, bounds.y0))
        self.add(f"    {gencell}")
        if turned:
            self.add(f"    select cell {name}")
            self.add("    clockwise 180")
        self.add(f"    {placed}_at {name} {self.coordinates(bounds)}")

    def port(self, index, net, box, layer):
        self.box(box)
        self.add(f"    label {net} c {layer}")
        self.add(f"    port make {index}")

    def ports(self, boxes):
        """Every (net, label box, layer) as a port, numbered in order."""
        self.add()
        self.add("    # ports")
        for index, (net, box, layer) in enumerate(boxes, start=1):
            self.port(index, net, box, layer)

    def end(self, name, gds_path):
        """The GDS write, and a drawing proc that exits Magic with an error when any step fails."""
        add = self.add
        add()
        add(f"    gds write {{{gds_path}}}")
        add("}")
        add()
        add("if {[catch draw_cell message]} {")
        add(f'    puts stderr "{name}: $message"')
        add("    exit 1")
        add("}")
        add("quit -noprompt")
        return self.text()

    def text(self):
        return "\n".join(self.lines) + "\n"


def label_box(x, y):
    return Rect(x - LABEL // 2, y - LABEL // 2, x + LABEL // 2, y + LABEL // 2)


def middle(rect):
    """Centre of a rect, each coordinate rounded down onto the grid."""
    return on_grid((rect.x0 + rect.x1) // 2, False), on_grid((rect.y0 + rect.y1) // 2, False)


def draw_units(script, layout, gencell):
    """Every unit of the layout from the kit's generator, gencell giving the command for a unit."""
    script.add("    # units")
    for unit in layout.units:
        script.place(unit.name, layout.bounds(unit), gencell(unit), turned=unit.turned)
    script.add("    select clear")


def _wiring(script, layout):
    add = script.add
    add()
    add("    # drain and source strips")
    for x, diffusion, track in layout.strips:
        if track.y0 > diffusion.y1:
            strip = Rect(x - STRIP // 2, diffusion.y1 - STRIP_OVERLAP, x + STRIP // 2, track.y1)
        else:
            strip = Rect(x - STRIP // 2, track.y0, x + STRIP // 2, diffusion.y0 + STRIP_OVERLAP)
        script.paint(strip, "m1")
        script.via1(x, track)

    add()
    add("    # gate bars and stubs")
    for x, bar, track in layout.stubs:
        script.paint(bar, "m1")
        if track.y0 > bar.y1:
            stub = Rect(x - PAD // 2, bar.y0, x + PAD // 2, track.y1)
        else:
            stub = Rect(x - PAD // 2, track.y0, x + PAD // 2, bar.y1)
        script.paint(stub, "m1")
        script.via1(x, track)

    add()
    add("    # tracks")
    for track in layout.tracks:
        if track.vias:
            script.paint(Rect(track.x0, track.y0, track.x1, track.y1), "m2")

    # With an odd finger count the sources of two rows land on one track a strip
    # pitch apart. Their pads are joined, because a gap under the met1 spacing
    # fails DRC even within one net.
    for track in layout.tracks:
        pads = sorted(track.vias)
        for left, right in zip(pads, pads[1:]):
            if 0 < right - left - PAD < M1_SPACE:
                script.paint(Rect(left, track.y0 + VIA_M2_END, right, track.y1 - VIA_M2_END), "m1")

    add()
    add("    # lanes")
    for _, lane, tracks in layout.lanes:
        script.paint(lane, "m1")
        for track in tracks:
            script.lane_via(lane, track)

    add()
    add("    # pin pads")
    for rect, layer in layout.pin_shapes:
        script.paint(rect, layer)


def _dummies_and_ring(script, layout):
    add = script.add
    add()
    add("    # dummies on the ring")
    for rect in layout.dummy_covers + layout.dummy_ties:
        script.paint(rect, "li")
    for rect in layout.dummy_metal:
        script.paint(rect, "m1")

    add()
    add("    # tap ring")
    paint_ring(script, layout.ring, layout.ring_sides, layout.ring_contacts, layout.well)
    if layout.tap_strips:
        add()
        add("    # tap strips")
        for rect in layout.strip_contacts:
            script.paint(rect, layout.ring.contact)
        for rect in layout.tap_strips:
            script.paint(rect, layout.ring.tap)
            script.paint(rect, "li")


def port_labels(layout, ports, ring_net, up=lambda track: False):
    """Label box and layer of every port, the ring's net on the ring's left side and every other on its track.

    A track label's x is put on the grid downwards, or upwards where up(track) says so.
    """
    tracks = layout.port_tracks()
    left = layout.ring_sides[2]
    boxes = []
    for net in ports:
        if net == ring_net:
            x = (left.x0 + left.x1) // 2
            y = on_grid((left.y0 + left.y1) // 2, False)
            layer = "m1"
        else:
            track = tracks[net]
            x = on_grid((track.x0 + track.x1) // 2, up(track))
            y = track.centre
            layer = "m2"
        boxes.append((net, label_box(x, y), layer))
    return boxes


def draw(layout, title, ports, gds_path):
    """Magic script that draws the array with its ports and writes its GDS to gds_path."""
    name = layout.params.name
    script = Script(layout)
    script.begin(title, name, placed="unit")
    draw_units(script, layout, lambda unit: layout.device.gencell(unit.name))
    _wiring(script, layout)
    _dummies_and_ring(script, layout)
    script.ports(pin_labels(layout.pins, ports))
    return script.end(name, gds_path)


def pin_labels(pins, ports):
    """Label box and layer of every port, in port order, at the middle of its pin."""
    found = {pin.net: pin for pin in pins}
    return [(net, label_box(*middle(found[net].rect)), found[net].layer) for net in ports]


def cell_pins(layout):
    """The layout's pins in the cell's coordinates, the ring's lower-left corner at the origin."""
    return [pin.moved(-layout.outer.x0, -layout.outer.y0) for pin in layout.pins]
