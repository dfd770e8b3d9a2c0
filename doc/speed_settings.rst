Simulator settings
==================

The macro benches run on trapezoidal integration, except the screen and the
margin scan, which run Gear. Where a figure is a delay
of the sense-enable path, the bench keeps reltol at 1e-4, because at the
default reltol the truncation-error control let the step cross the tap
multiplexer's and the SAE driver's edges in one or two steps and the delays
came out 1% to 8% late. The first-cut macro ran every bench on Gear integration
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
     - 1 ns maximum step, ``noopiter``, KLU
   * - delay_line
     - trapezoidal
     - 1e-4
     - 200 ps maximum step, KLU
   * - ladder
     - trapezoidal
     - 1e-4
     - 200 ps maximum step, KLU
   * - sa_offset
     - trapezoidal
     - 1e-4
     - 100 ps maximum step, KLU, sources set by ``alter``
   * - screen, margin scan
     - Gear, trtol 12 (``set xtrtol=12``)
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

Second comparison, extracted column
-----------------------------------

The settings above were qualified again on the netlist of this revision:
sixteen extracted columns with the schematic decoder, delay line and timing
control. Each case is one ngspice run of the deck that ``signoff sim``
writes for the read bench (``python3 bench/gen_read.py [--code 3]``), with
only the ``.option`` and ``.tran`` lines changed, at tt and ss; the
delay_line and screen cases ran through ``signoff sim`` from copies of the
project with the bench's setting changed. Gear with reltol 1e-4 and a
200 ps step is the reference.

Read bench: Gear, reltol 1e-4, 200 ps against trapezoidal, reltol 1e-4,
1 ns maximum step (the present setting).

.. list-table::
   :header-rows: 1

   * - Figure
     - code 5 tt, Gear
     - code 5 tt, 1 ns
     - code 5 ss, Gear
     - code 5 ss, 1 ns
     - code 3 tt, Gear
     - code 3 tt, 1 ns
     - code 3 ss, Gear
     - code 3 ss, 1 ns
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - access (ns)
     - 2.4730
     - 2.4813
     - 3.9989
     - 3.9959
     - 1.8266
     - 1.8347
     - 2.9991
     - 2.9963
   * - first read after EN, access (ns)
     - 2.4448
     - 2.4598
     - 3.9989
     - 3.9904
     - 1.8238
     - 1.8256
     - 2.9991
     - 2.9963
   * - CLK to SAE (ns)
     - 2.0263
     - 2.0324
     - 3.1598
     - 3.1626
     - 1.3598
     - 1.3661
     - 2.1425
     - 2.1358
   * - first read after EN, CLK to SAE (ns)
     - 1.9833
     - 1.9948
     - 3.1352
     - 3.1230
     - 1.3383
     - 1.3375
     - 2.1250
     - 2.1147
   * - energy (pJ)
     - 2.1140
     - 2.1231
     - 1.6118
     - 1.6161
     - 2.0845
     - 2.0881
     - 1.6137
     - 1.6173
   * - transient iterations
     - 39,946
     - 27,236
     - 41,353
     - 26,815
     - 39,725
     - 27,122
     - 40,335
     - 26,636

The largest difference is 15.0 ps (0.61%), the first access at code 5, tt;
the energy agrees within 0.43%. The previous setting (200 ps step) gave
29,558 iterations at code 5, tt, and figures within 4 ps and 0.04% of the
1 ns step.

delay_line bench, CLK to SAE per code (ps): Gear, reltol 1e-4 at the 50 ps
print step, against trapezoidal, reltol 1e-4, 200 ps maximum step.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, Gear
     - tt, 200 ps
     - ss, Gear
     - ss, 200 ps
   * - 0
     - 450.5
     - 449.7
     - 724.6
     - 723.8
   * - 1
     - 728.1
     - 725.2
     - 1158.9
     - 1155.0
   * - 2
     - 1037.4
     - 1037.7
     - 1640.8
     - 1641.3
   * - 3
     - 1359.9
     - 1362.8
     - 2142.5
     - 2143.5
   * - 4
     - 1688.1
     - 1687.9
     - 2646.0
     - 2642.2
   * - 5
     - 2017.2
     - 2018.0
     - 3148.9
     - 3150.0
   * - 6
     - 2347.3
     - 2351.2
     - 3653.2
     - 3657.2
   * - 7
     - 2673.5
     - 2679.5
     - 4158.7
     - 4149.2
   * - first read after EN
     - 2009.5
     - 2016.8
     - 3159.7
     - 3168.1
   * - smallest step
     - 277.6
     - 275.5
     - 434.3
     - 431.2
   * - transient iterations
     - 21,007
     - 14,539
     - 20,815
     - 14,771

