Primitive library
=================

Every device of the front end is drawn by one of our primitive generators. A
primitive is a parameter set (kiebit/params), a Jinja2 template that renders
its subcircuit (templates) and a generator that writes a Magic Tcl script
(kiebit/layout). Magic runs the script with the kit's device generators for
the unit devices, and we route the units, draw the tap ring and label the
ports ourselves. The netlist and the layout come from the same parameter set,
so LVS compares two views of one description. A parameter set that breaks a
kit bound or cannot be drawn stops ``make`` with the cell, the field and the
bound.

The library ships one characterised instance of each kind. Their sets are in
primitives/, and signoff/primitives.toml signs them off at tt, ss_cold and
ff_hot on the netlist that Magic extracts with R and C.

Transistor arrays
-----------------

Units are drawn by ``magic::gencell`` with their own guard ring off and
placed on one pitch. Each row has a dummy unit at both ends, with gate, source
and drain on the body net. Drains and sources leave each unit on met1 strips
into a channel between the rows, where they meet met2 tracks, and tracks of
one net in different rows are joined by met1 lanes at the array's sides. One
tap ring (P+ for nfet units, N+ in an N-well for pfet units) surrounds the
array on the body net.

.. list-table::
   :header-rows: 1
   :widths: 16 40 16 28

   * - Cell
     - Units
     - Ports
     - Layout
   * - pair_cc_nfet
     - nfet_01v8, 2 fingers of w 4 um, l 1 um a unit, 4 units a side
     - da db ga gb s b
     - ABBA/BAAB over two rows, one dummy unit at each row end
   * - pair_id_nfet
     - the same units
     - da db ga gb s b
     - ABBAABBA in one row, one dummy unit at each end
   * - mirror_nfet
     - nfet_01v8, 2 fingers of w 2 um, l 2 um a unit, reference 2 units,
       outputs A 2, B 4 and C 8 units (ratios 1, 2 and 4)
     - ref da db dc s b
     - CBCARCBC/CBCRACBC, every group point-symmetric about the middle
   * - mirror_pfet
     - pfet_01v8, 2 fingers of w 4 um, l 2 um a unit, the same groups
     - ref da db dc s b
     - the same pattern in an N-well

In a pair with two or more rows the A nets meet on lanes at the left and the
B nets at the right. The drawing is then its own image under a half turn
about the centre with A and B exchanged, so both halves see the same source
and drain resistance and the extracted offset is nil to the solver's
precision. One row cannot be drawn that way, so the interdigitated pair keeps
a small offset from the drop along the shared source track. We draw that
track three tracks wide to keep the drop small. In a mirror every gate is on ref and the gate tracks hang off
the reference's drain wiring at one point each, so they carry no current. The
shared source track of a mirror is six tracks wide, because its drop is what
moves one group's sources against another's.

A lone transistor whose gate is driven from elsewhere, such as the output
device of an amplifier stage, is drawn as a mirror with a reference of 0. Its
pattern then holds no R, and ref is only the common gate of the output units.
The layout keeps the gate tracks and their lane on ref, and the ref port is
labelled on the first row's gate track.

The parameter set refuses a pattern whose group centroids differ (a plain
ABAB row puts them one unit pitch apart), an odd count a side in one row, a
pattern that names a group with no units, and an array with no dummies.

Tap strips
~~~~~~~~~~

The kit wants every N-diffusion within 15 um of a P-tap (LU.2) and every
P-diffusion within 15 um of an N-tap (LU.3). Magic judges this by growing the
tap contacts by 14.915 um, so a ring alone holds it only while the array is
under about 30 um across. The generator first draws the array with its ring
only and measures, for every unit, how far the point of its diffusion farthest
from the taps lies from the nearest contact. If any unit is farther than
14.5 um, it draws the array again with a tap strip between every pair of rows,
in the gap between the two rows' gate tracks. Each strip is tap, contacts and
li, 0.5 um wide, and runs from the ring's left and right sides to a 1 um gap in
the middle, so the ring stays one polygon with one hole. It has no met1, so
the lanes pass over it. A set whose units stay out of reach even with the
strips (a two-row array of very wide units, for example) is refused with the
distance found. Of the front end's arrays, bias_pfet (137 by 157 um, five
strips) and opamp_bias (46 by 52 um, two strips) get strips. Both failed drc on
exactly these rules without them (340 places of LU.3 and 64 of LU.2).

An array with an odd number of rows ends in a row that shares no source
channel, so its gate row would sit closer to the row below than the first two
rows are to each other. The generator moves it up until the gate rows are
evenly spaced, which keeps the middle row at the centroid. Before this,
stage1_tail (three rows, its reference unit in the middle row) failed the
centroid check by 0.92 um.

