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
- the symmetry of every matched group: a mirror group's devices must be
  exact mirror images about its axis, to the database unit, and the two
  halves of a common-centroid group must share their centroid within
  0.5 nm.
- equal via counts, layer by layer, on the two routes of every route pair.

The check takes the rings and devices from the layout itself. The manifest
only says where to look, so a ring deleted from the GDS fails even where the
manifest still lists it. ``make`` runs the check on every cell with a
layout, and the fault ``deleted_guard_ring`` (a patch that stops the D
varactor array's ring from being drawn) must make it fail.

Extraction
----------

Magic treats the kit's inductor3 as plain metal and shorts its three
terminals through the turns, so a cell that holds a spiral is extracted by
``python3 -m routedtank.extract``, and ``signoff`` takes that netlist as the
cell's ``extracted`` view (``build/pex/CELL.spice``). The extraction:

1. flattens the cell and removes every metal and via inside each spiral's
   IND marker, except the terminal pads that the PCell marks as pins, and
   labels each pad with its terminal's net;
2. runs Magic's device, R and C extraction (``magic/extract.tcl``) on that
   copy;
3. runs the same extraction on the removed turns alone, which form one net,
   so that all of their capacitance is to the substrate;
4. replaces Magic's devices by the schematic's instances, as described
   below;
5. writes Magic's R and C of the copy, the device instances, the spiral's
   instance from the schematic between its terminal nets (LA, LC, LB and
   the substrate), and one third of the turns' capacitance from each of LA,
   LC and LB to the substrate net;
6. adds, on every coupling net, the n-well to substrate junction of its
   wells as drawn, from their area and perimeter.

Magic writes every finger of a PCell transistor as a device of its own on
the kit's default card, so that ng=16 at w=64u becomes 16 devices of w=4u.
The RF card's gate, well and junction resistance and its capacitance depend
on the whole instance, so each drawn device is written as its schematic
line ``X<name>``, with the model and every parameter (w, l, ng, rfmode)
unchanged, and Magic's device lines are dropped. Magic gives the following:

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Model
     - Manifest box
     - Magic's devices
   * - sg13_lv_pmos, sg13_lv_nmos
     - activ
     - one for each finger, on second diffusion, gate, first diffusion
       and body
   * - cap_cmim
     - mim
     - one for each unit, on its top and bottom plate

The ``.ext`` file gives each device's position as a box of one unit at the
lower left corner of its channel or MIM plate, and the ``.res.ext`` file
gives its terminals as nodes of the R network. A Magic device belongs to the
manifest device whose box of its kind holds the centre of that corner box.
Every Magic device must lie in exactly one such box, every manifest device
must hold at least one, and the fingers must add up to the schematic's w
and ng at its l. The instance's terminals go on the nodes of the finger
nearest the centre of its box (the lower, then the left one on a tie).

Magic's resistors join its nodes into nets. Each schematic port is tied to
Magic's net of that name, each spiral terminal to its net, and each other
schematic net to the Magic net where it first lands. Every finger is then
checked against the schematic's nets, with drain and source either way
round but the plates of a MIM capacitor in their order. The extraction
stops where a finger has a terminal on another net, or where one Magic net
would carry two schematic nets.

The extraction also stops with an error where Magic stops early, where
Magic finds a device of another model (rppd among them, for now), where
Magic's netlist and its ``.ext`` file list different devices, where the
schematic holds an instance that stands for no device or spiral of the
manifest, and where a port of the schematic has no net in Magic's netlist.
For a spiral, it stops where the schematic's instance does not join the
manifest's terminal nets in the model's order, where a spiral has no IND
marker or no turns, and where anything inside a marker is not one net of
TopMetal1, TopVia2 and TopMetal2, as the turns are, because the copy would
cut a wire of another net that crosses the spiral.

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

The coupling wells sit reverse biased by about 0.9 to 1.2 V, where the
junction of that diode holds about 0.55 to 0.6 times its zero-bias value, so
these values overstate the well capacitance. A sensitivity case at three
times them is run outside CI once the QVCO is extracted.

For the spiral cell (2 turns of 8 um at 2.1 um, inner diameter 204.61 um),
Magic gives 127.0 fF on the turns alone, 42.34 fF on each terminal, and
1.46 fF on the terminal pads and the tie (``make build/pex/spiral.spice`` on
commit 18931d2). Area and perimeter
capacitance of the turns at the kit's Magic values for TopMetal1 and
TopMetal2 give 149 fF by hand. Magic's figure is lower because neighbouring
turns shield each other's fringe and TopMetal2 covers the TopMetal1
crossings. ``tests/test_extract.py`` holds the built spiral's figure between
0.7 and 1.05 times that hand figure, and the well junction of a drawn
rectangle to its area and perimeter by hand. ``signoff`` checks that the
netlist matches the schematic and holds at least half of the capacitance
that Magic finds on the whole cell, and reported 128.5 fF of wiring on it
in ``signoff run signoff/lo.toml --only drc,lvs,pex`` of the same tree.

For switch_pair, Magic's C elements in this netlist add up to 287.0 fF,
against 116.6 fF in ``signoff``'s own capacitance-only extraction of the
same GDS. Magic's resistance extraction adds a capacitor to the substrate
at every node of a net's R network, and these add up, net by net, to 0.86
to 1.0 times the net's coupling capacitance, which the netlist also holds
between the nets. They make up 166.1 fF of the 287.0 fF (134.4 fF of
254.8 fF for varactor_pair, against 112.9 fF), so the netlist overstates
the wiring capacitance by about that much. In a scratch configuration with ``extracted`` set
for switch_pair and varactor_pair (``signoff run --only lvs,pex`` on the
tree of commit e7dfd37 with this extraction), ``signoff`` passed lvs (6 and 30 devices match) and pex on
these netlists, where it counts 378.8 and 401.1 fF of wiring, the well
junctions included.
