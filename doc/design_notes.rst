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

A 200 ps maximum step keeps the timing
--------------------------------------

A four-cycle macro deck was run at tt with a 50 ps and a 200 ps maximum step.
CLK to SAE, CLK to wordline and CLK to Q agreed within 1 ps, and the charge
of every block's supply within 0.05%, while the 200 ps run needed about half
the time points.

Write trip read 19 mV low
-------------------------

The first write-trip bench interpolated the q = qb crossing inside the DC
jump at the flip. Just before the flip bl was 503.9 mV, just after it
454.2 mV, because the current through the bitline source resistor reverses,
and the measure reported 485.3 mV. The bench now takes the bitline voltage at
the last sweep point that still holds q high, which is good to the 1 mV
sweep step.

Cell state ignored by the write-trip bench
------------------------------------------

``.nodeset v(xcell.q)`` did not set the cell, because q is a port of the
bitcell and the node is the bench's own ``q``. The bench now sets ``v(q)``
and checks the start state before the sweep.

Bitcell over its standby share
------------------------------

The first-cut cell (pull-down 0.4 um, access 0.2 um, pull-up 0.15/0.18 um)
drew 1.70 nA into VSSA at ff, 1.32 V, 85 C, against 1.56 nA a cell. The plan's
budget had left out the PMOS off current (0.43 nA for the short pull-up) and
the narrow-width threshold drop of the NMOS. The pull-down was narrowed to
0.3 um and the pull-up lengthened to 0.4 um, which also lifted the tt write
trip from 416 mV to 504 mV. The cell now draws 1.18 nA at ff.

Delay line: long first step
---------------------------

The step from code 0 to code 1 was 575 ps, against about 320 ps for the
others. The tap multiplexer loaded only the selected tap, and stage 1
switched its input and reset devices at the same moment. Every tap now has
its own buffer into the multiplexer, and stage 1's reset gate is tied high,
since its input is RSTART itself.

Delay line: steps at ss 1.9 times tt
------------------------------------

With the starved device at the bottom of the stack, node x fell at once to
the stack level and then crossed the inverter threshold slowly. The starved
device now sits next to x, so the ramp is linear, and the capacitance on x
was cut. The ss step is now about 1.7 times the tt step.

Delay line: slow bias settling and the multiplexer
--------------------------------------------------

The first bias, 12 uA into about 30 fF, settled in 1.34 ns at tt. A
three-level transmission-gate tree cost 170 ps of the code 0 path (ss code 0
at 895 ps against 900 ps), and a NAND4 multiplexer gave steps that depended
on the position in the stack (230 against 275 ps at tt). The multiplexer is
now one-hot, with one transmission gate a tap.

Delay-line bench operating point
--------------------------------

The delay-line bench's operating point failed at ss and ff with every node
at NaN, because the open input latches and the loop from LAT_OPEN through
WLEN did not converge. The bench gives ``.nodeset`` values to the latch
outputs.

Read energy over the limit
--------------------------

The first read bench gave 2.79 pJ a word at tt against 2 pJ. Timing control
took 0.70 pJ and the columns 1.18 pJ, mostly SAE and PRE_N loads and the
sense-amplifier drain node, which the isolation joins to the bitline until
SAE. The attempts that followed are recorded in ``doc/attempts/``.

Screen bench slowed by the XSPICE devices
-----------------------------------------

With the controller in the deck, ngspice lowers the truncation-error tolerance
to 1 for the whole circuit whenever XSPICE devices are present, which cost
about 40% more time points on the transistors. The screen bench sets
``xtrtol=7``, the value that the other macro benches use.

Screen bench over its CPU share
-------------------------------

The screen reads both checkerboard polarities at every code, so it runs 16
writes and three march elements of 48 operations, 166 cycles with the
pipeline's idle cycles, against 66 in the plan. At tt with a 50 ps maximum
step it took 82 CPU minutes. With the 200 ps step it is still several times
the plan's 7 minutes, because a cycle of the macro costs 15 to 25 s rather
than 6 s. The overrun is open in ``signoff/pending``.

Default reltol stops the read bench at code 3
---------------------------------------------

Gear integration with the default reltol ran the read bench at code 5 at tt
in 8.6 CPU minutes, 20% faster than with reltol = 1e-4, but the same bench at
code 3 stopped with 'timestep too small' at 236 ns, the same place where
trapezoidal integration had stopped before. Every bench keeps
reltol = 1e-4.

Precharge current is not all bitline leakage of the cells
---------------------------------------------------------

The check that VSSA carries the cell supply current plus the bitline current
failed as first posed: at ff, 1.32 V, 85 C the precharge supplied 257 nA and
the cell supply 194 nA, but VSSA carried 302 nA. The difference is the
write-driver stacks, whose off NMOS pairs leak 149 nA from the precharged
bitlines to VSS. VSSA matches the cell supply plus the access-device share of
a one-cell operating point (0.43 nA a cell) within 1%, so every cell path
does end in VSSA and the array figure is the right one. The periphery, with
the write drivers, input latches and drivers, draws 1.47 uA at ff against
about 100 nA in the plan; that figure is not a limit of the specification.

Delay line after the energy resizing
------------------------------------

Cutting the delay-line reference to 5.5 uA for read energy raised the tt
step to 276 ps and code 5 to 1.98 ns after CLK. At ss code 7 now fires
4.11 ns after CLK, inside the 5 ns high phase but 60 ps past the plan's
budget line, and the bias settles in 2.3 ns against a budget of 1.0 ns. EN
rises 5 ns before the first access edge, and the first read after EN
matches the second within 10 ps at every corner.
