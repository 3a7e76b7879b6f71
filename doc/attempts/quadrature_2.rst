Quadrature, attempt 2: every RF device split into small instances
=================================================================

Design point
------------

Attempt 1 with the switches and M1 to M4 split into instances of 2 fingers
and the varactors into single fingers (``python3 -m
routedtank.analysis.split`` on the built netlists of commit 1682c99). The
kit draws a width and length offset once per instance, so the sizing's
budget falls from 14.1 to 4.5 deg at VTUNE 0 V with this split. The cells
were not redrawn, and the tank was not centred again.

Runs
----

As attempt 1, with the lock study at tt only, at VTUNE 0, 0.6, 0.9 and
1.2 V, because one run of this netlist costs about four times as much.

.. include:: quadrature_2_runs.txt
   :literal:

Outcome
-------

The RF card books more capacitance to a netlist of small instances, so the
band falls to 4.80 to 5.60 GHz and the tuning range to 14.1 %. The lock is
slower than in attempt 1, and no Monte Carlo sample of 25 ns could be
decided, so every one prints 90 deg and the attempt gives no quadrature
figure better than attempt 1. Its run time alone, about four times that of
attempt 1, would put CI far past its budget on two cores. It is not kept.
