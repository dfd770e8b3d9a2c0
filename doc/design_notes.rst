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

Trapezoidal integration at the default reltol moves SAE
-------------------------------------------------------

With trapezoidal integration at the default reltol the read bench put SAE
133 ps (6.7%) later at tt than Gear at reltol 1e-4, and the delay_line bench
put code 5 23 ps later. The error follows the step control: in the first
read of a four-cycle deck the delay stages' ramps were crossed with 24 time
points in 3 ns against 120 under Gear, and a tighter truncation tolerance
(trtol = 1) cut the SAE error from 69 ps to 16 ps. A delay_line run at reltol
1e-5 agreed with Gear at 1e-4 within 4 ps. The read, delay_line and
sa_offset benches keep reltol 1e-4 on trapezoidal integration, which costs
a quarter fewer Newton iterations than Gear at the same reltol; the
settings record is in ``doc/speed_settings.rst``.

Trapezoidal integration rings on stiff nodes
--------------------------------------------

At the default reltol the read bench at code 3, tt, stopped with
'timestep too small' at 16.48 ns, naming the clock driver's internal node,
and the screen at ss stopped at 348 ns. A dump of the last time points
showed the selected wordline and the internal gate nodes of the PSP access
devices alternating by up to 120 mV from one step to the next:
trapezoidal integration does not damp a node whose time constant is far
below the 200 ps step. With the damping factor xmu = 0.4 the same run went
through. The screen bench sets it.

Controller outputs stopped on time reversal
-------------------------------------------

Under trapezoidal integration the screen at tt reported 'time reversal in
Icarus Shim VPI' 109 times. With a 10 ps output delay, d_cosim truncated the
analog step to the controller's output time, and the accepted step could
land a femtosecond before it. The output delay is now 500 ps, above the
200 ps maximum step, so d_cosim schedules the output directly. The
controller's outputs reach the macro 0.5 ns after the falling edge, still
3.5 ns ahead of the 1 ns setup.

A start with uic kicks the cells
--------------------------------

A read-bench transient started with ``uic`` from the stated cell pattern
moved q of a stored one from 1.2 V to 0.94 V in the first picosecond, and to
0.5 V when the supply node was also stated, because the PSP models start
their charges from zero. The macro benches keep the operating point with
the cell pattern held by ``.ic``, and skip the direct Newton iteration
(``noopiter``), which never converged on the macro and cost about
100 iterations.

The substrate joins the two grounds
-----------------------------------

In the drawn column the NMOS bodies of the cells and of the periphery are
one substrate, so bodies tied to VSSA in the cells and to VSS in the
periphery would be shorted in the layout. The bitcell now has a body port,
vss, apart from its source ground vssa. The VSSA current of the leakage
bench no longer includes the junction leakage of the cells' drains to the
substrate.

First read after EN fired SAE late
----------------------------------

At ss with EN 1 ns ahead of the first read's clock edge, SAE came 627 ps
late, because the delay-line bias charges from zero on EN and settles in
2.3 ns. With EN 2 ns ahead SAE was 70 ps late, with 3 ns 12 ps and with
4 ns 9 ps, against 9 ps for a bias that has been on for many cycles
(delay_line bench at ss with EN moved, trapezoidal integration at the
default reltol, schematic). The first read after EN needs EN 3 ns ahead of
its clock edge; later reads keep the 1 ns setup. The read bench now reads
right after EN at that setup.

Read energy over the limit on the extracted column
--------------------------------------------------

The first read with the drawn column gave 2.28 pJ a word at tt, against
1.62 pJ on the schematic column without wire estimates. The extraction put
7.2 fF of wiring on sae, 5.4 fF on the tail, 4.6 fF on each latch drain and
8.7 to 9.1 fF on each bitline in every column. A shorter sae and tail in the
sense amplifier's layout and narrower decoder gates brought the figure to
2.12 pJ, still over. The remaining energy is mostly the full swing of one
bitline and one latch drain in each column. The attempts are in
``doc/attempts/energy-4.rst`` to ``energy-6.rst`` and the row is open.

