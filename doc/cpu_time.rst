CPU time
========

The figures below are from one ``.ci/run`` in a clean clone with an empty
HOME, on the eight cores of this machine, at the commit that added the
trapezoidal settings and the drawn column. GNU time around the test command
gave the sum of every process that it started. The time of each ngspice run
is the span from its deck to the last line of its log; every run is one
thread, and signoff runs one a core, so the span is close to the run's CPU
time on a machine with all cores busy.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Runs
     - Per run
     - CPU minutes
   * - screen, 170 cycles
     - alder_margin
     - 5
     - 24.5 to 29.3 min
     - 132.2
   * - read, 38 cycles, extracted column
     - alder_margin
     - 6 (five corners, ss also at 85 C)
     - 10.3 to 11.3 min
     - 65.8
   * - sa_offset, eight-step bisection
     - alder_margin
     - 150
     - 4.5 to 10.1 s
     - 15.1
   * - delay_line
     - alder_margin
     - 5
     - 82 to 104 s
     - 7.7
   * - snm, write_trip
     - alder_margin
     - 400
     - 0.2 to 0.5 s
     - 1.9
   * - leakage
     - alder_margin
     - 2
     - 10 to 11 s
     - 0.3
   * - circuit fault, delay_line at tt
     - alder_margin
     - 1
     - 69 s
     - 1.1
   * - snm, and the layout fault
     - bitcell
     - 400
     - 0.2 to 1.1 s
     - 1.9
   * - sa_offset
     - column
     - 30
     - 5.7 to 12.5 s
     - 3.6
   * - all ngspice runs
     -
     -
     -
     - 229.8

The whole run took 13,845 s user and 89 s system CPU, 232 CPU minutes, and
1,899 s (31.6 minutes) of wall time. The sign-off's simulations took
1,758 s of that wall time; DRC, LVS and extraction of the drawn cells took
under a minute each.

This is over the 200 CPU minutes that CI is allowed, which is open in
``signoff/pending``. The first-cut macro took 464 CPU minutes and 88
minutes on eight cores. The speed-up came from trapezoidal integration
(``doc/speed_settings.rst``): in the settings comparison, on a shared
machine, a screen run took about 76 minutes under Gear at reltol 1e-4 and
27 minutes under its present setting, and a read run about 21 minutes
under Gear and 12 to 14 under trapezoidal integration at reltol 1e-4. The two whole-macro benches still
cost 9 to 10 CPU seconds a 10 ns cycle with all eight cores busy, against
the 6.5 s that the budget needs: each Newton iteration evaluates about
2,900 PSP devices, at 16 to 24 ms an iteration on a loaded machine. The
read bench keeps reltol 1e-4, which costs about 80% more iterations than
the screen's setting, because its access and SAE figures moved by up to
6.7% at the default reltol. On a two-core machine the same run would take
about 116 minutes, close to the 120-minute limit of a landing.