The largest difference is 9.5 ps (0.23%), code 7 at ss. Before, the bench
had no maximum step of its own, so it stepped no further than its 50 ps
print step.

Screen bench, to its end at 1700 ns (trapezoidal, default reltol,
``xmu = 0.4``, 200 ps, controller output delay 500 ps), against the Gear
runs of the first comparison, whose counts were 3; 0, 1, 3; 0, 0, 0 at tt
and ss:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, trtol 7
     - tt, trtol 12
     - ss, trtol 12
   * - codes_passed
     - 3
     - 3
     - 3
   * - errors, pass_valid, pass_code
     - 0, 1, 3
     - 0, 1, 3
     - 0, 1, 3
   * - fail_valid, fail_addr, fail_code
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - transient iterations
     - 81,971
     - 74,378
     - 67,506

The counts agree, and trtol 12 took 9.3% fewer iterations at tt. Adding
reltol 2e-3 to it gave the same counts with 70,873 iterations at tt and
67,642 at ss; that setting was not taken, for 4.7% at one corner.

Third comparison, writes and offset search
------------------------------------------

Two more cuts were qualified on the same netlist (sixteen extracted columns,
schematic periphery). Each ran through ``signoff sim`` from a copy of the
project with only the bench changed, on a shared machine.

The read bench now runs its first fifteen writes (20 ns to 170 ns) at the
default reltol. They give no time or energy figure; the first read after EN
before them and the last write, the sixteen reads and the read-write-read
after them stay at 1e-4. The control section stops the transient at each
boundary, sets the option and resumes. Against the Gear runs of the second
comparison:

.. list-table::
   :header-rows: 1

   * - Figure
     - code 5 tt, Gear
     - code 5 tt, split
     - code 5 ss, Gear
     - code 5 ss, split
     - code 3 tt, Gear
     - code 3 tt, split
     - code 3 ss, Gear
     - code 3 ss, split
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - access (ns)
     - 2.4730
     - 2.4792
     - 3.9989
     - 3.9967
     - 1.8266
     - 1.8345
     - 2.9991
     - 2.9963
   * - first read after EN, access (ns)
     - 2.4448
     - 2.4598
     - 3.9989
     - 3.9904
     - 1.8238
     - 1.8256
     - 2.9991
     - 2.9963
   * - CLK to SAE (ns)
     - 2.0263
     - 2.0302
     - 3.1598
     - 3.1622
     - 1.3598
     - 1.3661
     - 2.1425
     - 2.1418
   * - first read after EN, CLK to SAE (ns)
     - 1.9833
     - 1.9948
     - 3.1352
     - 3.1229
     - 1.3383
     - 1.3375
     - 2.1250
     - 2.1147
   * - energy (pJ)
     - 2.1140
     - 2.1231
     - 1.6118
     - 1.6161
     - 2.0845
     - 2.0888
     - 1.6137
     - 1.6173

The largest difference is 15.0 ps (0.61%), the first access at code 5, tt,
as before, and the energy agrees within 0.43%. The figures are those of the
setting before within 2.1 ps and 0.04%. The two runs of ``signoff sim
read --corner tt`` (tt, and tt at 85 C) took 18 min 44 s of user CPU
against 20 min 57 s before, 10.6% less.

The sa_offset bench now sets the bitline sources with ``alter`` instead of
``alterparam`` and ``reset``, which loaded the circuit again for each of the
eight trials, and caps its step at 200 ps instead of 50 ps. Over the 30
fixed-seed samples of ``signoff sim ... sa_offset``, 27 offsets at tt and 28
at ss came out the same, and the rest one bisection step (0.47 mV) apart.
The sigma went from 5.533 to 5.571 mV at tt and from 5.645 to 5.676 mV at
ss (0.7% and 0.5%). User CPU fell from 199 s to 111 s at tt and from 230 s
to 138 s at ss.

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

On the extracted column (second comparison):

- The screen with a 1 ns maximum step stopped with 'timestep too small'
  (no node named) at 1386 ns at tt, and at 1436 ns with a 1.2 ns
  controller output delay; with a 400 ps step it stopped at 376 ns at tt
  and 387 ns at ss, and at 348 ns at ss with a 1 ns output delay. The
  co-simulation model does not take back a time step that the analog
  solver rejects, and a longer step gives it longer rejected steps; the
  screen keeps 200 ps.
- The read bench at reltol 1e-3 with trtol 1 and a 1 ns step (23,058
  iterations at code 5, tt) put the energy 1.19% above Gear at tt, code 5,
  outside 1%. At reltol 5e-4 with trtol 1 the figures held, but the run
  took 29,295 iterations, no fewer than the setting it would replace.
- ``xmu = 0.4`` on the read bench moved CLK to SAE by up to 111 ps
  against Gear over the first five cycles (reltol 3e-4 and 1e-4, xmu 0.4
  and 0.3); it damps the starved ramps as well as the ringing.