Delay-line bench under the drawn column's sae load
--------------------------------------------------

The delay_line bench loaded SAE with sixteen sense amplifiers and an
estimated 40 fF of wire. The drawn column carries 4.7 fF of sae wiring
each, 76 fF for the sixteen, which moved code 5 at ss from 3.107 ns to
3.148 ns. The bench now loads SAE and PRE_N with the extracted wiring.

A wide starve device was no circuit fault
-----------------------------------------

The circuit fault was first a starve device drawn at twice its width in
every delay stage. It moved the smallest step at tt only from 275 ps to
250 ps, because the series input and reset switches and the stage's output
inverter set much of each stage's delay, so delay_step still passed. The
fault now enters the bias resistor at a tenth of its length, which gives a
140 ps step (delay_line bench at tt, schematic).

Read energy by block
--------------------

To see where the 2.12 pJ of a read goes, a scratch copy of the read bench
gave each block of the macro core its own 0 V supply source and integrated
each over the same fifteen read cycles as the energy figure (tt, extracted
column, one run; the copy is not kept). The blocks added up to the bench's
2.124 pJ:

.. list-table::
   :header-rows: 1

   * - Block
     - pJ a read
   * - sixteen columns (bitlines, precharge, sense amplifiers, Q outputs)
     - 1.227
   * - timing control
     - 0.510
   * - delay line
     - 0.204
   * - row decoder
     - 0.125
   * - input latches
     - 0.058

Within the timing control the SAE driver took 0.204 pJ, the latch-enable
chain 0.094 pJ, the PRE_N driver 0.077 pJ, the RSTART gate 0.048 pJ, the
WLEN gate 0.029 pJ and the small gates before them 0.058 pJ. The plan gave
0.20 pJ to all the control buffers together and 0.40 pJ to the delay line;
the SAE line (sixteen tails, isolation gates and set/reset gates, and
4.7 fF of wire a column) is now the largest single load outside the
columns. Any further cut of the SAE or bitline energy changes the drawn
column, and stays with the reviewed change of the wordline timing that the
energy row's pending reason names.

Screen stopped at a longer maximum step
---------------------------------------

To cut the screen's CPU time its maximum step was raised from 200 ps. At
1 ns the run stopped with 'timestep too small' and no node named at 1386 ns
(tt), and at 400 ps at 376 ns (tt) and 387 ns (ss); a longer controller
output delay (1.2 ns, 1 ns) did not prevent it. The co-simulated controller
does not take back a time step that the analog solver rejects, and a longer
maximum step makes the rejected steps longer. The screen keeps its 200 ps
step and took its saving from trtol 12 instead (``doc/speed_settings.rst``,
second comparison).

Screen qualified at two corners stopped at two others
-----------------------------------------------------

The screen at trtol 25 and reltol 2e-3 gave the right counts at tt and ss,
the two corners that the settings comparison runs, but in the clean-clone
CI run of that commit it stopped with 'timestep too small' and no node
named at ff (1555.8 ns) and sf (195.5 ns), 2.5e-22 s steps as in the runs
with a longer maximum step. The failure is a breakpoint set a hair after
the last time point, which the co-simulated controller's truncation can
leave, and nothing in a two-corner comparison shows whether a corner will
meet it. The screen went back to trtol 12 and the default reltol, which ran
to the end at all five corners in two clean-clone CI runs. A looser screen
setting needs all five corners run to the end before it is taken. The next
run showed that the screen's cells started metastable (the note below), so
the setting was not the only suspect.

Screen started from metastable cells
------------------------------------

