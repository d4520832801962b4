"""Magic script of the matched transistor pair."""

from kiebit.layout.common import TRACK, ArrayLayout, cell_pins, draw

PORTS = ("da", "db", "ga", "gb", "s", "b")

# One row has no image with A and B exchanged, so the drop along the shared
# source track is left as an offset. We draw that track three tracks wide
# to keep the drop small.
ONE_ROW_SOURCE_TRACKS = 3


class PairLayout(ArrayLayout):
    """A nets meet on lanes at the left and B nets at the right.

    With two or more rows this makes the drawing its own image under a half
    turn about the centre with A and B exchanged, so both halves see the same
    source and drain resistance. One mirrored row (ABBA ABBA) is its own
    mirror image with A and B kept, so each half's wiring is balanced about
    the middle. There the A gate track and the B drain track are placed next
    to the row, so that each half has one near track and one far one.

    The drain and gate lanes run up to pads in one row along the top edge, A
    on the left and B at the mirror positions on the right, so that a block
    reaches both sides of the pair by routes of the same length.
    """

    edge_nets = ("da", "db", "ga", "gb")

    @property
    def source_width(self):
        return TRACK * (ONE_ROW_SOURCE_TRACKS if self.rows == 1 else 1)

    def gate_net(self, group):
        return f"g{group.lower()}"

    def drain_net(self, group):
        return f"d{group.lower()}"

    def gate_order(self, row):
        if self.rows == 1 or row % 2 == 1:
            return ["ga", "gb"]
        return ["gb", "ga"]

    def drain_order(self, row):
        return ["db", "da"] if row % 2 == 0 else ["da", "db"]

    def lane_nets(self):
        return {"left": ["s", "da", "ga"], "right": ["s", "db", "gb"]}

    def port_tracks(self):
        sources = self.net_tracks("s")
        return {
            "da": self.net_tracks("da")[0],
            "db": self.net_tracks("db")[-1],
            "ga": self.net_tracks("ga")[0],
            "gb": self.net_tracks("gb")[-1],
            "s": sources[len(sources) // 2],
        }


def pins(params):
    return cell_pins(PairLayout(params))


def tcl(params, gds_path):
    """Magic script that draws the pair and writes its GDS to gds_path."""
    title = (f"{params.name}: {params.device} pair {params.pattern}, {params.fingers} x {params.w:g}/{params.l:g} "
             f"a unit, {params.multiplicity} units a side")
    return draw(PairLayout(params), title, PORTS, gds_path)
