QVCO
====

The QVCO is the bulk-coupled Colpitts oscillator of *A Colpitts CMOS
Quadrature VCO Using Direct Connection of Substrates for Coupling* (the lead
paper, Section II). It contains two identical current-switching differential
Colpitts cores. Core 1 drives I+ and I-, and core 2 drives Q+ and Q-. The
cores are coupled only through the n-wells of their switching PMOS and of
their PMOS varactors, and no coupling device is added. The switches and the
varactors are sg13_lv_pmos, so each bulk can sit in a separate n-well on the
p-type substrate without a triple well. A resistor of at least 10 kOhm from
each coupling net to VDD sets the DC level of its well.

Coupling
--------

Each coupling net joins the n-well of one switch of one core with the n-well
of one varactor of the other core. The polarities follow equations 1 and 2
of the lead paper.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 15

   * - Net
     - Switch well (its drain)
     - Varactor well (its gate)
     - Sense
   * - a
     - Msw1 of core 1 (x+)
     - varactor of core 2 on Q-
     - anti-phase
   * - b
     - Msw2 of core 1 (x-)
     - varactor of core 2 on Q+
     - anti-phase
   * - c
     - Msw3 of core 2 (y+)
     - varactor of core 1 on I+
     - in-phase
   * - d
     - Msw4 of core 2 (y-)
     - varactor of core 1 on I-
     - in-phase

With a and b wired in the order of c and d, both couplings are in phase and
the cores lock in phase or in anti-phase instead of in quadrature. The wiring
of a and b crosses and that of c and d does not. The two cores therefore
cannot be mirror images across the coupling, and the four strap routes are
balanced instead, to equal length within 1 % and equal via counts.

The varactor's gate-to-bulk capacitance falls about six times from VTUNE 0
to 1.2 V, because the inverted channel shields the well. The coupling is
therefore weakest at the top of the tuning range, and quadrature is judged
at both ends of it.

Magnetic coupling of the spirals
--------------------------------

The two tank spirals also couple through their mutual inductance, which no
extractor sees. ``routedtank/mutual.py`` computes it by Neumann's formula
over the centrelines of the drawn rings, with 16 Gauss-Legendre points on
each side of each octagon, for two spirals side by side in one plane.
``tests/test_mutual.py`` holds the sum against the closed form of parallel
filaments on square loops, and against the dipole far field at four outer
diameters (within 10 %). Coplanar spirals wound alike give a negative M, and
a mirrored second spiral a positive one. The table below gives M and k for
the sized spiral, from ``mutual.mutual_inductance_nh`` and
``mutual.coupling_factor`` of commit e7dfd37 (the module is unchanged since).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15

   * - Centre spacing
     - IND footprints
     - M (mirrored)
     - k
   * - 301 um
     - 1.0
     - 38.7 pH
     - 0.0194
   * - 361 um
     - 1.2
     - 19.0 pH
     - 0.0095
   * - 451 um
     - 1.5
     - 8.7 pH
     - 0.0043
   * - 602 um
     - 2.0
     - 3.4 pH
     - 0.0017

The spiral study (``routedtank/analysis/spirals.py``, ``make study``) reads
the four inductor2 halves of the tanks from the schematic and couples the
series loops of the two cores by a mutual inductance M. It adds four K
elements at the top level of the lock deck, one between each coil of core 1
and each coil of core 2. Both halves of a core carry the loop current from
LA to LB, so the four pairs add alike and each takes k = M / (4 L(half)),
the rule by which ``make sizing`` derives k_cores for the tran bench. In the
side-by-side cases each tank is taken as one spiral of the halves' rings
whose inductance is the tank's series inductance in the schematic, 2
(L(half) + lext), and M comes from ``mutual.mutual_inductance_nh`` at the
given number of footprints. The last case is the figure eight of the next
section. ``tests/test_spirals.py`` checks in ngspice that the four elements
give an open-circuit voltage of jωM across the loop of core 2 when the loop
of core 1 carries 1 A. The K elements sit at the top level of the deck
because ngspice 45 refuses a K inside a subcircuit that names the inductors
of an instance within it, so neither the schematic nor an extracted netlist
carries the coupling yet. The runs in the table below were made before the
tank was split, with one inductor3 per core and k / 2 on each pair of its
halves La and Lb.