After the leaf sheets were redrawn (the same devices, other internal net
names and so another matrix order), the screen at sf stopped with
'timestep too small' and no node named at 2.1 ns, during the reset pulse,
with the settings that had run to the end at every corner before. Its
operating point had every one of the 256 cells at its metastable point
(q = qb = 0.53 V at sf), because the screen bench, unlike the read and
leakage benches, stated no power-up pattern, and the cells then resolved
from that point by round-off. The screen and margin-scan benches now hold
every cell and output latch by ``.ic`` in the read bench's pattern; the sf
deck of that run then resolved every cell at its operating point and ran
past 40 ns with no step failure. The controller writes the whole array
before its first read, so the pattern does not reach any figure.

Output latch flipped during a write at the default reltol
---------------------------------------------------------

With the long access device, the read bench on the schematic column at tt
read every word right but reported 64 errors: four output latches (columns
0, 6, 10 and 12) went from 0 to 1 during the first write, and Q then held
the wrong word through every write that the bench checks. The writes ran at
the default reltol, a setting taken to save time. During a write the
isolation devices are on, so each latch drain follows its written bitline
down to about 0.5 V and the detector behind it rises slowly to the rail,
while SAE holds both set and reset gates shut. At the default reltol one
0.9 ns time step carried the held latch across to its other state; at
reltol 1e-4 the same deck kept it (``hold_q`` at 0 V through the write,
``set_n`` and ``reset_n`` at 1.2 V). The read bench now runs every cycle at
reltol 1e-4. The same run on the old cell's extraction with the wordline
gated at its driver showed the same 64 errors, so the flip was a property
of the setting and the write's slow detector edge, not of the new cell
alone.

Pull-up pSD bridged across the n-well tap
-----------------------------------------

The first column built from the cell with the long access and pull-up
devices failed pSD.a at every shared vdd edge, although the cell alone
passed. Magic's pSD output closes gaps under 0.37 um, so the pull-up pSD of
two mirrored rows, 0.36 um apart, was joined across the n-well tap and then
cut back by the tap's nSD, which left slivers narrower than 0.31 um beside
the tap. The cell height went from 3.88 um to 3.90 um, which keeps the
pull-up pSD 0.2 um from the vdd edge.

Substrate tap against the pull-down gates
-----------------------------------------

With the NMOS strip centred 0.51 um above the vss edge, a substrate tap
across the cell broke pSD.j (pSD 0.3 um from an NFET gate), Cnt.f and Gat.d at both
pull-down gates. The tap now lies between the two pull-down gates only and
is 0.61 um long. The write driver's tap, which meets the top row's vss edge,
takes the same span.

Tail dummy carried the whole tail diffusion
-------------------------------------------

In the extraction of the first drawn column one input-pair dummy had
as = 3.016 pm2 and ps = 29.12 um, and the other as = 0. Both dummies had gate, drain and source on tail. For a device whose source and drain are
one node, Magic writes one terminal with no area of its own, and ext2spice
then gives that terminal the node's whole diffusion, so every tail device's
diffusion was counted a second time. The dummies' own diffusion, about
1.9 pm2, also loaded tail. The extractor's rule is fixed, and it was the
drawing that put a shorted device on a switching net, so the dummies were
moved off tail. The upper one is tied to vdd and the lower one to vss, and
LVS still drops them as shorted.
Every tail device now reads its drawn area (0.476 pm2 and 3.48 um on each
side of an input finger), and the extracted wiring capacitance of tail fell
from 3.50 fF to 2.58 fF. Each dummy now carries its supply's whole
n-diffusion instead (13.8 pm2 on vdd, 10.2 pm2 on vss), which moves no
charge because both of its junction's nodes are supplies.

Layout fault no longer caught with the widths swapped
-----------------------------------------------------

With the 0.15/2.5 um access device the read SNM hardly depends on the cell
ratio. The layout fault of the first cell, pull-down and access widths
swapped, left the extracted cell at 182 mV mean minus 3 sigma at fs, and a
cross-coupling branch landed on the wrong storage node gave 0 mV in every
sample, which signoff rejects as a row with no spread rather than counting
it as caught. The layout fault now enters the pull-down with the access
device's sizes (0.15/2.5 um), which brings the cell ratio to one and gives
35.9 mV mean minus 3 sigma at fs over 40 samples, also on the extracted
cell. The cell script keeps its
topology for a pull-down that long: the inverter gate lines are drawn at
minimum width from the pull-down gate's inner edge, and the cell widens
with the pull-down.

