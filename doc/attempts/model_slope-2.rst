Model slope at ff, attempt 2
============================

Starting point: attempt 1, 17.6% at ff.

Change: the pair deck opened row 0 on a cell that pulls bl down and holds
blb through its high side, as a read does, and added a source of a quarter
of the read current on bl. The capacitance was the source's charge over the
swing that it added to the cell's own, from a second run without the
source.

Result: worse at every corner measured: 49.7% at ff, 30.9% at tt and 7.4%
at ss (model bench at ff, tt and ss, extracted column). The cell is no
constant current source: the extra source pulls its bitline lower, the
cell's current falls, and the added swing is too small, so the capacitance
came out at 59.5 fF at ff and 41.6 fF at tt. The change was not kept.