The table below is ``doc/spirals.txt``, from 50 ns runs at tt with Q
started 80 deg ahead of I, on the schematic of e7dfd37 with mirrored
spirals (``python3 -m routedtank.analysis.spirals --spacings 1.2,2,3,4``).
Without coupling every point settles within 0.7 deg of quadrature. At 1.2
footprints the coupling pulls the phase to 137 and 158 deg at VTUNE 0 and
0.6 V, and Q lags at 1.2 V. At 2 footprints the phase still leaves
quadrature by 9 to 19 deg, at 3 footprints by up to 5.4 deg and at 4
footprints (1.2 mm between centres) by 2.3 deg at VTUNE 0.6 V. The coupling
of two LC tanks through M acts on the tank voltages with a phase of 0 or 180
deg, so it pulls the cores towards in-phase or anti-phase lock, against the
bulk coupling. Spacing alone therefore cannot meet the 2 deg row, and the
floorplan needs spirals whose mutual inductance cancels (design review, case
13).

.. include:: spirals.txt
   :literal:

Coupling of the figure-eight tanks
----------------------------------

In the floorplan each core's tank is two inductor2 halves of two turns in
series, wound in opposite senses. Core 1's halves N and S sit on the y-axis
with their IND markers gap_um from the block centre, and core 2's halves E
and W are their image across the line y = x. The connection between the
halves leaves each lead on a 12 um TopMetal1 stub, runs along the axis on
TopMetal2 and drops to TopMetal1 in a 30 um underpass, in which it moves
over from the lead at x = +5.05 um to the one at x = -5.05 um, so it has
the shape of a Z. Core 1's underpass is centred on the crossing at y = +5.05
um, under core 2's TopMetal2. Core 2's dummy underpass is centred at x =
-48.5 um, so core 2 keeps the y = +5.05 um lane from E across the crossing
and takes the y = -5.05 um lane only beyond its dummy. Each core's return
(VSS on Metal5, VTUNE on Metal2) is drawn under its own connection between
the supply joins of the centre.

``mutual.floorplan_coupling`` sums Neumann's formula over the closed current
loop of each core: the rings, the leads to the marker edge, the connection
with its stubs, underpass and vias, and a straight return that closes
through short segments along the marker edges. The positions of the
underpasses, the landings, the stubs and the leads are read from
``routedtank.blocks.qvco_layout``, so the loops move with the drawn
connections, and ``tests/test_mutual.py`` fails until its figures are
derived again. The return is one filament midway between Metal5 and Metal2
(3.79 um above the substrate), parallel to the core's own axis and offset
from it by the return offset (+x for core 1, +y for core 2). The model
refuses halves whose leads, (w + s) / 2 from the axis, miss the drawn stubs,
and a gap under 75.5 um, where core 2's dummy underpass would reach the stub
of a lead. It gives the mutual inductance between the loops of the two
cores, k over the series inductance of one core (both halves, their mutual
inductance and the connection), the mutual inductance between the halves of
one core and the connection's partial self-inductance from Grover's formula
for a straight bar of 8 um by 3 um. Perpendicular sides are skipped and the
straight parts are cut into 5 um pieces. ``tests/test_mutual.py`` holds the
figures to 1e-5 between 4 and 32 quadrature points.

The rings alone cancel (below 1e-12 nH in the tests), but the closed loops
do not. Core 1's underpass runs 5.3 um under core 2's TopMetal2 lane, and
the vertical steps of the vias and of the return leave a residual with the
return on the axis. A return moved sideways opens a strip between itself and
its connection, and the strips of the two cores cross at the centre. The
table gives the coupling for the sized halves (inner diameter 97.05 um in
``params/qvco_sizes.toml``, 0.831 nH each) at the gap_um of 180 um in
``params/qvco.toml``, and at 75.5 um, the smallest gap that the floorplan
can draw. A positive k couples the currents from IP to IN and from QP to QN
in the same sense, and a negative offset puts core 1's return on the side of
core 2's dummy. The offsets of 15 um and 30 um are those of design review
case 25, and 25 um is half the width of a device column. Each figure is from
the command below with the gap and offset of its row, run on 2026-12-24::

    PYTHONPATH=. python3 -c 'from routedtank import mutual; print(mutual.floorplan_coupling(
        {"turns": 2, "width_um": 8.0, "spacing_um": 2.1, "inner_um": 97.05}, GAP, OFFSET))'

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Return offset
     - M, gap 180 um
     - k, gap 180 um
     - k, gap 75.5 um
   * - 0 um
     - 0.39 pH
     - 1.96e-4
     - 2.96e-4
   * - +15 um
     - 1.18 pH
     - 5.88e-4
     - -9.8e-6
   * - -15 um
     - 1.17 pH
     - 5.87e-4
     - -1.02e-4
   * - +25 um
     - 1.27 pH
     - 6.34e-4
     - -1.44e-3
   * - -25 um
     - -0.27 pH
     - -1.35e-4
     - -2.45e-3
   * - +30 um
     - 0.79 pH
     - 3.94e-4
     - -2.82e-3
   * - -30 um
     - -1.50 pH
     - -7.49e-4
     - -4.28e-3

