QVCO schematic
==============

The schematic of the whole QVCO is written by the netlister from the same
parameter files as the cells (``routedtank/blocks/qvco.py``, ``make``), to
``build/schematic/qvco.spice``, with a manifest of the device terminals that
the tran bench reads. The layout of the whole block is not drawn yet, so
signoff holds the spec rows to this schematic (the items marked
``/schematic`` in its report).

Netlist
-------

The two cores instantiate the cells ``switch_pair`` and ``varactor_pair`` and
add M1 to M4, C1, C2, the spiral, the tail and the VB network. The coupling
nets follow the coupling table of *QVCO*. Every device is a kit device, and
no subcircuit of the project takes a multiplier.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Part
     - Connection
     - Size
   * - M1 to M4
     - drain on the output, gate on VB1 or VB2, source and well on x or y
     - 144 um, L 0.13 um, two instances of 18 fingers
   * - C1, C2
     - output to x, and x to VSS
     - cap_cmim 27.9 um and 7.77 um square (1172 fF and 92 fF)
   * - L1, L2
     - inductor3, LA and LB on the outputs, LC on the centre tap T1 or T2
     - 2 turns of 8 um at 2.1 um, inner diameter 204.61 um
   * - Men
     - drain on the centre tap, gate on ENB, source on S1 or S2
     - sg13_lv_nmos 40 um, L 0.13 um, 10 fingers
   * - Mt
     - drain on S1 or S2, gate on IBIAS, source on VSS
     - sg13_lv_nmos 116 fingers of 4.8 um, L 0.5 um (23.2 times IBIAS)
   * - Mref
     - IBIAS diode-connected
     - sg13_lv_nmos 5 fingers of 4.8 um, L 0.5 um
   * - VB sink
     - VB1 or VB2 to VSS, gate on IBIAS
     - 1 finger of 4.8 um, L 0.5 um (10 uA)
   * - level-shift resistor
     - centre tap to VB1 or VB2
     - rppd 0.5 um by 13.655 um (7.1 kOhm, 0.071 V at 10 uA)
   * - level-shift capacitor
     - VB1 or VB2 to the centre tap
     - cap_cmim 36.5 um square (about 2 pF)
   * - well resistors
     - a, b, c and d to VDD
     - rppd 0.5 um by 38.46 um (20 kOhm)
   * - EN buffer
     - EN to ENN to ENB, two inverters
     - PMOS 2 um and NMOS 1 um, then PMOS 8 um and NMOS 4 um, L 0.13 um

The enable switch sits above the tail source, not below it as the plan's
device table has it. Below the tail, the tail's source floats up while EN is
low, and at the EN edge its gate-source capacitance pulls the mirror gate
down, which only the 50 uA reference recharges (case F1 of *Design review*).

Every MOS with a terminal on an output, x or y, a coupling well, a centre tap
or VB is on the kit's RF card (rfmode=1): the switches, M1 to M4, the
varactors, Men and the VB sinks. ``tests/test_rf_card.py`` reads the
schematic for it.

Spiral model
~~~~~~~~~~~~

The kit has no SPICE model of inductor3, so the build writes one to
``build/models/inductor3.spice``, which signoff includes. The subcircuit takes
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
differential charge of 0.1 fC is injected into the I tank at 2 ns. Both run
with ``klu`` and Gear integration, set in ``signoff/lo.toml``, and write
their waveforms with ``wrdata``. ``python3 -m routedtank.measure`` reads them.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Bench
     - Run
     - Figures
   * - tran
     - 80 ns at a fixed VTUNE
     - start-up, phase and its order, lock time constant, remaining
       movement, swing, amplitude mismatch, supply current, largest device
       voltage, the extremes of each coupling well, the outputs against the
       wells of M1 to M4, frequency
   * - tune
     - VTUNE 0 V for 30 ns, then 0.2 V steps of 8 ns up to 1.2 V
     - frequency at each step, tuning range, lowest and highest frequency

The phase is found from straight lines fitted to the rising zero crossings
of the differential I and Q outputs over the last 100 I cycles. It is checked
against the phase of the fundamentals over the same window, resampled over a
whole number of periods, and the two must agree within 0.5 deg. The window
is refused where its halves differ by more than 0.2 deg, where the I and Q
frequencies differ by more than 0.01 %, or where the movement still to come
exceeds 0.2 deg. That movement is the drift between the halves times the
lock time constant, which is fitted to the decay of the phase's rate over the
latter half of the moving part of the run. A refused window leaves out the
quadrature error and the phase order, and the other figures of the run still
stand. The start-up time runs from the 50 % point of EN to the first cycle
after which both envelopes stay above 90 % of their settled value, and a
waveform that does not oscillate or is still growing gives no figure.

The tune bench fits the I and Q frequencies over the last 20 cycles of each
step and fails where they differ by more than 0.1 %, so a fault that unlocks
the cores cannot be read from one core alone.

The zero-crossing phase was compared with a hand calculation on synthetic
sines with a known lead of 87 deg, with I and Q swapped and with Q negated
(``tests/test_measure.py``, in every CI run). The lock study's end phases
agree with the phase of the fundamentals within 0.0003 deg at tt.
