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

Cells
-----

Two cells are drawn, each with its layout, schematic netlist and manifest.
Both pass DRC, LVS and extraction in the signoff run of ``make check``. The
only circuit simulation run on them so far is the characterisation of the
varactor array under *Device models at 5 GHz*.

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

Sizes
~~~~~

Both cells are built from ``params/qvco.toml``. The device sizes below are
starting values, and the hand sizing will replace them.

.. list-table::
   :header-rows: 1
   :widths: 25 12 50

   * - Parameter
     - Value
     - Meaning
   * - ``switch.w``
     - 304 um
     - width of each of Msw1 and Msw2, eight times the lead paper's 38 um,
       drawn as two halves of 152 um
   * - ``switch.l``
     - 0.13 um
     - switch length
   * - ``switch.finger_w``
     - 4 um
     - finger width, giving 38 fingers per half
   * - ``switch.dummy_fingers``
     - 2
     - fingers of each dummy (8 um)
   * - ``varactor.l``
     - 0.5 um
     - varactor length, for a C-V ratio near 4
   * - ``varactor.finger_w``
     - 2 um
     - varactor finger width
   * - ``varactor.fingers``
     - 4
     - fingers per instance (8 um)
   * - ``varactor.instances``
     - 8
     - instances per array (64 um per array)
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
   * - ``varactor_pair``
     - IP, IN, C, D
     - all sixteen varactors

``tests/test_rf_card.py`` reads every built netlist and the committed views
against its own copy of these lists, and finds a device left on the default
card. Signoff's Magic extraction of both cells carries rfmode=1 over to
every finger of those devices.

Varactor on both cards
~~~~~~~~~~~~~~~~~~~~~~

The table compares the two cards on one varactor array as drawn (the array
on IP, 8 instances of 8 um by 0.5 um, 32 fingers) at 5 GHz, at mos_tt and
27 C. The gate sits at 0.2 V, the DC level of the outputs at the tail, the
well at 1.2 V as its bias resistor holds it, and VTUNE is on drain and
source. The capacitance and Q are those of the admittance at the gate with
every other node held, and the transcapacitance is the part of the current
into the well that the gate drives, over omega. The table is written by
``make char`` (``benches/char/varactor_card.sp``, ngspice 45, one thread)
in every build, and signoff's rebuilt check holds this copy equal to the one
built in each CI run.

.. include:: varactor_card.rst

On the RF card the array's Q is 4.3 to 6.4 over the tuning range, against
3,000 to 12,000 on the default card. At VTUNE 0.6 V its parallel loss,
omega C / Q, is 1.03 mS per output (about 970 Ohm), which the tank
resistance of the hand sizing has to include. The capacitance ratio from
VTUNE 0 to 1.2 V is 3.9 on the RF card and 4.0 on the default card. The
gate-to-well transcapacitance, which carries the coupling, falls 3.5 times
across the range on the RF card (50.3 to 14.2 fF) and 4.8 times on the
default card. At VTUNE 0 and 0.6 V the angle of its admittance is 68 to
69 deg instead of 90 deg, because the well resistance sits in series with
the coupling path. The coupling current therefore lags a pure capacitive
coupling by about 21 deg there, which the default card does not show.

The Q at the top of the range was compared with a hand calculation from the
channel resistance. ``benches/char/finger_channel.sp``, run by
``tests/test_characterise.py``, gives a conductance of 0.230 mS for one finger (2 um by 0.5 um) at VTUNE 1.2 V with the gate at
0.2 V, or 4.34 kOhm end to end. A channel fed from both ends acts as a
twelfth of that, 362 Ohm, in series with the finger's 14.4 fF (461.4 fF over
32 fingers), which gives Q = 6.10 against 6.43 in the table.
``tests/test_characterise.py`` holds the two within 20 %.

Rules for parts not yet built
-----------------------------

The rules below come from the second review in ``design_review.rst``, whose
case numbers are given in parentheses. They are requirements of the
parts named.

Spirals (case 1). The mutual inductance between the two spirals must be
computed from the drawn geometry and included, as a coupling element between
the two spiral models, in the schematic and in the extracted netlist. Without
it the coupling is missing from every simulation, because the project's
extraction inserts two independent spiral instances and Magic extracts no
inductance. The spirals are spaced or reshaped until the amplitude and
quadrature rows pass with the coupling in place.

Monte Carlo (case 2). The locked Monte Carlo rows run their 30 fixed seeds
at VTUNE 0, 0.6 and 1.2 V, because the coupling is weakest at the top of the
tuning range. ``make mc`` runs 300 seeds at the same three points, and the
sizing budget uses the worst lock time constant over VTUNE.

Lock time (case 3). The lock time constant of the coupled pair is a sizing
target of about 3 ns or less at the worst VTUNE, reached through stronger
coupling and a lower tank Q. Enlarging C1 and C2 cannot close the quadrature
budget, because the tank fixes their size. Layout of the QVCO starts only
when the whole mismatch budget closes, with varactor and transistor mismatch
included.

Tran measurement (case 4). The lock time constant is measured at each VTUNE
and corner, and the length of the tran run is set from it. The measurement
extrapolates the remaining phase movement from the drift across the window
and the measured time constant, and refuses a window where it exceeds
0.2 deg. A check of the two halves of the window alone can pass a phase that
is still settling towards a failing value.
