CPU time
========

The figures below are from one ``.ci/run`` in a clean clone with an empty
HOME, on the eight cores of this machine, at commit a73c3e0 (the drawn leaf
sheets, the timed model and its bench, the controller's bench, reset test
and flow, the read bench's writes at the default reltol and the sa_offset
search by ``alter``). GNU time around the test command gave the sum of every
process that it started. The time of each run is the span from its deck to
the last line of its log; every ngspice run is one thread, and signoff runs
one a core, so the span is close to the run's CPU time on a machine with
all cores busy (the flow runs two threads, so its span is less than its
CPU). The last column is the same bench in the clean-clone run of bab5325,
before these changes. The faults' reruns are not in the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Runs
     - Per run
     - CPU minutes
     - Run before
   * - screen, 170 cycles
     - alder_margin
     - 5
     - 27.4 to 29.9 min
     - 142.2
     - 138.2
   * - read, 38 cycles, extracted column
     - alder_margin
     - 6 (five corners, ss also at 85 C)
     - 9.7 to 11.8 min
     - 64.6
     - 68.2
   * - model, block sims and a two-cycle macro read
     - alder_margin
     - 5
     - 104 to 130 s
     - 9.6
     -
   * - sa_offset, eight-step bisection
     - alder_margin
     - 150
     - 1.7 to 3.8 s
     - 6.9
     - 17.1
   * - delay_line
     - alder_margin
     - 5
     - 50 to 56 s
     - 4.5
     - 5.7
   * - bist_flow, OpenROAD flow and timing (two threads)
     - alder_margin
     - 1
     - 110 s
     - 1.8
     -
   * - snm, write_trip
     - alder_margin
     - 400
     - 0.2 to 0.4 s
     - 1.7
     - 2.3
   * - leakage
     - alder_margin
     - 2
     - 10 s
     - 0.3
     - 0.4
   * - bist_bench, bist_reset
     - alder_margin
     - 2
     - under 1 s
     - 0.0
     -
   * - snm, and the layout fault
     - bitcell
     - 400
     - 0.2 to 0.6 s
     - 0.8
     - 2.4
   * - sa_offset
     - column
     - 30
     - 2.7 to 6.0 s
     - 1.6
     - 5.3
   * - all runs
     -
     -
     -
     - 234.0
     - 240.8

The whole run took 14,175 s user and 91 s system CPU, 238 CPU minutes,
and 1,889 s (31.5 minutes) of wall time. It ended in SIGNOFF OPEN for the
macro, with only the read energy open, and SIGNOFF PASS for the drawn
bitcell and column.

This is over the 200 CPU minutes that CI is allowed, which stays open in
``signoff/pending``. The cuts since the run before saved about 17 CPU
minutes (the read bench's writes at the default reltol, about 10% of the
read; the sa_offset search without a reset between trials, about 40%),
and the model bench and the flow added about 12. The two whole-macro
benches are 207 of the 238 minutes. The screen costs 9 to 10 CPU s a 10 ns
cycle against the 6.5 s that the budget needs, and the read 15 to 18 s at
reltol 1e-4: device evaluation is over 90% of each run, about 3,000 PSP
devices, each a kit subcircuit with its own model card, at 8 to 9 us each a
Newton iteration, and 4 to 5 iterations a time point. A longer maximum
step, looser tolerances, a smaller charge tolerance, Gear integration and a
digital controller clock did not hold or did not help
(``doc/speed_settings.rst``, settings that did not hold). On a two-core
machine this run would take about 120 minutes, at the limit of a landing.

The earlier clean-clone run of a2d8667 (screen at trtol 25 and reltol
2e-3) took 10,304 s user CPU and 29.4 minutes, but its screen stopped early
at ff and sf, so it is no measure of a whole run.
