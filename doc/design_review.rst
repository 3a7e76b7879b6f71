Design review
=============

This table is the project's record of the faults found in reviews of the
plan (*routedtank architecture*). Each fault is given with its severity, its
fix or the reason there is none, and the test or run that covers it. Where
that cover is not yet run, the entry names the part of the project that will
bring it.

First review
------------

These are the twelve faults of *Design review of the QVCO plan*, numbered as
in that document. Its failing cases come from small ngspice runs on the kit's
models at the plan's starting sizes.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At the lead paper's widths scaled to L = 0.13 um, 1 mA per side and
       the bulk of M1 at VDD, Msw needs 0.73 V and M1 0.93 V. VB would have
       to sit at -0.46 V at tt and -0.67 V at ss, -40 C, 1.14 V, and even 16
       times the widths leaves it at -0.10 V at that crossing.
     - blocks operation
     - M1 to M4 sit in wells tied to their sources and run at a low current
       density (wide devices, a few hundred microamps per side). The headroom
       is checked at ss_hot and at the cold crossing with 0.15 V left for the
       tail.
     - ``tests/test_sizing.py::test_the_paper_widths_at_1_ma_with_the_well_at_vdd_do_not_fit``
       shows the failing case. On the sized design the stack fits at ss_hot
       (0.19 V for the tail, VB at 0.12 V), and at the cold crossing it is a
       listed miss (VB at -0.07 V, see *Found in the hand sizing*, case S4).
   * - 2
     - With VB parked at VDD while EN is low, only the 50 uA reference pulls
       it down after EN rises. At eight times the paper's widths VB settles
       in 7.4 ns without a bypass capacitor and in 28.5 ns with 1 pF, and
       start-up at ss_hot then takes 45 ns.
     - blocks start-up
     - An NMOS tail source at each centre tap is switched by an enable device
       in its source. VB and the mirror stay biased while EN is low.
     - Not yet run. The QVCO tran bench will print the time from the EN edge
       to 90 % of the core current at every corner on the extracted netlist,
       beside the sizing estimate.
   * - 3
     - With the current set only at the quiescent point, the mean supply
       current in steady oscillation was 8.7 mA at tt with a lossless tank,
       11.6 mA with a tank Q near 15, 10.1 mA at ss_hot and 12.6 mA at
       ff_cold, all above the 6 mA limit.
     - blocks current
     - The NMOS tail sets the mean current at every corner.
     - Not yet run. The QVCO benches bring the supply_current row at 1.2 V at
       the three corners, and a sizing test that compares the predicted
       current with the mean current of the first tran run within 10 %.
   * - 4
     - At the planned current the tank is limited by the headroom. I+ swung
       from -0.95 to +1.06 V at VTUNE 1.2 V, which puts 2.1 V across a
       varactor gate against its 1.65 V rating. The coupling wells swung from
       0.88 to 1.69 V and forward-biased the source of Msw by 0.32 V in every
       cycle.
     - blocks device voltage, degrades coupling
     - The tail current sets a single-ended peak of 0.25 to 0.45 V, with
       limits on the lowest point of the wells and the highest point of the
       outputs.
     - Partly. ``tests/test_sizing.py::test_the_planned_current_overdrives_the_varactors``
       shows the failing case. On the sized design the varactor's gate
       voltage stays at 1.63 V, and the largest peak is a listed miss
       (0.70 V, case S2). The QVCO tran bench will print max_device_v and the
       extremes of every coupling well at every corner, with the
       device_voltage row at VTUNE 0 and 1.2 V.
   * - 5
     - A schematic without mismatch, kicked in the I tank only, walked from
       335 to 280 deg between 30 and 60 ns at VTUNE 0.6 V and reached 270 deg
       only near 90 ns (lock time constant near 10 ns). The planned window
       read 306 deg by zero crossings and 290 deg by FFT. At VTUNE 1.2 V it
       locked at 100.8 deg, and at a higher current it did not lock.
     - blocks quadrature
     - The run length is set from the measured lock time constant, and
       quadrature is judged at both ends of the tuning range. Coupling and
       amplitude are sized for a lock at 90 deg within 0.5 deg at VTUNE 0,
       0.6 and 1.2 V in the nominal schematic.
     - Not yet run. The QVCO schematic brings runs at VTUNE 0, 0.6 and 1.2 V
       that print the phase against time, before layout.
   * - 6
     - The plan took a coupling factor of 0.1 from the paper's Av of 8, but
       the measured Av of this C1 and C2 assignment is 1.6 to 2.2. The static
       error is then about 360 times the relative tank offset, and the MIM
       mismatch alone gives a sigma of about 1.4 deg, or about 3 deg for the
       worst of 30 samples. The per-instance width and length offsets of the
       varactor give 2.2 % capacitance sigma per instance at L = 0.13 um
       whatever the width.
     - blocks quadrature Monte Carlo
     - The sizing budgets the quadrature error from the kit's mismatch terms
       and the measured lock time before layout, with long-L varactors in
       many instances and larger C1 and C2, for a worst of 30 under 1.5 deg.
     - Partly. ``tests/test_sizing.py::test_one_varactor_instance_and_a_slow_lock_break_the_budget``
       shows the failing case. The sizing's budget of the sized design is a
       listed miss (9 to 15 deg at a lock time constant of 3 ns, case
       S3). The QVCO benches bring a 30-sample Monte Carlo on the schematic
       and on the extracted netlist.
   * - 7
     - The kit varactor's C-V ratio between VTUNE 0 and 1.2 V is 1.69 at
       L = 0.13 um at every corner. With the fixed capacitance of the tank
       this gives a tuning range of 9.5 % to 10 %, against a row that needs
       10 % at every corner.
     - blocks tuning
     - The plan set L to 0.5 um or more. The hand sizing chooses L from the
       RF card among 0.26, 0.5 and 1 um (case S2), and checks the tuning
       range from the C-V at each corner's output level: 0.26 um gives a
       ratio of 2.6 and a range of 15.2 % at tt.
     - ``tests/test_sizing.py::test_a_varactor_at_the_shortest_length_misses_the_tuning_range``
       shows the failing case, and the sized design meets the range (15.2 %
       at tt, 14.5 % at ss_hot, 15.9 % at ff_cold). The QVCO benches bring
       the tune bench at ss_hot with cornerCAP wcs.
   * - 8
     - At the widths that the headroom needs, node x carries 0.7 to 1.3 pF of
       device capacitance, more than the whole planned C2 of 0.5 pF. Keeping
       the 2 to 1 ratio makes the series pair nearly all of the 0.9 pF tank,
       and keeping the 37 % share makes the ratio 1 to 3.
     - blocks sizing
     - The tank is solved with the measured device capacitances first. The
       ratio is kept with the device capacitance at x counted in C2, and the
       share is an outcome.
     - ``tests/test_sizing.py::test_eight_times_the_paper_widths_leave_no_room_for_c2``
       shows the failing case. The sized design, from an AC analysis of x
       and the output at its sizes, has C2 of 92 fF and its centre at
       5.29 GHz.
   * - 9
     - Halving the varactors of one core moves its frequency about 12 % from
       the other core, far outside the lock range, and a tune bench that
       reads the other core still reports about 14 %. Halving both cores at
       L = 0.13 um gives 10.4 % at tt and 11.2 % at ff_cold even with no
       other fixed capacitance.
     - fault not caught
     - The patch halves both cores. The varactor is sized for 14 % to 16 %
       with long L, so that half of it falls under 10 %. The tune bench
       measures both I and Q and fails when their frequencies differ.
     - Partly. The sized design falls to 9.1 % with half of its varactors
       (``tests/test_sizing.py``). The first numbers do not show the escape in the sizing's
       model, because with the tank's fixed capacitance half of the paper's
       varactor at L = 0.13 um already falls under 10 %, so that case is a
       listed miss. The planted faults bring the half_varactor entry, and the
       QVCO benches bring unit cases of the tune measurement with unequal I
       and Q frequencies in both orders.
   * - 10
     - A 60 ns transient took 6.1 s with merged devices and 109 s with one
       instance per finger (315 instances, about 11.5 us per device per time
       step). The plan's tally left out 6 supply runs at 1.2 V, the 9 tran
       and 3 tune runs that the faults repeat, and a pnoise run of at least
       600 ns per corner. That makes about 105 run equivalents, or 53 to 95
       minutes of benches on two cores.
     - blocks CI
     - The project's extraction keeps drawn devices as instances with their
       fingers. The pnoise bench scales the noise up by 20 and 30 dB and
       checks linearity. The tally counts every fault and supply run, and the
       first timed extracted run sets the transient lengths.
     - Not yet run. The project's extraction brings one timed ``signoff
       sim`` of the tran bench on the extracted QVCO before the other
       benches, and the CI budget takes the wall time of every bench group
       from ``report.json`` in each CI run.
   * - 11
     - A 0.1 fC kick at the EN edge, while the core has no gain, rings down
       with a time constant of about 2 ns and is 40 times smaller by the time
       the bias settles. The start-up time then follows numerical residue.
     - corrupts start-up figure
     - The kick is applied 1 ns after the EN edge, once the tail conducts.
     - Not yet run. The QVCO benches bring a unit case in which a waveform
       with no oscillation, or one still growing at the end, gives no
       start-up figure.
   * - 12
     - In the planned window the run of fault 5 at VTUNE 0.6 V reads 306 deg
       by zero crossings and 290 deg by FFT, and a run at VTUNE 0 reads 92.1
       and 91.3 deg. The 0.5 deg agreement rule refuses both without giving
       the cause, and a slower drift could pass it.
     - false figures
     - The measurement refuses a window whose phase moves by more than
       0.2 deg between its halves, or whose I and Q frequencies differ by
       more than 0.01 %.
     - Not yet run. The QVCO benches bring unit cases with a drifting phase
       and with unequal frequencies, in both orders, that must be refused.

