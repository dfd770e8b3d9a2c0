CPU time
========

Every figure below is the CPU time of one ngspice run, one thread, taken from
the run logs named beside it. Runs made while other simulations shared the
eight cores of this machine are slower than on an idle machine, by up to a
factor of two for the whole-macro benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in sign-off
     - CPU per run
     - Source
   * - read, 37 cycles
     - 6 (tt, ss at 0 C and 85 C, ff, sf, fs)
     - 11.4 min (Gear, default reltol) to 14.5 min (reltol 1e-4), 200 ps
       maximum step; 18 min with a 50 ps maximum step
     - ``signoff sim`` of the read bench at tt, schematic
   * - screen, 16 writes and three march elements of 48 operations
     - 5
     - 60 to 70 min with a 200 ps maximum step, five runs side by side (82 min with a 50 ps step)
     - ``signoff sim`` of the screen bench at tt, schematic
   * - snm
     - 200
     - 0.5 to 0.65 s, post included
     - 40 samples at each corner
   * - write_trip
     - 200
     - 0.3 to 0.4 s
     - 40 samples at each corner
   * - sa_offset, eight-step bisection
     - 150
     - about 5 s
     - 30 samples at each corner
   * - leakage
     - 2 (ff, tt at 37 C)
     - about 1 min
     - ``signoff sim`` at ff
   * - delay_line, 16 cycles
     - 5
     - 92 to 117 s
     - ``signoff sim`` at every corner
   * - fault (snm at every corner)
     - 200
     - 0.5 s
     - 

The whole-macro benches cost far more than the plan's 6 s a cycle: each
cycle takes about 200 time points, and each point about four Newton
iterations of 20 to 26 ms for the 2,750 devices of the macro, so a cycle
costs 15 to 25 s on a loaded machine. The screen, which now reads both
checkerboard polarities at every code, runs 160 cycles against the plan's
66. The plan's cap of 200 CPU minutes for CI is therefore exceeded, which is
listed as open in ``signoff/pending``; the CI wall time of the last full run
was 88 minutes on eight cores (464 CPU minutes), with the five screen runs starting after the seven read runs, about 15 minutes in.
