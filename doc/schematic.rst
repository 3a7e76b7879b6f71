QVCO schematic
==============

The schematic of the whole QVCO is written by the netlister from the same
parameter files as the cells (``routedtank/blocks/qvco.py``, ``make``), to
``build/schematic/qvco.spice``, with a manifest of the device terminals that
the tran bench reads. signoff compares it with the layout of the whole
block in LVS, and the spec rows now run on the block's extraction (*QVCO
layout*); the runs of this document are those of the schematic, made
before the block was drawn or with ``signoff sim --schematic``.

Netlist
-------

The netlist is one flat subcircuit of kit devices, split into instances as
the layout of the whole block (*QVCO layout*) draws them. Each side of each
core (P1, N1, P2 and N2) holds its fifteen varactors, its switch and its
common-gate device as two halves each with a dummy at either end, and its
C1 and C2. Each core adds its tank halves, its tail in the rows that the
layout folds it into (MT1_0 to MT1_3), its enable switch and its VB network.
The block adds the mirror with its follower, the EN buffer and the resistors
of the coupling wells. The coupling nets follow the coupling table of *QVCO*. Every
device is a kit device, and no subcircuit of the project takes a
multiplier. The sizes below are those of ``params/qvco_sizes.toml`` and
``params/qvco.toml`` as ``make`` netlists them.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Part
     - Connection
     - Size
   * - M1 to M4
     - drain on the output, gate on VB1 or VB2, source and well on x or y
     - 128 um, L 0.13 um, two instances of 16 fingers
   * - C1, C2
     - output to x, and x to VSS
     - cap_cmim 28.01 um and 9.34 um square (1181 fF and 132 fF)
   * - L1N and L1S, L2E and L2W
     - inductor2 halves in series, LA of the first on the positive output,
       their junction on the centre tap T1 or T2, LB of the second on the
       negative output
     - 2 turns of 8 um at 2.1 um, inner diameter 97.05 um, each with half of
       the drawn connection (lext 0.169 nH, rext 0.25 Ohm)
   * - Men
     - drain on the centre tap, gate on ENB, source on S1 or S2
     - sg13_lv_nmos 40 um, L 0.13 um, 10 fingers
   * - Mt
     - drain on S1 or S2, gate on NB, source on VSS
     - sg13_lv_nmos 221 fingers of 4.8 um, L 0.5 um (2.21 mA, 44.2 times
       IBIAS)
   * - Mref
     - drain on DREF, gate on NB, source on VSS
     - sg13_lv_nmos 5 fingers of 4.8 um, L 0.5 um
   * - RREF
     - IBIAS to DREF
     - rppd 0.5 um by 13.845 um (7.2 kOhm)
   * - MF
     - follower, drain on VDD, gate on IBIAS, source on NB
     - sg13_lv_nmos 40 um, L 0.13 um, 10 fingers
   * - MSF
     - NB diode-connected, the follower's load
     - sg13_lv_nmos 40 fingers of 4.8 um, L 0.5 um (400 uA)
   * - CIB
     - IBIAS to VSS
     - cap_cmim 36 um square (about 2 pF)
   * - VB sink
     - VB1 or VB2 to VSS, gate on NB
     - 1 finger of 4.8 um, L 0.5 um (10 uA)
   * - level-shift resistor
     - centre tap to VB1 or VB2
     - rppd 0.5 um by 43.27 um (22.5 kOhm, 0.225 V at 10 uA)
   * - level-shift capacitor
     - VB1 or VB2 to the centre tap
     - cap_cmim 36.5 um square (about 2 pF)
   * - well resistors RWA to RWD
     - a, b, c and d to VDD
     - rppd 0.5 um by 38.46 um (20 kOhm)
   * - tracking resistors RTA to RTD
     - a, b, c and d to VTUNE
     - rppd 0.5 um by 115.385 um (60 kOhm)
   * - EN buffer
     - EN to ENN to ENB, two inverters
     - PMOS 2 um and NMOS 1 um, then PMOS 8 um and NMOS 4 um, L 0.13 um

The enable switch sits above the tail source, not below it as the plan's
device table has it. Below the tail, the tail's source floats up while EN is
low, and at the EN edge its gate-source capacitance pulls the mirror gate
down, which only the 50 uA reference recharges, so the core started 28 ns
after EN at tt and VTUNE 1.2 V (case F1 of *Design review*).

