Layout methods
==============

The cells are drawn by klayout.db generators under ``klayout -zz``, so that
the kit's SG13_dev PCells load. Each generator writes the cell's GDS, its
schematic netlist and a manifest (``build/manifest/CELL.json``) that lists
the devices, wells, guard rings, matched groups and route pairs as drawn.
Three project tools work on these views: the router, which draws balanced
route pairs, the geometric check, which reads the GDS back, and the
project's extraction of cells that hold a spiral.

Router
------

``routedtank/primitives/router.py`` draws a route as metal rectangles and
via arrays. A differential pair is drawn as a route and its mirror image
about the pair's axis, which must lie on the half grid so that the mirror
stays on the 5 nm grid. Every via array is cut by the same rule for both
routes, and the router counts the cuts on each route by via layer. A pair
whose counts differ on any layer is an error, and so is a pair whose
centreline lengths differ by more than the tolerance given. The router
writes each pair into the manifest with its nets, via counts, lengths and
metal, for the geometric check.

Via3 and Via4 arrays larger than 3 by 3 cuts need 0.29 um between cuts
(rule Vn.b1) instead of 0.22 um, and the cut rule applies that spacing.

Geometric check
---------------

``python3 -m routedtank.geometry --gds build/gds --manifest build/manifest
CELL ...`` reads each cell's GDS and manifest, and fails where any of these
is missing:

- a closed p+ guard ring (Activ, pSD and Metal1 together) around every
  n-well that carries a coupling net, with that well alone in its hole. A
  gap of one grid step opens the ring.
- the symmetry of every matched group, by its kind as described below.
- equal via counts, layer by layer, on the two routes of every route pair.
  A route's cuts are those inside its metal boxes on either of the two
  metals that each cut joins, and every metal box of a route must be drawn.

