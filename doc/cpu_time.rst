CPU time
========

The latest figures are from one ``.ci/run`` in a clean clone beside the
project (so that ``../shared`` was there), with an empty HOME, on the eight
cores of this machine, at commit 64b36fd, with nothing else running on the
machine. GNU time around the test command gave 20,860 s of user and 135 s
of system CPU, 350 CPU minutes, and the run took 49.1 minutes (2,944 s).
It ended with exit 0, SIGNOFF OPEN for the macro with model_slope as the
only failure, SIGNOFF PASS for the bitcell and the column, the lock item
passed in all three, and every planted fault caught; its table of rows is
the same, figure for figure, as that of 7f55cb3 below. An earlier run of
376bd10 in a clone with no ``../shared`` beside it (so no lock was
compared) took 20,859 s of user and 122 s of system CPU, also 350 CPU
minutes, in 48.0 minutes, with the same table and verdicts. The spans
below, of the run of 64b36fd, run from each run's deck to the last line of
its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Span a run
     - Span, minutes
   * - screen, Gear with a node shunt, 170 cycles
     - 5
     - 40.5 to 44.1 min
     - 209.1
   * - read, 38 cycles at reltol 1e-4, extracted column
     - 6
     - 11.7 to 17.0 min
     - 86.0
   * - model, block sims and a two-cycle macro read
     - 5
     - 153 to 177 s
     - 13.3
   * - sa_offset, eight-step bisection
     - 150
     - 2 to 9 s
     - 11.0
   * - delay_line
     - 5
     - 62 to 75 s
     - 5.6
   * - snm, write_trip
     - 400
     - under 1 s
     - 3.2
   * - bist_flow
     - 1
     - 150 s
     - 2.5
   * - ladder, one column slice
     - 2
     - 61 to 63 s
     - 2.1
   * - leakage, from the operating point
     - 2
     - 54 to 56 s
     - 1.8

Every deck and signoff configuration that CI runs is the same at 64b36fd
as at 7f55cb3 (``git diff``); since then, besides documents, records,
pending and benches outside CI, only the generators of the read and
leakage decks, which type out the committed decks byte for byte, and the
bitcell's drawing script, which now places a device at a coordinate that
it had computed the same way a line later, have changed. The rise from
250 to 350 CPU minutes therefore does not come from the design; these runs
had the machine to itself and the run of 7f55cb3 shared it, and the cause
of the difference was not measured. Both runs are over the 200 CPU minutes
of the budget, and the budget stays open in ``signoff/pending``.

Run of 7f55cb3
--------------

These figures are from one ``.ci/run`` in a clean clone with an empty
HOME, on the eight cores of this machine, at commit 7f55cb3 (the stacked
access path, the screen's node shunt, the leakage bench started from its
operating point). GNU time around the test command gave 14,915 s of user
and 84 s of system CPU, 250 CPU minutes, and the run took 45.1 minutes. Two
characterization runs (one thread each) and a yield walk at the lowest
priority shared the machine for the whole run, so the spans below, from
each run's deck to the last line of its log, are longer than the runs' CPU
time. The screen's runs had 1,580 s of CPU after 2,128 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Span a run
     - Span, minutes
   * - screen, Gear with a node shunt, 170 cycles
     - 5
     - 38.0 to 41.4 min
     - 199.6
   * - read, 38 cycles at reltol 1e-4, extracted column
     - 6
     - 12.8 to 14.2 min
     - 81.7
   * - model, block sims and a two-cycle macro read
     - 5
     - 133 to 157 s
     - 12.1
   * - sa_offset, eight-step bisection
     - 150
     - 2 to 7 s
     - 11.2
   * - delay_line
     - 5
     - 56 to 84 s
     - 5.9
   * - snm, write_trip
     - 400
     - under 1 s
     - 3.9
   * - bist_flow
     - 1
     - 135 s
     - 2.3
   * - leakage, from the operating point
     - 2
     - 45 to 67 s
     - 1.9
   * - ladder, one column slice
     - 2
     - 49 to 57 s
     - 1.8

That run was over the 200 CPU minutes of the budget, by more than the run of
f726305 (219 CPU minutes alone). The stacked access path adds two
transistors a cell, 512 in the array, which every macro simulation carries:
one run of the screen at tt took 1,505 s of CPU with the cell of one
access device, and five runs of the stacked cell, one a corner, took 1,821
to 2,070 s, all on a shared machine. The screen now takes more than
signoff's default of 30 minutes, so its configuration allows 60. The looser integration settings that were tried would have cut
the screen by a fifth, but they stopped with 'timestep too small' on the
stacked cell (``doc/speed_settings.rst``).

Earlier runs
------------

The figures below were from one ``.ci/run`` in a clean clone with an empty
HOME, on the eight cores of this machine, at commit 121816d (the sized
cell, the wordline gated at its driver, the new code ladder and its bench,
the screen under Gear). GNU time around the test command gave 15,019 s of
user and 106 s of system CPU, 252 CPU minutes, and the run took 44.4
minutes. Other simulations of this session (the crossings on four cores,
the margin scan, a few ladder runs) shared the machine during the first
half of the run, so the spans below, from each run's deck to the last line
of its log, are longer than the runs' CPU time, and the wall time is longer
than the run would take alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Span a run
     - Span, minutes
   * - screen, Gear, 170 cycles
     - 5
     - 37.5 to 39.6 min
     - 192.5
   * - read, 38 cycles at reltol 1e-4, extracted column
     - 6
     - 11.0 to 15.0 min
     - 76.0
   * - model, block sims and a two-cycle macro read
     - 5
     - 242 to 303 s
     - 22.0
   * - sa_offset, eight-step bisection
     - 150
     - 2 to 5 s
     - 8.6
   * - delay_line
     - 5
     - 59 to 64 s
     - 5.2
   * - ladder, one column slice
     - 2
     - 38 to 39 s
     - 1.3
   * - snm, write_trip
     - 400
     - under 1 s
     - 3.5
   * - bist_flow
     - 1
     - 126 s
     - 2.1
   * - leakage, bist_bench, bist_reset
     - 4
     - under 12 s
     - 0.4

