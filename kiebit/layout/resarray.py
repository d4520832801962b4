"""Magic script of the res_high_po resistor array."""

from dataclasses import dataclass

from kiebit.layout.common import (LANE, PAD, RING_WIDTH, RINGS, SPACE, TIE, TRACK, VIA_M2_END, Rect, Script, Track,
                                  nm, paint_ring, port_labels, tap_ring)

# Body outline from the kit's Magic generator (sky130A.tcl, res_draw) with guard 0:
# poly of the unit's width, 2.08 um of head and contact beyond each end of l,
# and the rpm implant 0.2 um past the poly, never narrower than 1.27 um
BODY_SPACE = 480
HEADS = 4160
IMPLANT = 200
IMPLANT_HALF_MIN = 635
# The generator's met1 pad covers the last 2.1 um of each end. Tracks sit over
# it, the first 2 um in from the end, so a track within it needs no met1 stub.
PAD_REACH = 2000
PAD_INSET = 100
LI_REACH = 2160
TRACK_PITCH = TRACK + SPACE
ROW_GAP = 600
# From the body's implant to the ring, which puts the poly 0.7 um from the tap,
# past the 0.48 um that the generator keeps to its own ring
RING_GAP = 500


@dataclass(frozen=True)
class Body:
    group: str
    column: int
    row: int
    top: str
    bottom: str
    x: int
    y: int

    @property
    def name(self):
        return f"{self.group}_{self.column}_{self.row}"