The gate line NB of the tails, the VB sinks and the reference is driven by
the source follower MF from IBIAS, not by the reference alone. At the EN edge
the tails' drains step up by about 0.3 V, and their gate-drain capacitance
kicks the gate line up by about 30 mV. With the reference alone the line
settled with a time constant of 10 to 20 ns, and the supply current fell
from 7.3 to 5.1 mA over 40 ns at tt, so every amplitude figure was still
moving at 30 ns. The follower runs at 400 uA into MSF, and with it the
supply current held within about 2 % from 14 ns on. CIB makes IBIAS the
dominant pole of the follower loop, because with a 12 um capacitor the loop
rang with a period of about 8 ns. RREF puts the reference's drain near the
tails' drain level of about 0.35 to 0.45 V. Without it the reference's drain
sat at 0.89 V and the tails carried 24 % less than their finger ratio. IBIAS
sat at 0.81 to 0.84 V at tt, ss_hot and ff_cold. These figures come from
scratch runs made while planning the change, not committed.

Each coupling well has a second resistor, to VTUNE, three times the one to
VDD, so that the well's DC level tracks VTUNE from 0.9 V at VTUNE 0 to 1.2 V
at VTUNE 1.2 V. The sizing derives it from the wells' drop below VDD at
VTUNE 0 (``[wells] drop_v``). In scratch runs of the lock study made while
planning the change, not committed, wells that track VTUNE moved the null of
the bulk coupling upward and gave the widest VTUNE span over which the pair
locks with one phase order. The two resistors in parallel give 15 kOhm from
each well to the supplies. Note that VTUNE now sinks the wells' current,
15 uA per well and 60 uA in all at VTUNE 0 (``make sizing``,
``doc/sizing.txt``), and sources it where VTUNE exceeds VDD, as at ss_hot
with VDD at 1.14 V. The source that drives VTUNE must carry that load.

The tails take 2.21 mA each from a supply budget of 4.9 mA, after the
follower, the reference and the two VB sinks (``[core] supply_budget_ma``),
and the amplitude is an outcome of that current. In a tank solve of the
sizing at 144 um and this current (a scratch run, not committed), C2 came
out at 73 fF, under the 75 fF floor of ``[tank]``, so ``make sizing``
narrows the switches and M1 to M4 to 128 um.

Every MOS with a terminal on an output, x or y, a coupling well, a centre tap
or VB is on the kit's RF card (rfmode=1): the switches, M1 to M4, the
varactors, Men and the VB sinks. The tails, the reference, the follower and
its load carry no RF and stay on the default card. ``tests/test_rf_card.py``
reads the schematic for it.

Ports and bias
~~~~~~~~~~~~~~

The bias network changes what the block asks of its neighbours. The
figures come from scratch runs of the schematic (the reviewer's operating
points at commit a988b7f, and 25 ns runs with the final mirror sizes), not
from a committed bench.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Load
   * - IBIAS
     - 50 uA into the follower's gate, which sits at 0.83 to 0.86 V at tt,
       ss_hot and ff_cold in oscillation and at 1.03 V at the cold crossing
       (ss, -40 C, 1.14 V), so the bias generator's source must keep working
       with 0.11 V across it there
   * - VTUNE
     - the four well resistors, about 15 kOhm each to a level of 0.9 V at
       VTUNE 0 V, so VTUNE sinks about 60 uA at 0 V and none at 1.2 V
   * - EN
     - low: the tails are off, while the mirror and its follower stay biased
       and draw about 0.43 mA from VDD

Spiral model
~~~~~~~~~~~~

The kit has no SPICE model of inductor2 or inductor3, so the build writes
both (``build/models/inductor2.spice`` and ``inductor3.spice``), which
signoff includes. The tank halves use inductor2, whose model puts the
current-sheet L and 1 Ohm per nH in series with the half's share of the
connection (lext, rext); the bench decks couple the coils with K elements
from the sizing's k_halves and k_cores. The library cell ``spiral`` keeps
inductor3, whose model is described below. The subcircuit takes
the PCell's parameters (w, s, d and nr_r), computes L from the current-sheet
expression of *QVCO*, *Hand sizing*, in SPICE expressions of those
parameters, and places half of L and half of the 1 Ohm per nH loss from each
end to the centre tap. The halves are not coupled, so the model holds for the
differential mode only, and it carries no capacitance to substrate. The
schematic therefore has about 85 fF less per output than the sizing counted
(65 fF of spiral and 20 fF of wiring). ``tests/test_qvco_schematic.py``
checks in ngspice that the model gives the current-sheet inductance at the
drawn geometry and at another diameter. The mutual inductance of the two
spirals (case 13) is not in the model yet.