Second review
-------------

A second review read the plan and the specification and simulated nothing,
so its figures are estimates. They are numbered 13 to 16, as in *Design review
of the QVCO plan*. Of its fixes only that of case 14, a revision
of the specification, is in place. Each case is listed in
``signoff/pending`` under the row given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The magnetic coupling between the two spirals is in no netlist. Two
       2 nH spirals 240 um across in a 600 um block have centres at most
       360 um apart, and the dipole estimate gives a mutual inductance of
       about 14 pH (k about 0.7 %). In quadrature the induced current is k
       times Q, about 10 % of the tank drive at Q = 15. One core then swings
       about 10 % higher and the other lower, about 1.8 dB against the 0.5 dB
       amplitude_mismatch limit. The extraction replaces the turns by two
       independent spiral instances, and Magic extracts no inductance.
     - blocks amplitude match and quadrature
     - The mutual inductance is computed from the drawn spirals
       (``routedtank/mutual.py``). The spiral study adds it to the lock deck
       and finds the phase pulled far more than the amplitudes (*QVCO*,
       *Magnetic coupling of the spirals*). Spacing alone cannot close it,
       so the floorplan needs spirals whose mutual inductance cancels. The
       schematic and the extraction do not carry the coupling yet, because
       ngspice 45 refuses a K inside a subcircuit that names the inductors
       of an instance within it.
     - ``tests/test_mutual.py`` (closed form and dipole field),
       ``tests/test_spirals.py`` (the K elements in ngspice) and
       ``doc/spirals.txt``. The floorplan of the QVCO brings the fix
       (``cell:qvco``).
   * - 14
     - Mismatch is simulated only at VTUNE 0.6 V, because the Monte Carlo
       rows run there, and never at 1.2 V where the coupling is weakest. The
       coupling is about three times weaker at 1.2 V, so a sample with
       1.5 deg at 0.6 V gives about 4.5 deg there.
     - hides quadrature failure
     - The specification was revised: the locked Monte Carlo rows
       (quadrature_error_mc, amplitude_mismatch_mc and phase_order_mc) run
       their 30 fixed seeds at VTUNE 0, 0.6 and 1.2 V. ``make mc`` runs 300
       seeds at the same points, and the sizing budget uses the worst lock
       time constant over VTUNE.
     - The locked rows themselves, copied into ``signoff/lo.limits.toml``
       and run at the three points in every signoff run (*QVCO schematic*,
       *Monte Carlo*). ``make mc`` is not written yet (``study:monte_carlo``).
   * - 15
     - Larger C1 and C2 cannot close the quadrature budget, because the tank
       fixes their size. With a lock time constant of 10 ns, omega0 times tau
       is 333, so 1.5 deg allows a worst frequency offset of 0.008 %. C1 and
       C2 of 0.68 and 1.35 pF (450 and 900 um^2) give a tank-to-tank sigma
       near 0.008 % from the MIM alone, which is 1.6 deg, or about 3.5 deg
       for the worst of 30 before any varactor or transistor mismatch.
     - blocks quadrature budget
     - The lock time constant becomes a sizing target of about 3 ns or less,
       reached through stronger coupling and a lower tank Q with the spare
       swing and current. Layout of the QVCO starts only when the whole
       mismatch budget closes.
     - Run in the hand sizing, which prints the budget and its three
       attempts: at 3 ns the worst of 30 is 9 to 15 deg, and the best
       attempt closes near 1.1 ns (case S3, a listed miss of
       ``tests/test_sizing.py``). The schematic measures the lock time
       constant (``cell:qvco``).
   * - 16
     - The settled-phase check accepts a phase that is still moving towards a
       failing value. At VTUNE 1.2 V the lock time constant may be near
       60 ns. A phase settling from 90 to 92.8 deg reads 1.9 deg in a window
       from 70 to 90 ns, with halves 0.15 deg apart (under 0.2 deg) and
       frequencies 0.001 % apart.
     - false figures
     - The lock time constant is measured at each VTUNE and corner and sets
       the run length. The measurement refuses a window whose remaining
       movement, extrapolated from the drift and the time constant, exceeds
       0.2 deg.
     - ``tests/test_measure.py::test_a_slow_lock_over_a_short_track_is_refused_as_uncertain``
       refuses this approach over 20 ns of track. A nominal tran run goes on
       until the fit decides the phase (case 28).

Layout
------