Pins
~~~~

Each layout module gives its pins as data (``pins(params)``): the net, the
layer and rectangle that a route lands on, the DC current that the pad is
drawn for, and the via cuts under it. The labels are drawn on these pins, so a
block generator can connect to them without typing a coordinate. A parameter
set can name the DC current of its pins in a ``currents`` table (port to mA),
and every pin without one is drawn for no current.

A transistor array lands each signal port on met3. A pad on the port's met2
track takes via2 cuts along the track, and met3 over them. Every layer change
of a pad has at least as many cuts as the current needs at the kit's rating of
one cut at 90 C (0.29 mA for via1, 0.48 mA for via2 and via3, from the kit's
technology LEF). The current also sets the width of every track and lane of
the net (2.8 mA per um of met1 or met2), and the cuts where a track meets its
lane are counted for the share of the net's strips on that track. A net whose
current would put more than one cut's rating on one diffusion strip is
refused, since each strip lands on its track through one via1 cut.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Kind
     - Signal pins
     - Body or ring pin
   * - pair
     - da, db, ga, gb on met3 at the top of their lanes, s on met3 over its track
     - b on the ring's left side, met1
   * - mirror
     - every port on met3 over its track
     - b on the ring's left side, met1
   * - caparray
     - ta, tb on their met4 lanes, bot on the met3 spine, sub on a met3 dummy strap
     - none
   * - pnparray
     - e1, e8 on met2
     - b and c on met1
   * - ring
     - none
     - b on its left side, met1

In a pair, the drain and gate lanes of both sides run up to one row of pads
along the top edge, the A pads on the left and the B pads at the mirror
positions on the right, with the source pad on the axis. A block then reaches
both halves of a matched pair by routes of the same length and layers. The
capacitor, pnp and ring pins have no via stack, so their sets refuse a named
current.

Passive arrays
--------------

The resistor array draws every body with the kit's res_high_po generator,
parallel bodies on one pitch in rows, a dummy body of the unit's size at each
row end with both ends on sub, and a P+ tap ring on sub. The units of a group
are linked in series (or in parallel) on met2 tracks, so both groups see the
same kind of wiring. Magic's generator draws only the kit's five widths
(0.35, 0.69, 1.41, 2.85 and 5.73 um), so the parameter set takes only those,
and it refuses a body shorter than 0.51 um, where the generator's poly fails
the kit's rules.

The capacitor array draws every unit with the kit's cap_mim_m3_1 generator on
one pitch, the inner grid inside a ring of dummy units whose plates are both
on sub. Top plates are wired to ta and tb on met4 lanes at the array's left
and right edges, and the bottom plates to bot on a met3 spine. A lone
capacitor (a Miller capacitor, for example) is an array with group A alone.
Its ports are then ta, bot and sub, and no tb track, lane or label is drawn.
Any other set of groups is refused. A lone resistor needs no form of its own,
because a resistor array of one group (A = 1 with pattern A) has the ports pa,
na and sub.

.. list-table::
   :header-rows: 1
   :widths: 16 40 16 28

   * - Cell
     - Units
     - Ports
     - Layout
   * - res_array
     - res_high_po, w 1.41 um, l 14.1 um, A 2 units and B 6 units in series
       (B is three times A, as R2 is against 2R1 at a stage gain of 7)
     - pa na pb nb sub
     - BBABBABB in one row, one dummy body at each end
   * - cap_array
     - cap_mim_m3_1, 10 um by 10 um, A 4 units and B 12 units
     - ta tb bot sub
     - BBBB/BAAB/BAAB/BBBB inside one ring of dummy units (6 by 6 units)

The pnp array places 5 by 5 of the kit's fixed pnp_05v5 W3p40L3p40 cells on
their own 6.44 um pitch, where the collector taps of neighbours abut. The
single unit (S) sits in the middle of a 3 by 3 centroid with the eight (E)
around it, and the outer ring of units are dummies whose emitter and base are
tied to the collector by li. The collector is the substrate, so c is the
dummies' net. Every inner unit carries the same base ring on met1 and the same
via field and met2 pad on its emitter. The eight emitters are strapped on met2
with one link left open, and e1 leaves through that gap. A P+ tap ring on c
surrounds the array. The W0p68L0p68 unit is refused by the parameter set,
because its emitter resistance and ideality put delta-VBE 4 to 13 % above
(kT/q) ln 8.

