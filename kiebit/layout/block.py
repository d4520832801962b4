"""Block layout from a floorplan: each primitive placed as its own cell, routes with their vias, and the ports.

A floorplan names the block's ports, its instances (parameter set, origin and orientation) and its routes.
A route is one net on one layer, with a width, running from a pin or a point through optional waypoints to a
pin or a point. Where a route lands on a pin of a lower layer, or where its free end meets a route of the same
net one layer down or up, the via stack is added here with cuts for the route's current.
"""

import argparse
import importlib
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kiebit.build import PRIMITIVES
from kiebit.layout.common import (CUT_ARRAYS, GRID, Pin, Rect, contact_length, cuts_across, cuts_needed, label_box, nm, um,
                                  wire_width)
from kiebit.params import ParamError, load

LAYERS = ("m1", "m2", "m3", "m4", "m5")
VIAS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

# Magic's rules on a contact area: least side, the lower metal's surround (in one direction),
# the upper metal's surround; the pads drawn here keep these margins
CONTACTS = {"via1": (260, 30, 30), "via2": (280, 45, 25), "via3": (320, 30, 5), "via4": (1180, 0, 120)}
PAD_MARGIN = {"via1": (40, 40), "via2": (50, 30), "via3": (40, 10), "via4": (10, 130)}
# side of a square pad of the layer's least area (met3.6, met4.4a)
LEAST_PAD = {"m3": 500, "m4": 500}
LEAST_WIDTH = {"m1": 140, "m2": 140, "m3": 300, "m4": 300, "m5": 1600}

# Magic's getcell orientation, and the signs that it gives x and y about the origin
ORIENTS = {"N": ("0", 1, 1), "FN": ("h", -1, 1), "FS": ("v", 1, -1), "S": ("180", -1, -1)}

# layers that a primitive fills over its whole outline, so no route of the block may cross it there
FILLED = {"CapArrayParams": ("m3", "m4"), "Block": LAYERS}


class FloorplanError(ValueError):
    """A floorplan that cannot be drawn as written."""


@dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    rect: Rect
    owner: str
    # instances whose filled layers the shape may cross, in a channel that the floorplan names
    across: tuple = ()


@dataclass
class Instance:
    name: str
    cell: str
    kind: str
    origin: tuple
    orient: str
    outline: Rect
    pins: dict
    # a block's port reaches from its pin out to the block's edge, where nothing else is drawn
    access: dict = field(default_factory=dict)

    def place(self, rect):
        _, sx, sy = ORIENTS[self.orient]
        x0, x1 = sorted((self.origin[0] + sx * rect.x0, self.origin[0] + sx * rect.x1))
        y0, y1 = sorted((self.origin[1] + sy * rect.y0, self.origin[1] + sy * rect.y1))
        return Rect(x0, y0, x1, y1)


@dataclass
class Route:
    net: str
    layer: str
    width: int
    points: list
    current: float
    ends: tuple
    port: bool
    across: tuple = ()
    rects: list = field(default_factory=list)


def layer_index(layer):
    if layer not in LAYERS:
        raise FloorplanError(f"unknown layer {layer}")
    return LAYERS.index(layer)


def point(value, where):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) for v in value)):
        raise FloorplanError(f"{where}: {value!r} is not a point [x, y] in um")
    return (nm(value[0]), nm(value[1]))


def gds_outline(path, cell):
    """Bounding box of a built primitive's GDS, in nm."""
    import klayout.db as db

    if not Path(path).is_file():
        raise FloorplanError(f"{cell} has no layout at {path}; make layouts builds it")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox()
    scale = round(layout.dbu * 1000)
    return Rect(box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)


def to_edge(rect, outline):
    """A rectangle stretched to the nearest edge of the outline."""
    gaps = {"left": rect.x0 - outline.x0, "right": outline.x1 - rect.x1,
            "bottom": rect.y0 - outline.y0, "top": outline.y1 - rect.y1}
    side = min(gaps, key=gaps.get)
    return {"left": Rect(outline.x0, rect.y0, rect.x1, rect.y1), "right": Rect(rect.x0, rect.y0, outline.x1, rect.y1),
            "bottom": Rect(rect.x0, outline.y0, rect.x1, rect.y1), "top": Rect(rect.x0, rect.y0, rect.x1, outline.y1)}[side]


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def inside(a, b):
    return b.x0 <= a.x0 and a.x1 <= b.x1 and b.y0 <= a.y0 and a.y1 <= b.y1