Faults found while drawing the cells.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first ``switch_pair`` placed each dummy in the well of the
       neighbouring Msw1 half and both Msw2 halves in one well. The wells
       of that build (commit 676ee95), all of one height, were 25.2 um wide on A (two) and
       43.56 um on B, so net a carried about 16 % more well area than net b.
       The two anti-phase couplings then see unequal well capacitance.
     - degrades quadrature
     - Each half sits in an n-well of its own, and each dummy in a well of
       its own tied to VDD.
     - ``tests/test_primitives.py::test_coupling_wells_carry_equal_area``,
       on both cells.
   * - 2
     - Magic treats the kit's inductor3 as plain metal, so its extraction of
       the spiral joins LA, LC and LB into one net through the turns, and
       the tank would lose its inductor in every post-layout run.
     - corrupts every tank figure
     - The project extracts cells that hold a spiral itself (*Layout
       methods*, *Extraction*), and ``signoff`` takes that netlist as the
       cell's ``extracted`` view and runs LVS with the kit's KLayout deck.
     - ``tests/test_extract.py``, and signoff's lvs and pex on ``spiral`` in
       every CI run.
   * - 3
     - The kit's LVS deck extracts inductor3 with four terminals (LA, LC, LB
       and the substrate), while the model of the schematic issue had three,
       so no cell with a spiral could match its schematic.
     - blocks sign-off
     - The model and every instance take the kit's order, with nothing on
       the substrate terminal. The spiral cell ties the substrate to VSS.
     - ``tests/test_passives.py`` (pin order), and signoff's lvs on
       ``spiral``.
   * - 4
     - The kit's DRC and LVS decks have no rule that a guard ring closes
       around a coupling well, so a ring left out of a cell is not caught by
       them.
     - degrades coupling
     - The geometric check reads the rings from the GDS and fails any
       coupling well outside a closed ring (*Layout methods*, *Geometric
       check*).
     - ``tests/test_geometry.py`` (a one-grid gap), and the fault
       ``deleted_guard_ring`` in every CI run.
   * - 5
     - Via3 and Via4 arrays of more than 3 by 3 cuts at 0.22 um break rule
       Vn.b1 (0.29 um), which the straps of the MIM array need on every
       unit.
     - blocks sign-off
     - The cut rule spaces those arrays at 0.29 um.
     - signoff's drc on ``mim_pair``.
   * - 6
     - The MIM units are netlisted one by one, and their perimeter term
       (CJSW, 40 aF/um) adds about 9 fF, or 0.8 %, to each C1 over the
       schematic's single unit of the sized area.
     - small tank offset, equal on both sides
     - None. The offset is common to all four C1, so it moves the frequency
       by less than 0.4 % and adds no offset between the cores.
     - signoff's lvs on ``mim_pair`` compares the units as drawn.
   * - 7
     - In ``cg_pair`` the IN track runs next to the VB track, so signoff's
       extraction of the cell on e7dfd37 gives 36.4 fF of wiring on IP and
       38.8 fF on IN (IN to VB 12.1 fF, IP to VB 7.8 fF). Each core's P and N sides differ by about 2.4 fF.
     - small differential offset, equal in both cores
     - None yet. Both cores use the same cell, so the I and Q tanks stay
       equal. The track order of the PMOS pair is to be balanced when the
       QVCO is routed.
     - signoff's pex on ``cg_pair`` gives the wiring of each net.

After the first landing
-----------------------

Case 17 of *Design review of the QVCO plan*, found at the review after the
first landing.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The plan's varactor figures came from the kit's default card
       (rfmode=0), which has no gate, well or junction resistance and no
       non-quasi-static charge. On it the drawn varactor array reads a Q of
       3,000 to 12,000 at 5 GHz, against 4.3 to 6.4 on the RF card
       (rfmode=1), whose capacitance and gate-to-well coupling also differ.
       A tank sized on the default card overstates its Q several times, so
       start-up margin, swing, current and coupling phase would all be wrong,
       and extraction would not reveal it.
     - corrupts every tank figure
     - The netlist writer gives rfmode=1 to every device with a terminal on a
       tank or coupling net, in the schematic and in any extraction that the
       project writes. The characterisation reports both cards, and the hand
       sizing chooses the varactor's L from the RF card.
     - ``tests/test_rf_card.py`` reads every built netlist and the committed
       views, with cases of one device left on the default card that must be
       found. ``make char`` writes the table of both cards in *QVCO*,
       *Device models at 5 GHz*, and signoff's rebuilt check holds it in
       every CI run. The hand sizing chose L = 0.26 um from the RF card
       (case S2).

Found in the hand sizing
------------------------

Cases that the hand sizing found on the kit's models. Their figures come from
``make sizing`` on the committed parameters (*QVCO*, *Hand sizing*).

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With VB fixed at VSS, the source-gate voltages of Msw and M1 together
       spread by about 0.37 V over the corners, so M1 sits in deep triode at
       tt (about 10 mV across it) and the outputs at 0.7 to 0.85 V. The
       varactor's gate then stays above its channel for most of VTUNE 0 to
       1.2 V. Its C-V ratio at L = 0.5 um falls to 2.4 at tt and 1.6 at
       ff_cold (probe runs of the C-V at those gate levels), which by a hand
       estimate gives a tuning range near 7 % at ff_cold.
     - blocks tuning
     - VB follows the centre tap less a level shift, so that M1 stays in
       saturation and the outputs sit at 0.19 V (ss_hot) to 0.38 V
       (ff_cold). The change was reviewed (*Review of the change*).
     - The sizing's corner table and its tuning checks, which pass at every
       corner (``tests/test_sizing.py``).
   * - S2
     - On the RF card the varactor's Q dips where its C-V turns: least Q 6.1
       at L = 0.26 um, 2.3 at 0.5 um and 1.5 at 1 um. The tank resistance
       then varies 2.5, 3.3 and 3.9 times over VTUNE, so no tail current
       keeps the single-ended peak within 0.25 to 0.45 V, and the loop gain
       falls where the resistance is least.
     - degrades amplitude and start-up
     - L = 0.26 um, the length of least spread, replaces the plan's 0.5 um
       or more. The tail current is then raised above the one that centres
       the peak until the start-up estimate at ss_hot is under 12 ns at every
       VTUNE, bounded by the varactor's gate voltage of 1.63 V. The peak is
       then 0.28 to 0.70 V and the least loop gain 1.6 at ss_hot.
     - The sizing's amplitude and start-up checks over every VTUNE point
       (``tests/test_sizing.py``), with the largest peak and the loop gain
       as listed misses. The tran bench will measure swing and start-up.
   * - S3
     - The kit draws a length offset of 2 nm once per instance. With Msw and
       M1 as two instances each, it moves the capacitance at x by about
       0.4 %, which shifts a tank by about 0.9 fF (sigma). At a lock time
       constant of 3 ns the worst of 30 static phase errors is then 9 to
       15 deg at VTUNE 0, 0.6 and 1.2 V, against the 1.5 deg budget.
     - blocks quadrature Monte Carlo
     - None yet. Splitting Msw and M1 into instances of 2 fingers brings the
       budget to 3.6 to 6.1 deg, and single-finger varactors on top to 3.3
       to 4.1 deg. Both need more diffusion capacitance at x than the tank
       takes and a new arrangement of the switch pair. The schematic must
       measure the lock time constant, which has to reach about 1 ns.
     - The budget's three attempts in the sizing table, and listed misses of
       ``tests/test_sizing.py``. The QVCO's Monte Carlo rows decide.
   * - S4
     - At the cold crossing (ss, -40 C, 1.14 V) the stack needs VB at
       -0.07 V. Wider devices would lower the source-gate voltages, but they
       add capacitance at x that C2 cannot absorb (case 8).
     - blocks operation at the cold crossing
     - None within the tank. The extraction does not start there
       (``study:crossings``).
     - A listed miss of ``tests/test_sizing.py`` with this figure.

Review of the change
--------------------