A second clean-clone run at f726305 (the same benches, documents changed
only) had the machine to itself: 13,061 s of user and 97 s of system CPU,
219 CPU minutes, in 30.4 minutes, ending in SIGNOFF OPEN for the macro and
SIGNOFF PASS for the bitcell and the column.

The spans of the first run add to 312 minutes against the 252 CPU minutes that GNU time
counted, which is the share of the contention. The run is over the 200 CPU
minutes of the budget. Against the run of 454be86 (192 CPU minutes) the
screen costs most of the rise: Gear in place of trapezoidal integration
(30 CPU minutes a run at tt alone, against 21 to 23 before), because
trapezoidal integration misread the screen's row 0 with the sized cell.
The read bench runs every cycle at reltol 1e-4 (about a tenth more), and
the ladder bench adds 1.3 minutes. The budget stays open in
``signoff/pending``.

Runs before the sized read
--------------------------

The figures below were from one ``.ci/run`` in a clean clone with an empty
HOME, on the eight cores of this machine, at commit 454be86 (the drawn leaf
sheets, the timed model and its bench, the controller's bench, reset test
and flow, three planted faults in the macro's configuration, the read
bench's writes at the default reltol and the sa_offset search by
``alter``). GNU time around the test command gave the sum of every process
that it started. The time of each run is the span from its deck to the
last line of its log; every ngspice run is one thread, and signoff runs one
a core, so the span is close to the run's CPU time on a machine with all
cores busy (the flow runs two threads, so its span is less than its CPU).
The last column is the clean-clone run of a73c3e0 an hour before, whose
benches were the same but for the third fault. The faults' reruns are not
in the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Runs
     - Per run
     - CPU minutes
     - Run of a73c3e0
   * - screen, 170 cycles
     - alder_margin
     - 5
     - 21.2 to 23.1 min
     - 109.8
     - 142.2
   * - read, 38 cycles, extracted column
     - alder_margin
     - 6 (five corners, ss also at 85 C)
     - 7.6 to 8.0 min
     - 46.6
     - 64.6
   * - model, block sims and a two-cycle macro read
     - alder_margin
     - 5
     - 84 to 104 s
     - 8.0
     - 9.6
   * - sa_offset, eight-step bisection
     - alder_margin
     - 150
     - 1.6 to 5.4 s
     - 6.9
     - 6.9
   * - delay_line
     - alder_margin
     - 5
     - 48 to 52 s
     - 4.3
     - 4.5
   * - bist_flow, OpenROAD flow and timing (two threads)
     - alder_margin
     - 1
     - 106 s
     - 1.8
     - 1.8
   * - snm, write_trip
     - alder_margin
     - 400
     - 0.2 to 0.5 s
     - 2.0
     - 1.7
   * - leakage
     - alder_margin
     - 2
     - 9 s
     - 0.3
     - 0.3
   * - bist_bench, bist_reset
     - alder_margin
     - 2
     - under 1 s
     - 0.0
     - 0.0
   * - snm, and the layout fault
     - bitcell
     - 400
     - 0.2 to 0.6 s
     - 1.0
     - 0.8
   * - sa_offset
     - column
     - 30
     - 3.1 to 9.2 s
     - 2.1
     - 1.6
   * - all runs
     -
     -
     -
     - 182.8
     - 234.0

The whole run took 11,427 s user and 99 s system CPU, 192 CPU minutes,
and 1,624 s (27.1 minutes) of wall time, within the 200 CPU minutes that CI
is allowed. It ended in SIGNOFF OPEN for the macro, with only the read
energy open, and SIGNOFF PASS for the drawn bitcell and column.

The run of a73c3e0 took 14,175 s user and 91 s system CPU (238 CPU
minutes) and 31.5 minutes for the same benches: the macro benches ran 20%
to 40% longer per run on that machine state (screen 27.4 to 29.9 minutes a
run, read 9.7 to 11.8). The budget is therefore met in the last run but not
with a margin that covers the machine's own spread, and it stays listed in
``signoff/pending`` until a run shows it again. The two whole-macro benches
are most of every run: device evaluation is over 90% of each, about 3,000
PSP devices, each a kit subcircuit with its own model card, at 6 to 9 us
each a Newton iteration, and 4 to 5 iterations a time point. A longer
maximum step, looser tolerances, a smaller charge tolerance, Gear
integration and a digital controller clock did not hold or did not help
(``doc/speed_settings.rst``, settings that did not hold). The cuts of this
revision saved about 17 CPU minutes against the run of bab5325 (the read
bench's writes at the default reltol, about 10% of the read; the sa_offset
search without a reset between trials, about 40%), and the model bench and
the flow added about 12.

The clean-clone run of a2d8667 (screen at trtol 25 and reltol 2e-3) took
10,304 s user CPU and 29.4 minutes, but its screen stopped early at ff and
sf, so it is no measure of a whole run.