.. list-table::
   :header-rows: 1
   :widths: 16 40 16 28

   * - Cell
     - Units
     - Ports
     - Layout
   * - pnp_array
     - pnp_05v5 W3p40L3p40, one single unit and a group of eight
     - e1 e8 b c
     - EEE/ESE/EEE inside one ring of dummy units (5 by 5 units)

Guard rings
-----------

The guard ring is a primitive of its own. Its parameter set gives the kind of
tap (pplus for P+ tap in the substrate, nwell for N+ tap in an N-well that
reaches 0.18 um past the ring), the width and height of the hole and the
width of the ring. The generator draws one closed loop of tap, li and met1,
four boxes each, with a contact strip along the middle of each side that
stops 0.1 um short of the inner corners. The transistor arrays and the
resistor array call the same code for their own rings, 0.5 um wide around the
space they route in, so a ring is drawn in one place only.

.. list-table::
   :header-rows: 1
   :widths: 16 40 16 28

   * - Cell
     - Ring
     - Ports
     - Hole
   * - ring_pplus
     - P+ tap in the substrate, 0.5 um wide
     - b
     - 10 um by 6 um
   * - ring_nwell
     - N+ tap in an N-well, 0.5 um wide
     - b
     - 10 um by 6 um

The validator takes a hole of 0.375 um to 1000 um on a side, on the 5 nm
grid. The lower bound comes from rule m1.7, by which a hole in met1 must
enclose at least 0.14 um2, so a 0.37 um square hole is too small. The ring may
be 0.29 um wide (one contact with 0.06 um of tap on each side) up to 10 um.
These bounds are read from the kit's rules. Only the library's two rings,
0.5 um wide around a 10 um by 6 um hole, and the rings drawn around the
arrays are run through signoff's drc, so other sizes have no drc run in the
repository.

A ring cell holds no device, and signoff's lvs stops on such a cell with "the
schematic holds no device". Both ring cells are therefore open in
signoff/pending as a limit of the tool, and the ring check below stands in for
them. Their drc and pex pass, and their extraction is run with C only because
Magic's resistance extraction can fail on a cell with no MOS.

Benches and figures
-------------------

The pair bench diode-connects both halves of each pair and feeds each half
20 uA from vdd. At 32/1 a side that is moderate inversion (gm/ID near 19 /V at
tt), and 1 Ohm of unequal source wiring shows as about 25 uV. The mirror bench
feeds the reference 20 uA (10 uA a unit) and holds every output drain at the
reference's voltage. The resistor bench runs each group from vdd to ground
through its own ammeter, so the current ratio is the inverse of the
resistance ratio with the wiring included. The capacitor bench reads each
group's capacitance from the AC current into its top plate, with the other
nets at AC ground, so its wiring to every other net counts. The pnp bench
drives 1 uA into each emitter, with base and collector grounded, and divides
the emitters' voltage difference by (kT/q) ln 8 at the temperature that it
reads from the simulator. The figures below are from ``signoff run
signoff/primitives.toml`` in .ci/run on a clean clone, on the extracted
netlists.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 16 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Area (um2)
   * - cc_offset_uv (pair_cc_nfet)
     - 100 uV
     - 1.5e-6
     - 1.1e-6
     - 6.9e-7
     - 394.33
   * - id_offset_uv (pair_id_nfet)
     - 100 uV
     - 2.093
     - 2.096
     - 2.093
     - 345.85
   * - nfet_ratio_err_pct (mirror_nfet)
     - 1 %
     - 0.032
     - 0.037
     - 0.030
     - 909.89
   * - pfet_ratio_err_pct (mirror_pfet)
     - 1 %
     - 0.024
     - 0.027
     - 0.022
     - 1149.1
   * - ratio_err_pct (res_array)
     - 0.5 %
     - 0.0043
     - 0.0044
     - 0.0041
     - 440.57
   * - ratio_err_pct (cap_array)
     - 2 %
     - 1.136
     - 1.136
     - 1.136
     - 6747.6
   * - dvbe_ratio (pnp_array)
     - 0.97 to 1.03
     - 1.0123
     - 1.0122
     - 1.0129
     - 1159.4