The changes of the hand sizing (the bias of M1 to M4 from the centre tap,
the varactor length of 0.26 um and the sizes) were reviewed once by a
reviewer who saw only the specification, the plan, the lead paper and a
description of the change, with the sizes of a first sizing (tail current
0.874 mA per core). The reviewer rebuilt the sized core in small ngspice
runs on the kit's RF card. Those decks had no extraction, no well or spiral
capacitance, so their frequencies sat about 9 % high and their coupling and
start-up figures are optimistic.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A two-core schematic at tt without mismatch locked with a time
       constant of about 22 ns at VTUNE 0, about 3 ns at 0.8 V and 50 ns or
       more at 1.2 V, where the phase was still 8 to 22 deg off after 100 ns
       and its sign depended on the start phase. With the outputs at 0.27 V
       the varactor's gate-to-well capacitance at VTUNE 1.2 V is 10 fF,
       against 34 fF with the gate at 0.8 V.
     - blocks the quadrature rows
     - Not fixed here, because the lock time constant is measured in the
       schematic. The reviewer proposed a lock time constant measured from a
       two-core run in the sizing, the C1 and C2 assignment with an Av of 3
       to 4, and L of 0.5 um or more. The sizing keeps 0.26 um because the
       core's mismatch dominates its budget (case S3) and the longer lengths
       lose more tank resistance.
     - ``cell:qvco``: the schematic measures the lock time constant at every
       VTUNE and corner, from two opposite start phases.
   * - R2
     - The outputs' DC level is each core's own VDD - Vsg(Msw) - Vsg(M1) +
       shift, and the varactor reads it as a shift of VTUNE. Its
       core-to-core sigma was 1.98 mV in 200 samples, and 2 mV moves one
       core by 895 ppm at VTUNE 0.8 V, where the tuning is steepest, against
       89 and 53 ppm at 0.6 and 1.2 V.
     - degrades quadrature between the points that CI runs
     - The sizing's budget now moves each core sample's varactor by the
       sample's output level, and evaluates every VTUNE point. Its worst,
       17.5 deg, lies at VTUNE 0.7 V. Biasing the varactor gates apart from
       the stack (through MIM capacitors from one shared reference) is left
       to the schematic.
     - ``tests/test_sizing.py``, the check of the worst over VTUNE (a listed
       miss).
   * - R3
     - The RF card's resistances grow with the size of one instance. One
       instance of 120 um in 60 fingers reads a Q of 4.5, 2.4 and 2.9 at
       VTUNE 0, 0.75 and 1.2 V, against 19.9, 6.0 and 19.7 for 15 instances
       of 4 fingers, and a core with the single instance did not start at
       VTUNE 1.2 V.
     - blocks the extracted benches if the array is merged
     - The varactor array is drawn and netlisted as separate instances. The
       project's extraction must keep them apart, without merging parallel
       devices.
     - ``tests/test_primitives.py::test_varactor_is_split_into_instances``
       for the schematic. The extraction's check is for ``cell:qvco``.
   * - R4
     - The least Q of the varactor moves with the outputs' level, to about
       VTUNE 0.65 V at ss_hot and 0.8 V at ff_cold. At ss_hot the first
       sizing's core took 38 ns to start at VTUNE 0.7 V, between the points
       of the start-up row. With EN low the centre tap rests at 0.71 V and
       needs 3 to 4 ns to reach its bias.
     - blocks start-up between the specified points
     - The sizing checks loop gain and start-up at every VTUNE point and
       raises the tail current until the start-up estimate at ss_hot is
       under 12 ns everywhere (11.7 ns at VTUNE 0.7 V, with 1.16 mA per
       core). Holding the centre tap near its level while EN is low is left
       to the schematic.
     - ``tests/test_sizing.py``, the longest start-up estimate over VTUNE.
       The tran bench will measure start-up at the VTUNE of least Q.
   * - R5
     - At the cold crossing the centre tap rested at 0.045 V, the tail gave
       about half its current, and the core did not start at VTUNE 0.6 V,
       while it started at 0 and 1.2 V.
     - blocks operation at the cold crossing
     - Listed with case S4. Sizing Mt and Men for 0.1 V at the tail current
       is left to the schematic.
     - ``study:crossings``, with VTUNE in 0.1 V steps.
   * - R6
     - One core ran 50 ns in 37 to 45 s at a 2 ps step, and the two-core
       QVCO 100 ns in 193 to 205 s, on the schematic. A run at VTUNE 1.2 V
       with a lock time constant of 50 ns needs about 300 ns.
     - blocks the CI time budget
     - Not fixed here. The run budget is set from the first timed run of the
       extracted QVCO, as the plan requires.
     - ``cell:qvco`` and design review case 10.

Found in the first schematic
----------------------------

Cases that the first schematic of the whole QVCO showed (*QVCO schematic*).
Their figures come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With the enable switch below the tail source, the tail's source
       floats up to 0.43 V while EN is low. At the EN edge it falls to 0 V
       and the tail's gate-source capacitance pulls the mirror gate from
       0.33 to 0.14 V. Only the 50 uA reference recharges the 4 pF of the
       two tails, so the gate takes about 20 ns to recover and the core
       starts 28 ns after EN at tt and VTUNE 1.2 V (an 80 ns ngspice run of
       the first schematic, made while writing the netlist).
     - blocks start-up
     - The enable switch sits above the tail source, between the centre tap
       and the tail's drain, so the tail's gate charge hardly moves at the
       edge. The core then starts 3.8 to 11.1 ns after EN (signoff run of
       963c4ee). The change was reviewed (*Review of the schematic*).
     - ``startup_time`` in every signoff run, and
       ``tests/test_qvco_schematic.py::test_enable_switch_sits_between_the_centre_tap_and_the_tail_source``.
   * - F2
     - The lock time constant of the coupled pair is 4 to 21 ns at tt and
       ff_cold, 13 and 37 ns at ss_hot and VTUNE 0 and 0.6 V, and about 80 ns
       at ss_hot and 1.2 V, against the sizing's target of 3 ns. The coupling factor
       of the drawn assignment is 0.07 at VTUNE 0 and 0.6 V and 0.026 at
       1.2 V, with Av of 1.45. A window of the tran bench is refused wherever
       the phase has not settled, and the Monte Carlo spread is far beyond
       the 2 deg limit.
     - blocks quadrature
     - None yet. Three attempts to raise the coupling through Av are
       recorded: C1 : C2' of 1 : 2 (Av near 3) and 1 : 3 (Av near 4) with
       the series capacitance kept, and the swapped assignment. With 1 : 2
       the core does not start at VTUNE 1.2 V, with 1 : 3 it does not start
       at 0.6 or 1.2 V (50 ns runs at tt, made while writing the schematic),
       and the swapped one does not oscillate (coupling study), because the
       swing at x, which drives the switches, falls with Av. Raising Av needs
       more switch transconductance, which the sizing must find.
     - The lock study and the coupling study (``make study``), and the
       quadrature rows of every signoff run.
   * - F3
     - The schematic runs 7 to 9 % above the sizing's band (5.23 to
       6.21 GHz at tt against 4.89 to 5.69 GHz), so the low band edge
       (stretch) is missed. The schematic has no spiral or wiring capacitance
       (85 fF per output in the sizing). With them taken out of the sizing's
       model, its frequencies lie 2 to 3 % under the schematic's. The review
       found the centre tap at 0.40 to 0.61 V in oscillation, not at the DC
       level of 0.2 to 0.27 V that the sizing's varactor curve assumes.
     - degrades the band (stretch rows)
     - None yet. The sizing must take the varactor bias from the oscillating
       operating point. The extracted netlist will carry the spiral and
       wiring capacitance.
     - ``band_low_edge`` and ``band_high_edge`` in every signoff run, and
       ``tests/test_sizing.py::test_the_estimates_match_the_first_schematic_run``.
   * - F4
     - At VTUNE 1.2 V both phase orders are stable. The lock study's two
       starts end with Q lagging I at tt and ff_cold, the tran bench's single
       kick into the I tank ends with Q leading at ff_cold, and the five
       Monte Carlo samples measured at tt end with Q lagging. At VTUNE 0 and
       0.6 V every run ends with Q leading.
     - fails phase_order (stretch)
     - None yet. The equations of the lead paper allow both 90 and 270 deg,
       and nothing in the design selects one where the coupling is weak.
     - ``phase_order`` in every signoff run, and the lock study.
   * - F5
     - One 80 ns tran run takes about 115 s of one core (*QVCO schematic*,
       *Runs*), because the 60 varactor instances on the RF card set the
       cost of each time step. Merging each array into one instance ran 3.6
       times faster but moved the frequency by 3 % and the phase by 12 deg
       (two 30 ns runs at tt and VTUNE 0 V, made while writing the benches),
       because the card's well and gate resistances are per instance. The CI run holds about 120 tran
       runs.
     - blocks the CI budget on two cores
     - None within the design. The instances stay as drawn. The run length is
       80 ns, enough for a lock time constant near 10 ns but not for the
       slowest points, whose windows are refused.
     - The wall time of the spec group in every signoff run.
   * - F6
     - signoff voids every figure of a run whose post script exits non-zero
       or prints an error line, so a refused quadrature figure also dropped
       the swing, current and start-up of the same run.
     - hides figures
     - The post script leaves out a figure that it cannot decide, prints the
       reason as a refused line and exits non-zero only where it decides no
       figure. A left-out figure fails its row as not measured.
     - ``tests/test_measure.py::test_cli_refused_phase_leaves_out_only_the_phase_figures``.

