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
2. runs Magic (``magic/extract.tcl``) twice on that copy, once for the
   devices and the capacitance and once with resistance extraction for the
   R network;
3. runs Magic's capacitance extraction on the removed turns alone, which
   form one net, so that all of their capacitance is to the substrate;
4. replaces Magic's devices by the schematic's instances, as described
   below;
5. writes the R network of the copy with the capacitance spread over it, as
   described below, the device instances, the spiral's instance from the
   schematic between its terminal nets (LA, LC, LB and the substrate), and
   one third of the turns' capacitance from each of LA, LC and LB to the
   substrate net;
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
Magic gives 127.0 fF on the turns alone and 42.34 fF on each terminal
(``make build/pex/spiral.spice`` on commit 18931d2, with the former single
run of Magic). Area and perimeter
capacitance of the turns at the kit's Magic values for TopMetal1 and
TopMetal2 give 149 fF by hand. Magic's figure is lower because neighbouring
turns shield each other's fringe and TopMetal2 covers the TopMetal1
crossings. ``tests/test_extract.py`` holds the built spiral's figure between
0.7 and 1.05 times that hand figure, and the well junction of a drawn
rectangle to its area and perimeter by hand. ``signoff`` checks that the
netlist matches the schematic and holds at least half of the capacitance
that Magic finds on the whole cell, and reported 128.5 fF of wiring on it
in ``signoff run signoff/lo.toml --only drc,lvs,pex`` of the same tree
(128.35 fF with the two runs described below).

Magic's resistance extraction (extresist) puts a capacitor to the substrate
on every node of a net's R network. Net by net, these add up to 0.86 to 1.0
times the net's coupling capacitance to the other nets, which ext2spice
also keeps, so a single run holds most of the wiring capacitance twice. The
copy is therefore extracted twice by the same script, with
``RT_RESISTANCE`` set to 0 and then to 1, so that both runs share every
other setting. The C elements of the first run, net to net and net to
substrate, are the capacitance of record. The second run gives the R
network and the devices' terminal nodes, and its C elements are dropped.

Each capacitor of record is split into four equal pieces. The ends of the
pieces are taken at even steps through the resistor nodes of each of its
two nets, sorted by name with numbers in numeric order (XP.n2 before
XP.n10), and pieces that fall on the same pair of nodes are joined. A net
without resistors keeps its one node. The substrate has no R network of its
own, so every end on the substrate net stays on the substrate node (VSS)
rather than on the resistors of the metal that taps it.

A net of the first run is matched to a net of the second by its name,
which carries the labels and ports, and by the terminals of the devices,
which both runs find at the same places. The first run's substrate node
goes to the substrate net. The extraction stops where a net of the first
run matches no net or two nets of the second, where a net of the second
would take two nets of the first, where a capacitor would join a net to
itself, and where the two runs find different devices, so that no
capacitance is lost or merged unseen.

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
the well junctions. Both runs were made on commit ff226f6 with this
extraction as an uncommitted change on top.
