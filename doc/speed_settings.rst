Simulator settings
==================

The macro benches run on trapezoidal integration. Where a figure is a delay
of the sense-enable path, the bench keeps reltol at 1e-4, because at the
default reltol the step control crosses each starved stage's ramp in one or
two steps and the delays came out 1% to 7% late. The first-cut macro ran every bench on Gear integration
at reltol 1e-4.

.. list-table::
   :header-rows: 1

   * - Bench
     - Integration
     - reltol
     - Other settings
   * - read
     - trapezoidal
     - 1e-4
     - 200 ps maximum step, ``noopiter``, KLU
   * - delay_line, sa_offset
     - trapezoidal
     - 1e-4
     - KLU
   * - screen
     - trapezoidal, ``xmu = 0.4``
     - 1e-3
     - 200 ps maximum step, ``noopiter``, KLU, controller output delay
       500 ps
   * - snm, write_trip, leakage
     - trapezoidal
     - 1e-3
     - KLU

The operating point of the macro benches holds every cell and output latch
by ``.ic``. ``noopiter`` skips the direct Newton iteration, which never
converged on the macro, and goes straight to gmin stepping; with KLU the
operating point took 260 iterations and 30 s in place of 351 iterations and
58 s (read bench at tt, one run). A start with ``uic`` from the stated
state was tried and dropped, because the PSP models start their charges
from zero and the first step pulled a stored one from 1.2 V down to 0.5 V.

Comparison
----------

Each setting was run on the same netlists: the schematic leaf cells of this
revision, after the resizing for read energy, with the schematic column and
no wire estimates, before the drawn column was put back. The read bench was
the one of this revision with the first read after EN launched 1 ns ahead
of its edge (``python3 bench/gen_read.py [--code 3]`` with ``EN_SETUP`` at
1 ns), run by ``signoff sim`` at tt and ss with ``[spice] options`` set to
each setting. Gear is the reference: a delay_line run at reltol 1e-5 on
trapezoidal integration agreed with Gear at 1e-4 within 4 ps at every code.

Read bench, code 5:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, Gear 1e-4
     - tt, trap 1e-4
     - ss, Gear 1e-4
     - ss, trap 1e-4
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - access (ns)
     - 2.3485
     - 2.3567
     - 4.2205
     - 4.2294
   * - CLK to SAE (ns)
     - 1.9835
     - 1.9885
     - 3.0924
     - 3.1067
   * - first read after EN, CLK to SAE (ns)
     - 2.0440
     - 2.0508
     - 3.6595
     - 3.6706
   * - energy (pJ)
     - 1.6167
     - 1.6207
     - 1.18275
     - 1.18423

Read bench, code 3:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, Gear 1e-4
     - tt, trap 1e-4
     - ss, Gear 1e-4
     - ss, trap 1e-4
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - access (ns)
     - 1.70795
     - 1.71424
     - 3.20831
     - 3.21972
   * - CLK to SAE (ns)
     - 1.3146
     - 1.3208
     - 2.0722
     - 2.0808
   * - first read after EN, CLK to SAE (ns)
     - 1.39364
     - 1.39719
     - 2.64515
     - 2.65297
   * - energy (pJ)
     - 1.57339
     - 1.57682
     - 1.18152
     - 1.18353

The largest difference is 14.3 ps (0.46%), CLK to SAE at code 5, ss. The
energy agrees within 0.25%.

delay_line bench, CLK to SAE per code (ps):