def intersection(a, b):
    return Rect(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))


def grow(rect, margin):
    return Rect(rect.x0 - margin, rect.y0 - margin, rect.x1 + margin, rect.y1 + margin)


def snap(value):
    return (value // GRID) * GRID


def least_pad(rect, layer):
    """A pad grown about its centre to the layer's least area."""
    side = LEAST_PAD.get(layer, 0)
    grow_x = max(0, side - (rect.x1 - rect.x0))
    grow_y = max(0, side - (rect.y1 - rect.y0))
    return Rect(rect.x0 - snap(grow_x // 2 + GRID), rect.y0 - snap(grow_y // 2 + GRID),
                rect.x1 + snap(grow_x // 2 + GRID), rect.y1 + snap(grow_y // 2 + GRID)) if grow_x or grow_y else rect


def contact_in(area, via, cuts, margin):
    """The least contact with this many cuts, centred in area and kept margin inside it along one axis."""
    least = CONTACTS[via][0]
    size, space, border = CUT_ARRAYS[via]
    width, height = area.x1 - area.x0, area.y1 - area.y0
    for along_x in (True, False):
        inner_w = width - 2 * margin if along_x else width
        inner_h = height if along_x else height - 2 * margin
        columns = max(0, (inner_w - 2 * border + space) // (size + space))
        rows = max(0, (inner_h - 2 * border + space) // (size + space))
        if columns < 1 or rows < 1 or columns * rows < cuts:
            continue
        columns = min(columns, cuts)
        rows = -(-cuts // columns)
        w = max(least, contact_length(via, columns))
        h = max(least, contact_length(via, rows))
        if w > inner_w or h > inner_h:
            continue
        x0 = snap(area.x0 + (width - w) // 2)
        y0 = snap(area.y0 + (height - h) // 2)
        return Rect(x0, y0, x0 + w, y0 + h)
    return None


def drawn_cuts(via, contact):
    return cuts_across(via, contact.x1 - contact.x0) * cuts_across(via, contact.y1 - contact.y0)


class Block:
    """A floorplan read and checked, with every shape the block's own cell paints."""

    def __init__(self, path, gds_folder="build/gds"):
        self.path = Path(path)
        try:
            data = tomllib.loads(self.path.read_text())
        except FileNotFoundError:
            raise FloorplanError(f"no floorplan at {path}") from None
        except tomllib.TOMLDecodeError as error:
            raise FloorplanError(f"{path}: {error}") from None
        self.name = data.get("cell")
        self.ports = data.get("ports", [])
        if not self.name or not self.ports:
            raise FloorplanError(f"{path}: a floorplan names its cell and its ports")
        self.sets = self.path.parent / data.get("sets", ".")
        self.gds_folder = Path(gds_folder)
        self.instances = {}
        for entry in data.get("instance", []):
            self._instance(entry)
        if not self.instances:
            raise FloorplanError(f"{path}: no instance")
        self._no_overlaps()
        self.paint = []
        self.vias = []
        # block net of every pin that a route lands on
        self.connections = {}
        self.routes = [self._route(index, entry) for index, entry in enumerate(data.get("route", []), start=1)]
        for route in self.routes:
            self._draw(route)
        self._joints()
        self._no_shorts()
        self.labels = self._labels()

    # instances
    def _instance(self, entry):
        where = f"{self.path}: instance {entry.get('name')}"
        name, cell = entry.get("name"), entry.get("cell")
        if not name or not cell:
            raise FloorplanError(f"{where}: an instance names itself and its cell")
        if name in self.instances:
            raise FloorplanError(f"{where}: named twice")
        orient = entry.get("orient", "N")
        if orient not in ORIENTS:
            raise FloorplanError(f"{where}: orientation {orient} is not one of {', '.join(ORIENTS)}")
        floorplan = self.path.parent / f"{cell}.floorplan.toml"
        params_path = self.sets / f"{cell}.toml"
        if floorplan.is_file():
            kind, pins = "Block", Block(floorplan, self.gds_folder).port_pins()
        elif params_path.is_file():
            try:
                params = load(params_path)
            except ParamError as error:
                raise FloorplanError(f"{where}: {error}") from None
            kind = type(params).__name__
            pins = importlib.import_module(PRIMITIVES[kind][1]).pins(params)
        else:
            raise FloorplanError(f"{where}: no parameter set {params_path} and no floorplan {floorplan}")
        outline = gds_outline(self.gds_folder / f"{cell}.gds", cell)
        instance = Instance(name, cell, kind, point(entry.get("at"), where), orient, None, {})
        instance.outline = instance.place(outline)
        for pin in pins:
            instance.pins[pin.net] = (pin, instance.place(pin.rect))
            if kind == "Block":
                instance.access[pin.net] = instance.place(to_edge(pin.rect, outline))
        self.instances[name] = instance

    def _no_overlaps(self):
        placed = list(self.instances.values())
        for index, first in enumerate(placed):
            for second in placed[index + 1:]:
                if overlaps(first.outline, second.outline):
                    raise FloorplanError(f"{self.path}: instances {first.name} and {second.name} overlap")

    # routes
    def pin(self, reference, where):
        instance_name, _, net = reference.partition(".")
        instance = self.instances.get(instance_name)
        if instance is None:
            raise FloorplanError(f"{where}: no instance {instance_name}")
        if net not in instance.pins:
            raise FloorplanError(f"{where}: {instance_name} ({instance.cell}) has no pin {net}")
        return instance.pins[net]

    def _route(self, index, entry):
        net, layer = entry.get("net"), entry.get("layer")
        where = f"{self.path}: route {index} ({net})"
        if not net or layer not in LAYERS:
            raise FloorplanError(f"{where}: a route names its net and one of the layers {', '.join(LAYERS)}")
        ends, points, currents = [], [], []
        for side in ("from", "to"):
            value = entry.get(side)
            if isinstance(value, str):
                pin, rect = self.pin(value, where)
                ends.append((value, pin, rect))
                currents.append(pin.current)
            elif value is None:
                raise FloorplanError(f"{where}: no '{side}'")
            else:
                ends.append((None, None, point(value, where)))
        current = float(entry.get("current", max(currents, default=0.0)))
        width = nm(entry.get("width", 0))
        least = wire_width(current, layer, LEAST_WIDTH[layer])
        if width < least:
            raise FloorplanError(f"{where}: {um(width)} of {layer} is narrower than the {um(least)} "
                                 f"that {current:g} mA needs")
        for reference, pin, rect in ends:
            if pin is None:
                continue
            joined = self.connections.setdefault(reference, net)
            if joined != net:
                raise FloorplanError(f"{where}: {reference} is already on net {joined}")
        waypoints = [point(value, where) for value in entry.get("points", [])]
        centres = [self._centre(end) for end in ends]
        start = self._landing(ends[0], waypoints[0] if waypoints else centres[1], width)
        finish = self._landing(ends[1], waypoints[-1] if waypoints else centres[0], width)
        for corner in [start] + waypoints + [finish]:
            if points and points[-1][0] != corner[0] and points[-1][1] != corner[1]:
                # L bend: along the layer's own direction first
                if layer == "m3":
                    points.append((points[-1][0], corner[1]))
                else:
                    points.append((corner[0], points[-1][1]))
            points.append(corner)
        across = tuple(entry.get("across", ()))
        for name in across:
            if name not in self.instances:
                raise FloorplanError(f"{where}: no instance {name} to run across")
        return Route(net, layer, width, points, current, tuple(ends), bool(entry.get("port", False)), across)

    @staticmethod
    def _centre(end):
        _, pin, rect = end
        if pin is None:
            return rect
        return (snap((rect.x0 + rect.x1) // 2), snap((rect.y0 + rect.y1) // 2))

    @staticmethod
    def _landing(end, toward, width):
        """Where a route meets a pin: the point of the pin nearest to the route's next point."""
        _, pin, rect = end
        if pin is None:
            return rect
        half = width // 2

        def clamp(value, low, high):
            if high - low < 2 * half:
                return snap((low + high) // 2)
            return snap(min(max(value, low + half), high - half))

        return (clamp(toward[0], rect.x0, rect.x1), clamp(toward[1], rect.y0, rect.y1))

    def _draw(self, route):
        half = route.width // 2
        for (x0, y0), (x1, y1) in zip(route.points, route.points[1:]):
            rect = Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            route.rects.append(rect)
            self.paint.append(Shape(route.net, route.layer, rect, "route", route.across))
        if len(route.points) == 1:
            x, y = route.points[0]
            rect = Rect(x - half, y - half, x + half, y + half)
            route.rects.append(rect)
            self.paint.append(Shape(route.net, route.layer, rect, "route"))
        for (reference, pin, rect), at in zip(route.ends, (route.points[0], route.points[-1])):
            if pin is not None:
                window = Rect(at[0] - half, at[1] - half, at[0] + half, at[1] + half)
                self._land(route, reference, pin, intersection(rect, window))

    def _land(self, route, reference, pin, area):
        """The via stack from a pin up to its route, after the pin's own cuts are held to the route's current."""
        where = f"{self.path}: route of {route.net} on {reference}"
        for via, count in pin.cuts:
            if count < cuts_needed(route.current, via):
                raise FloorplanError(f"{where}: the pin has {count} {via} cuts where {route.current:g} mA "
                                     f"needs {cuts_needed(route.current, via)}")
        low, high = layer_index(pin.layer), layer_index(route.layer)
        if low > high:
            raise FloorplanError(f"{where}: the route on {route.layer} is below the pin on {pin.layer}")
        for index in range(low, high):
            lower, upper = LAYERS[index], LAYERS[index + 1]
            via = VIAS[lower]
            cuts = cuts_needed(route.current, via)
            # the first contact sits on the primitive's own pad; the ones above on pads drawn here
            margin = CONTACTS[via][1] if index == low else 0
            contact = contact_in(area, via, cuts, margin)
            if contact is None:
                raise FloorplanError(f"{where}: {lower} of {um(area.x1 - area.x0)} by {um(area.y1 - area.y0)} "
                                     f"cannot hold {cuts} {via} cuts")
            self._via(route.net, via, lower, upper, contact, cuts, lower_pad=index != low)

    def _via(self, net, via, lower, upper, contact, cuts, lower_pad=True, least=True):
        if drawn_cuts(via, contact) < cuts:
            raise FloorplanError(f"{net}: a {via} contact of {um(contact.x1 - contact.x0)} by "
                                 f"{um(contact.y1 - contact.y0)} holds fewer than {cuts} cuts")
        self.vias.append((net, via, contact, drawn_cuts(via, contact)))
        below, above = PAD_MARGIN[via]
        # a pad inside a stack stands alone, so it is grown to its layer's least area
        pad = least_pad if least else (lambda rect, layer: rect)
        if lower_pad:
            self.paint.append(Shape(net, lower, pad(grow(contact, below), lower), "via"))
        self.paint.append(Shape(net, upper, pad(grow(contact, above), upper), "via"))

    def _joints(self):
        """A via wherever a route's free end lies on a route of the same net one layer away."""
        done = set()
        for route in self.routes:
            for reference, pin, end in route.ends:
                if pin is not None:
                    continue
                for other in self.routes:
                    if other is route or other.net != route.net:
                        continue
                    step = layer_index(other.layer) - layer_index(route.layer)
                    if abs(step) != 1:
                        continue
                    hit = [rect for rect in other.rects if rect.x0 <= end[0] <= rect.x1 and rect.y0 <= end[1] <= rect.y1]
                    if not hit:
                        continue
                    mine = [rect for rect in route.rects if rect.x0 <= end[0] <= rect.x1 and rect.y0 <= end[1] <= rect.y1]
                    lower, upper = sorted((route.layer, other.layer), key=layer_index)
                    if (route.net, end, lower) in done:
                        continue
                    done.add((route.net, end, lower))
                    lower_rect, upper_rect = (mine[0], hit[0]) if lower == route.layer else (hit[0], mine[0])
                    via = VIAS[lower]
                    current = max(route.current, other.current)
                    cuts = cuts_needed(current, via)
                    area = intersection(lower_rect, upper_rect)
                    contact = contact_in(area, via, cuts, PAD_MARGIN[via][0])
                    if contact is None:
                        raise FloorplanError(f"{self.path}: the joint of {route.net} at {um(end[0])} {um(end[1])} "
                                             f"cannot hold {cuts} {via} cuts")
                    self._via(route.net, via, lower, upper, contact, cuts, least=False)

    def _no_shorts(self):
        """No shape of one net on another net's shape or pin, and no route across a filled primitive."""
        for index, shape in enumerate(self.paint):
            for other in self.paint[index + 1:]:
                if other.layer == shape.layer and other.net != shape.net and overlaps(other.rect, shape.rect):
                    raise FloorplanError(f"{self.path}: {shape.net} and {other.net} touch on {shape.layer} "
                                         f"at {um(shape.rect.x0)} {um(shape.rect.y0)}")
            for instance in self.instances.values():
                for pin, rect in instance.pins.values():
                    net = self.connections.get(f"{instance.name}.{pin.net}", f"{instance.name}.{pin.net}")
                    if pin.layer == shape.layer and net != shape.net and overlaps(rect, shape.rect):
                        raise FloorplanError(f"{self.path}: {shape.net} on {shape.layer} touches pin "
                                             f"{instance.name}.{pin.net}")
                if instance.name in shape.across:
                    continue
                if shape.layer in FILLED.get(instance.kind, ()) and overlaps(instance.outline, shape.rect):
                    own = [instance.access.get(pin.net, rect) for pin, rect in instance.pins.values()
                           if self.connections.get(f"{instance.name}.{pin.net}") == shape.net]
                    if not any(inside(intersection(instance.outline, shape.rect), rect) for rect in own):
                        raise FloorplanError(f"{self.path}: {shape.net} on {shape.layer} crosses {instance.name}, "
                                             f"which fills {shape.layer}")

    def _labels(self):
        """A port label at the free end of each route marked as a port, in the floorplan's port order."""
        found = {}
        for route in self.routes:
            if not route.port:
                continue
            reference, pin, end = route.ends[1]
            if pin is not None:
                raise FloorplanError(f"{self.path}: port {route.net} must end at a point, not on {reference}")
            if route.net in found:
                raise FloorplanError(f"{self.path}: port {route.net} is labelled twice")
            found[route.net] = (label_box(*end), route.layer, route)
        missing = [net for net in self.ports if net not in found]
        extra = [net for net in found if net not in self.ports]
        if missing or extra:
            raise FloorplanError(f"{self.path}: ports without a label: {' '.join(missing) or 'none'}; "
                                 f"labels that are no port: {' '.join(extra) or 'none'}")
        self.port_routes = {net: found[net][2] for net in self.ports}
        return [(net, *found[net][:2]) for net in self.ports]

    def port_pins(self):
        """Each port as a pin of the block: the square end of its route, in the block's own coordinates."""
        pins = []
        for net in self.ports:
            route = self.port_routes[net]
            x, y = route.ends[1][2]
            half = route.width // 2
            pins.append(Pin(net, route.layer, Rect(x - half, y - half, x + half, y + half), route.current))
        return pins

    def tcl(self, gds_path):
        lines = [f"# {self.name}: generated by kiebit.layout.block from {self.path}", "",
                 "proc draw_cell {} {", "    drc off", "    gds readonly true"]
        for cell in sorted({instance.cell for instance in self.instances.values()}):
            lines.append(f"    gds read {{{self.gds_folder / (cell + '.gds')}}}")
        lines += [f"    load {self.name} -quiet", ""]

        def box(rect):
            lines.append(f"    box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")

        lines.append("    # instances")
        for instance in self.instances.values():
            orient = ORIENTS[instance.orient][0]
            x, y = instance.origin
            box(Rect(x, y, x, y))
            lines.append(f"    getcell {instance.cell} {orient} child 0 0 parent {um(x)} {um(y)}")
            lines.append(f"    identify {instance.name}")
        lines += ["", "    # routes and via pads"]
        for shape in self.paint:
            box(shape.rect)
            lines.append(f"    paint {shape.layer}")
        lines += ["", "    # vias"]
        for _, via, contact, _ in self.vias:
            box(contact)
            lines.append(f"    paint {via}")
        lines += ["", "    # ports"]
        for index, (net, label, layer) in enumerate(self.labels, start=1):
            box(label)
            lines.append(f"    label {net} c {layer}")
            lines.append(f"    port make {index}")
        lines += ["", f"    gds write {{{gds_path}}}", "}", "",
                  "if {[catch draw_cell message]} {", f'    puts stderr "{self.name}: $message"', "    exit 1", "}",
                  "quit -noprompt"]
        return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.layout.block")
    parser.add_argument("floorplan", type=Path)
    parser.add_argument("script", type=Path)
    parser.add_argument("--gds", type=Path, help="GDS the script writes (default build/gds/CELL.gds)")
    parser.add_argument("--layouts", type=Path, default=Path("build/gds"), help="folder of the primitives' GDS")
    args = parser.parse_args(argv)
    try:
        block = Block(args.floorplan, args.layouts)
    except FloorplanError as error:
        print(f"kiebit.layout.block: {error}", file=sys.stderr)
        return 1
    gds = args.gds or args.layouts / f"{block.name}.gds"
    args.script.parent.mkdir(parents=True, exist_ok=True)
    args.script.write_text(block.tcl(gds))
    print(f"built {block.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