The 240 um square of design review case 25 no longer holds the floorplan.
For the sized halves (193.29 um across the marker) it leaves a gap of 73.06
um, under the 75.5 um that core 2's dummy underpass and a stub need, and
``mutual.floorplan_coupling`` refuses it. The smallest square that holds
them is 243.4 um.

The residual with the return on the axis is known only to about its own
size. With ``mutual.RETURN_Z_UM = 5.335`` (the whole return on Metal5) set
before the same call, the run of 2026-12-24 gives k of 0.56e-4 at 180 um,
and with 2.245 (Metal2) 3.58e-4. The k of 2e-4 in the spiral study already
moved the settled phase by 0.7 to 2.3 deg. ``make sizing`` writes the
centred M at gap_um to ``params/qvco_sizes.toml`` as k_cores, M / (4
L(half)), between each half of core 1 and each half of core 2. The spiral
study runs the figure eight with halves of 1 nH and the return 25 um off
its connection on the side that couples more (``eight_return_+25`` at a
gap of 180 um).

The drawn returns differ from the model's straight filament in four ways,
which the table does not cover:

- Each return follows its connection's lanes instead of the axis. Core 1's
  changes lanes at y = +5.05 um, and core 2's at x = -38.5 um, short of its
  dummy underpass, because core 1's gate bias line runs on Metal5 at x =
  -43.65 um.
- At y = +5.05 um core 1's change of lane and core 2's lane are the same
  Metal5 and Metal2 shapes from x = -5.05 to +5.05 um, so both tank
  currents flow through those 10 um of metal.
- Both cores' returns end on the same VSS and VTUNE joins at the corners of
  the centre, so the return current of each core divides between both
  paths and the supply rings.
- Beyond the joins the return runs in the spines of the sides, 34.65 um
  (VTUNE) and 37.65 um (VSS) off the axis, on the +x side above the centre
  and on the -x side below it in core 1 (core 2: +y on its E side, -y on
  its W side). A single offset cannot express an offset that changes sign
  along the loop.

At a gap of 180 um the connection's partial self-inductance is 0.338 nH. The
return under it carries the same current the other way, so the connection
adds less than that to the tank loop.

Bias of the common-gate devices
-------------------------------

The gate node VB of M1 to M4 follows the centre tap of its core's spiral,
less a level shift. The centre tap is the tail node, which is a virtual
ground for the differential signal, so M1 to M4 stay common-gate devices. A
MIM capacitor from VB to the centre tap holds the shift during the EN edge
and at RF, and a resistor from the centre tap to VB with a current sink from
VB to VSS, mirrored from IBIAS, sets it at DC. M1 then stays in saturation at
every corner, because its source-drain voltage is its source-gate voltage
less the shift, and the outputs sit at VB plus the shift.

This replaces the plan's fixed VB near VSS. The source-gate voltages of Msw
and M1 together spread by about 0.37 V between the corners, so no fixed VB
holds M1 in saturation everywhere. At VB = 0 V and tt, M1 sits in deep
triode and the outputs at 0.7 to 0.85 V, where the varactor (gate on the
output, drain and source on VTUNE) stays out of inversion over most of the
tuning range. Its C-V ratio then falls to 1.6 at ff_cold. The case is in
*Design review*, *Found in the hand sizing*.

The shift is chosen so that the centre tap sits at 0.2 V at ss_hot, which
leaves 0.15 V for the tail and 0.05 V of margin. The resistor, the sink and
the capacitor are sized with the schematic.

Cells
-----

Five cells are drawn, each with its layout, schematic netlist and manifest:
``switch_pair``, ``cg_pair``, ``varactor_pair``, ``mim_pair`` and
``spiral``. All five pass DRC, LVS and extraction in the signoff run of
``make check`` (the CI run of 55b3876), and the geometric check of *Layout methods* passes on each.
The whole QVCO is drawn apart from these cells, on the figure-eight
floorplan (*QVCO layout*): its sides draw each core's switch, common-gate
device and varactors as single devices on the core's axis, and its tank is
two inductor2 halves per core. The five cells remain the library's matched
pairs and are signed off on their own.

switch_pair
~~~~~~~~~~~

``switch_pair`` contains Msw1 and Msw2 of one core. Each device is drawn as
two halves of w / 2, placed in common-centroid order (ABBA) with a dummy at
each end. The dummies have gate, drain and source on VDD.

The wells are split, because the two bulks are different coupling nets.
Each of the four halves sits in an n-well of its own (A, B, B, A), and each
dummy sits in a well of its own tied to VDD. The four coupling wells
therefore carry the same area and each has a well on either side, so nets a
and b see the same well capacitance to the substrate. Each well is brought out through an n+ tie bar,
and the wells of one net are joined by Metal3 straps to one Metal2 track.
Every device terminal reaches a Metal2 track above or below the row through
a vertical Metal3 strap. Each well sits in its own hole of one p+ guard ring
tied to VSS, and neighbouring holes share the bar between them.