The library's corners set neither res nor cap, so the passive figures are at
typical resistors and capacitors. The plate areas alone give the capacitor
groups exactly 1 to 3 (206.045 fF a unit from the kit's model), so all of its
1.14 % is wiring, and its largest part is the 10.6 fF between the ta and tb
lanes, which is 1.3 % of A but 0.4 % of B. Routing the rows so that no
channel holds both an A and a B track would remove most of it.

Both benches are checked under plain ngspice on case netlists in
tests/cases/bench. For the pair, 1 Ohm in either half's source reads 24.7 uV,
which is 20 uV times 1 + gmb/(gm + gds) at tt. For the mirrors, one finger
added to or removed from an output group reads 6.25 % and 12.5 %, the
fraction of the group that the finger is. For the resistors, B drawn at
l 14.3 um against A's 14.1 um reads 1.3066 %, against 1.3068 % from 325 Ohm a
square plus the head resistance of 345.8/(w + 0.156) Ohm. For the
capacitors, B units drawn 10.5 um long read 4.6948 %, as the plate areas
give. For the pnp bench, an ideal-diode stand-in at 27 C and 85 C reads a
ratio of 1 (a deck that took 300 K at every corner would read 1.19 at 85 C),
and stand-ins with emission coefficients of 0.969 and 1.031 fall outside the
row while 0.971 and 1.029 fall inside.

Blocks
------

A block is laid out from a floorplan (``blocks/lna/NAME.floorplan.toml``)
by ``kiebit.layout.block``, which writes a Magic script. The script reads
each primitive's built GDS after ``gds readonly true``, so every primitive is
placed as its own cell exactly as it was drawn and signed off, and it paints
only the block's routes, vias and port labels in the top cell. ``make
layouts`` writes and runs a block's script after its primitives are built,
because the generator reads their outlines from the GDS.

The floorplan gives the cell's ports in the schematic's order, each instance
with its parameter set, origin and orientation (N, FN mirrored about the
vertical axis, FS about the horizontal one, S turned by 180 degrees), and
each route as a net, a layer, a width and two ends. An end is a pin
(``pair.db``) or a point in um, and waypoints may sit between them. Between
two points that are not aligned the route bends once, along its own layer's
direction first (vertical on met3, horizontal on the others). A route meets a
long pin at the pin's point nearest to its next point, so a route to a ring
lands where it arrives. A route marked ``port`` is labelled at its last point.

The generator adds the vias. A route that lands on a pin below its layer gets
a stack of contacts there, each with cuts for the route's DC current (the
largest current that its pins are drawn for, or the ``current`` it names),
and a route whose free end lies on a route of the same net one layer away is
joined to it by a contact of the same kind. It refuses a floorplan that it
cannot draw safely:

- a route to an instance or pin that does not exist;
- two instances whose outlines overlap;
- a route whose current needs more cuts than the pin it lands on has at any
  layer change of its stack, or more than the landing area can hold;
- a route narrower than its current needs (6.8 mA per um of met3 or met4);
- one pin on two nets, and two nets whose shapes touch on one layer or
  overlap another net's pin;
- a route on met3 or met4 over a capacitor array, which fills both layers,
  except within its own pin or where the floorplan names the array in the
  route's ``across`` list, for a channel that is clear of its plates;
- a port without its label, or a label that is no port.

Layout checks
-------------

``make test`` runs three invariants of our own, and the pin check, on the built cells. They take
the geometry from the GDS and only the kind and the port names from the
parameter set, so a layout edit is caught. The centroid and dummy checks trace
the layout's connectivity from the labelled ports.

Each check holds its own list of the kinds it applies to and picks its cells
from one folder of parameter sets by that list. ``make checks`` runs every
check on primitives/ and on each folder of block sets (blocks/lna/top,
blocks/lna/opamp and blocks/lna/inamp). It loads every parameter set there with the
library's loader, checks build/gds/NAME.gds for each set of its kinds and
prints a SKIP line, with the reason, for each of the others. A set that cannot
be loaded (a TOML error, a broken bound or a kind the loader does not know), a
selected cell without a built GDS, and a folder without a cell of the check's
kinds all fail the check.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Check
     - Kinds checked
     - Left out
   * - centroid (MATCHED)
     - pair, mirror, resarray, caparray, pnparray
     - ring
   * - dummies (ARRAYS)
     - pair, mirror, resarray, caparray, pnparray
     - ring
   * - rings (RINGED)
     - pair, mirror, resarray, pnparray, ring
     - caparray
   * - pins (KINDS)
     - every kind
     - none

The centroid check groups gates by gate net for a pair (ga, gb) and by drain
net for a mirror (ref, da, db, dc), resistor bodies by the ends they reach
(pa and na, pb and nb), capacitor units by their top plate (ta, tb) and pnp
units by their emitter (e1, e8). A mirror without reference units has no ref
group. The groups' area-weighted centroids must agree within half a 5 nm grid
step on each axis. A lone device has one group only, so the units on the
dummy net (b or sub) are taken as a second group D, and the device must sit
at the dummies' centroid. Every built cell passes at 0.0 nm, and so do the
lone mirror, capacitor and resistor in tests/cases/lone, which the tests
draw with Magic and run through all three checks.