The check takes the rings and devices from the layout itself. The manifest
only says where to look, so a ring deleted from the GDS fails even where the
manifest still lists it. ``make`` runs the check on every cell with a
layout, and the fault ``deleted_guard_ring`` (a patch that stops the D
varactor array's ring from being drawn) must make it fail.

A device's footprint is its gate area (Activ under GatPoly) or its MIM
inside its manifest box. Matched groups are of three kinds:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Kind
     - Symmetry
   * - mirror
     - the second device of every pair is the image of the first about the
       line x = axis_x, to the database unit
   * - common_centroid
     - the two groups of devices cover the same area and share their
       centroid within 0.5 nm
   * - diagonal
     - the second device of every pair is the image of the first across
       the line y = x through the cell's origin, to the database unit, and
       so is every shape of the listed layers inside the group's window

The diagonal kind describes the two QVCO cores, where core 2 is the
reflection of core 1 across y = x. Its entry holds the following keys:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Key
     - Content
   * - pairs
     - device pairs, core 1 first, as names from ``devices``
   * - layers
     - the layers to compare, as named in ``routedtank/tech.py``
   * - region
     - the box [x0, y0, x1, y1] in um to compare within
   * - except
     - boxes left out of the region, possibly none
   * - reason
     - why the except boxes cannot be symmetric, needed with any except box
   * - largest_except_um2
     - the largest area allowed for one except box, needed with any except
       box

The window is the region less the union of the except boxes. The region
must be its own image across y = x, and so must the set of except boxes: a
box that is not its own image needs its image listed beside it. Otherwise
the window has no defined image, and the check fails without comparing
shapes. Inside the window the merged shapes of every listed layer must equal
their own image to the database unit. A difference is reported with its
layer and the boxes of the shapes that have no partner. A listed layer with
no shape in the window also fails, because its comparison would prove
nothing. An except box larger than ``largest_except_um2`` fails, and the
summary line of a passing cell names every except box of each diagonal
group, their area in all (overlaps counted once) and the reason, so that the
unchecked area is on record with every run.

In the QVCO the two tank connections cross near the centre, where core 1's
connection drops to TopMetal1 and core 2's passes over it. Core 2 carries a
dummy underpass of the same length and via count beside the crossing, so
the crossing and the dummy are except boxes of the cores' group. The two
connections (nets T1 and T2) are one route pair, so a dummy underpass that
is missing leaves core 2's connection with fewer TopVia2 cuts and fails the
pair, and an underpass that the manifest lists but the GDS does not hold
fails as an undrawn box. The four coupling straps cannot be mirror images
either, and are also checked as route pairs.

Extraction
----------

Magic treats the kit's inductor2 and inductor3 as plain metal and shorts
their terminals through the turns, so a cell that holds spirals is extracted
by ``python3 -m routedtank.extract``, and ``signoff`` takes that netlist as
the cell's ``extracted`` view (``build/pex/CELL.spice``). The extraction:

1. flattens the cell, keeping only the labels of its top level, as
   ``signoff`` reads them;
2. finds every spiral, removes every metal and via inside its IND marker
   except its terminal pads, and labels each pad;
3. runs Magic (``magic/extract.tcl``) twice on that copy, once for the
   devices and the capacitance and once with resistance extraction for the
   R network;
4. runs Magic's capacitance extraction on each spiral's removed turns
   alone, which form one net, so that all of their capacitance is to the
   substrate;
5. merges the R network and spreads the capacitance over it, as described
   below;
6. flattens the schematic and writes each of its kit devices as its own
   line, on the nodes of the device that Magic found for it;
7. names every net as the schematic does;
8. adds, on every coupling net, the n-well to substrate junction of its
   wells as drawn, from their area and perimeter.

The spirals' own capacitance goes to the substrate net in equal shares on
their pads: half on each of LA and LB for an inductor2, and a third on each
of LA, LC and LB for an inductor3.

Schematic
~~~~~~~~~

The schematic may hold subcircuits of the project's cells, and the
extraction flattens them as ``signoff`` does. A kit device's line keeps its
model and every parameter (w, l, ng, rfmode, lext and the others) and takes
the path of its instance as its name. The nets of the top level keep their
names, so that a bench's probe such as ``v(xdut.x1p)`` finds them in the
extracted subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - In the schematic
     - Extracted line or net
     - Manifest device
   * - XA_left inside instance XSW1
     - XSW1_XA_left
     - SW1.A_left
   * - net N inside instance XSW1
     - XSW1_N
     -
   * - XM1_0 at the top level
     - XM1_0
     - M1_0

A subcircuit instance with parameters, a subcircuit that holds itself, an
element that is not a kit device or subcircuit, and two lines that flatten
to one name all stop the extraction. Each spiral's last node must be the
substrate net (VSS unless ``--substrate`` names another).

Devices
~~~~~~~

Magic writes every finger of a PCell transistor as a device of its own on
the kit's default card, so that ng=16 at w=64u becomes 16 devices of w=4u.
The RF card's gate, well and junction resistance and its capacitance depend
on the whole instance, so each device is written as its schematic line
instead, and Magic's device lines are dropped. Devices are matched as
follows:

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Model
     - Matched by
     - Magic's devices
   * - sg13_lv_pmos, sg13_lv_nmos
     - the manifest's activ box
     - one for each finger, on second diffusion, gate, first diffusion
       and body
   * - cap_cmim
     - the manifest's mim box where one holds it, else its nets and w and l
       (either way round)
     - one for each PCell, on its top and bottom plate
   * - rppd
     - its nets and w and l
     - one for each PCell, on its two ends and the substrate
   * - inductor2, inductor3
     - the nets of its pads
     - none (the spiral is read from the GDS)

The ``.ext`` file gives each device's position as a box of one unit at the
lower left corner of its channel, MIM plate or resistor body, and the
``.res.ext`` file gives its terminals as nodes of the R network. A MOS
belongs to the manifest device whose activ box holds the centre of that
corner box. Every one must lie in exactly one such box, every manifest
device must hold at least one, and the fingers must add up to the
schematic's w and ng at its l. The instance's terminals go on the nodes of
the finger nearest the centre of its box (the lower, then the left one on a
tie).

Magic's resistors join its nodes into nets. Each schematic port is tied to
Magic's net of that name, and so is every other schematic net that a label
of the top level names. The other nets are tied where they first land: on
the fingers of the boxed devices, then on the spirals' pads, then on the
resistors and MIMs. Every finger is checked against the schematic's nets,
with drain and source, or a resistor's ends, either way round, but the
plates of a MIM capacitor in their order. A spiral, resistor or MIM is
matched to the schematic's line of its model whose nets it can carry (and
for a resistor or MIM, whose w and l it has within 1 nm). One that fits
several lines waits until other matches have tied more nets, unless the
lines are alike in nets and parameters. Any device or line left without a
partner stops the extraction, and so does a Magic net that would carry two
schematic nets.