Benches
-------

Both benches feed the block from ``{vdd}``, ``{vtune}`` and ``{cload}`` with
50 fF on each output, an ideal 50 uA into IBIAS and EN rising at 1 ns. A
differential charge of 0.1 fC is injected into the I tank at 2 ns, and the
same charge, inverted, into the Q tank (180 - 80) / 360 of a period later, so
that Q starts about 80 deg ahead of I. The period comes from a fit of the
frequency over VTUNE at tt (6.172 - 0.135 VTUNE - 0.503 VTUNE^2 GHz, from
the tune run of commit a988b7f), which is within 1.3 % at the other corners.
Both benches run with ``klu``, Gear integration and a reltol of 3e-3, set in
``signoff/lo.toml``, and write their waveforms with ``wrdata``. The tune
bench is a plain deck whose post script is ``python3 -m routedtank.measure
tune``. The tran bench is a command, ``python3 -m routedtank.tran``, because
its stop depends on what the run shows. It writes a deck of
``benches/tran.sp`` with signoff's header and netlist, drives ngspice in pipe
mode, saves only the vectors of the columns that it writes, and measures the
record with ``routedtank.measure``.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Bench
     - Run
     - Figures
   * - tran
     - at a fixed VTUNE; a Monte Carlo sample stops at 18 ns (22 ns at
       125 C); a nominal run halts at 20 ns (22 ns at 125 C) and every 10 ns
       after, and stops at the first halt where its phase is decided or
       cannot be, at 300 ns at the latest
     - run length, start-up, settled phase, its order and uncertainty, lock
       time constant, swing, amplitude mismatch, supply current, largest
       device voltage, the extremes of each coupling well, the outputs
       against the wells of M1 to M4, frequency
   * - tune
     - VTUNE 0 V for 16 ns, then 0.2 V steps of 6 ns up to 1.2 V (52 ns)
     - frequency at each step, tuning range, lowest and highest frequency

The shortest length was chosen from the envelope's settling, timed on the 25 ns
runs of the timed CI run of 282aef9 (section *CI*) with a scratch script, not committed,
that took the I envelope cycle by cycle and found the last cycle more than
1 % away from the mean of the last 40 cycles. At ss_hot the envelope settles
last: at 6.7, 14.3 and 13.8 ns at VTUNE 0, 0.6 and 1.2 V. At tt it settles
by 11.6 ns (nominal) and 11.0 ns (the 90 Monte Carlo samples), and at
ff_cold by 10.5 ns. The amplitude window of 32 cycles (about 5.5 ns) has to
follow the settled envelope, so ss_hot needs about 20 ns and the others
about 17 ns. The same waveforms cut at 18, 20 and 22 ns and measured again
gave no amplitude figure at ss_hot and VTUNE 0.6 and 1.2 V at 18 ns, and
every figure at 20 ns. A run therefore lasts at least 22 ns where the
temperature is over 100 C, which leaves about 2 ns of margin at ss_hot. The
90 Monte Carlo samples of the signoff run of 08e581a (20 ns, at tt), cut
at 16 to 19 ns and measured again, all gave their amplitude figures from
17 ns on, and one had none at 16 ns. Their worst amplitude mismatch was
0.129 dB at 18 ns against 0.119 dB at 20 ns, and they decided the phase in
2 samples at 18 ns against 6 at 20 ns. To save CI time a sample stops at
18 ns, and a nominal run has its first halt at 20 ns, where the nominal
runs at VTUNE 0 and 0.6 V are decided.

