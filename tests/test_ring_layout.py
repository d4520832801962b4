"""Magic scripts of the guard ring, written without running Magic."""

import re

import pytest

from helpers import GDS, Variants, assert_on_grid, assert_writes_gds, boxes, labels, painted
from kiebit.layout import common, ring
from kiebit.layout.common import CONTACT, RING_CONTACT_INSET, RING_WIDTH, Rect
from kiebit.params.ring import validate_ring

params = Variants("ring_pplus", validate_ring).valid


def script(**changes):
    return ring.tcl(params(**changes), GDS)


def test_pplus_ring():
    text = script()
    for layer in ("psd", "psc", "mcon", "li", "m1"):
        assert painted(text, layer) == 4, layer
    assert painted(text, "nsd") == 0 and painted(text, "nwell") == 0


def test_nwell_ring_in_its_well():
    text = script(guard="nwell")
    assert painted(text, "nsd") == 4 and painted(text, "nsc") == 4
    assert painted(text, "psd") == 0
    (x0, y0, x1, y1), = boxes(text, "nwell")
    sides = boxes(text, "nsd")
    assert x0 < min(side[0] for side in sides) and y0 < min(side[1] for side in sides)
    assert x1 > max(side[2] for side in sides) and y1 > max(side[3] for side in sides)


@pytest.mark.parametrize("width", [0.29, 0.295, 0.5, 10.0])
def test_sides_close_around_the_hole(width):
    layout = ring.RingLayout(params(width=width, inner_width=0.375, inner_height=3.005))
    inner = layout.inner
    assert (inner.x1 - inner.x0, inner.y1 - inner.y0) == (375, 3005)
    assert layout.outer == inner.grown(round(width * 1000))

    # the four sides tile the outline with no overlap, and leave the hole clear
    area = sum((side.x1 - side.x0) * (side.y1 - side.y0) for side in layout.sides)
    outer = layout.outer
    assert area == (outer.x1 - outer.x0) * (outer.y1 - outer.y0) - 375 * 3005
    for side in layout.sides:
        assert side.x1 <= inner.x0 or side.x0 >= inner.x1 or side.y1 <= inner.y0 or side.y0 >= inner.y1


@pytest.mark.parametrize("width", [0.29, 0.295, 0.305, 0.5])
def test_contacts_inside_their_sides(width):
    layout = ring.RingLayout(params(width=width, inner_width=0.375, inner_height=0.375))
    for side, contact in zip(layout.sides, layout.contacts):
        assert min(contact.x1 - contact.x0, contact.y1 - contact.y0) == CONTACT
        assert max(contact.x1 - contact.x0, contact.y1 - contact.y0) >= CONTACT
        # across the side, the 0.06 um that Magic's rules keep around a contact
        margins = (contact.x0 - side.x0, side.x1 - contact.x1, contact.y0 - side.y0, side.y1 - contact.y1)
        assert min(margins) >= 60 or min(margins[2:]) >= 60, (side, contact)
        assert min(margins) >= 0
    inner = layout.inner
    assert layout.contacts[0].x0 - inner.x0 == RING_CONTACT_INSET


@pytest.mark.parametrize("changes", [{}, {"width": 0.295}, {"width": 0.305, "inner_width": 7.005},
                                     {"guard": "nwell", "inner_height": 0.375}])
def test_coordinates_on_grid(changes):
    assert_on_grid(script(**changes))


def test_port_on_the_left_side():
    text = script()
    assert labels(text) == [("b", "m1", 1)]
    label = re.search(r"box values (\S+)um (\S+)um (\S+)um (\S+)um\n    label b", text).groups()
    x0, y0, x1, y1 = (round(float(value) * 1000) for value in label)
    left = [box for box in boxes(text, "m1") if box[0] == 0 and box[2] == 500]
    assert len(left) == 1 and left[0][0] <= x0 and x1 <= left[0][2] and left[0][1] <= y0 and y1 <= left[0][3]


def test_arrays_take_the_primitives_ring():
    inner = Rect(-1230, -300, 20115, 15680)
    assert common.tap_ring(inner) == ring.loop(inner, RING_WIDTH)


def test_gds_path_kept_relative():
    assert_writes_gds(script())