Core 2 uses the same cell, with y+, y-, c and d on XP, XN, A and B.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Port
     - Description
   * - VDD
     - sources of Msw1 and Msw2, and the dummies
   * - VSS
     - p+ guard ring
   * - XP
     - drain of Msw1 and gate of Msw2 (x+ in core 1)
   * - XN
     - drain of Msw2 and gate of Msw1 (x- in core 1)
   * - A
     - n-wells of Msw1 (net a in core 1)
   * - B
     - n-well of Msw2 (net b in core 1)

cg_pair
~~~~~~~

``cg_pair`` contains the common-gate devices M1 and M2 of one core. It is
drawn by the same primitive as ``switch_pair``. Each device is drawn as two
halves of w / 2 in common-centroid order (M1, M2, M2, M1), each half in an
n-well of its own, with a dummy in a well of its own at each end. The row
sits in one p+ guard ring tied to VSS.

The n-well of each half is tied to the source of its device, as in the
schematic, so the M1 wells are on XP and the M2 wells on XN. These wells
carry no coupling, but their capacitance to the substrate loads XP and XN,
and both nets carry the same well area. The dummies have every terminal and
their wells on VB, so that they load XP and XN equally. The drains and VB
run on Metal2 tracks above the ring, and XP and XN below it.

Core 2 uses the same cell, with Q+, Q-, y+, y- and VB2 on IP, IN, XP, XN
and VB.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Port
     - Description
   * - IP
     - drains of M1 (I+ in core 1)
   * - IN
     - drains of M2 (I- in core 1)
   * - XP
     - sources and n-wells of M1 (x+ in core 1)
   * - XN
     - sources and n-wells of M2 (x- in core 1)
   * - VB
     - gates of M1 and M2, and the dummies (VB1 in core 1)
   * - VSS
     - p+ guard ring

varactor_pair
~~~~~~~~~~~~~

``varactor_pair`` contains the two varactor arrays of one core. Each array
is a row of sg13_lv_pmos with drain and source tied to VTUNE and the gate on
the output. Its n-well is brought out through a separate n+ tie to the
coupling net. The array is drawn and netlisted as several instances, because
the PDK draws its width and length mismatch once per instance. The spread
from those offsets falls with the number of instances, not with the area. The
array on IP (well C) is placed on the left, and the array on IN (well D) is
its mirror image about the vertical centre line of the cell.

Each array sits in its own p+ guard ring tied to VSS. The two rings are
joined in Metal1 across the gap, and so are the two VTUNE tracks in Metal2.
The gate track runs above each ring and the VTUNE and well tracks below it.

Core 2 uses the same cell, with Q+, Q-, b and a on IP, IN, C and D.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Port
     - Description
   * - VTUNE
     - tuning voltage, on the drain and source of every varactor
   * - IP
     - gates of the left array (I+ in core 1)
   * - IN
     - gates of the right array (I- in core 1)
   * - C
     - n-well of the array on IP (net c in core 1)
   * - D
     - n-well of the array on IN (net d in core 1)
   * - VSS
     - p+ guard rings

mim_pair
~~~~~~~~

``mim_pair`` contains C1 and C2 of one core, both sides. Every capacitor is
an array of square cap_cmim units of C2's side (9.34 um), so C2 is one unit
and C1 is nine, in three rows of three (0.07 % over the sized area). The
capacitors on the P side fill the columns left of the cell's centre line and
those on the N side are their mirror image. A column of dummy units stands
on the outer edge of each array, with both plates on VSS. The C1 array sits
above the C2 array, and both are mirrored about the same line.

Each column of units has a Metal4 strap under its bottom plates (Metal5)
and a TopMetal2 strap over its top plates (TopMetal1), with vias on every
unit. Top straps rise to a TopMetal1 bus above the array, and bottom straps
fall to Metal3 tracks below it. C2's top bus is taken down to C1's XP track
by a via stack and a Metal4 link. Every route of the P side and its mirror
on the N side are drawn as pairs by the router (see *Layout methods*), so
their via counts are equal.

The units are netlisted one instance each, as drawn. Their perimeter adds
CJSW (40 aF/um) on 336 um of edge per C1, about 9 fF or 0.8 % more than the
schematic's single 28.01 um unit.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Port
     - Description
   * - IP
     - top plates of C1 on the P side (TopMetal1)
   * - IN
     - top plates of C1 on the N side (TopMetal1)
   * - XP
     - bottom plates of C1 and top plate of C2 on the P side (Metal3)
   * - XN
     - bottom plates of C1 and top plate of C2 on the N side (Metal3)
   * - VSS
     - bottom plates of C2, and the dummies (Metal3)