A nominal run goes on where its phase is still settling. At each halt the
bench writes the four outputs and applies the measurement's own decision
(``routedtank.measure.quadrature``). The run stops where the settled phase
is decided, where it cannot be decided by running longer (the phase leaves
quadrature or the cores beat), or where the outputs cannot be read, which
the measurement of the whole record then refuses. Near the top of the range
the lock is slow: in runs of 150 and 300 ns from the bench's seed (the lock
deck on the schematic of 91bba4d, ``tests/cases/track_a1_*_1v2.txt``), the
settling fit first decides the phase at 50 ns at tt, 30 ns at ff_cold and
190 ns at ss_hot. At ss_hot the time constant is 50 to 150 ns and the phase
still wanders by about 0.4 deg with a period near 150 ns at 300 ns, so a
fixed length would decide it only at some lengths (190, 200 and 300 ns of
the 10 ns steps). The stop rule holds the end of these runs within the
fit's uncertainty at tt (89.30 deg at 50 ns against 89.28 deg at 150 ns).
It misses the end by 0.19 deg at ff_cold and 0.22 deg at ss_hot, 0.01 and
0.02 deg beyond the uncertainty of the stopped fit, and in every case the
stopped figure and the end lie on the same side of the 2 deg limit
(``tests/test_track.py``, with the two misses listed). Each halt restarts
ngspice's integration with a small step, so a run in steps differs from one
run within the simulator's tolerance. In ``signoff sim`` of the bench at
VTUNE 1.2 V (scratch runs while writing the bench, on the schematic of
91bba4d), tt stopped at 50 ns with
89.32 deg, ff_cold at 40 ns rather than 30 ns, and ss_hot at 190 ns with
89.72 deg.

The phase of Q against I is read at every Q crossing after start-up, from
the I crossings on either side. Its means over blocks of four cycles are
fitted with a settling exponential, phi(t) = phi_inf + A exp(-t / tau), with
tau on a logarithmic grid up to three spans of the fitted stretch, and phi_inf
and A by least squares at each tau. The settled phase is that of the latter
half of the track. Its uncertainty is the largest of three terms: half the
spread of phi_inf over the taus whose residual lies within the profile bound
of the best fit, half its largest distance from the fits of the whole track
and of its last third, and the movement that the fit extrapolates beyond the
end of the track. The quadrature error is the distance of the magnitude of
the settled phase from 90 deg, and q_leads_i is 1 where it lies between 0
and 180 deg.

The phase cannot be decided, and the run prints a quadrature error of 90 deg
and q_leads_i 0 with its reasons, where any of these holds:

- the latter half lies more than 0.2 deg rms off its fit
- the settled phase is uncertain by more than 0.2 deg
- the phase ends more than 1 deg farther from quadrature than it started
- the track after start-up is shorter than twelve blocks
- the I and Q frequencies of the window differ by more than 0.01 % beyond
  what the fitted approach accounts for
- the Q crossings leave a straight line while I is readable (a beat)

A waveform that cannot be read, does not oscillate, or whose window phase by
crossings and by the fundamentals (an FFT over whole periods) differs by more
than 0.5 deg prints nothing, and the run fails. So every readable run gives
a quadrature figure, and none that cannot be decided passes.

Start-up, swing, amplitude mismatch, supply current, device voltages and the
wells' extremes are read over the last 32 I cycles. They are left out, with
their reason, where either envelope changes by more than 1 % across that
window or start-up ends inside it. The start-up time runs from the 50 % point
of EN to the first cycle after which both envelopes stay above 90 % of their
settled value.

The tune bench fits the I and Q frequencies over the last 20 cycles of each
step and fails where they differ by more than 0.1 %, so a fault that unlocks
the cores cannot be read from one core alone.

The zero-crossing phase is compared with a hand calculation on synthetic
sines with a known lead of 87 deg, with I and Q swapped and with Q negated
(``tests/test_measure.py``, in every CI run). The settling fit was compared
with two runs of 150 ns at tt (``routedtank.analysis.track`` on the
schematic of commit a988b7f, whose tracks are ``tests/cases/track_tt_0v6.txt``
and ``track_tt_1v2.txt``). At 25 ns both are refused, at 60 ns both are
decided within 0.2 deg of the phase at 150 ns, and at VTUNE 0.6 V a fit
stopped at 20 ns decides 89.92 deg against 90.33 deg at 150 ns, because the
track crosses 90 deg and then drifts 0.3 deg in a slow mode. That case is a
listed miss of ``tests/test_track.py``, as are two synthetic tracks in which
a slow mode of 1 deg hides behind a fast one (``tests/test_measure.py``).
Fits stopped at 30 and 40 ns of an earlier scratch netlist missed the phase
at 150 ns by up to 0.9 of the movement they extrapolated, which is why that
movement counts whole in the uncertainty.