Model bench lost the wordline at code 0
---------------------------------------

On the resized cell (schematic, tt) the model bench stopped in its timing
slice: the wordline's half swing was measured on every read, and at code 0
SAE took WLEN down before the wordline got there. The longer access devices
load the wordline with about twelve times the gate charge of the old ones,
and the wordline now takes 0.58 ns from 10% to 90% at tt. The bench takes
the wordline's rise from the first two reads (codes 5 and 6), where it
rises whole, and the model integrates the read current over that rise.

Model slope against the single-bitline capacitance
--------------------------------------------------

With the bitline capacitance taken as before, from a 50 mV step on one
bitline while a source held the other (11.9 fF), the model's growth of the
differential from code 2 to code 4 exceeded the timing slice's by 15.4% at
tt, 44.7% at ff and 28.2% at fs (schematic). A source of 5 uA on ``bl`` of
one column at ff, with ``blb`` floating after the precharge let go, moved
``blb`` by 29% of ``bl``'s swing. The gate capacitance of the sense
amplifier's cross-coupled input pair ties the two drain nodes, and through
the isolation devices the two bitlines. Under that current the swing of
``bl`` alone gave 12.7 fF and the differential 18.0 fF; with the pair taken
out of a copy of the sense amplifier they gave 9.0 and 10.6 fF, and with
the equalizer taken out 13.3 and 17.8 fF. The precharge also leaves both
bitlines 57 to 76 mV above VDD when it turns off, and at the hot corners
they drift back towards VDD through the precharge devices during the read.
The model bench now takes ``C_BL`` from the rate of the differential under
the nominal read current with the other bitline floating (the
``bitline_pair`` deck), which carries both effects. The slope error is then
1.7 to 7.4% at the five corners.

Code 2 reads against the cell at ff and fs
------------------------------------------