Review of the schematic
-----------------------

The changes of the first schematic (the enable switch above the tail source,
the sizes of the bias and enable parts, the devices on the RF card, the
spiral model and the benches) were reviewed once by a reviewer who saw only
the specification, the plan, the lead paper and a description of the two
changes. The reviewer rebuilt the schematic in small ngspice runs, which gave
the same frequency, swing and current as the project's.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7
     - The lock time constant is 11 ns at tt and VTUNE 0 V, 18 ns at 0.6 V
       and about 250 ns at ss_hot and 1.2 V. A tank offset of only 0.1 fF
       leaves 4.2 deg of static error at tt and 1.2 V.
     - blocks quadrature Monte Carlo
     - As F2. The reviewer proposes to keep part of the varactor's bulk
       coupling out of inversion at the top of the range and to buy start-up
       with transconductance rather than with C2.
     - As F2.
   * - R8
     - At ss_hot and VTUNE 1.2 V the phase settles with two time constants,
       4 deg within 14 ns and then about 250 ns. A time constant fitted over
       the whole track of the run sees only the first, so a window 3.8 deg
       from its final phase was accepted. On a synthetic track of this shape
       the measurement accepted 1.36 deg, which would have met the limit.
     - false figures
     - The lock time constant is now fitted over the latter half of the
       moving part of the track, which the slow mode dominates, and that
       window is refused.
     - ``tests/test_measure.py::test_a_lock_with_a_slow_second_mode_is_refused``.
   * - R9
     - The RF card depends on how fingers are grouped into instances: one
       varactor instance of 60 fingers reads 113 to 372 fF at Q 4.5 to 2.2,
       15 of 4 read 168 to 448 fF at Q 17 to 6.3, and with one instance the
       core does not start at tt and 1.2 V.
     - blocks start-up and tuning after extraction
     - The extraction must keep every RF device as its drawn instances, with
       no merging of parallel devices (``cell:qvco`` in the pending list).
     - A comparison of each device group's admittance between the schematic
       and the extracted netlist, with the project's extraction.
   * - R10
     - By the plan's rule (start-up, five lock time constants and the window)
       the run would need 75 ns at tt and VTUNE 0 V, 110 ns at 0.6 V and
       over a microsecond at ss_hot and 1.2 V, while one run costs about
       28 s per 50 ns.
     - blocks the CI budget
     - As F5. The run length stays at 80 ns and the windows of slower points
       are refused. Starting the Monte Carlo runs from the settled nominal
       state is not done.
     - As F5.
   * - R11
     - In the first tune step of 15 ns at VTUNE 0 V, I and Q differ by
       0.075 % (tt), 0.089 % (ss_hot) and 0.058 % (ff_cold) against the
       0.1 % limit, because the phase is still pulling in.
     - threatens tuning_range
     - The first step lasts 30 ns.
     - ``tuning_range`` in every signoff run.
   * - R12
     - At the cold crossing the centre tap sits at 0.041 V, the tail carries
       0.52 mA (1.07 mA at tt), the core reaches 90 % of its envelope 33 ns
       after EN, and Q lags I.
     - blocks start-up at the cold crossing
     - None yet. It is case S4 seen in the schematic. The extraction does
       not start there (``study:crossings``).
     - ``make crossings`` (``study:crossings`` in the pending list).

Review after the schematic
--------------------------

Cases 18 to 24 of *Design review of the QVCO plan* came from the review of
the first schematic and of the revised plan. The runs named here are those of
the three design attempts (``doc/attempts/``) and of the scratch runs made
while changing the bias network.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - The bulk coupling passes through zero inside the tuning range, where
       the lock time constant diverges and the pair is bistable or settles
       off quadrature. Its static error is tens of degrees per percent of
       tank offset, so the Monte Carlo quadrature row is out of reach.
     - blocks quadrature Monte Carlo
     - None within the topology. Three design attempts are recorded with
       their full schematic runs, the best is kept, and the Monte Carlo row
       stays unmet with its best figure.
     - The lock study of each attempt and the records
       ``doc/attempts/quadrature_1.rst`` to ``quadrature_3.rst``.
   * - 19
     - The CI run of 54957fe took about 140 minutes on two cores, with 80 ns
       tran runs of about 115 s.
     - blocks CI
     - Runs of 25 ns with a seeded start and a settling fit, the bias network
       that settles within start-up (Q1), and a tune run of 52 ns. The
       timed run of 282aef9 took 47.6 minutes, so the tran runs were cut to
       22 ns at ss_hot and 20 ns elsewhere, from the envelope's settling
       (*QVCO schematic*, *Benches*). The timed run of ca78678 took 41.0
       minutes.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, recorded in
       *QVCO schematic*, *CI*.
   * - 20
     - A Q kick a quarter period after I starts Q on the unstable point, and a
       seed at exactly 90 deg passes a pair with no restoring force.
     - corrupts quadrature
     - The Q kick is inverted and delayed by (180 - 80) / 360 of a period,
       from a fit of the frequency over VTUNE, so Q starts 80 deg ahead.
     - ``tests/test_measure.py`` (a flat track at 80 deg reads 10 deg, one at
       90.2 deg reads 0.2 deg, a track leaving its seed reads 90 deg) and the
       kick tests of ``tests/test_lock.py``.
   * - 21
     - A 30 ns run ends before the amplitude settles, and a failed window
       voided every figure of the run.
     - voids figures
     - The mirror settles within 16 ns (Q1), the amplitude figures come from
       the last 32 cycles, and an unsettled envelope leaves out only those
       figures.
     - ``tests/test_measure.py`` envelope cases at 0.9 % and 1.1 %, and the
       nominal runs of each attempt.
   * - 22
     - A refused Monte Carlo sample left an out-of-reach row unmeasured.
     - voids a row
     - A phase that cannot be decided from a readable waveform prints 90 deg
       with its reason, and q_leads_i 0.
     - ``tests/test_measure.py::test_cli_refused_phase_prints_90_deg_and_the_other_figures``.
   * - 23
     - The in_phase_coupling fault aims at the nominal quadrature row, which
       the chosen point misses where it cannot be decided in the run (20 ns,
       22 ns at ss_hot).
     - fault not shown caught
     - The fault stayed pending until the row passed. With the nominal runs
       that go on until the phase is decided (case 28) the schematic meets
       the row, and the fault is shown caught.
     - The faults check of every signoff run, first caught in the timed CI
       run of 4c41f8e.
   * - 24
     - The CI tally missed the supply row's own points and the fault runs.
     - blocks CI
     - The tally is 18 nominal tran runs (9 at 1.2 V for the supply row), 90
       Monte Carlo runs, 9 runs of the fault and 3 tune runs, timed on two
       cores.
     - As 19.