Two more runs of 150 ns at tt, of the kept design (the schematic of
1682c99, unchanged since; ``tests/cases/track_a1_tt_0v6.txt`` and
``track_a1_tt_1v2.txt``), end at 90.03 and 89.28 deg. Stopped at the
first halt of a nominal run at 20 ns, the fit decides 90.03 deg, uncertain
by 0.12 deg, at VTUNE 0.6 V, and refuses 1.2 V, uncertain by 2.1 deg. At
60 ns both are decided within 0.05 deg of the end. The slow mode of the a988b7f track
does not show in the kept design, whose 12 um CIB settles IBIAS within
start-up (case R13 of *Design review*). At tt and 1.2 V the kept design
settles 0.72 deg from quadrature, within the limit, but only after about
60 ns, which is why a nominal run goes on past the shortest length.

Design attempts
---------------

Three design attempts at the quadrature rows were run in full on the
schematic and are recorded in ``doc/attempts/``. The figures below come from
their run tables (``quadrature_1_runs.txt`` to ``quadrature_3_runs.txt``,
made by ``routedtank.analysis.attempt_runs`` from ``signoff sim`` and the
lock study). Attempt 1 is the design. Of the sections below, only
*Coupling gain* describes an earlier design (commit 20ee972), before these
attempts.

.. list-table::
   :header-rows: 1
   :widths: 8 32 20 20 20

   * - No.
     - Design point
     - Nominal quadrature
     - Monte Carlo at VTUNE 0 V
     - Other rows
   * - 1
     - wells tracking VTUNE (0.3 V drop), buffered mirror, 4.9 mA budget
     - within 0.1 deg where decided, 90 deg at 1.2 V and ss_hot 0.6 V
     - 22 of 30 decided, worst 9.3 deg, median 2.7 deg
     - met, tuning 15.2 % at least
   * - 2
     - attempt 1 split into instances of 2 fingers and single varactor
       fingers
     - decided at 3 of 18 points
     - none decided
     - band 4.80 to 5.60 GHz, tuning 14.1 %, four times the run time
   * - 3
     - attempt 1 with a 0.15 V drop
     - within 0.25 deg where decided, 90 deg at 1.2 V
     - 6 of 30 decided, worst 5.8 deg
     - met

CI
--

``.ci/run`` on a fresh clone of commit ca78678, with an empty HOME and
``taskset -c 0,1`` on an otherwise idle machine, passed in 2463 s (41.0
minutes), ending ``SIGNOFF OPEN``, with 981 tests passed and 26 listed
misses. Its tests took 182 s. Its spec check took 2042 s for 111 bench runs:
18 nominal tran runs (the 9 points at the corner's supply and 9 at 1.2 V for
the supply row, of which signoff runs the tt ones twice), 90 Monte Carlo
runs and 3 tune runs. The fault then simulated the nominal quadrature row
again in 120 s. That is about 35 s of one core for a 20 ns tran run,
counting each tune run as about three. The run ends within the issue's 45
minutes, with 4 minutes to spare.

A second timed run, of b12f0d3, in which the tests run in one worker per
core (``pytest -n``), passed in the same way in 2660 s (44.3 minutes). Its
tests took 93 s, but its spec check took 2295 s, 12 % longer than that of
ca78678 for the same runs, with 38 to 41 s for a Monte Carlo run at tt.
Its spec table is the same as that of ca78678 line for line. The same work
thus took 41.0 and 44.3 minutes on two runs of the same machine, so the
margin under 45 minutes is small.

The timed run before these, of 282aef9 with 25 ns tran runs, took 2858 s
(47.6 minutes), of which 2476 s in the spec check, about 42 s of one core
for a tran run. A run of 28b98fc, the same design and benches as ca78678,
took 2624 s while the lock study and two long tracks ran on five other
cores; its spec figures are those of section *Runs*, and the spec table of
the ca78678 run is the same line for line.

With the five cells of the layout, the project's extraction of the spiral
and the fault ``deleted_guard_ring``, the timed run of 29e9ff8 passed in
2610 s (43.5 minutes), ending ``SIGNOFF OPEN``, with 1197 tests passed and
26 listed misses. Its tests took 90 s, drc, lvs and pex of the five cells
about 340 s, the spec check 2152 s and the two faults 254 s.