class ResArrayLayout:
    """Bodies upright on one pitch, each end's pad joined by via1 to a met2 track over it.

    Every end of a signal body has the same pad, via and track, so both groups
    see one kind of wiring and differ only in track length. A net whose ends lie
    in more than one channel (a row's top or bottom) is joined by a met1 lane on
    the left.
    """

    def __init__(self, params):
        self.params = params
        self.ring = RINGS["pplus"]
        self.width = nm(params.w)
        self.height = nm(params.l) + HEADS
        self.pitch = self.width + BODY_SPACE
        self.overhang = max(self.width // 2 + IMPLANT, IMPLANT_HALF_MIN) - self.width // 2
        self.columns = len(params.rows[0]) + 2 * params.dummies
        self.rows = len(params.rows)

        self.ends = {}
        for group, column, row, top, bottom in params.bodies:
            if group == "D":
                continue
            x = column * self.pitch + self.width // 2
            for side, net in (("top", top), ("bottom", bottom)):
                self.ends.setdefault((row, side), {}).setdefault(net, []).append(x)

        self._lane_places()
        self._assign_tracks()
        self._stack_rows()
        self._tracks()
        self.bodies = [Body(group, column, row, top, bottom, column * self.pitch, self.row_y[row])
                       for group, column, row, top, bottom in params.bodies]

        left = min([x0 for x0, _ in self.lane_x.values()] + [-self.overhang])
        right = (self.columns - 1) * self.pitch + self.width + self.overhang
        bottom = min([track.y0 for track in self.tracks] + [-IMPLANT])
        top = max([track.y1 for track in self.tracks] + [self.row_y[-1] + self.height + IMPLANT])
        self.inner = Rect(left, bottom, right, top).grown(RING_GAP)
        self.outer, self.ring_sides, self.ring_contacts = tap_ring(self.inner)
        self._dummy_ties()

    # lanes for nets in more than one channel
    def _lane_places(self):
        channels = {}
        for channel, nets in self.ends.items():
            for net in nets:
                channels.setdefault(net, []).append(channel)
        laned = sorted(net for net, found in channels.items() if len(found) > 1)
        self.lane_x = {}
        for index, net in enumerate(laned):
            x1 = -self.overhang - SPACE - index * (LANE + SPACE)
            self.lane_x[net] = (x1 - LANE, x1)

    def _span(self, net, xs):
        x0 = min(xs) - PAD // 2
        x1 = max(xs) + PAD // 2
        if net in self.lane_x:
            x0 = self.lane_x[net][0]
        return x0, x1

    # tracks of each channel, the first free one for each net from the left
    def _assign_tracks(self):
        self.track_index = {}
        self.track_count = {}
        for channel in sorted(self.ends):
            spans = sorted((*self._span(net, xs), net) for net, xs in self.ends[channel].items())
            taken = []
            for x0, x1, net in spans:
                for index, used in enumerate(taken):
                    if all(x1 + SPACE <= a or b + SPACE <= x0 for a, b in used):
                        break
                else:
                    index = len(taken)
                    taken.append([])
                taken[index].append((x0, x1))
                self.track_index[channel, net] = index
            self.track_count[channel] = len(taken)

    def _track_y(self, row_y, side, index):
        if side == "top":
            return row_y + self.height - PAD_REACH + index * TRACK_PITCH
        return row_y + PAD_REACH - index * TRACK_PITCH - TRACK

    def _stack_rows(self):
        self.row_y = []
        for row in range(self.rows):
            if row == 0:
                self.row_y.append(0)
                continue
            above = self.track_count.get((row - 1, "top"), 0)
            below = self.track_count.get((row, "bottom"), 0)
            top = max(self.height + IMPLANT, self._track_y(0, "top", above - 1) + TRACK)
            bottom = min(-IMPLANT, self._track_y(0, "bottom", below - 1))
            self.row_y.append(self.row_y[-1] + top - bottom + ROW_GAP)

    def _tracks(self):
        self.tracks = []
        self.stubs = []
        by_net = {}
        for (channel, net), index in sorted(self.track_index.items()):
            row, side = channel
            y0 = self._track_y(self.row_y[row], side, index)
            xs = self.ends[channel][net]
            track = Track(net, y0, y0 + TRACK, list(xs), [])
            self.tracks.append(track)
            by_net.setdefault(net, []).append(track)

            # met1 from the pad's middle to a track past the pad
            row_y = self.row_y[row]
            middle = row_y + self.height - PAD_REACH // 2 if side == "top" else row_y + PAD_REACH // 2
            low = min(middle, track.y0 + VIA_M2_END)
            high = max(middle, track.y1 - VIA_M2_END)
            for x in xs:
                self.stubs.append(Rect(x - PAD // 2, low, x + PAD // 2, high))

        self.lanes = []
        for net, (x0, x1) in self.lane_x.items():
            tracks = by_net[net]
            for track in tracks:
                track.vias.append((x0 + x1) // 2)
                track.ends.extend([x0, x1])
            self.lanes.append((net, Rect(x0, min(t.y0 for t in tracks), x1, max(t.y1 for t in tracks)), tracks))

    # dummies tied to the ring on li, at both ends of every dummy
    def _dummy_ties(self):
        self.dummy_ties = []
        half = self.width // 2
        ring_left = self.inner.x0 - RING_WIDTH // 2
        ring_right = self.inner.x1 + RING_WIDTH // 2
        for row in range(self.rows):
            y = self.row_y[row]
            dummies = [body for body in self.bodies if body.row == row and body.group == "D"]
            left = max(body.x for body in dummies if body.column < self.columns // 2) + half
            right = min(body.x for body in dummies if body.column >= self.columns // 2) + half
            for middle in (y + LI_REACH // 2, y + self.height - LI_REACH // 2):
                y0, y1 = middle - TIE // 2, middle + TIE // 2
                self.dummy_ties.append(Rect(ring_left, y0, left, y1))
                self.dummy_ties.append(Rect(right, y0, ring_right, y1))

    def port_tracks(self):
        tracks = {}
        for track in self.tracks:
            tracks.setdefault(track.net, track)
        return {net: tracks[net] for net in self.params.ports if net != "sub"}

    def gencell(self, body):
        return (f"magic::gencell sky130::{self.params.model} {body.name} w {self.params.w:g} "
                f"l {self.params.l:g} m 1 nx 1 guard 0")


def _bodies(script, layout):
    add = script.add
    add("    # bodies")
    for body in layout.bodies:
        outline = Rect(body.x, body.y, body.x + layout.width, body.y + layout.height)
        script.place(body.name, outline, layout.gencell(body), placed="body")
    add("    select clear")


def _wiring(script, layout):
    add = script.add
    add()
    add("    # pads to tracks")
    for stub in layout.stubs:
        script.paint(stub, "m1")
    for track in layout.tracks:
        for x in track.vias:
            script.via1(x, track)

    add()
    add("    # tracks")
    for track in layout.tracks:
        script.paint(Rect(track.x0, track.y0, track.x1, track.y1), "m2")

    if layout.lanes:
        add()
        add("    # lanes")
        for _, lane, _ in layout.lanes:
            script.paint(lane, "m1")


def _dummies_and_ring(script, layout):
    add = script.add
    add()
    add("    # dummies on the ring")
    for rect in layout.dummy_ties:
        script.paint(rect, "li")

    add()
    add("    # tap ring")
    paint_ring(script, layout.ring, layout.ring_sides, layout.ring_contacts)


def tcl(params, gds_path):
    """Magic script that draws the resistor array and writes its GDS to gds_path."""
    layout = ResArrayLayout(params)
    script = Script(layout)
    groups = ", ".join(f"{letter} {units}" for letter, units in params.groups)
    title = (f"{params.name}: res_high_po array {params.pattern}, {params.w:g}/{params.l:g} a unit, "
             f"groups {groups} in {params.connection}")
    script.begin(title, params.name, placed="body")
    _bodies(script, layout)
    _wiring(script, layout)
    _dummies_and_ring(script, layout)
    script.ports(port_labels(layout, params.ports, "sub"))
    return script.end(params.name, gds_path)