In the model bench's timing slice on the schematic, the differential at SAE
for code 2 points away from the stored value by 23.9 mV at ff and 14.1 mV
at fs, and is 0.4 mV at tt. When the wordline rises, the channel of the
reading access device forms (its source is the cell's low node) and couples
the wordline into the reading bitline, which at ff rose 45 mV against the
other bitline's 20 mV before its cell current took over. The access device
of 0.15 by 2.5 um holds about twelve times the gate charge of the old one,
against a bitline of 12 fF without wire. The model has no such term, so it
is 28 to 44 mV optimistic at code 2 at every corner, and the slope check
leaves the term out. No fix is made in the model. The reshaped ladder moves
code 0 to about 0.1 ns after the wordline's half swing, where this kick
still falls inside the first codes, so the ladder bench should check the
nominal differential at codes 1 and 2 on transistors at ff and fs before
the walk's floor is chosen.

Sense-amplifier offset after the column redraw
----------------------------------------------

The redrawn column slice (loads ABBA, isolation pair in one orientation,
input-pair dummies on the supplies) gave a systematic sense-amplifier offset
of -15.7 mV on the extraction at tt without mismatch, and a mean of
-14.7 mV over the 30 samples of the column's sign-off run, against 0.23 mV
on the schematic. The devices on ``sa`` and ``sab`` were extracted with the
same sizes and diffusion, but their wiring capacitance differed. Tail falls
by about 0.9 V when SAE rises, so its coupling counts most. In a copy of the
extracted netlist, setting the couplings of ``sab`` equal to those of ``sa``
moved the nominal offset to +0.25 mV. The tail coupling accounted for about
6 mV, the supply coupling for about 7.5 mV and the sae and bitline coupling
for about 2.5 mV.

Two parts of the drawing caused it:

- Each drain row of the input pair lies 0.21 um below the Metal1 of the row
  above it. Because every drain is above its source, that row is a tail
  source for both B fingers and for the lower A. The upper A's drain faced
  the upper dummy's vdd row once the dummies left tail, so ``sab`` had one
  more drain row beside tail than ``sa``. The tail track on Metal2 also
  started below the upper A's drain and crossed two ``sab`` drain rows but
  only one ``sa`` drain row.
- Both isolation devices have the bitline on the left, so the drain of the
  left device is on its inner side. Its Metal1 jog to the ``sa`` track ran
  0.57 um beside the vdd rail and under the ``bl`` contact, near the sae
  strap, while the drain of the right device sits next to the ``sab`` track.

A Metal1 strip on tail, cut like a source row, is now drawn 0.51 um above
the upper A's drain, and the upper dummy is moved up by the same distance,
so every drain row faces a tail row at the same spacing. The tail track
starts at that strip and crosses all four drain rows. The ``sab`` jog reaches
inward from its drain as far as the ``sa`` jog does. The ABBA order, the
current direction, the loads, the isolation orientation and the supply
dummies are unchanged. Extracted couplings in fF:

.. list-table::
   :header-rows: 1

   * - Coupling
     - ``sa`` before
     - ``sab`` before
     - ``sa`` after
     - ``sab`` after
   * - tail
     - 0.772
     - 0.969
     - 1.053
     - 1.038
   * - vdd and vss
     - 3.281
     - 3.013
     - 3.104
     - 3.123
   * - ``bl`` and ``blb``
     - 0.131
     - 0.102
     - 0.131
     - 0.140
   * - sae
     - 0.117
     - 0.104
     - 0.116
     - 0.117

Offsets at tt on the extracted column:

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - nominal, no mismatch
     - -15.7 mV
     - +1.17 mV
   * - column sign-off, 30 samples
     - mean -14.7 mV, sigma 6.0 mV
     - mean +3.31 mV, sigma 6.56 mV

After the change the nominal offset is +1.17 mV at every corner, against
0.23 mV on the schematic (-0.23 mV at ss), and the bench's bisection steps by
0.47 mV. The model bench's offset deck on the macro's configuration, which simulates the
same extraction, gave -16.2 mV before and 1.17 mV after at tt. The
30-sample mean carries about 1.2 mV of standard error, and the schematic
column gave -1.28 mV with the same seed, from other draws because the draws
follow the netlist's order. The slice is 0.51 um taller, and the tail wiring
rose from 2.58 fF to 3.21 fF, of which 0.22 fF is to the upper dummy's vdd
row. That adds about 0.01 pJ to a read of sixteen columns. The upper dummy's
gate is now 1.65 um from the upper A's gate instead of 1.14 um.

Delay line: the bias drooped while the stages fired
---------------------------------------------------

A shorter reference resistor did little for the step: at tt a current 1.5
times higher moved the step only from 325 ps to 270 ps. During a read, nbias
fell from 0.526 V to 0.465 V, and the starve device of a firing stage carried
5 uA against 15 uA at the same bias in DC (delay-line probe deck, tt,
schematic). The starve device sat next to x, so its source swung from about
0.37 V to 0 V as each stage fired and pulled nbias down through its gate
capacitance, and every later stage ran slower. The starve device now sits
at the foot of the stack (x, input switch, reset switch, starve device,
vss), its source stays at vss, and nbias moves by less than 7 mV in a read.

Delay line: the ss step 1.8 times the tt step
---------------------------------------------

With the starve device at the foot and the rhigh reference, the step was
about 220 ps at tt and 405 ps at ss, so code 5 fired 3.44 ns after CLK at ss,
later than the 3.15 ns of the first drawn macro (ladder bench, schematic
column, with the wordline of the first wordline-gated decoder). rhigh
spreads by 25% between its corners and rises at 0 C (-2300 ppm/K). The
reference is now rppd, which spreads by 10% and is nearly flat with
temperature, and the step at ss is about 1.65 times the step at tt. A
narrower input switch (0.3 um) took a further few percent off the ratio.

Delay line: bias settling doubled
---------------------------------

The rppd reference settled in 3.06 ns at tt and 3.52 ns at ss after EN,
against 1.55 ns and 2.30 ns before (delay_line bench, schematic). The starve
device at the foot has no drain-source voltage while idle, so its whole
channel capacitance hangs on nbias, and a long rppd adds about 10 fF of its
own. A 15 fF capacitor from EN to nbias lifted nbias only to 0.35 V, and a
PMOS switch between the resistor and nbias dropped enough at ss to stretch
the ss step to 1.75 times tt. The EN switch now sits in the diode's source:
with EN low no current flows and nbias rests at VDD, and after EN the diode
pulls it down to its level. With the starve devices and the diode at
L = 0.3 um the bias settles in 1.44 ns at tt and 1.57 ns at ss.

Code 0 at 0.1 ns after the wordline left it shut at fs
------------------------------------------------------

Once the selected tap ends the wordline, the wordline rises only until the
tap has turned WLEN off. With code 0 placed 92 ps after the wordline's 50%
point at tt, the wordline at fs (1.08 V, 85 C) peaked at 0.50 V and never
reached half of VDD, because WLEN and the driver rise through slow PMOS
there (ladder bench, extracted column). The offset chain now rises through
a narrow PMOS stack in its middle stage and falls through wider NMOS
stacks, so it slows with the PMOS as the wordline does. Code 0 fires 0.12 ns
after the wordline at tt, 0.17 ns at fs and 0.22 ns at ss, and the wordline
passes 50% at every corner.

Ladder bench on the schematic column
------------------------------------

The schematic column carries no wiring, and on it each code added about
200 mV at tt. With 9 fF of estimated wire on each bitline it still added
up to 110 mV at ss, above the 100 mV row, against 70 to 78 mV on the
redrawn column's extraction. The ladder bench therefore judges the growth
on the extraction only. It states the sense amplifier's latch under its
extracted name (xsense_hold_q), because under signoff an ``.ic`` on a node
that the netlist lacks stops the run.

Screen misread row 0 under trapezoidal integration
--------------------------------------------------

With the sized cell and the new ladder, the screen at tt (trapezoidal, default
reltol, trtol 12) passed codes 5 and 4 and failed code 3 at row 0. The first
two reads after the code stepped to 3, both of row 0, came back inverted in
all sixteen columns, and every later read was right. A ladder deck that
reads row 0 at every code, at reltol 1e-4, gave 187 mV of differential at
code 3 at tt, and the same screen deck under Gear at the default reltol
passed codes 5, 4 and 3. The same deck with a 150 ps maximum step stopped
with 'timestep too small' at 1406 ns, and an earlier one at 267 ns on the
rising SAE edge. The screen and the margin scan now run Gear; the tt run
took 30 CPU minutes against 26 under trapezoidal integration.

Offset search stopped near the balance point
--------------------------------------------

On the redrawn column the sa_offset bench stopped with 'timestep too small'
on node bl at 1.54 ns in one of 30 samples at fs (sample 17, eighth
bisection step, where the latch sits within half a millivolt of its balance
point). The same deck ran to the end with a 100 ps or 50 ps step cap, or
under Gear, and all gave the same offset. The bench now caps its step at
100 ps; all 150 samples of the five corners then ran.

Model slope at ff
-----------------

The model bench's slope check missed its 15% at ff: the transistor slice
gained 95.8 mV from code 2 to code 4 and the model 78.9 mV (17.6%), while
tt, ss, sf and fs agreed within 4.6 to 5.7%. The model takes its bitline
capacitance from a pair deck in which a source discharges bl with every
wordline low, and at ff that deck gives 36.2 fF against about 30 fF at the
other corners. With every wordline low blb floats, and at ff it follows bl
through the sense amplifier's isolation and input pair, while in a read the
open cell holds blb through its high side. Two changes of the pair deck were
tried. Taking off the pair's drift without the source changed nothing (the
drift was 0.05 mV). Opening row 0 and measuring the swing that a quarter of
the read current adds to the cell's own made the error 50% at ff and 31% at
tt, because the cell's current falls as the extra source pulls its bitline
down. The pair deck is back as it was, and the ff figure stays open.