With the tran bench as a command, the timed run of 4c41f8e passed in 2959 s
(49.3 minutes), ending ``SIGNOFF OPEN``, with 1258 tests passed and 31
listed misses. Its tests took 92 s, drc, lvs and pex ran beside the spec
check, which took 2457 s, and the two faults took 290 s. Of the 111 tran
runs the 90 Monte Carlo samples of 18 ns took 34.9 s each on average, 3138
core-seconds in all. The nominal runs at VTUNE 1.2 V took 89 and 93 s at tt
(50 ns), 334 s at ss_hot (190 ns), 72 s at ff_cold (40 ns), and the supply
row's own runs there went on to 90 ns at ss_hot and 50 ns at ff_cold. The
long runs come last in signoff's order, so they lengthen the run by more
than their share of the two cores. The run is within the 60-minute limit
but over the plan's 45-minute budget (*routedtank architecture*, *Budgets*),
although the samples' length was cut from 20 to 18 ns, which saved about
10 % of their time. A first run of 08e581a, before that cut and the 20 deg
rule (case T4 of *Design review*), spent a whole 300 ns fault run at tt and
VTUNE 0.6 V and was stopped in the faults check; its spec check took 2557 s
while a review ran ngspice on other cores of the same machine.

With the whole QVCO drawn and every spec row on its extraction, the timed
run of 0750be3 passed in 2535 s (42.3 minutes) while runs outside CI used
the machine's other cores, ending ``SIGNOFF OPEN``, with 1621 tests passed
and 31 listed misses. Its tests took 125 s, drc 20 s, pex 20 s and lvs 95 s
for the six cells, the spec check 2254 s and the three faults 23 s. Most
tran runs of the extraction still stop at their first step, where the block
has not started or the window cannot be read (*QVCO layout*, Extraction).
Once the rows close, the runs will be as long as on the schematic again,
and each ns of the extraction takes longer (48.7 s for 20 ns at tt, against
the budget of about 35 s), so the tally of the run of 4c41f8e, 49.3
minutes, plus the layout's 6 minutes is a lower bound to plan with.

Lock
----

The lock study (``routedtank/analysis/lock.py``, ``make study``) runs the
schematic at each corner and at VTUNE from 0 to 1.2 V in 0.15 V steps, from
four starts: Q kicked 0, 180, 45 and -45 deg ahead of I. It fits the phase
after start-up as the tran bench does and prints the time constant, the
settled phase, its order and uncertainty, and the phase every 20 ns. The
table below is ``doc/lock.txt``, from 50 ns runs of the kept design (the
schematic of 1682c99, unchanged since): the tt and ss_hot runs of attempt 1
(``doc/attempts/quadrature_1.rst``) and its ff_cold runs, made afterwards
on 3 cores of the same netlist, read together with ``--reread``. Five of the
36 ff_cold runs stopped in ngspice at start-up, between 5.0 and 7.6 ns, with
"timestep too small" at the node of VTUNE, four of them from the -45 deg
start, so ff_cold has no summary. A time constant near 60 ns marks a track
that was already flat: the fit's grid ends at three spans of the track.

.. include:: lock.txt
   :literal:

Every start settles with Q leading at tt from 0 to 0.6 V, at ss_hot from 0
to 0.45 V and at ff_cold from 0 to 0.75 V, except three starts at tt and
three at ff_cold and 0.3 V, whose phase lies within 0.45 deg of 90 deg but
is still uncertain by more than 0.2 deg after 50 ns, and the failed ff_cold
runs. Above that both orders appear, although the summary counts no point
bistable, because it takes only decided runs. The -45 deg start ends with Q
lagging near -90 deg at tt from 0.9 V (at 0.75 V it is still moving away),
at ss_hot from 0.75 V and at ff_cold from 1.05 V. From 0.75 V at ss_hot and
from 1.05 V at tt the 0 and 180 deg starts end far from the leading lock,
several with Q lagging. The 45 deg start, the nearest to the tran bench's
seed of 80 deg, heads to Q leading everywhere, with time constants of 1 to
15 ns where its phase still moves, but at ss_hot and 1.2 V it is at
60.7 deg after 50 ns. The tran bench therefore measures the leading lock,
and the upper part of the range settles slower than 20 ns allow, which is
why a nominal run goes on until its phase is decided.

Coupling gain
-------------

