Quadrature, attempt 1: wells that track VTUNE and a buffered mirror
===================================================================

Design point
------------

The schematic of commit 1682c99, which is the design that main keeps. Each
coupling well has 20 kOhm to VDD and 60 kOhm to VTUNE, so it sits at 0.9 V
at VTUNE 0 V and at 1.2 V at 1.2 V, which the earlier lock probes found to
move the null of the bulk coupling upward. The tails carry 221 fingers of
10 uA from a supply budget of 4.9 mA, through a source-follower-buffered
mirror (CIB 12 um, RREF 10 kOhm) that settles within start-up. The level
shift is 0.071 V, the switches and M1 to M4 are 128 um, and the varactor is
15 instances of 4 fingers per output.

Runs
----

``signoff sim signoff/lo.toml tran --schematic`` and ``... tune
--schematic`` in a worktree of that commit (25 ns tran runs, 30 seeds at tt
at VTUNE 0, 0.6 and 1.2 V), and the lock study with 50 ns runs
(``python3 -m routedtank.analysis.lock --stop-ns 50``). The lock study's
ff_cold runs were stopped unfinished for lack of time at first, and were run
afterwards on the same netlist (built on main at 28b98fc, whose schematic is that of
1682c99). Five of those 36 runs stopped in ngspice at start-up with
"timestep too small", so ff_cold has no summary. The tt and ss_hot summaries
count a point as leading only where every start is decided. The offset study gave 38.1 deg per percent of tank offset
at VTUNE 0 V and 48.1 at 0.6 V; its runs at 0.9 and 1.2 V did not settle.

.. include:: quadrature_1_runs.txt
   :literal:

Outcome
-------

Every binding row but quadrature is met at the three corners on the
schematic: tuning range 15.2 % at least, supply current 4.79 mA at most,
swing 2483 mVpp at least, start-up 9.2 ns at most, amplitude mismatch
0.10 dB at most in the Monte Carlo runs. Where the nominal phase is decided
it lies within 0.1 deg of quadrature with Q leading. It is refused (90 deg)
at VTUNE 1.2 V at every corner and at ss_hot at 0.6 V, where the lock
is too slow for 25 ns. Of the Monte Carlo samples, 22 of 30 are decided at
VTUNE 0 V, worst 9.3 deg and median 2.7 deg, 2 at 0.6 V, and none at 1.2 V.
