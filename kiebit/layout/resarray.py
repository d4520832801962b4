"""Magic script of the res_high_po resistor array."""

from dataclasses import dataclass

from kiebit.layout.common import (LANE, M1_SPACE, PAD, RING_WIDTH, RINGS, SPACE, TIE, TRACK, VIA_M2_END, Pin, Rect,
                                  Script, Track, label_box, middle, nm, on_grid, paint_ring,
                                  tap_ring, track_pad, wire_width)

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

# Straps of a parallel array: met2 under met3 across each row's ends, over the
# bodies, and one met3 spine a net beside the array
# Met3 wider than 3 um keeps 0.4 um from other met3 (met3.3d), and so does
# met3 joined to it within 0.4 um (met3.3c), so the straps keep that space too.
STRAP = 2000
STRAP_SPACE = 400
SPINE = 5000
SPINE_SPACE = 400
SPINE_GAP = 500
# metal past the edge of a via region, on every side
CUT_MARGIN = 50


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


@dataclass(frozen=True)
class Strap:
    net: str
    row: int
    side: str
    y0: int
    y1: int


class _Array:
    """Bodies on one pitch, dummies tied to a P+ ring, and the ring around whatever the subclass draws."""

    def __init__(self, params):
        self.params = params
        self.ring = RINGS["pplus"]
        self.width = nm(params.w)
        self.height = nm(params.l) + HEADS
        self.pitch = self.width + BODY_SPACE
        self.overhang = max(self.width // 2 + IMPLANT, IMPLANT_HALF_MIN) - self.width // 2
        self.columns = len(params.rows[0]) + 2 * params.dummies
        self.rows = len(params.rows)
        self.right_edge = (self.columns - 1) * self.pitch + self.width

        self.ends = {}
        for group, column, row, top, bottom in params.bodies:
            if group == "D":
                continue
            x = self.centre(column)
            for side, net in (("top", top), ("bottom", bottom)):
                self.ends.setdefault((row, side), {}).setdefault(net, []).append(x)

    def centre(self, column):
        return column * self.pitch + self.width // 2

    def _place(self):
        self.bodies = [Body(group, column, row, top, bottom, column * self.pitch, self.row_y[row])
                       for group, column, row, top, bottom in self.params.bodies]

    def _close(self, left, bottom, right, top):
        self.inner = Rect(left, bottom, right, top).grown(RING_GAP)
        self.outer, self.ring_sides, self.ring_contacts = tap_ring(self.inner)
        self._dummy_ties()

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
            for centre in (y + LI_REACH // 2, y + self.height - LI_REACH // 2):
                y0, y1 = centre - TIE // 2, centre + TIE // 2
                self.dummy_ties.append(Rect(ring_left, y0, left, y1))
                self.dummy_ties.append(Rect(right, y0, ring_right, y1))

    def sub_pin(self):
        """The ring's met1 at the middle of its left side."""
        side = self.ring_sides[2]
        x = (side.x0 + side.x1) // 2
        y = on_grid((side.y0 + side.y1) // 2, False)
        rect = Rect(side.x0, y - RING_WIDTH // 2, side.x1, y + RING_WIDTH // 2)
        return Pin("sub", "m1", rect, self.params.current("sub"), ())

    def gencell(self, body):
        return (f"magic::gencell sky130::{self.params.model} {body.name} w {self.params.w:g} "
                f"l {self.params.l:g} m 1 nx 1 guard 0")


class ResArrayLayout(_Array):
    """Each end's pad joined by via1 to a met2 track over it.

    Every end of a signal body has the same pad, via and track, so both groups
    see one kind of wiring and differ only in track length. A net whose ends lie
    in more than one channel (a row's top or bottom) is joined by a met1 lane on
    the left. Each port has a via2 and met3 pad at the middle of its first track.
    """

    def __init__(self, params):
        super().__init__(params)
        self._lane_places()
        self._pad_places()
        self._assign_tracks()
        self._stack_rows()
        self._tracks()
        self._place()
        self._pads()

        left = min([x0 for x0, _ in self.lane_x.values()] + [-self.overhang])
        right = self.right_edge + self.overhang
        bottom = min([track.y0 for track in self.tracks] + [-IMPLANT])
        top = max([track.y1 for track in self.tracks] + [self.row_y[-1] + self.height + IMPLANT])
        self._close(left, bottom, right, top)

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

    # each port's pad sits in the first channel of its net, halfway along its ends there
    def _pad_places(self):
        self.pad_x = {}
        self.pad_reach = {}
        for net in self.params.ports:
            if net == "sub":
                continue
            channel = min(channel for channel, nets in self.ends.items() if net in nets)
            xs = self.ends[channel][net]
            x = on_grid((min(xs) + max(xs)) // 2, False)
            probe = Track(net, 0, TRACK, [0], [])
            pin, _ = track_pad(net, probe, 0, self.params.current(net))
            reach = max(-pin.rect.x0, pin.rect.x1, -min(probe.ends), max(probe.ends))
            self.pad_x[channel, net] = x
            self.pad_reach[channel, net] = reach

    def _span(self, channel, net, xs):
        x0 = min(xs) - PAD // 2
        x1 = max(xs) + PAD // 2
        if net in self.lane_x:
            x0 = self.lane_x[net][0]
        if (channel, net) in self.pad_x:
            x = self.pad_x[channel, net]
            reach = self.pad_reach[channel, net]
            x0, x1 = min(x0, x - reach), max(x1, x + reach)
        return x0, x1

    # tracks of each channel, the first free one for each net from the left
    def _assign_tracks(self):
        self.track_index = {}
        self.track_count = {}
        for channel in sorted(self.ends):
            spans = sorted((*self._span(channel, net, xs), net) for net, xs in self.ends[channel].items())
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
        self.port_track = {}
        by_net = {}
        for (channel, net), index in sorted(self.track_index.items()):
            row, side = channel
            y0 = self._track_y(self.row_y[row], side, index)
            xs = self.ends[channel][net]
            track = Track(net, y0, y0 + TRACK, list(xs), [])
            self.tracks.append(track)
            by_net.setdefault(net, []).append(track)
            if (channel, net) in self.pad_x:
                self.port_track[net] = (track, self.pad_x[channel, net])

            # met1 from the pad's middle to a track past the pad
            row_y = self.row_y[row]
            centre = row_y + self.height - PAD_REACH // 2 if side == "top" else row_y + PAD_REACH // 2
            low = min(centre, track.y0 + VIA_M2_END)
            high = max(centre, track.y1 - VIA_M2_END)
            for x in xs:
                self.stubs.append(Rect(x - PAD // 2, low, x + PAD // 2, high))

        self.lanes = []
        for net, (x0, x1) in self.lane_x.items():
            tracks = by_net[net]
            for track in tracks:
                track.vias.append((x0 + x1) // 2)
                track.ends.extend([x0, x1])
            self.lanes.append((net, Rect(x0, min(t.y0 for t in tracks), x1, max(t.y1 for t in tracks)), tracks))

    # the pads stretch their tracks, so they are made before any track is drawn
    def _pads(self):
        self.pads = {}
        for net in self.params.ports:
            if net != "sub":
                track, x = self.port_track[net]
                self.pads[net] = track_pad(net, track, x, self.params.current(net))

    def port_tracks(self):
        return {net: track for net, (track, _) in self.port_track.items()}

    def pins(self):
        """Every port's pin in array coordinates, in port order."""
        return [self.sub_pin() if net == "sub" else self.pads[net][0] for net in self.params.ports]

    def draw(self, script):
        add = script.add
        add()
        add("    # pads to tracks")
        for stub in self.stubs:
            script.paint(stub, "m1")
        for track in self.tracks:
            for x in track.vias:
                script.via1(x, track)

        add()
        add("    # tracks")
        for track in self.tracks:
            script.paint(Rect(track.x0, track.y0, track.x1, track.y1), "m2")

        if self.lanes:
            add()
            add("    # lanes")
            for _, lane, _ in self.lanes:
                script.paint(lane, "m1")

        add()
        add("    # port pads")
        for net in self.params.ports:
            if net != "sub":
                for rect, layer in self.pads[net][1]:
                    script.paint(rect, layer)


class StrappedLayout(_Array):
    """Every end of a row's units of one net on a met2 and met3 strap over the row, each strap on its net's spine.

    A strap runs the whole row over the bodies' ends, so that every body sees
    the same metal over it. A body's end reaches its strap by a met1 stub from
    its pad and a via1 array. The first half of the ports has its spines on the
    left and the rest on the right, the port list's neighbours side by side, so
    that the two nets of a junction (na and pb) have adjacent pins. A strap
    passes under the spines inside its own on met2 alone. The pins are squares
    of the spines, all at the array's middle height.
    """

    def __init__(self, params):
        super().__init__(params)
        signal = [net for net in params.ports if net != "sub"]
        current = max(params.current(net) for net in signal)
        self.strap = wire_width(current, "m2", STRAP)
        self.spine_width = wire_width(current, "m3", SPINE)
        self.stub = on_grid(self.pitch - M1_SPACE, False)
        row_pitch = self.height + 2 * IMPLANT + ROW_GAP
        self.row_y = [row * row_pitch for row in range(self.rows)]
        self._place()

        half = (len(signal) + 1) // 2
        self.side = {net: ("left", index) for index, net in enumerate(reversed(signal[:half]))}
        self.side.update({net: ("right", index) for index, net in enumerate(signal[half:])})
        self._straps()
        self._spines()

        left = min([spine.x0 for spine in self.spines.values()] + [-self.overhang])
        right = max([spine.x1 for spine in self.spines.values()] + [self.right_edge + self.overhang])
        self._close(left, -IMPLANT, right, self.row_y[-1] + self.height + IMPLANT)

    # straps of each row end, the first over the pads, in the order of the groups
    def _straps(self):
        self.straps = {}
        step = self.strap + STRAP_SPACE
        for (row, side), nets in sorted(self.ends.items()):
            for index, net in enumerate(sorted(nets, key=self.params.ports.index)):
                if side == "top":
                    y1 = self.row_y[row] + self.height - PAD_INSET - index * step
                    y0 = y1 - self.strap
                else:
                    y0 = self.row_y[row] + PAD_INSET + index * step
                    y1 = y0 + self.strap
                self.straps[row, side, net] = Strap(net, row, side, y0, y1)

    def spine_x(self, net):
        side, index = self.side[net]
        if side == "left":
            x1 = -self.overhang - SPINE_GAP - index * (self.spine_width + SPINE_SPACE)
            return x1 - self.spine_width, x1
        x0 = self.right_edge + self.overhang + SPINE_GAP + index * (self.spine_width + SPINE_SPACE)
        return x0, x0 + self.spine_width

    def _spines(self):
        low = min(strap.y0 for strap in self.straps.values())
        high = max(strap.y1 for strap in self.straps.values())
        self.spines = {}
        for net in self.side:
            x0, x1 = self.spine_x(net)
            self.spines[net] = Rect(x0, low, x1, high)
        self.pin_y = on_grid((low + high) // 2, False)

    def strap_shapes(self, strap):
        """met2, met3 and via2 rects of one strap, from the far end of the row to its spine."""
        side, index = self.side[strap.net]
        spine = self.spines[strap.net]
        inner = self.spines[next(net for net, place in self.side.items() if place == (side, 0))]
        near, far = -self.overhang, self.right_edge + self.overhang
        if side == "left":
            metal2 = Rect(spine.x0, strap.y0, far, strap.y1)
            start = inner.x0 if index == 0 else inner.x1 + SPINE_SPACE
            metal3 = Rect(start, strap.y0, far, strap.y1)
        else:
            metal2 = Rect(near, strap.y0, spine.x1, strap.y1)
            end = inner.x1 if index == 0 else inner.x0 - SPINE_SPACE
            metal3 = Rect(near, strap.y0, end, strap.y1)

        taken = set(self.ends[strap.row, strap.side][strap.net])
        cuts = [Rect(spine.x0, strap.y0, spine.x1, strap.y1).grown(-CUT_MARGIN)]
        for column in range(self.columns):
            x = self.centre(column)
            if x not in taken:
                cuts.append(Rect(x - self.stub // 2, strap.y0, x + self.stub // 2, strap.y1).grown(-CUT_MARGIN))
        return metal2, metal3, cuts

    def stubs(self):
        """(met1 stub, via1 region) of every end of a signal body."""
        found = []
        for body in self.bodies:
            if body.group == "D":
                continue
            x = body.x + self.width // 2
            for side, net in (("top", body.top), ("bottom", body.bottom)):
                strap = self.straps[body.row, side, net]
                if side == "top":
                    stub = Rect(x - self.stub // 2, strap.y0, x + self.stub // 2, body.y + self.height - PAD_INSET)
                else:
                    stub = Rect(x - self.stub // 2, body.y + PAD_INSET, x + self.stub // 2, strap.y1)
                via = Rect(x - self.stub // 2, strap.y0, x + self.stub // 2, strap.y1).grown(-CUT_MARGIN)
                found.append((stub, via))
        return found

    def pins(self):
        pins = []
        half = self.spine_width // 2
        for net in self.params.ports:
            if net == "sub":
                pins.append(self.sub_pin())
                continue
            spine = self.spines[net]
            rect = Rect(spine.x0, self.pin_y - half, spine.x1, self.pin_y + half)
            pins.append(Pin(net, "m3", rect, self.params.current(net), ()))
        return pins

    def draw(self, script):
        add = script.add
        add()
        add("    # stubs from the pads to the straps")
        for stub, via in self.stubs():
            script.paint(stub, "m1")
            script.paint(via, "via1")

        add()
        add("    # straps")
        for strap in self.straps.values():
            metal2, metal3, cuts = self.strap_shapes(strap)
            script.paint(metal2, "m2")
            script.paint(metal3, "m3")
            for cut in cuts:
                script.paint(cut, "via2")

        add()
        add("    # spines")
        for spine in self.spines.values():
            script.paint(spine, "m3")


def layout_of(params):
    return StrappedLayout(params) if params.straps else ResArrayLayout(params)


def _shift(layout):
    return -layout.outer.x0, -layout.outer.y0


def pins(params):
    """Every port's pin, in nm in the cell's coordinates as written to the GDS, in port order."""
    layout = layout_of(params)
    dx, dy = _shift(layout)
    return [pin.moved(dx, dy) for pin in layout.pins()]


def _bodies(script, layout):
    add = script.add
    add("    # bodies")
    for body in layout.bodies:
        outline = Rect(body.x, body.y, body.x + layout.width, body.y + layout.height)
        script.place(body.name, outline, layout.gencell(body), placed="body")
    add("    select clear")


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
    layout = layout_of(params)
    script = Script(layout)
    groups = ", ".join(f"{letter} {units}" for letter, units in params.groups)
    wiring = ", strapped" if params.straps else ""
    title = (f"{params.name}: res_high_po array {params.pattern}, {params.w:g}/{params.l:g} a unit, "
             f"groups {groups} in {params.connection}{wiring}")
    script.begin(title, params.name, placed="body")
    _bodies(script, layout)
    layout.draw(script)
    _dummies_and_ring(script, layout)

    # labels on the pins, which the Script moves with every other shape
    script.ports([(pin.net, label_box(*middle(pin.rect)), pin.layer) for pin in layout.pins()])
    return script.end(params.name, gds_path)