Magic gives an rppd's poly body a node of its own with capacitance to the
substrate and to its neighbours. The kit's rppd model (postsim=0) already
holds the body's capacitance to its bulk, so the body to substrate
capacitor is dropped. A capacitor from the body to another net is split in
halves between the resistor's two ends.

Spirals and their pads
~~~~~~~~~~~~~~~~~~~~~~

A spiral that the manifest lists (``spirals``: name, marker, terminals and
pins) is taken as listed. Every other IND marker of the GDS is read from its
PCell: the IND.pin shapes give the pads, the IND.text label inside each
gives its terminal, and the metal's pin layer under it gives its metal. Its
model follows from its terminals: LA and LB make an inductor2, LA, LC and LB
an inductor3. Such a spiral is named IND1, IND2 and so on, from the lowest
marker up.

Each pad is labelled in the copy with the name of its net, so that Magic's
netlist shows where it lands. A pad takes the label of its net where the
top level labels it, or else the manifest's net of that terminal, or else a
name of the first pad on that net (IND1_LB). Pads of one net share one
name.

Magic 8.3.629's resistance extraction stops with a segmentation fault on a
net that carries two different labels, and gives one node to all labels of
one name. The pads of one net therefore sit on one node, and the metal
between them has no resistance in the netlist. This is so for the
connection between the two halves of a core (net T1 in the test cell
below), and for the lead from a pad to another label of its net. The
devices of a net still reach that node through Magic's R network.

Names
~~~~~

Each Magic net that carries a schematic net takes that net's name at the
node that Magic names the net by (its label, or its first node in sorted
order), and its other nodes are named NET__1, NET__2 and so on in natural
order, as ``signoff`` names the pieces of a net with ``rc``. A net of the
layout that carries no schematic net keeps Magic's names. Where a name would
fall on two nodes, because a label of the layout names a net that the
schematic puts elsewhere, the extraction stops.

Wells
~~~~~

Neither Magic nor the kit's models give the junction between an n-well and
the substrate. The extraction takes the zero-bias values of the kit's deep
n-well to substrate diode (doutcaparea_mod of ddnwpsub at xd = 0):

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Term
     - Value
   * - area
     - 0.0701 fF/um²
   * - perimeter
     - 0.471 fF/um

The wells of a coupling net are the n-wells that its manifest boxes touch,
wherever they sit in the cell. Each is checked against the channels of the
MOS fingers that lie in it: a well that holds a channel with its bulk on a
coupling net must be one of that net's manifest wells, and a manifest well
must hold no channel whose bulk is on another net. A well that the manifest
leaves out, or gives to the wrong net, therefore stops the extraction
instead of going uncounted.

The coupling wells sit reverse biased by about 0.9 to 1.2 V, where the
junction of that diode holds about 0.55 to 0.6 times its zero-bias value, so
these values overstate the well capacitance. A sensitivity case at three
times them is run outside CI once the QVCO is extracted.