The dummy check sorts the unit bodies into rows (and columns, for the
capacitor and pnp grids) and requires the outermost body at each end to have
the units' size and every terminal on the dummy net and on no other labelled
net. The dummy net is b for the transistor arrays, sub for the resistor and
capacitor arrays and c for the pnp array, whose shared collector is not
counted as a terminal. The dummy net must reach dummies alone. Any body in
the array with a terminal on the dummy net must have all its terminals there,
so a dummy wired to a unit fails even at a node that no port labels, such as
the joint between two resistors of a series chain. LVS drops shorted dummies,
so this is the only check that sees a missing one. Deleting an end dummy of
any built array, joining a dummy's gate to a signal net, or joining a dummy
to the joint between the first two B resistors of res_array makes it fail.

The ring check flattens the cell, so a ring is judged by its geometry wherever
it is drawn, in the top cell or in a subcell such as the device cell that
Magic's generator fills when called with guard 1. It merges the tap (65/44)
and requires every piece to be one polygon with exactly one hole. Every
diffusion, res_high_po body and MIM plate of the cell must lie inside a hole.
A tap piece that overlaps the pnp marker (82/44) is taken as a pnp's own base
or collector tap, which must lie inside a hole as well and is no ring. The
marker of the kit's pnp cell covers the device to 5 nm inside the outer edge of
its collector tap, and the ring of pnp_array keeps 305 nm clear of the markers.
A ring with a gap is reported with the gap's length and ends on the ring's
outline, for example "a gap of 1.000 um on the bottom side from (10.000, 0.000)
to (11.000, 0.000) um" when 1 um of pair_cc_nfet's bottom side is cut away. Every kind but caparray is
drawn inside a ring. cap_array is left out because its edge is a ring of dummy
units with no tap.

The pin check takes the pins from the cell's layout module and the rest from
the GDS. Every port must have exactly one pin, drawn metal on the pin's layer
must cover its pad, a label of the net must lie inside it, and every port
label of the cell must lie on a pin of its own net. Under each pad it counts
the cuts of every via that the pin lists, and fails when there are fewer than
the pin's current needs or when the count differs from the generator's. For
example, pair_cc_nfet as built (no named currents) passes with its s pin named
0.48 mA, and with 0.481 mA it fails with "0.481 mA through 1 via2 cut, needs
2".


Primitives placed in a block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The centroid, dummy and ring checks also judge every primitive where a block
places it, because a route of the block can short a dummy or fill the gap of a
ring that the lone cell keeps clean. ``make checks`` runs them on each block
layout with the sets of every folder beside the block's floorplan, for
example::

    python -m kiebit.checks.dummies --block build/gds/lna_opamp.gds \
        --primitives blocks/lna/inamp --primitives blocks/lna/opamp --primitives blocks/lna/top

A cell that bears the name of one of these sets is a primitive, and every
placement of it is judged, at any depth below the block's top cell. A cell on
the way that is no primitive is a block cell (lna_opamp inside lna_inamp, for
one). For each placement we copy the primitive's cell as it is and add every
polygon that is drawn outside the primitive cells (in the top cell, a block cell
on the way or another block cell) and touches the placement's bounding box. The
polygons are taken whole and moved into the primitive's own coordinates through
the full transformation of the placement. Their texts are left out, so the nets
are named by the primitive's own labels, and a block route simply joins
whatever it touches. The view is then judged as the lone cell is, and the
report names the placement by its instance path and gives its coordinates in
the primitive's own frame::

    PASS lna_opamp/pair (opamp_pair): 2 rows, every end a dummy of the units' size ...

A met1 box in lna_opamp's top cell that joins a dummy's strap of opamp_pair to
da fails the dummy check, and a tap box drawn there over a cut in opamp_bias's
ring closes the ring again. The centroid check takes only the layers that
draw units (diffusion, poly, the poly-resistor marker, capm and the pnp marker)
from above, because a block joins groups on purpose: the in-amp stage ties the
two ends of each junction of its network together, and the replica's gates to
its drains. A wrong join of that kind is for lvs to find. A placement of another
kind is printed as SKIP.
The check fails on a missing or unreadable block GDS, a set that cannot be
loaded or that names a cell twice, a cell of the block that is no primitive of
the sets and holds none, a placement that is magnified or turned by other than
a multiple of 90 degrees, and a block without a placement of the check's
kinds. Shapes of a neighbouring primitive are not taken in, because the block
generator refuses instances whose outlines overlap.