The coupling study (``routedtank/analysis/coupling.py``, ``make study``) runs
the schematic for 60 ns at tt and reads the fundamentals over the last 20 ns.
Av is the differential output over the differential source of M1 to M4, Avar
the swing of a coupling well over that of the varactor gate on it, and the
coupling factor K_c = Av Avar g_mb / g_m of the lead paper, with the
small-signal g_mb / g_m of a switch half at the mean levels of x standing in
for the paper's large-signal ratio. The swapped assignment exchanges the
sizes of C1 and C2 in a copy of the netlist. The table is
``doc/coupling.txt``, from ``make study`` on the schematic of commit 20ee972.

.. include:: coupling.txt
   :literal:

Av is 1.45, against 8 in the lead paper. The capacitive divider
(C1 + C2 + C_x) / C1 with the 506 fF at x from the sizing gives 1.51, which
``tests/test_coupling.py`` holds within 20 % of the run's figure. Avar is 0.3
at VTUNE 0 and 0.6 V and 0.11 at 1.2 V, against the paper's 0.1, because the
inverted channel shields the well at the top of the range. K_c is 0.07 and
0.026. The swapped assignment does not oscillate at any VTUNE: its Av near
14 leaves too little swing at x to drive the switches. Raising the coupling
through Av therefore needs more switch transconductance, which the sizing
has not found (case F2 of *Design review*).

Runs
----

The figures below come from the signoff run inside the timed CI run of
commit 4c41f8e (section *CI*), which simulated every spec row on the
schematic at the three corners of the locked specification. The table was
made from its run folders with ``routedtank.analysis.attempt_runs``, and
the nominal runs of the CI run of 08e581a gave the same figures. The supply current
is that of the runs at 1.2 V, as the row asks; the other columns are from
the runs at the corner's supply. At VTUNE 0 and 0.6 V every figure of the
table equals that of the signoff run of 28b98fc, whose deck bench stopped
at the same 20 and 22 ns.

.. list-table::
   :header-rows: 1
   :widths: 11 8 8 10 10 10 12 11 20

   * - Corner
     - VTUNE (V)
     - run (ns)
     - f (GHz)
     - start-up (ns)
     - swing (mVpp)
     - current at 1.2 V (mA)
     - lock time constant (ns)
     - quadrature error (deg)
   * - tt
     - 0
     - 20
     - 6.16
     - 4.5
     - 3018
     - 4.70
     - 6.5
     - 0.07
   * - tt
     - 0.6
     - 20
     - 5.87
     - 5.1
     - 2606
     - 4.68
     - 5.3
     - 0.03
   * - tt
     - 1.2
     - 50
     - 5.28
     - 6.3
     - 2621
     - 4.61
     - 5.2
     - 0.68
   * - ss_hot
     - 0
     - 22
     - 6.13
     - 5.2
     - 2936
     - 4.79
     - 4.3
     - 0.00
   * - ss_hot
     - 0.6
     - 22
     - 5.80
     - 9.2
     - 2486
     - 4.78
     - 5.0
     - 0.02
   * - ss_hot
     - 1.2
     - 190
     - 5.25
     - 8.1
     - 2568
     - 4.70
     - 44
     - 0.28
   * - ff_cold
     - 0
     - 20
     - 6.17
     - 4.0
     - 3056
     - 4.75
     - 2.1
     - 0.04
   * - ff_cold
     - 0.6
     - 20
     - 5.91
     - 4.2
     - 2697
     - 4.73
     - 2.3
     - 0.02
   * - ff_cold
     - 1.2
     - 40
     - 5.30
     - 5.6
     - 2679
     - 4.65
     - 6.9
     - 0.08

The tuning range is 15.34 % at tt, 15.45 % at ss_hot and 15.17 % at ff_cold,
over 5.25 to 6.17 GHz. The largest gate voltage of a thin-oxide device is
1.51 V (ss_hot, VTUNE 1.2 V), and the amplitude mismatch of the nominal runs
is at most 0.005 dB. Start-up, current, swing, amplitude mismatch, tuning
range and quadrature meet their rows at every corner, and Q leads I at
every point. At VTUNE 1.2 V the nominal runs went on to 50 ns at tt, 190 ns
at ss_hot and 40 ns at ff_cold before the phase was decided, and the supply
row's own runs at 1.2 V to 90 ns at ss_hot and 50 ns at ff_cold. The lock
time constant of 44 ns at ss_hot and VTUNE 1.2 V is the slowest of the
range. The outputs stay 0.04 to 0.13 V below the wells of M1 to M4 at their
highest, so no drain-to-well junction of M1 to M4 is forward biased.