Standby leakage of the long access device
-----------------------------------------

The sized cell missed the array standby limit. The leakage bench at ff,
1.32 V, 85 C gave 1240 nA in the array ground (4.8 nA a cell) against
400 nA, where the cell with 0.2/0.13 um access devices gave 301 nA. A
one-cell deck (bitlines at VDD, wordline low, q high) found 4.17 nA of the
4.85 nA entering the cell from the precharged bitline through the access
device on the low side. The leakage of a 0.15 um access device at ff
against its length, from the same deck: 0.43 nA at 0.13 um (0.2 um wide),
5.5 nA at 0.5 um, 6.0 nA at 1 um, 4.2 nA at 2.5 um and 3.1 nA at 4 um,
with read currents at tt of 53.7, 29.9, 18.3, 8.4 and 5.5 uA. The kit's
minimum-length devices carry halo implants that raise their threshold, and
the long ones do not, so a long channel trades read current for leakage at
a ratio about sixty times worse than a short one. Floating the bitlines in
standby would not help, because each bitline would settle where its eight
high cells feed as much current as its eight low cells draw. The read
current needs another lever, and the array leakage row is open.

Fix: a stacked access path. Each access path is now a 0.15/2.2 um device at
the bitline and a 0.15/0.13 um device at the storage node on one strip of
diffusion, both on the wordline. In standby the node between them rises
until the short device, which keeps its halo threshold and sees almost no
drain voltage, carries the path's current, and the cell's access share falls
from 4.17 to 0.37 nA at ff in the one-cell deck. In a read the short device's
source sits on the low storage node, so it keeps its gate drive and costs
little current; at the bitline it would cost a fifth. The leakage bench now
gives 225.7 nA at ff and 30.7 pA a bit at tt, 37 C, and the read current is
8.92 uA at tt. The candidates and every figure are in
``doc/attempts/leakage-1.rst``. The price is two transistors a cell, 512 in
the array, which every macro simulation carries.

