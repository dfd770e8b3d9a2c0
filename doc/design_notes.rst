Design notes
============

Each entry is a failure met while building the macro, with its cause and the
fix that was made. Figures are from schematic simulations unless stated.

Read bench counted its own write as an error
--------------------------------------------

The first whole-macro read at tt reported 8 bit errors, all in the final read
of the read-write-read sequence. The bench expected the word first written to
row 9, while the sequence had just written the complement of row 5's word
there, and the macro returned the new word. The generator now tracks the
contents of every row and takes the expected word from them.

Whole-macro transients too slow at a 50 ps maximum step
-------------------------------------------------------

With reltol = 1e-4, Gear integration and a 50 ps maximum step, the 37-cycle
read bench took 18 CPU minutes a run, against 4 minutes in the CPU budget.
The step was bound by the maximum step (about 230 points a cycle) and each
point took about 4 Newton iterations of 20 to 26 ms for the 2,750 devices.
The maximum step of the macro benches is now 200 ps; the truncation-error
control still refines every edge.

Trapezoidal integration and the default reltol stop on the kit models
---------------------------------------------------------------------

Trapezoidal integration with the default reltol halved the iterations, but
the read bench stopped with 'timestep too small' at 237 ns at tt, and Gear
with the default reltol stopped at the first clock edge of a shorter deck.
Gear with reltol = 1e-4 is kept for every bench.

Leakage operating point needed source stepping
----------------------------------------------

The leakage bench's operating point, with 512 cell nodes set by ``.ic``,
failed dynamic and true gmin stepping and converged only by source stepping,
which took most of a 6.7-minute run. The bench now starts the transient with
``uic`` from the stated cell pattern, and every other node settles from 0 V
within the 20 ns before the measurement window. A measure of the difference
of two node voltages is not supported by ngspice's ``meas find``, so q and
qb are now found separately.