spiral
~~~~~~

``spiral`` is one tank inductor: the kit's inductor3 PCell, 2 turns of 8 um
TopMetal2 at 2.1 um with an inner diameter of 204.61 um, and a p+ substrate
tie 10 um below its IND marker. The kit's LVS deck extracts inductor3 with
four terminals, LA, LC, LB and the substrate, so the project's model and
every instance of it take that order. The model puts nothing on the
substrate terminal. Because Magic treats the turns as plain metal, the cell
is extracted by the project (*Layout methods*, *Extraction*).

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Port
     - Description
   * - LA
     - one end of the spiral, to I+ (TopMetal1)
   * - LB
     - the other end, to I- (TopMetal1)
   * - LC
     - centre tap, to the tail (TopMetal2)
   * - VSS
     - substrate tie, and the spiral's substrate terminal

Sizes
~~~~~

The cells are built from ``params/qvco.toml``, which holds the inputs of the
hand sizing and the layout settings, and from ``params/qvco_sizes.toml``,
which the sizing writes (see *Hand sizing*). The figures below are those of
the committed sizes.

.. list-table::
   :header-rows: 1
   :widths: 25 12 50

   * - Parameter
     - Value
     - Meaning
   * - ``switch.w``
     - 128 um
     - width of each of Msw1 and Msw2, derived, drawn as two halves of 64 um
   * - ``switch.l``
     - 0.13 um
     - switch length
   * - ``switch.finger_w``
     - 4 um
     - finger width, giving 16 fingers per half
   * - ``switch.dummy_fingers``
     - 2
     - fingers of each dummy (8 um)
   * - ``common_gate.w``, ``common_gate.instances``
     - 128 um, 2
     - width of each of M1 and M2, derived, drawn as two halves of 64 um
       in ``cg_pair``, which takes ``switch.l`` and ``switch.finger_w``
   * - ``varactor.l``
     - 0.26 um
     - varactor length, derived
   * - ``varactor.finger_w``
     - 2 um
     - varactor finger width
   * - ``varactor.fingers``
     - 4
     - fingers per instance (8 um)
   * - ``varactor.instances``
     - 15
     - instances per array (120 um per array), derived
   * - ``layout.ring_width``
     - 0.5 um
     - width of the guard ring
   * - ``layout.ring_clearance``
     - 0.7 um
     - space from an n-well to its guard ring
   * - ``layout.strap_width``
     - 0.8 um
     - width of the Metal3 straps
   * - ``layout.track_width``
     - 0.8 um
     - width of the Metal2 tracks
   * - ``mim.c1_side_um``, ``mim.c2_side_um``
     - 28.01 um, 9.34 um
     - side of a square C1 and C2, derived; C2's side is the unit of ``mim_pair``
   * - ``mim_array.rows``
     - 3
     - rows of units in the C1 array, which must hold C1 in whole columns within 1 %
   * - ``spiral.inner_um``
     - 204.61 um
     - inner diameter of the spiral, derived for 2 nH

The sizing also writes the sizes of parts not drawn yet: the side
current, the level shift and the resistor from each coupling well to VTUNE.

Device models at 5 GHz
----------------------

The kit's sg13_lv_pmos and sg13_lv_nmos take an instance parameter rfmode.
The default card (rfmode=0) has no gate, well or junction resistance and no
non-quasi-static charge, so at 5 GHz it reads a varactor's low-frequency
capacitance with a Q in the thousands. Every device with a terminal on a tank
or coupling net is therefore netlisted with rfmode=1, the kit's RF card. The
netlist writer sets it from each cell's list of those nets.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Tank and coupling nets
     - Devices on the RF card
   * - ``switch_pair``
     - XP, XN, A, B
     - the four switch halves. The dummies, with every terminal on VDD, keep
       the default card.
   * - ``cg_pair``
     - IP, IN, XP, XN
     - the four halves of M1 and M2. The dummies, with every terminal on VB,
       keep the default card.
   * - ``varactor_pair``
     - IP, IN, C, D
     - all thirty varactors

``tests/test_rf_card.py`` reads every built netlist and the committed views
against its own copy of these lists, and finds a device left on the default
card. Signoff's Magic extraction of these cells carries rfmode=1 over to
every finger of those devices. It takes the card over by gate net, so the
dummies of ``cg_pair``, whose gates share VB with M1 and M2, are extracted
with rfmode=1 as well.

Varactor on both cards
~~~~~~~~~~~~~~~~~~~~~~

