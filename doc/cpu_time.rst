CPU time
========

The figures below are from one ``.ci/run`` in a clean clone with an empty
HOME, on the eight cores of this machine, at the commit that moved the read
bench to a 1 ns maximum step, the delay_line bench to 200 ps and the screen
to trtol 12 (``doc/speed_settings.rst``, second comparison). GNU time around
the test command gave the sum of every process that it started. The time of
each ngspice run is the span from its deck to the last line of its log;
every run is one thread, and signoff runs one a core, so the span is close
to the run's CPU time on a machine with all cores busy. The last column is
the same bench in the clean-clone run of the commit before (the trapezoidal
settings and the drawn column), for comparison.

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
     - 26.3 to 29.8 min
     - 138.2
     - 132.2
   * - read, 38 cycles, extracted column
     - alder_margin
     - 6 (five corners, ss also at 85 C)
     - 10.8 to 12.5 min
     - 68.2
     - 65.8
   * - sa_offset, eight-step bisection
     - alder_margin
     - 150
     - 5.1 to 10.1 s
     - 17.1
     - 15.1
   * - delay_line
     - alder_margin
     - 5
     - 63 to 76 s
     - 5.7
     - 7.7
   * - snm, write_trip
     - alder_margin
     - 400
     - 0.2 to 0.5 s
     - 2.3
     - 1.9
   * - leakage
     - alder_margin
     - 2
     - 12 s
     - 0.4
     - 0.3
   * - circuit fault, delay_line at tt
     - alder_margin
     - 1
     - 73 s
     - 1.2
     - 1.1
   * - snm, and the layout fault
     - bitcell
     - 400
     - 0.2 to 0.9 s
     - 2.4
     - 1.9
   * - sa_offset
     - column
     - 30
     - 7.8 to 17.3 s
     - 5.3
     - 3.6
   * - all ngspice runs
     - 
     - 
     - 
     - 240.8
     - 229.8

The whole run took 14,531 s user and 106 s system CPU, 244 CPU minutes, and
1,963 s (32.7 minutes) of wall time. The sign-off of the models
configuration took 1,791 s of its simulations' wall time; DRC, LVS and
extraction of the drawn cells took under a minute each.

This is over the 200 CPU minutes that CI is allowed, which is open in
``signoff/pending``, and it is more than the run before although the
changed benches took fewer Newton iterations: in the settings record the
read bench went from 29,558 to 27,236 transient iterations at tt (-8%), the
screen from 81,971 to 74,378 at tt (-9%) and the delay_line bench from a
50 ps to a 200 ps step. The benches that did not change ran 13% to 47%
longer than in the run before (sa_offset 17.1 against 15.1 minutes, the
column's sa_offset 5.3 against 3.6, snm and write_trip 2.3 against 1.9), so
this machine ran the same work more slowly on this day; in this day's own
runs a whole-macro Newton iteration took 25 to 26 ms, alone on the machine
or with it full. Scaled by the unchanged benches together (27.5 against
22.8 minutes, a factor 1.21) the run would have taken about 202 CPU minutes
on the machine of the run before, and scaled by sa_offset alone (1.13)
about 216.

The two whole-macro benches cost 9 to 10 CPU seconds a 10 ns cycle, against
the 6.5 s that the budget needs. Device evaluation is over 90% of each run
(the log's matrix load time): about 2,950 PSP devices, each a kit
subcircuit with its own model card, at 8 to 9 us each an iteration, and
4 to 5 Newton iterations a time point (read and screen). A longer maximum step, looser
Newton tolerances, Gear integration and a looser reltol on the read bench
did not hold or did not help (``doc/speed_settings.rst``, settings that did
not hold). The first-cut macro took 464 CPU minutes and 88 minutes on eight
cores. On a two-core machine this run would take about 122 minutes, over
the 120-minute limit of a landing.