.. list-table::
   :header-rows: 1

   * - Code
     - tt, Gear 1e-4
     - tt, trap 1e-4
     - ss, Gear 1e-4
     - ss, trap 1e-4
   * - 0
     - 421.7
     - 421.0
     - 680.0
     - 678.7
   * - 1
     - 698.5
     - 696.1
     - 1115.7
     - 1113.3
   * - 2
     - 1007.6
     - 1006.1
     - 1598.7
     - 1594.5
   * - 3
     - 1327.8
     - 1331.3
     - 2099.2
     - 2094.2
   * - 4
     - 1653.6
     - 1662.1
     - 2602.6
     - 2597.8
   * - 5
     - 1987.8
     - 1992.3
     - 3107.5
     - 3102.9
   * - 6
     - 2314.4
     - 2325.3
     - 3612.2
     - 3609.4
   * - 7
     - 2640.6
     - 2655.7
     - 4115.8
     - 4114.5
   * - smallest step
     - 276.7
     - 275.1
     - 435.7
     - 434.5

The largest difference is 15.1 ps (0.57%), code 7 at tt.

Screen bench, controller output delay 500 ps, to its end at 1700 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, Gear 1e-4
     - tt, trap 1e-3, xmu 0.4
     - ss, Gear 1e-4
     - ss, trap 1e-3, xmu 0.4
   * - codes_passed
     - 3
     - 3
     - 3
     - 3
   * - errors, pass_valid, pass_code
     - 0, 1, 3
     - 0, 1, 3
     - 0, 1, 3
     - 0, 1, 3
   * - fail_valid, fail_addr, fail_code
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - CLK to Q of row 0 at code 5 (ns)
     - 2.2327
     - 2.0626
     - 3.5664
     - 3.5002
   * - wall time of the run, shared machine (s)
     - 4556
     - 1604
     - 4561
     - 1473

The counts agree. The CLK-to-Q figure does not (7.6% at tt), for the
reason that the read bench needs reltol 1e-4. The screen bench no longer
prints it: the read bench gives the access time on the tighter setting,
and the screen is judged by its counts alone.

Settings that did not hold
--------------------------

Trapezoidal integration at the default reltol and a 200 ps step took
fewer than half of Gear's Newton iterations on the read netlist, but it did
not hold:

- The read bench at code 5 put SAE 133 ps (6.7%) late at tt and 173 ps
  late at ss, and access 101 ps and 201 ps late (first-cut netlist, Gear
  at 1.9842 and 3.1029 ns). The delay_line bench put code 5 23 ps late at
  tt, 1.2%.
- The read bench at code 3, tt, stopped with 'timestep too small' at
  16.48 ns, and the screen at ss at 348 ns. The selected wordline and the
  internal gate nodes of the access devices alternated by up to 120 mV
  from step to step, the undamped ringing of trapezoidal integration on a
  node whose time constant is far below the step.
- The screen at tt with a 10 ps controller output delay logged 109 'time
  reversal in Icarus Shim VPI' errors.

A 1 ns maximum step at the default reltol, in a run started with ``uic``,
gave 40 bit errors in the read bench at tt, in the first read and in a
write cycle; the same run with a 200 ps step gave none.

Cost
----

Newton iterations and time points of the read netlist over its first four
cycles (40 ns, one run each, schematic):

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Time points
     - CLK to SAE of the first read (ps)
   * - Gear, reltol 1e-4, 200 ps
     - 3,859
     - 1,017
     - 2017.2
   * - Gear, reltol 1e-4, 1 ns
     - 3,534
     - 903
     - 2018.7
   * - trapezoidal, reltol 1e-4, 200 ps
     - 2,903
     - 751
     - 2022.1
   * - trapezoidal, reltol 1e-4, 1 ns
     - 2,654
     - 648
     - 2028.2
   * - trapezoidal, reltol 1e-3, ``xmu = 0.4``, 200 ps
     - 1,595
     - 373
     - 2045.2
   * - trapezoidal, reltol 1e-3, 200 ps
     - 1,693
     - 379
     - 2086.6

The screen's figures are counts, which hold at the default reltol with
``xmu = 0.4``, so it keeps the cheaper setting. The read and delay_line benches keep reltol 1e-4. The CPU of
each bench in a whole sign-off run is in ``doc/cpu_time.rst``.
