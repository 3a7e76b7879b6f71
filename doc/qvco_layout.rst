QVCO layout
===========

The whole QVCO is drawn by ``routedtank/blocks/qvco_layout.py`` on the
figure-eight floorplan of the plan, turned by 45 degrees so that every
shape stays Manhattan. Its origin is the block centre. Core 1's tank halves
N and S sit on the y-axis and core 2's halves E and W on the x-axis, and
core 2 is the reflection of core 1 across the line y = x (sigma) everywhere
but at the crossing of the two tank connections. The block is 746.6 um
square (``qvco.area_um2`` 5.57e5 um2). It is built with the other views by
``make`` (``build/gds/qvco.gds``, its layout manifest
``build/layout/qvco.json``) and extracted by the project's extraction
(``build/pex/qvco.spice``), which signoff takes as its ``extracted`` view.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Placement
   * - tank halves
     - the kit's inductor2, two turns of 8 um at 2.1 um, inner diameter from
       the sizing, each IND marker ``floorplan.gap_um`` (180 um) from the
       centre with its leads facing it. S is N mirrored about the x-axis, so
       the two halves of a core are wound in opposite senses. E and W are
       the images of N and S under sigma.
   * - connections
     - 8 um of TopMetal2 along the axis from one half's LB lead to the other
       half's LA lead, with one TopMetal1 underpass of 30 um that holds the
       10 um jog between the two leads. Core 1's underpass lies on the
       crossing, centred at y = +5.05 um under core 2's TopMetal2. Core 2's
       dummy underpass has the same shape and via count and lies at
       x = -48.5 um, beyond core 1's drain line, so that each connection
       crosses both drain lines of the other core once on TopMetal2.
   * - sides
     - four columns, one per side of each core, from
       ``floorplan.side_offset_um`` (70 um) outward along the core's axis:
       the varactor array, the switch and the common-gate device, each as
       two halves in their own well between two dummies, then C1 under the
       output lead and C2 beside it. Core 1's N side is its P side turned
       by half a turn, so that each C1 sits under its own output lead.
   * - spines
     - Metal4 lines beside the rows of a column, in mirrored pairs: the
       drains X and XB innermost, then OUT and VTUNE, VDD and VSS, the two
       coupling spines and the gate bias VB on both sides.
   * - centre
     - the drain ring (each core's drain lines run straight between its two
       sides and cross the other core's at four corners, where one of the
       two lines drops to Metal3, one hop for each drain net), the four
       coupling straps, one per quadrant and all of one shape, the supply
       joins, and each core's VSS and VTUNE return under its own connection
   * - taps and tails
     - each core's centre tap comes down from its own TopMetal2 run 58 um
       from the centre and runs on Metal1 to its tail block (``qvco_tail``)
       between the sides, core 1's in the upper left, core 2's its image
   * - well resistors
     - one pair (RW to VDD, RT to VTUNE) beside each strap corner, the
       well end 8.85 um of Metal4 from its strap
   * - rings
     - NB (Metal4), ENB (Metal5), VSS (Metal1), VDD (Metal2) and VTUNE
       (Metal3) as squares between the sides' outer ends and the halves
   * - bias
     - the shared bias block (``qvco_bias``: mirror, follower, EN buffer)
       outside the rings in the upper right, its stubs on the rings' own
       metals

The well of every coupling net lies alone in its hole of a closed p+ ring
tied to VSS. The ports are labelled in the top cell: the outputs on their
TopMetal1 leads, VDD, VSS and VTUNE on their joins, EN and IBIAS on the bias
block's pins.

The choice of a turned square follows from the kit's inductor2, whose two
leads leave one flat side. On the plan's square with the connections on the
diagonals, the leads would have to be turned by 45 degrees, which puts the
PCell's shapes off the 5 nm grid. Turned by 45 degrees as a whole, the
floorplan keeps the plan's symmetry: each core's two halves and its
connection lie on one axis, and every device of a core sits on that axis
too, P side next to its output lead and N side next to the other.

Symmetry and its exceptions
---------------------------

The geometric check treats the two cores as one matched group of the
diagonal kind (*Layout methods*, Geometric check) on Activ, GatPoly, NWell,
pSD, Cont, Metal1, Metal4, TopVia2, TopMetal1 and TopMetal2. Metal2, Metal3
and Metal5 are left out, because they carry the coupling spines' swap
between the cores, the hops of the drain ring, the returns, which follow
the crossing, and the gate bias lines (VB1 on Metal5 along the y-axis, VB2
on Metal3 along the x-axis). The stated exceptions are the crossing of the
two connections with core 2's lane to its dummy underpass, the four corners
of the drain ring, the well pairs of the upper right and lower left
corners, which no reflection matches, and the shared bias block with its
stubs. The check prints every box with the total area.