Found in the quadrature work
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - At the EN edge the tails' drains step up by about 0.3 V and their
       gate-drain capacitance kicks the shared mirror gate up by about 30 mV,
       which only the 50 uA reference pulls back, with a time constant of 10
       to 20 ns. The supply current fell from 7.3 to 5.1 mA over 40 ns (a
       scratch run at tt, VTUNE 0.6 V), so no amplitude figure settled in 30
       ns.
     - voids figures
     - Source-follower-buffered mirror (MF, MSF, RREF, CIB). CIB is 12 um, so
       IBIAS settles by 16 ns without ringing at tt, ss_hot and ff_cold
       (scratch runs of 25 ns).
     - The supply current and swing of every nominal run of the attempts.
   * - Q2
     - The sizing's headroom rule gives a level shift of 0.225 V at 1.1 mA
       a side. With it 25 of 30 Monte Carlo runs at VTUNE 0 V and the
       nominal runs at ff_cold stopped with "timestep too small" at reltol
       3e-3. reltol 2e-3 finished them at 1.8 times the cost and still
       stopped one tune run.
     - voids runs
     - The drawn shift is 0.071 V, given in the parameter file, with which 36
       of 36 runs at VTUNE 0 V finished. The sizing prints the rule's value
       beside it and runs its own quiescent checks at the rule's value,
       because its quiescent core latches at 0.071 V.
     - The runs of each attempt. The sizing's checks describing another shift
       than the drawn one is R14.
   * - Q3
     - The RF card's capacitance and Q depend on the fingers of an instance:
       120 um of varactor reads 169 fF as 15 instances of 4 fingers and
       151 fF as 6 of 10 at VTUNE 0 V (AC at 5.5 GHz), and 6 of 10 have Q 13
       against 21 by the hand formula at 1.2 V.
     - degrades the tank
     - The varactor stays at 15 instances of 4 fingers, although fewer
       instances would have cut the run time by about half.
     - ``tests/test_characterise.py::test_rf_q_at_the_top_of_the_range_follows_the_channel_resistance``.
   * - Q4
     - At tt and VTUNE 0.6 V the phase crosses 90 deg and then drifts 0.3 deg
       in a slow mode. A fit stopped at 20 ns decides 89.92 deg with an
       uncertainty of 0.18 deg, 0.40 deg from the end of a 150 ns run.
     - false figure, within the limit
     - None. The bench now stops at 20 ns at tt, where this track's fit is
       decided wrongly. The slow mode came from the 36 um CIB (R13); the
       150 ns tracks of the kept design (12 um CIB) show none, and its 20 ns
       fit holds the end at 0.6 V and is refused at 1.2 V.
     - ``tests/test_track.py``, with the 150 ns tracks at VTUNE 0.6 and 1.2 V
       of both designs and this 20 ns case as a listed miss.
   * - Q5
     - A shunt of 1.5 kOhm across each tank, to halve Q and with it the
       static error per percent, slowed the lock to 23 ns at tt and VTUNE 0 V
       and doubled the error of two Monte Carlo samples (6.5 deg against
       3 deg), because the bulk coupling falls with the swing.
     - none, not used
     - Not adopted.
     - Scratch runs of the design before the final mirror sizes, not
       committed.

Review of the bias network and the benches
------------------------------------------

The buffered mirror, the wells that track VTUNE, the tail from the supply
budget, the drawn level shift and the new benches were reviewed once, at
commit a988b7f, by a reviewer who saw only the issue, the specification, the
plan and its review, and the changed files. Its runs were scratch runs of
the built schematic at the kit's corners.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - The phase has a slow second mode that follows IBIAS as it settles
       through the pole of a 36 um CIB, so the 25 ns run refuses points that
       lock: tt at 0.6 V read 89.71 deg uncertain by 0.30 deg, and 90.33 deg
       at 60 ns.
     - blocks quadrature
     - CIB is 12 um (Q1).
     - The nominal runs of each attempt.
   * - R14
     - The level shift is drawn at 0.071 V while the sizing's checks run at
       0.225 V. At the cold crossing the centre tap sits at 0.038 V, the tail
       carries 0.71 mA and start-up at VTUNE 1.2 V takes 15.0 ns (8.2 ns at
       0.225 V).
     - degrades margin
     - None yet (Q2). The extraction does not start there
       (``study:crossings``).
     - ``make crossings`` (``study:crossings`` in the pending list).
   * - R15
     - At VTUNE 0 V the coupling wells swing down to 0.670 V at tt and 0.651 V
       at ss_hot, about 0.5 V below VDD against the plan's 0.3 V, and each
       switch's source forward-biases its well by 4.9 uA at 125 C. The
       vertical PNP into the substrate is not modelled.
     - degrades margin
     - Attempt 3 holds the wells 0.15 V below VDD at VTUNE 0 V instead of
       0.3 V. The kept point and its wells' extremes are in the records.
     - ``well_*_below_vdd_v`` of the tran runs of each attempt.
   * - R16
     - The sizing's estimates were compared only with the record of the
       design before the buffered mirror.
     - corrupts a figure
     - A new first-run record from the signoff run of 28b98fc, whose
       schematic is attempt 1's.
     - ``tests/test_sizing.py`` first-run comparison: frequency, tuning
       range and supply current within 10 %, the peak and the lock time
       constant listed misses.
   * - R17
     - The tails carried 7.6 uA a finger at the quiescent point and about
       8.8 uA in oscillation, not 10 uA, because RREF (7.2 kOhm) left the
       reference's drain at 0.49 V against 0.34 V on the tails.
     - corrupts the current
     - RREF is 10 kOhm.
     - The supply current of the nominal runs.
   * - R18
     - IBIAS sits at 0.85 V at tt and 1.03 V at the cold crossing, VTUNE sinks
       61 uA at 0 V, and with EN low the block draws 0.43 mA, 0.35 mA of it
       in the follower. The plan's port table does not say so.
     - degrades the interface
     - The port table of *QVCO schematic* states them.
     - None; stated figures of the reviewer's operating points.
   * - R19
     - A strongly pulled beat puts the Q crossings 0.11 periods off a line,
       and the post script then failed the run with no figure.
     - voids a run
     - A Q whose crossings leave a line, with a readable I, prints 90 deg as
       a beat.
     - ``tests/test_measure.py::test_a_beat_whose_q_crossings_leave_a_line_prints_90_deg``.

Fourth review
-------------