- vntol 1e-5, abstol 1e-10 and itl4 30 changed the read bench's
  iterations by at most 2.1% over its first five cycles, and Gear at the
  default reltol gave the screen no fewer iterations than trapezoidal
  integration (first 120 ns).
- The delay_line bench at the default reltol with trtol 1 and a 1 ns step
  put the first read after EN 33.7 ps (1.07%) and code 4 27.3 ps (1.03%)
  late at ss.

- The screen with its controller clocked by a digital source (d_source,
  the same edges as the analog clock) in place of the clock bridge, and a
  1 ns maximum step, ran to its end at tt without a step failure but took
  68,697 Newton iterations against 74,378, 7.6% fewer: the longer steps
  needed 7 iterations a point against 4.4. At 400 ps it stopped with
  'timestep too small' at 316.5 ns (tt), as the clock bridge did at
  356.5 ns, with itl4 40 as with 10. That run printed no counts, and the
  setting was not taken.
- The read bench at 1e-4 only from 0.3 ns before each read's rising edge
  to 4.6 ns after it, and 1e-3 elsewhere, kept access within 1.6 ps but put
  the energy at 2.0696 pJ against 2.1231 pJ (-2.5%) at tt, code 5, for 3%
  less user CPU. The precharge after each read must be resolved as tightly
  as the read.
- The delay_line bench at the default reltol put the tap multiplexer's
  output 92 ps and SAE 111 ps late at code 3, tt: the step stayed at its
  200 ps cap across the multiplexer's and the SAE driver's edges, because
  the charge tolerance (reltol times chgtol, 1e-14 C) is far above the
  charge of these fF nodes. chgtol 1e-16 at the default reltol brought
  every code within 6.1 ps of reltol 1e-4, but took 18,310 iterations
  against 14,539; with trtol 12 added it took 13,642 and put code 5 15 ps
  late. Neither was taken.
- cshunt 1e-16 left the read bench's iterations over its first six cycles
  unchanged (3,605 against 3,591).

- The screen at trtol 25 and reltol 2e-3 gave the same counts as every
  run before at tt and ss (``signoff sim``, one run each), and took 4,895
  iterations against 5,128 at trtol 12 over the first 150 ns at tt. In the
  clean-clone CI run of the commit that took it, it stopped with
  'timestep too small' and no node named at 1555.8 ns at ff and at
  195.5 ns at sf, so the screen went back to trtol 12 and the default
  reltol, which had run to the end at all five corners in two CI runs.
  The run after it stopped at sf at 2.1 ns with those settings too, from
  cells left metastable at the operating point (``doc/design_notes.rst``),
  so how much of the first failure came from the setting is not known.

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

Settings changed with the sized cell
------------------------------------

The sized cell, the wordline gated at its driver and the new ladder changed
three settings, each after a run that failed (``doc/design_notes.rst``):

- The read bench no longer runs its writes at the default reltol. There an
  output latch flipped in one time step while its drain followed the written
  bitline, and Q then held a wrong word through the writes that the bench
  checks.
- The screen and the margin scan run Gear at the default reltol.
  Trapezoidal integration at that reltol read row 0 inverted at tt in the
  first two reads at code 3, and with a 150 ps step it stopped with
  'timestep too small'. Under Gear the tt screen passed codes 5, 4 and 3 in
  30 CPU minutes, against 26 for the trapezoidal run.
- The sa_offset search caps its step at 100 ps. At 200 ps one trial near
  the latch's balance point stopped at fs; at 100 ps, at 50 ps and under
  Gear the same trial gave the same offset.

Settings changed with the stacked access path
---------------------------------------------

The screen and the margin scan give every node 1 Tohm to ground
(``rshunt=1e12``). Under their settings the screen with the stacked cell
stopped with 'timestep too small' at tt at 346.8 ns, and with reltol 3e-3
and a 1 ns step at tt, ss and fs (``doc/design_notes.rst``). With the shunt
and the settings otherwise unchanged it ran to its end at every corner,
with three codes passed, no error and pass code 3 at each, as the cell with
one access device gave (``signoff sim`` of the screen deck with the shunt at
tt, ss, ff, sf and fs, commit 890a5ee). The shunt draws 1.3 pA from a node
at the supply, and the screen's figures are counts.

Two cheaper settings were measured on the first 150 ns of the screen at tt
with the stacked cell (one run each, Newton iterations of the transient):
Gear with a 1 ns step took 5,207 iterations against 6,071 with 200 ps, and
with reltol 2e-3 as well 4,561. A charge tolerance of 1e-13 took 3,841 but
stopped the screen and the read bench at ss near 200 ns. Neither looser
setting is used, because reltol 3e-3 with a 1 ns step stopped at three
corners even with the shunt.
