Standby leakage, attempt 1
==========================

Starting point: 1240 nA in the array ground at ff, 1.32 V, 85 C against
400 nA, with the cell's access devices at 0.15/2.5 um (``doc/design_notes.rst``,
"Standby leakage of the long access device").

Analysis: a one-cell deck (bitlines at VDD, wordline low, q high; the current
in the cell's vssa, ``signoff sim`` on a scratch configuration with the cell's
netlist, schematic, outside the project) and the read-current deck of
``bench/cell_current.sp``, at ff for the leakage and tt and ss for the read
current. Each access path was drawn as a stack of devices on the wordline, in
order from the bitline:

.. list-table::
   :header-rows: 1

   * - Access path
     - Cell leakage, ff (nA)
     - Read current, tt (uA)
     - Read current, ss (uA)
   * - 0.15/2.5 um alone (the cell of the starting point)
     - 4.85
     - 8.40
     - 5.80
   * - 0.15/0.13 um, then 0.15/2.5 um
     - 1.14
     - 6.94
     - 4.54
   * - 0.15/2.5 um, then 0.15/0.13 um
     - 0.885
     - 8.01
     - 5.47
   * - 0.15/2.2 um, then 0.15/0.13 um
     - 0.887
     - 8.92
     - 6.05
   * - 0.13, 2.5 and 0.13 um
     - 0.748
     - 6.63
     - 4.30
   * - four devices of 0.15/0.13 um
     - 0.692
     - 22.0
     - 11.7
   * - six devices of 0.15/0.13 um
     - 0.681
     - 15.8
     - 8.31

A minimum-length device in the path keeps its halo threshold, and in
standby the node between the two devices rises until the short device,
with almost no drain voltage, carries the path's current: the access share
of the cell's leakage falls from 4.17 to 0.37 nA. What is left (0.5 nA) is
the off pull-down and pull-up. The short device at the storage node costs
less read current than at the bitline, because there its source sits at the
low storage node and it keeps its full gate drive. A stack of short devices
alone leaks no less and needs six or more of them for the read current.

Change: the long device at the bitline shortened to 0.15/2.2 um and a
0.15/0.13 um device added at the storage node on the same strip of
diffusion, with no contact between the gates (``xschem/bitcell.sch``,
``layout/bitcell.tcl``). The two gates join on the inner side, so the
pull-down column moved 0.02 um inwards; the cell is 0.04 um taller
(3.05 by 3.94 um). The planted layout fault now draws the pull-down with
the long access device's sizes (0.15/2.2 um).

Result (``signoff sim signoff/alder_margin.toml BENCH --corner C``, extracted
bitcell and column, schematic periphery, at this change):

- leakage: 225.7 nA in the array ground at ff (0.88 nA a cell), and
  30.7 pA a bit at tt, 37 C (102.9 pA before). Started from its operating
  point rather than with uic, as the bench is now, it gives 228.5 nA and
  32.0 pA, and the whole macro 1077 nA at ff (``doc/design_notes.rst``,
  Whole-macro standby current read before it settled);
- read at tt: no bit error, access 2.298 ns, energy 1.921 pJ (1.913 before);
- ladder: 64.5 to 69.3 mV a code at tt and 74.7 to 84.6 mV at ss over codes 1
  to 5 (55 to 63 and 71 to 76 before), 331 mV at code 5 at tt (0.28 VDD);
- model bench: read current 8.92 uA at tt, 10.54 uA at ff;
- write trip, 40 samples: mean minus 4 sigma 159 mV at sf, the lowest;
  mean plus 4 sigma 398 mV at tt, the highest; read SNM mean minus 3 sigma
  232 mV at fs, the lowest;
- the bitcell and the column pass DRC and LVS in their own configurations.

The row is met. The two added devices a cell add 512 transistors to every
macro simulation, about a fifth more device evaluations in the read and
screen benches (``doc/cpu_time.rst``).