The table compares the two cards on one varactor array as drawn (the array
on IP, 15 instances of 8 um by 0.26 um, 60 fingers) at 5 GHz, at mos_tt and
27 C. The gate sits at 0.2 V, near the DC level of the outputs, the well at
1.2 V as its bias resistor holds it, and VTUNE is on drain and source. The
capacitance and Q are those of the admittance at the gate with every other
node held, and the transcapacitance is the part of the current into the well
that the gate drives, over omega. The table is written by ``make char``
(``benches/char/varactor_card.sp``, ngspice 45, one thread) in every build,
and signoff's rebuilt check holds this copy equal to the one built in each
CI run.

.. include:: varactor_card.rst

On the RF card the array's Q is 10 to 22 at these three points, against
3,400 to 9,800 on the default card. At VTUNE 0.6 V its parallel loss,
omega C / Q, is 0.62 mS per output (about 1.6 kOhm), which the tank
resistance of the hand sizing includes. The capacitance ratio from VTUNE 0
to 1.2 V is 2.6 on the RF card and 2.9 on the default card. The gate-to-well
transcapacitance, which carries the coupling, falls 4.6 times across the
range on the RF card (44.0 to 9.6 fF). Its admittance lies 7 to 11 deg off
90 deg on the RF card, because the well resistance sits in series with the
coupling path, and at 90 deg on the default card.

The hand sizing chose L = 0.26 um from the RF card (see *Hand sizing*). The
array of the first cells, 8 instances of 8 um by 0.5 um, read a Q of 4.3 to
6.4 at the same three points, and its Q dips to 2.3 between them
(``views/char/varactor_cv.csv``).

The Q at the top of the range was compared with a hand calculation from the
channel resistance. ``benches/char/finger_channel.sp``, run by
``tests/test_characterise.py`` on the finger of the built array (2 um by
0.26 um), gives a conductance of 0.410 mS at VTUNE 1.2 V with the gate at
0.2 V, or 2.44 kOhm end to end. A channel fed from both ends acts as a
twelfth of that, 203 Ohm, in series with the finger's 7.50 fF (450.2 fF over
60 fingers), which gives Q = 20.9 against 21.9 in the table. The test holds
the two within 20 %.

Hand sizing
-----------

``routedtank/sizing.py`` derives every width, length, current and
capacitance of the QVCO from the inputs in ``params/qvco.toml``, the lead
paper's Table I (1 nH per side with 1 Ohm per nH, C1 : C2 of 2 : 1) and
ngspice runs of the kit's devices at the sizes being chosen. ``make`` runs it
in every build and prints its table. It writes ``params/qvco_sizes.toml``,
which the generators read, and ``doc/sizing.txt``, and signoff's rebuilt
check holds both equal to the ones built in each CI run.

Characterisation
~~~~~~~~~~~~~~~~