Screen stopped on the stacked access path
-----------------------------------------

With the stacked access path the screen stopped with 'timestep too small'
and no node named: at tt at 346.8 ns under its own settings (Gear, default
reltol, 200 ps), and at ss at 201.2 ns and at tt, ss and fs elsewhere with
a looser reltol or a 1 ns step. The same settings ran the cell with one
access device past the same point. The node between the two access devices
of a cell is the cause. When the wordline falls after a read it couples
that node about 0.5 V below ground (a one-cell deck gives -0.45 to -0.62 V
at every corner, and the macro at ss shows -0.44 V in row 15 of every
column), where the junction to the substrate holds it, and with both
devices off it has no other path. The kick is physical: in the one-cell
deck at tt the node comes back to -0.22 V within 1.5 ns and to -0.12 V by
the next read, through the junction. The screen and the margin scan
now give every node 1 Tohm to ground (``rshunt``), 1.3 pA at the supply,
which keeps the matrix well conditioned with the node floating. The read,
model and ladder benches at reltol 1e-4 did not stop and keep their
settings.

Whole-macro standby current read before it settled
--------------------------------------------------

The leakage bench started its transient with uic and averaged from 20 to
30 ns. With the stacked access path the node between each cell's two
access devices was still charging from its bitline in that window, so the
whole-macro current read 1309 nA at ff and 178 nA at tt where the same deck
started from its operating point gives 1077 and 20.8 nA (the
characterization's idle bench found the same). The array current moved by
1.2% at ff and less at tt. The bench now starts from the operating point,
which holds every cell and output latch at its .ic value, for about 40 CPU
seconds more a run.