The two tank connections are one route pair of the geometric check, so a
layout without the dummy underpass fails it on its TopVia2 count
(``tests/test_qvco_layout.py``, design review case 26). The four coupling
straps are two more route pairs of equal length and via count.

Supply
------

VDD enters at the join of the upper left, VSS and VTUNE at the joins of the
upper right, and the rings spread them to the tails, the well resistors and
the bias block. A DC solve of the extraction (``build/pex/qvco.spice`` of
0750be3, tt, EN high, VTUNE 0.6 V, no oscillation) draws 3.93 mA from
VDD. The lowest VDD node of the block sits 18.4 mV below the pin and the
highest VSS node 11.5 mV above ground. By hand, taking about 0.13 Ohm per
square for Metal1 and 0.1 Ohm for Metal4, the core of the lower right draws
its 2.2 mA through the Metal1 link of about 38 squares from the upper left
join (about 5 Ohm, 11 mV) and through about 30 squares of Metal4 spine
(about 7 mV), which agrees with the solve. The
tail lines carry 2.2 mA each on 4 um of Metal1.

Extraction
----------

``make`` extracts the block by the project's method (*Layout methods*,
Extraction) into ``build/pex/qvco.spice``: 4831 resistors after merging
those under 0.05 Ohm, 16187 capacitors, 133 devices as their schematic
instances on rfmode=1 where the schematic has it, the four halves as their
model's instances, and 108.8 fF of n-well junction on each of the coupling
nets A to D, which come out equal. The bench decks add the K elements of the
tank coils at their top level. signoff's DRC, LVS (with the kit's KLayout
deck, for the inductor2 halves) and its check of the extraction's
capacitance pass on the block. One tran run of the extraction of 0750be3 to
20 ns at tt, pinned to one core of this machine while other runs used its
other cores, took 48.7 s of ngspice's analysis time, over the budget of
about 35 s. Most of it goes to the time points of the full oscillation, of
which ngspice rejects 440 of 2906.

The first figures of the extraction are far from the schematic's. The
table compares the nominal tran run at tt and VTUNE 0 V: the schematic from
``signoff sim signoff/lo.toml tran --corner tt --schematic --samples 0 --at
vtune=0`` on the tree of 2b4db89, the extraction from an 80 ns run of the
same deck on ``build/pex/qvco.spice`` of 0750be3 (``routedtank.tran.run``
and ``routedtank.measure.tran``, outside CI). That run steps at 5 ps rather
than the bench's 10 ps. The timed CI run of 0750be3 reads the same point at
10 ps as 5.447 GHz, 1375 mVpp, 13.4 ns of start-up and 8.92 deg, so the
bench's step itself slows the start-up and lowers the swing at this
frequency.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Schematic
     - Extraction
     - Change
   * - frequency
     - 6.159 GHz
     - 5.483 GHz
     - -11.0 %
   * - lock time constant
     - 6.1 ns
     - 12.7 ns
     - x 2.1
   * - swing, differential peak to peak
     - 2971 mVpp
     - 1424 mVpp
     - -52 %
   * - supply current
     - 4.70 mA
     - 4.36 mA
     - -7 %
   * - start-up
     - 4.5 ns
     - 8.9 ns
     - x 2.0
   * - quadrature error
     - 0.96 deg
     - 9.9 deg
     -

Every shift is over 5 %, and two causes are known. The frequency falls
because the layout adds about 125 fF to each output (the sizing counted
20 fF of wiring) and about 123 fF to each drain node. The swing, the
start-up and the lock fall because the sides' tank wiring is resistive.
Runs of the same deck at 5 ps on copies of the extraction show it: with
every wire resistor cut to 1 %, a 20 ns run swings 3061 mVpp and starts in
4.8 ns, and 30 ns runs with only the resistors of the drain nets (X1P, X1N,
X2P, X2N) or only those of the outputs cut swing 2082 and 1927 mVpp
(design review, F11). The loss grows towards high VTUNE and at ss_hot. At
tt and VTUNE 0.6 V a 120 ns run of the same deck at 5 ps starts in 65.3 ns,
swings 438 mVpp with 1.78 dB between I and Q and settles at 110.5 deg, and
at ss_hot and VTUNE 0 V an 80 ns run starts in 19.2 ns, swings 1207 mVpp
and settles at 102.4 deg. In the timed CI run of 0750be3 the 20 and
22 ns runs at those points end before the oscillation has grown, and at tt
and ff_cold at 1.2 V and at ss_hot from 0.6 V up the extraction does not
start within its run, so the run gives no value there. The quadrature error
follows from the longer lock time constant together with the couplings of
cases F1, F2, F4 and F5. The rows stand in ``signoff/pending`` with these
figures; closing them on the extraction is the next piece of work.