Capacitance on the R network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's resistance extraction (extresist) puts a capacitor to the substrate
on every node of a net's R network. Net by net, these add up to 0.86 to 1.0
times the net's coupling capacitance to the other nets, which ext2spice
also keeps, so a single run holds most of the wiring capacitance twice. The
copy is therefore extracted twice by the same script, with
``RT_RESISTANCE`` set to 0 and then to 1, so that both runs share every
other setting. The C elements of the first run, net to net and net to
substrate, are the capacitance of record. The second run gives the R
network and the devices' terminal nodes, and its C elements are dropped.

The R network is merged before the capacitance is placed on it. Series and
parallel resistors are joined and dead ends dropped until none is left,
which leaves the resistance between the remaining nodes exactly as Magic
gave it. Then every resistor under 0.05 Ohm is shorted, and both steps are
repeated until nothing changes. The ports, the spirals' pads, the substrate node and the
nodes on which a device's line is written are never joined through,
although two of them may be shorted together. The threshold is set with
``--merge-ohm``:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Cell
     - Magic's R
     - Joined only
     - 0.05 Ohm
     - 0.2 Ohm
   * - switch_pair
     - 287
     - 156
     - 110
     - 59
   * - varactor_pair
     - 235
     - 171
     - 164
     - 163
   * - halves (test cell)
     - 170
     - 4
     - 4
     - 4

At 0.05 Ohm the resistance from a port to each device's node moves by 0.026
Ohm at most (VDD of switch_pair), 0.010 Ohm on XP and 0.0014 Ohm on IP of
varactor_pair, against 0 Ohm, where those resistances lie between 5 and 27 Ohm.
These counts and resistances come from ``python3 -m routedtank.extract
--merge-ohm X`` on the cells built from commit 557b52b, with this
extraction as an uncommitted change on top.

Each capacitor of record then goes where Magic's resistance run puts a
net's capacitance. Its ``.res.ext`` file gives every node of the R network
its points and its capacitance, and that capacitance is carried onto the
merged network. A node joined in series is shared between its two
neighbours by their conductance to it, which keeps its place along the
resistance between them, a dead end goes to its neighbour, and a shorted
node goes to the node that it is shorted to. A net's part of a capacitor is
shared over the net's merged nodes in proportion to what they carry. A
merged node lies at the points of the nodes that went wholly to it, and a
node on a device's terminal lies at the centres of the devices on it,
because Magic puts such a node at a different point of the terminal on
each run.

Half of the capacitor goes from each merged node of one net to the nearest
merged node of the other that carries capacitance, and the other half the
same way back, split evenly where several nodes are equally near. Where one
net is a single node (the substrate, or a net that Magic does not split),
the capacitor goes from the other net's nodes to that node. The substrate
has no R network of its own, so every end on the substrate net stays on the
substrate node (VSS) rather than on the resistors of the metal that taps
it. Pieces that fall on the same pair of nodes are joined, and capacitors
of zero value are dropped. The node capacitance of ``.res.ext`` only weighs
the pieces and is not itself the capacitance of record, since it is larger
than the first run's capacitance to the substrate.

Nothing in the placement depends on the names of the nodes. Magic numbers
them differently on every run and changes the last digit of a node's
capacitance, so two extractions of one layout give the same netlist up to
the names of the nodes inside each net and to values that differ by less
than 0.1 %, which ``tests/test_extract.py`` checks on the built QVCO. The
same file checks on the built QVCO that the capacitance of each output net
to the substrate lies, on average, within a quarter (or 0.5 Ohm, whichever
is larger) of the resistance from the port at which it lies when the first
run's capacitance is spread over Magic's own network by the node
capacitance of ``.res.ext``. Each capacitor is weighed by the two-point
resistance between the port and its node, and the turns' own capacitance
on the pad counts in both figures. On the QVCO built from 0750be3 the
outputs give 0.84 to 0.87 Ohm against 0.88 to 0.89 Ohm on Magic's network.

A net of the first run is matched to a net of the second by its name,
which carries the labels and ports, and by the terminals of the devices,
which both runs find at the same places. The first run's substrate node
goes to the substrate net. The extraction stops where a net of the first
run matches no net or two nets of the second, where a net of the second
would take two nets of the first, where a capacitor would join a net to
itself, where a capacitor ends on a net whose nodes have no capacitance in
``.res.ext``, where a node of the R network has no line in ``.res.ext``,
and where the two runs find different devices, so that no capacitance is
lost or merged unseen.