Every run has its own folder, one thread and fixed seeds, and takes the
corners of the locked specification and the cold crossing (ss, -40 C,
1.14 V, with the passives of ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Run
     - Deck
     - Result
   * - varactor C-V
     - ``benches/char/varactor_cv.sp``
     - C, Q and gate-to-well transcapacitance per um at 5.3 GHz, for L of
       0.26, 0.5 and 1 um and VTUNE 0 to 1.2 V in 0.1 V steps, on the RF card
       at every corner and on the default card at tt
       (``views/char/varactor_cv.csv``)
   * - PMOS bias
     - ``benches/char/pmos_bias.sp``
     - source-gate voltage, gm, gds and the capacitances at gate and drain of
       sg13_lv_pmos at L = 0.13 um, for widths of 76 to 608 um and 0.1 to
       1.5 mA, with the well on the source and on VDD
       (``views/char/pmos_bias.csv``)
   * - core nodes
     - ``benches/char/core_nodes.sp``
     - operating point of one core (Msw and M1 of both sides, a current sink
       at each output, VB at the outputs' mean less the shift) and its 2 x 2
       admittance at x and at the output at 5.3 GHz, at the sizes being
       chosen
   * - mismatch
     - ``benches/char/mismatch.sp``
     - capacitance of one varactor instance at VTUNE 0, 0.6 and 1.2 V and of
       one cap_cmim, from 30 seeds of the kit's mismatch libraries
   * - tank AC
     - ``benches/char/tank_ac.sp``
     - resonance of one core with its whole tank, a second simulation of the
       sizing's frequency

The sizing runs the varactor C-V again at each corner's output level, because
the transition of the C-V moves with the gate's DC level.

Steps
~~~~~

#. The spiral is the kit's inductor3 with 2 turns of 8 um at 2.1 um. Its
   inner diameter is solved for 2 nH from LA to LB with the current-sheet
   expression for an octagon (``routedtank/inductor.py``). Its capacitance
   to substrate is taken from the area and edge of the turns at the kit's
   Magic figures for TopMetal2, half on each terminal.
#. The switch width is the widest on a 16 um step whose tank leaves C2 no
   smaller than a 7 um cap_cmim, with M1 as wide as Msw. The level shift puts
   the centre tap at 0.2 V at ss_hot.
#. The tank is solved with the measured core admittances. For each varactor
   width, C1' C2' / (C1' + C2') is found for a centre of 5.3 GHz with
   C1' = 2 C2', the device capacitance at x in C2' and that between x and the
   output in C1'. The varactor width is then found for a tuning range of 15 %
   at tt.
#. The varactor length is the characterised length whose tank resistance
   varies least over VTUNE, because one tail current has to keep the peak
   within 0.25 to 0.45 V across the whole range.
#. The tail current comes from the supply budget of ``[core]``. Each tail
   takes half of what the budget leaves after the follower (40 fingers of
   10 uA), the 50 uA reference and the two VB sinks, rounded down to whole
   fingers of 10 uA, which gives 221 fingers and 2.21 mA at 4.9 mA. The
   single-ended peak and the varactor's gate voltage are then checked, not
   set. The resistor from each coupling well to VTUNE is
   R_v (VDD - d) / d, with R_v the resistor to VDD and d the wells' drop
   below VDD at VTUNE 0, and the two in parallel must stay at 10 kOhm or
   more.
#. The quadrature budget draws 30 pairs of tanks, the same pairs at every
   VTUNE. Each tank's effective capacitance moves by its varactor arrays, C1
   and C2 (through the series pair) and its core. The core's spread comes
   from 30 seeds of the core run, each of which moves the tank through its
   admittances and through the outputs' DC level, which the varactor reads
   as a shift of VTUNE. The static phase error of a pair is its relative
   tank offset times the degrees per percent of offset that the offset
   study measured on the schematic (``[budget]``: 38.07 and 48.09 deg per %
   at VTUNE 0 and 0.6 V, ``routedtank.analysis.offset`` on commit 1682c99),
   linear in VTUNE between the points and held beyond them. The worst of
   the 30 is checked at VTUNE 0, 0.6 and 1.2 V, the points of the locked
   Monte Carlo rows, and over every VTUNE point.
#. The small-signal half circuit (``routedtank/tank.py``) gives the
   frequency, the growth rate and the loop gain, the factor by which the
   core's conductances can be divided before the growth stops. The start-up
   estimate is 1 ns for the tail plus the growth from the kT/C level to the
   peak. Both are checked at every VTUNE point, because the varactor's Q dip
   lies between the points of the locked start-up row.

The step 2 to 4 loop runs four times at the budget's current, so that the
widths, the level shift and the output level settle. The whole sizing took
75 s on two cores (``make sizing``).

Result
~~~~~~

The table below is ``doc/sizing.txt``, written by ``make sizing``.

.. include:: sizing.txt
   :literal:

The tuning range at every corner, the half-varactor case, the frequency, C2,
the least peak, the tail room at ss_hot, the start-up estimate and the wells'
resistance in parallel meet their checks. The sizing leaves these checks
unmet, and ``tests/test_sizing.py`` lists each as a miss:

- At ss_hot the level shift of 0.225 V that leaves 0.2 V for the tail puts
  VB at -0.025 V, which a sink to VSS cannot hold.
- At the cold crossing the stack does not fit. The source-gate voltages of
  Msw and M1 need VB at -0.18 V, and widening them adds capacitance at x
  that the tank cannot take. The extraction does not start there
  (``study:crossings``).
- The largest single-ended peak is 1.31 V at tt and 1.29 V at ff_cold, at
  VTUNE 0, and the varactor's gate voltage reaches 2.22 V and 2.14 V. The
  estimate is the one of the budget's 2.21 mA per tail into the tank
  resistance, and the tank and the headroom limit the swing well below it.
- The least loop gain at ss_hot is 2.4 against 3, at VTUNE 0.7 V.
- The quadrature budget does not close. At the measured degrees per percent
  the worst of 30 samples is 14.1, 21.5 and 17.1 deg at VTUNE 0, 0.6 and
  1.2 V, and 33.3 deg at 0.7 V, where the tuning is steepest. The kit draws
  a length offset of 2 nm once per instance, which moves the capacitance at
  x by about 0.4 % when Msw and M1 are drawn as two instances each, and this
  term dominates. The budget table records three variants: the design as
  sized, Msw and M1 in instances of 2 fingers (worst 11.3 deg), and also the
  varactor in single fingers (worst 6.7 deg). They close only at 3.4, 6.4
  and 10.9 deg per %, against the 38 to 48 measured. The split devices carry
  more diffusion capacitance in the kit's pre-layout model, which those
  variants do not solve back into the tank. The second recorded design
  attempt ran the split on the schematic (*QVCO schematic*, *Design
  attempts*).

Hand calculations
~~~~~~~~~~~~~~~~~

The spiral model gives 213.9 pH for the kit's default inductor3 (2 turns of
2 um at 2.1 um, inner diameter 25.84 um), against the 221.5 pH that the kit's
PCell states for it, and 35.2 pH for the default inductor2, against 33.3 pH
(``tests/test_inductor.py``, in every CI run).

The tank frequency of the sizing's half circuit was compared with a direct AC
run of one core with its whole tank on the kit's devices
(``routedtank/characterise/tank_ac.py``). On the committed sizes at tt the
run gave 5.714, 5.656 and 4.895 GHz at VTUNE 0, 0.6 and 1.2 V, against
5.690, 5.632 and 4.886 GHz from the sizing (run while writing this section).
``tests/test_sizing.py`` repeats the run in every CI run and holds the two
within 3 %.

Quadrature analysis
-------------------

``routedtank/analysis/quadrature.py`` solves equation 5 of the lead paper
with sympy. With alpha = C_gb,sw - C_bd,sw and beta = Av C_gb,var, the
difference of the squared magnitudes of the right-hand sides of equations 3
and 4 reduces to 4 V^2 omega^2 alpha beta cos(phi) / Av^2, which vanishes
only at phi = 90 and 270 deg (equation 6). With both couplings wired in
phase (the in_phase_coupling fault) the difference is zero for every phi, so
the equations no longer fix the phase, and the module refuses that wiring
and a zero alpha or beta. ``python3 -m routedtank.analysis.quadrature``
prints the steps, and ``tests/test_quadrature.py`` checks them.

The analysis assumes sinusoidal waveforms, a real Av and lossless coupling.
It says nothing about which of the two solutions the pair locks to, or how
fast, and it cannot show the 100.8 deg lock of *Design review*, case 5.

Rules for parts not yet built
-----------------------------

The rules below come from the second review in *Design review*, whose case
numbers are given in parentheses. They are requirements of the parts named.

Spirals (case 13). The mutual inductance between the two spirals must be
computed from the drawn geometry and included, as a coupling element between
the two spiral models, in the schematic and in the extracted netlist. Without
it the coupling is missing from every simulation, because the project's
extraction inserts two independent spiral instances and Magic extracts no
inductance. The spirals are spaced or reshaped until the amplitude and
quadrature rows pass with the coupling in place.

Floorplan (cases 25 and 26). Spacing alone cannot cancel that coupling, so
each tank is split into two halves of opposite sense, placed on the
diagonals of a square, and the residual coupling is computed from closed
loops that include the connections and each core's return path. Each core's
return runs under its own connection, and the connection that does not drop
to TopMetal1 at the crossing gets a dummy underpass of the same length and
via count.

Monte Carlo (case 14). The locked Monte Carlo rows run their 30 fixed seeds
at VTUNE 0, 0.6 and 1.2 V, because the coupling is weakest at the top of the
tuning range. ``make mc`` runs 300 seeds at the same three points, and the
sizing budget uses the worst lock time constant over VTUNE.

Lock time (case 15). The lock time constant of the coupled pair is a sizing
target of about 3 ns or less at the worst VTUNE, reached through stronger
coupling and a lower tank Q. Enlarging C1 and C2 cannot close the quadrature
budget, because the tank fixes their size. Layout of the QVCO starts only
when the whole mismatch budget closes, with varactor and transistor mismatch
included, or when three recorded attempts show that it cannot. The hand
sizing's budget now takes the degrees per percent of tank offset measured
on the schematic, and closes only at 3.4 to 10.9 deg per %, against 38 to
48 measured (see *Hand sizing*, *Result*). In the lock study of the kept
design, the start nearest the tran bench's seed (45 deg) settles with time
constants of 1 to 15 ns where its phase still moves in 50 ns, the other
starts with up to 27 ns, and the pair takes either order above about 0.75 V
(*QVCO schematic*, *Lock*). The three design attempts of the schematic are
recorded (*QVCO schematic*, *Design attempts*), and none meets the Monte
Carlo quadrature row.

Tran measurement (case 16). The measurement fits a settling exponential to
the phase after start-up and counts the movement that the fit extrapolates
beyond the end of the run in the settled phase's uncertainty. Where that
uncertainty or the fit's residual exceeds 0.2 deg, the run prints 90 deg,
the largest possible error, with its reason (*QVCO schematic*, *Benches*).
A Monte Carlo sample stops at the shortest length, 18 ns at tt, from the
envelope's settling and the CI time on two cores,
so most samples print 90 deg. A nominal run goes on in steps of 10 ns until
the fit decides the phase, up to 300 ns, because at VTUNE 1.2 V the lock
time constant reaches 50 to 150 ns at ss_hot (*QVCO schematic*, *Benches*).
