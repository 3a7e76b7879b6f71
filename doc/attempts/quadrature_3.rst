Quadrature, attempt 3: wells 0.15 V below VDD
=============================================

Design point
------------

Attempt 1 with the wells' drop at VTUNE 0 V halved to 0.15 V (140 kOhm to
VTUNE), commit f4d0ae6 on the branch attempt3. The reviewer found the wells
of attempt 1 swinging 0.5 V below VDD at VTUNE 0 V against the plan's
0.3 V (case R15), and a smaller drop keeps the switches' junctions nearer
the limit at the cost of weaker tracking.

Runs
----

As attempt 1, with the lock study at all three corners. Four of its ff_cold
runs stopped with an ngspice error (listed as failed in the table), so its
summary is left out.

.. include:: quadrature_3_runs.txt
   :literal:

Outcome
-------

The other rows hold as in attempt 1. The nominal phase is decided within
0.25 deg where the lock is fast, and refused at VTUNE 1.2 V. The Monte Carlo
runs decide fewer samples than attempt 1: 6 of 30 at VTUNE 0 V (worst
5.8 deg), 1 at 0.6 V (8.0 deg) and none at 1.2 V. At ss_hot the lock study
shows both phase orders from VTUNE 0.9 V up. It is not kept, because it
decides less of the Monte Carlo row and locks no wider than attempt 1.