The extraction also stops with an error where Magic stops early or
crashes, where Magic finds a device of a model not in the table above,
where Magic's netlist and its ``.ext`` file list different devices, where
a port of the schematic has no net in Magic's netlist, where a spiral has
no IND marker or no turns, and where anything inside a marker is not one
net of TopMetal1, TopVia2 and TopMetal2, as the turns are, because the copy
would cut a wire of another net that crosses the spiral.

Results
~~~~~~~

For the spiral cell (2 turns of 8 um at 2.1 um, inner diameter 204.61 um),
Magic gives 127.0 fF on the turns alone and 42.34 fF on each terminal
(``make build/pex/spiral.spice`` on commit 18931d2, with the former single
run of Magic). Area and perimeter capacitance of the turns at the kit's
Magic values for TopMetal1 and TopMetal2 give 149 fF by hand. Magic's
figure is lower because neighbouring turns shield each other's fringe and
TopMetal2 covers the TopMetal1 crossings. ``tests/test_extract.py`` holds
the built spiral's figure between 0.7 and 1.05 times that hand figure, and
the well junction of a drawn rectangle to its area and perimeter by hand.
``signoff`` checks that the netlist matches the schematic and holds at least
half of the capacitance that Magic finds on the whole cell, and reported
128.5 fF of wiring on it in ``signoff run signoff/lo.toml --only
drc,lvs,pex`` of the same tree (128.35 fF with the two runs).

The wiring capacitance of the netlists, without the well junctions, was
compared with ``signoff``'s own extraction of the same GDS (``signoff run
signoff/lo.toml --only pex``) and with the former netlist, which took R and
C from the run with resistance extraction:

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20

   * - Cell
     - Netlist (fF)
     - ``signoff`` (fF)
     - Former (fF)
   * - switch_pair
     - 116.6
     - 116.6
     - 287.0
   * - varactor_pair
     - 112.9
     - 112.9
     - 254.8

The spiral cell's netlist holds 128.35 fF, against 128.47 fF in the former
one. Its turns keep 127.0 fF, and its pads and tie carry 1.34 fF in the
run without resistance extraction, against 1.46 fF before. With
``extracted`` set for switch_pair and varactor_pair in a scratch copy of
``signoff/lo.toml``, ``signoff run --only lvs,pex`` passed lvs (6 and 30
devices match) and pex, where it counts 208.4 and 259.2 fF of wiring with
the well junctions. Both runs were made on commit ff226f6 with the two-run
extraction as an uncommitted change on top.

The test cell ``halves`` (``tests/cases/halves.py`` and ``halves.spice``)
holds two inductor2 halves (2 turns of 8 um at 2.1 um, inner diameter
113.84 um) in series through a TopMetal2 connection, and an rppd (0.5 by 10
um) and a cap_cmim (10 by 10 um) in series from the connection to VSS, in a
subcircuit of the schematic and a subcell of the layout. Its extraction
takes 2 to 3 s with Magic's four runs, and gives 4 resistors (from Magic's
170), 14 capacitors, 9 nodes, the two devices and the two spirals, with
77.2 fF on each half's turns. With the project's model of inductor2,
ngspice gives 2.172 nH from IP with IN grounded at 1 GHz, against 2.160 nH
for the schematic, and the test's stand-in (1 nH plus lext and 1 Ohm, for a
build without that model) gives the same to 0.1 pH. At 4 GHz the extracted cell reads
2.385 nH, which puts 69.07 fF at the input of an ideal 2.160 nH, and the
netlist's capacitance at IP and a quarter of that at T1, summed from its
capacitor lines, also give 69.07 fF. These figures come from the tests of ``tests/test_extract.py`` and
``python3 -m routedtank.extract`` on the same tree as the merge table.