Monte Carlo
~~~~~~~~~~~

The 30 fixed seeds of the locked Monte Carlo rows ran at tt at VTUNE 0, 0.6
and 1.2 V in the same signoff run, 18 ns each.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - VTUNE (V)
     - samples decided
     - worst decided quadrature error (deg)
     - median decided (deg)
     - largest amplitude mismatch (dB)
   * - 0
     - 2 of 30
     - 3.76
     - 2.48
     - 0.118
   * - 0.6
     - 0 of 30
     - none decided
     - none decided
     - 0.129
   * - 1.2
     - 0 of 30
     - none decided
     - none decided
     - 0.100

Every undecided sample prints 90 deg, so 89 of the 90 samples are over the
2 deg limit, and one sample at VTUNE 0 is within it. The 20 ns samples of
the signoff run of 08e581a decided 6 at VTUNE 0, worst 8.97 deg, and in the
25 ns runs of attempt 1 on the same schematic 22 of 30 were decided, worst
9.3 deg (``doc/attempts/quadrature_1.rst``): the shorter run decides fewer
samples but does not change the worst decided one much. The sizing's
budget, from the measured degrees per percent of tank offset, gives a worst
of 30 of 14.1 deg at VTUNE 0 (*QVCO*, *Hand sizing*). The amplitude
mismatch is figured in every sample and meets its row with 0.129 dB at
most.

Fault
-----

``tests/faults/in_phase_coupling.patch`` wires the wells a and b to the Q+
and Q- varactors in the order of c and d, in the generator, so that both
couplings are in phase. In a run of the patched schematic at tt and VTUNE
0.6 V (50 ns, made while writing the patch) the cores locked in phase, 0.1
deg from it at 45 ns, a quadrature error of 90 deg. The ``[[fault]]`` entry
asks signoff to show that ``spec:quadrature_error`` fails with the patch.
Since the clean schematic meets the row, signoff shows the fault caught:
in the faults check of the timed CI run of 4c41f8e every one of the nine
points stopped at its first halt (20 or 22 ns), where the stop rule found
that a longer run could not decide its phase, and printed 90 deg. The two
faults took 290 s. Without the 20 deg rule the point at tt and VTUNE 0.6 V
swung from near anti-phase through -90 deg and ran the whole 300 ns (case T4
of *Design review*).

Against the specification
-------------------------

From the signoff run of 4c41f8e.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Row
     - Limit
     - Schematic
   * - tuning_range
     - 10 % or more
     - met, 15.17 % at least
   * - quadrature_error
     - 2 deg or less
     - met, 0.68 deg at most (tt, VTUNE 1.2 V)
   * - quadrature_error_mc
     - 2 deg or less
     - missed: 89 of 90 samples over the limit, 90 deg where the phase
       cannot be decided; worst decided 3.76 deg at VTUNE 0
   * - supply_current
     - 6 mA or less
     - met, 4.79 mA at most
   * - output_swing
     - 300 mVpp or more
     - met, 2486 mVpp at least
   * - amplitude_mismatch
     - 0.5 dB or less
     - met, 0.005 dB at most
   * - amplitude_mismatch_mc
     - 0.5 dB or less
     - met, 0.129 dB at most
   * - startup_time
     - 20 ns or less
     - met, 9.2 ns at most (ss_hot, VTUNE 0.6 V)
   * - phase_order (stretch)
     - Q+ leads I+
     - met at every point
   * - band_low_edge (stretch)
     - 5.0 GHz or less
     - missed, 5.25 to 5.30 GHz
   * - band_high_edge (stretch)
     - 5.0 GHz or more
     - met, 6.13 GHz at least
   * - device_voltage (stretch)
     - 1.65 V or less
     - met, 1.51 V at most

The sizing's estimates were compared with the tt runs of the signoff run of
28b98fc
(``tests/cases/first_schematic_run.toml``, written by
``routedtank.analysis.schematic_runs``) in ``tests/test_sizing.py``: the
frequencies within 4 % (the model has no spiral or wiring capacitance), the
tuning range within 9 % and the supply current within 5 %. The single-ended
peak (1.42, 1.35 and 0.80 V estimated against 0.75, 0.65 and 0.66 V) and
the lock time constant (3.5, 4.5 and 5.3 ns from the measured degrees per
percent against 6.5, 5.3 and 12.2 ns fitted) are listed misses.