Cases 25 to 29 of *Design review of the QVCO plan* came from a fresh reading
of the revised plan: the floorplan of the spirals, the nominal row at the top
of the range, phase noise and the budgets. The review also named the
Monte Carlo quadrature row out of reach in the locked specification, after
the three recorded attempts.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - A figure eight of two 1 nH halves cancels the mutual inductance of
       the rings, but each tank's current returns through C1, C2 and the
       varactors via VSS and VTUNE. A return conductor 15 um off the
       diagonal connection gives k of 1.8e-4 between the cores, and 30 um
       gives 7.1e-4.
     - blocks quadrature
     - The layout (*QVCO layout*) routes each core's VSS and VTUNE return
       under its own connection, and ``routedtank.mutual`` computes k from
       closed loops of rings, leads, connection and return, which goes into
       the bench decks as K elements.
     - ``tests/test_mutual.py``: rings alone cancel, the closed loop with the
       return on and 30 um off the connection, and one term against a
       second calculation. The residual k with its run is in *QVCO*,
       Coupling of the figure-eight tanks.
   * - 26
     - The two diagonal connections cross, so one core alone drops to
       TopMetal1 there, which adds 0.5 to 1.3 pH and about 0.16 Ohm to one
       tank.
     - blocks quadrature
     - In the plan's floorplan: a dummy underpass of the same length and via
       count on the other connection, both under the router's equal-via
       rule, and the cores a matched group.
     - ``tests/test_qvco_layout.py``: the drawn block passes the geometric
       check, and the same layout with core 2's dummy underpass removed
       fails it on its TopVia2 count.
   * - 27
     - A pair still settling from the 10 deg seed has a Q-to-I frequency
       difference of up to 0.011 % at 18 ns after the kick, which a raw
       0.01 % test would read as unlocked.
     - false refusal
     - None needed. The measurement takes the fitted settling rate off the
       difference before it compares I and Q. A steady drift of 0.02 % is
       refused as uncertain, and as leaving where Q falls back, but not
       read as unlocked, because the fit takes the drift for an approach
       with tau at its bound of three spans.
     - ``tests/test_measure.py``: tau of 20 ns ending 1.5 deg off, in both
       senses, is not read as unlocked; the 0.02 % drift in both senses is
       refused, and its reading as unlocked is a listed miss.
   * - 28
     - The fit decides the phase from the seed only about 3.9 lock time
       constants after the kick, about 50 ns at tt, so every point at VTUNE
       1.2 V printed 90 deg in runs of 20 and 22 ns.
     - blocks quadrature
     - The tran bench is a command (``routedtank/tran.py``) that reads
       signoff's seed. A Monte Carlo sample stops at the shortest length. A
       nominal run halts every 10 ns and stops where the measurement decides
       the phase, or finds that a longer run cannot, at 300 ns at the latest.
     - ``tests/test_tran.py``, the stop rule on the long tracks at VTUNE
       1.2 V in ``tests/test_track.py``, and the nominal row in every signoff
       run (*QVCO schematic*, *Runs*).
   * - 29
     - The lock biases a phase-noise figure read from one output's timing by
       up to 3 dB at short lags.
     - false figure
     - In the plan: the diffusion is read from the pair's common phase, and
       the method is checked on one LC tank against its closed form first.
     - Not yet run. The pnoise bench is not written (``study:noise_method``).

Found in the fourth review's fix
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The plan put the lock time constant at ss_hot and VTUNE 1.2 V near
       23 ns and its decision near 100 ns. From the bench's seed it is 50 to
       150 ns, and the phase still wanders by about 0.4 deg with a period
       near 150 ns after 300 ns. Cut at the bench's 10 ns steps the fit
       decides the phase only at 190, 200 and 300 ns, so a fixed length would
       decide it by chance.
     - blocks quadrature, costs CI time
     - A nominal run stops at the first step at which the fit decides, at
       190 ns at ss_hot. On the track the stopped figure lies 0.22 deg from
       the end of the 300 ns run, 0.02 deg beyond the stopped fit's
       uncertainty, and a scratch ``signoff sim`` of the bench stopped there
       with 0.28 deg of quadrature error. Moving the coupling's null above
       1.2 V remains the design route.
     - ``tests/cases/track_a1_ss_hot_1v2.txt`` (300 ns) in
       ``tests/test_track.py``, with the miss listed.
   * - N2
     - ngspice keeps every internal vector of the kit's devices, about
       20 MB of memory a nanosecond of the QVCO. A scratch run at ss_hot
       held 2 GB at about 100 ns, so a run of 300 ns would hold about 6 GB.
     - voids runs on a small machine
     - The bench saves only the vectors of the columns that it writes. The
       figures of a run at tt and VTUNE 1.2 V are unchanged by it.
     - ``tests/test_tran.py`` (the save list and its outputs).
   * - N3
     - The timed CI run of 4c41f8e took 49.3 minutes on two cores, within
       the 60-minute limit but over the plan's 45-minute budget. The nominal
       runs at VTUNE 1.2 V take 40 to 190 ns and come last in signoff's
       order.
     - exceeds the CI budget
     - The Monte Carlo samples stop at 18 ns instead of 20 ns, from the
       settling of their amplitude. The supply row's own points and signoff's
       second run of the tt points still go on (case T5). The additions still
       to come in the plan's tally (the extracted QVCO, its faults, pnoise
       and the mixer) cannot fit in 45 minutes without a change of the plan.
     - The timed CI run (*QVCO schematic*, *CI*).

Review of the tran bench
------------------------

The tran bench of case 28 was reviewed once, at commit 08e581a, by a
reviewer who saw only the specification, the plan and its review, and the
changed files. Its runs were ``signoff sim`` of the schematic with and
without the in_phase_coupling fault, the stop rule on the committed tracks,
and toy decks.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Stopping at the first decided step under-reads a slow approach. The
       ss_hot track at VTUNE 1.2 V still rises by about 0.007 deg/ns at its
       190 ns stop, where the fit reads 89.69 deg, 0.22 deg short of the end
       at 300 ns. Shifted 2.2 deg beyond 90 deg, the same track reads 1.89
       deg at that stop and ends at 2.10 deg.
     - degrades margin
     - None yet. A design that settles within about 0.3 deg beyond the
       limit, on the far side from the seed, would pass. The kept design
       reads 0.68, 0.28 and 0.08 deg at VTUNE 1.2 V.
     - ``tests/test_track.py``, the shifted track as a listed miss.
   * - T2
     - At ss_hot and VTUNE 1.2 V the phase is decided only from 190 of the
       300 ns. The same track slowed by 1.3 and 1.6 is decided first at 250
       and 300 ns, so a lock slowed by extraction may leave the nominal row
       undecided.
     - blocks quadrature once extracted
     - None in the bench. Moving the coupling's null above 1.2 V is the
       design route (``cell:qvco``).
     - ``tests/test_track.py`` (the track slowed by 30 %).
   * - T3
     - ngspice saves a node that does not exist without a word, and fails
       only when the column is written. Once the QVCO is extracted, an inner
       net that loses its schematic name would void every tran run after
       its full length.
     - voids runs
     - The bench checks that the QVCO's subcircuit holds every inner net
       that it probes, and fails before ngspice starts.
     - ``tests/test_tran.py``. The extracted names remain to be mapped
       (``cell:qvco``).
   * - T4
     - With the in_phase_coupling fault at tt and VTUNE 0.6 V the pair
       starts near anti-phase, swings through -90 deg near 85 ns and is
       still undecided at 300 ns, neither leaving nor beating, so the fault
       check would spend a whole 300 ns run.
     - costs CI time
     - A nominal run also stops where the window's phase lies more than
       20 deg from +90 deg, twice the seed's offset. With it every point
       of the fault stops at its first step and prints 90 deg.
     - ``tests/test_tran.py`` (69.5 and 110.5 deg stop, 70.5 and 109.5 deg
       go on), and the fault in every signoff run.
   * - T5
     - The supply row's own points at VDD 1.2 V (ss_hot and ff_cold) run on
       until their phase is decided, 90 and 50 ns, although only their
       current is judged.
     - costs CI time
     - None. The bench's stop depends on its conditions and what the run
       shows, not on which row asks.
     - The timed CI run (*QVCO schematic*, *CI*).
   * - T6
     - A halt restarts ngspice's integration. Against one 50 ns run at tt
       and VTUNE 1.2 V, a run halted at 20, 30 and 40 ns differs by at most
       0.028 deg of phase, 89.320 against 89.300 deg settled.
     - none
     - None.
     - ``tests/test_tran.py`` (a run in steps against one run of a toy deck).

