"""Magic script of the current-mirror array."""

from kiebit.layout.common import TRACK, ArrayLayout, cell_pins, draw

# The shared source track is six tracks wide. Its drop is what shifts one
# group's sources against another's, and at 10 uA a unit this width kept the
# ratio error of mirror_nfet near 0.04 %, inside the specification's 1 %.
SOURCE_TRACKS = 6


class MirrorLayout(ArrayLayout):
    """Every gate on ref, the reference's drains on ref, each output's drains on its own track.

    The ref lanes are on the left only. The gate tracks then hang off the
    reference's drain wiring at one point each and carry no current, so every
    gate of a row sits at one voltage. A mirror without reference units has
    only the gate tracks and their lane on ref, and its ref port is on a gate
    track.
    """

    source_width = SOURCE_TRACKS * TRACK

    def gate_net(self, group):
        return "ref"

    def drain_net(self, group):
        return self.params.net(group)

    def output_nets(self):
        return [self.params.net(letter) for letter, _ in self.params.outputs]

    def drain_nets(self):
        return (["ref"] if self.params.reference else []) + self.output_nets()

    def gate_order(self, row):
        return ["ref"]

    def drain_order(self, row):
        present = {self.params.net(group) for group in self.row_groups(row)}
        return [net for net in self.drain_nets() if net in present]

    def lane_nets(self):
        return {"left": ["s", "ref"], "right": ["s"] + self.output_nets()}

    def port_tracks(self):
        sources = self.net_tracks("s")
        tracks = {net: self.net_tracks(net)[0] for net in self.output_nets()}
        if self.params.reference:
            tracks["ref"] = next(self.drain_tracks[row]["ref"] for row in range(self.rows)
                                 if "ref" in self.drain_tracks[row])
        else:
            tracks["ref"] = self.gate_tracks[0]["ref"]
        tracks["s"] = sources[len(sources) // 2]
        return tracks


def pins(params):
    return cell_pins(MirrorLayout(params))


def tcl(params, gds_path):
    """Magic script that draws the mirror and writes its GDS to gds_path."""
    outputs = ", ".join(f"{letter} {units}" for letter, units in params.outputs)
    title = (f"{params.name}: {params.device} mirror {params.pattern}, {params.fingers} x {params.w:g}/{params.l:g} "
             f"a unit, reference {params.reference}, outputs {outputs}")
    return draw(MirrorLayout(params), title, params.ports, gds_path)