Review of the drawn floorplan
-----------------------------

The whole QVCO was drawn on the plan's figure eight turned by 45 degrees
(*QVCO layout*), with every device of a core on its own axis. One fresh
reviewer read the requirements of the layout, the plan, the locked
specification and *QVCO layout*, and nothing else. Cases F1 to F10 are its
findings. In the timed CI run of 0750be3 the tran run of the extraction at
tt and VTUNE 0 V settles at 98.9 deg, and an 80 ns run of the same deck at
a 5 ps step at 99.9 deg, against 91.0 deg on the schematic (*QVCO layout*,
Extraction), which makes cases F1, F2, F4 and F5 the first to close. The
closing of the rows on the extraction belongs to the next piece
of work, so none of these is fixed in the layout yet unless its row says
so.

.. list-table::
   :header-rows: 1
   :widths: 3 33 10 29 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Core 1's 10 um jog lies on the crossing on TopMetal1, under core 2's
       TopMetal2 and over its return, so it sits inside core 2's loop: an
       estimated 2 to 4 pH, k of 1e-3 to 2e-3. The dummy underpass balances
       only the self inductance and the TopVia2 count, so the route pair
       passes.
     - blocks quadrature
     - Not done yet: cross the two connections straight at right angles and
       put each core's jog on its own axis at sigma-image points, with the
       loop model at the drawn heights.
     - The extracted run above; ``routedtank.mutual`` models the jog at
       TopMetal1 height but not the shared metal at the crossing.
   * - F2
     - The VSS, VDD and VTUNE rings join the outer ends of both sides of a
       core, so part of the tank's return flows 150 to 180 um off its axis.
       VDD has no path under the connection, although the switches'
       differential current returns through it.
     - blocks quadrature
     - Not done yet: open the rings at their corners on the diagonals, and
       run VDD under the connection with VSS and VTUNE.
     - None yet.
   * - F3
     - The plan still names one inductor3 per core.
     - none in the design
     - The netlist has two inductor2 halves per core with the tail between
       them, each carrying half of the drawn connection's inductance in its
       model (lext, rext), and signoff's LVS passes on them. The plan's text
       is the planner's to change.
     - ``signoff run --only lvs`` on the working tree of this change, 12 of
       12 items.
   * - F4
     - Along each column the tank current runs in the OUT, VTUNE, VSS and
       VDD spines at the column's edges, 30 to 40 um off the axis, on
       opposite sides above and below the centre. A filament estimate of
       that path gives k of about 3.7e-3. The tap sits 58 um from the
       connection's midpoint.
     - blocks quadrature
     - Not done yet: a return strap along the axis under the connection
       through each column, with every row's VSS, VTUNE and VDD dropped
       onto it, and the loop model on the drawn spines.
     - None yet; the estimate is not product code.
   * - F5
     - Nets a and b and nets c and d differ in their changeover and
       crossings, so their capacitance may differ. The extraction gives
       174.4 fF on a and b and 173.9 fF on c and d, and the drain nodes
       differ by up to 0.6 fF between the cores.
     - degrades quadrature
     - Not done yet: a matching changeover for the other core, and a
       comparison of the extracted capacitance of every sigma pair against
       a tolerance from the 0.1 fF figure.
     - The extraction of this change (``build/pex/qvco.spice``).
   * - F6
     - A return 8 to 9 um below the spirals' plane links the other core's
       field like a lateral offset of that depth, which a planar model
       misses.
     - degrades quadrature
     - ``routedtank.mutual`` places every filament at its drawn height
       (TopMetal1, TopMetal2 and the return between Metal2 and Metal5).
     - ``tests/test_mutual.py``.
   * - F7
     - The geometric check leaves out Metal2, Metal3 and Metal5 and excepts
       the drain-ring corners, two well pairs and the bias block besides
       the crossing. VB1 (Metal5) and VB2 (Metal3) differ between the
       cores.
     - false pass
     - Not done yet: VB1 and VB2 on one metal as sigma images, the well
       pairs placed as images, and every metal checked with the crossing as
       the only exception. The check prints every except box with its
       area meanwhile.
     - ``tests/test_qvco_layout.py`` (the 12 boxes).
   * - F8
     - The wells of M1 to M4 on x+ and x- get no well-to-substrate
       capacitance in the extraction, which adds it on coupling nets only.
     - false pass
     - Not done yet: the junction on every n-well from its drawn area and
       perimeter.
     - None yet.
   * - F9
     - VDD, VSS and VTUNE are labelled at the joins near the centre, and
       the four outputs leave on four sides of the block.
     - false pass of a later route
     - Not done yet: supply and VTUNE pins at the block edge, and I and Q
       out as sigma-image pairs to one corner.
     - None yet; the block has no LEF view.
   * - F10
     - The IR drop was not stated.
     - minor
     - A DC solve of the extraction at tt, EN high: 3.93 mA from VDD, the
       lowest VDD node 18.4 mV below the pin and the highest VSS node
       11.5 mV above ground (*QVCO layout*, Supply).
     - The DC solve of ``build/pex/qvco.spice`` of 0750be3.
   * - F11
     - Found by the runs of this change: the tank's wiring in the sides
       (0.8 um Metal2 tracks, 2 um Metal4 spines and their via pads) puts
       enough series resistance in the path of C1, the varactors and M1 to
       M4 that the extracted block starts in 65.3 ns at tt and VTUNE 0.6 V,
       and at tt at 1.2 V and at ss_hot from 0.6 V it does not start within
       the timed CI run of 0750be3. With every wire resistor of the
       extraction cut to 1 %, a 20 ns run at tt and VTUNE 0 V swings
       3061 mVpp and starts in 4.8 ns, against 1424 mVpp and 8.9 ns as
       drawn (*QVCO layout*, Extraction).
     - blocks every row
     - Not done yet: tank nets (OUT and X) on wide tracks and spines with
       full via arrays, sized from the extraction's resistance.
     - The tran runs of the extraction of 0750be3 at tt, VTUNE 0 V, as
       drawn and with the wire resistors scaled, at a 5 ps step
       (``routedtank.tran.run`` on the deck of a local signoff run).
   * - F12
     - Found by the runs of this change: the tran bench times the Q kick
       from a fit of the schematic's frequency (6.17 GHz at VTUNE 0 V). On
       the extraction, about 11 % lower, Q starts about 92 deg ahead of I
       instead of 80 deg, so a pair without restoring force would read
       under 2 deg. The phase cross-check also fails at the first stop of
       a run whose phase still moves, which voids nominal runs that a
       longer run would decide.
     - false pass, voids runs
     - Not done yet: the kick's frequency fitted to the netlist under test,
       and the cross-check made at the stop that decides the phase.
     - None yet.
   * - F13
     - The extraction does not oscillate at ss, -40 C, 1.14 V, even at
       VTUNE 0 V: no tail headroom there, and F11's wiring resistance keeps
       the loop gain under one.
     - blocks every row
     - None yet (S4, F11).
     - ``study:crossings``.
   * - F14
     - Capacitance was placed in the order of Magic's node names, which
       change on every run, so one layout gave other figures.
     - false pass or fail
     - Pieces are paired by position on the merged network, with device
       terminal nodes at their devices' centres (*Layout methods*,
       Extraction).
     - Two extractions in ``tests/test_extract.py``, values within 0.1 %.
   * - F15
     - Wiring capacitance sat on device terminals behind gate and contact
       resistance, which lowered the tanks' Q in the view only.
     - false fail
     - Placed by Magic's node capacitance, carried onto the merged network.
     - ``tests/test_extract.py``, each output against Magic's placement.
