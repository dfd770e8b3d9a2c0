alder-margin 16 x 16 SRAM
=========================

alder-margin is a single-port static RAM of sixteen 16-bit words for IHP
SG13G2, built from sg13_lv devices only. It runs from one supply of 1.08 V
to 1.32 V over 0 C to 85 C. Each row holds one word, so every column has
its own precharge, write driver and latch sense amplifier, and there is no
column multiplexer. The sense amplifier fires a fixed delay after the
rising clock edge, set by a 3-bit code on a current-starved delay line. A
march self-test controller walks that code downward in production to find
weak cells and to choose the code that the part ships with.

Unless a figure says otherwise it comes from the clean-clone CI run named
in ``doc/cpu_time.rst`` (commit 7f55cb3), on the whole macro with sixteen extracted column
slices and the schematic decoder, delay line, input latches and timing
control. Corners are tt (1.20 V, 27 C), ss (1.08 V, 0 C), ff (1.32 V,
85 C), sf (1.08 V, 0 C) and fs (1.08 V, 85 C); ss at 85 C is given where
it matters.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock; an access starts at the rising edge
   * - EN
     - input
     - access enable; also turns on the delay-line bias
   * - WE
     - input
     - 1 writes D, 0 reads
   * - A[3:0]
     - input
     - row address
   * - D[15:0]
     - input
     - write data
   * - CODE[2:0]
     - input
     - sense-enable delay code, 0 fastest, 5 default
   * - Q[15:0]
     - output
     - read data, held until the next read
   * - VDD, VSS
     - supply
     - one supply for the array and the periphery

Input capacitance, the charge a pin draws over one edge through 1 kohm
divided by VDD, averaged over its rising and falling edge (pin_cap bench of
``make characterize``, ``records/characterize.rst``, extracted column; the
largest bit of a bus):

.. list-table::
   :header-rows: 1

   * - Pin
     - tt (fF)
     - ss 0 C (fF)
     - ff (fF)
   * - CLK
     - 8.14
     - 7.79
     - 8.48
   * - EN
     - 2.29
     - 2.21
     - 2.35
   * - WE
     - 4.06
     - 3.88
     - 4.25
   * - A[3:0]
     - 2.29
     - 2.22
     - 2.35
   * - D[15:0], data latch open (WE high)
     - 2.28
     - 2.23
     - 2.35
   * - CODE[2:0]
     - 2.28
     - 2.22
     - 2.35

Operation
---------

A, D, WE, EN and CODE pass through latches that are open while CLK is low
and the wordline enable has fallen, and close at the rising edge. While
CLK is low the bitlines are precharged and equalized and every delay stage
is reset. At the rising edge the precharge turns off and one wordline
rises.

In a read the selected tap of the delay line ends the wordline enable, and
the SAE buffer raises SAE one gate later, so the wordline falls within
0.1 ns of SAE (52 ps at tt, 79 ps at ss, ladder bench). SAE isolates the
bitlines from the latch and enables it, and the output latch takes the
result while SAE is high. Q changes only in a read and holds through writes
and idle cycles. In a write the wordline stays open for the whole high
phase while the write driver pulls BL or BLB low. The data latches open
only while WE is high, so D may change freely during reads. Q is undefined
after power-up until the first read.

The delay-line bias starts when EN rises and settles from above in 1.4 ns
at tt, 1.6 ns at ss and 1.7 ns at fs. The first read after EN therefore
needs EN 3 ns ahead of its rising edge, where later accesses need the
ordinary 1 ns setup. With EN high every rising edge of CLK starts an
access, so a cycle without an access needs EN low. EN may stay high between
accesses with the clock stopped, at the cost of the delay-line bias (3.9 to
9.0 uA, see Power).

Set-up and hold of each input to the rising edge of CLK, found by
bisection with a 10 ps step against a wrong read or a write to the wrong row
or with wrong data (``make characterize-timing``,
``records/characterize_timing.rst``, extracted column, schematic periphery).
A negative set-up means that the input may still move after the edge, so
each input needs to be steady only in a short window after the edge:

.. list-table::
   :header-rows: 1

   * - Input
     - set-up ss 0 C / ss 85 C / ff (ps)
     - hold ss 0 C / ss 85 C / ff (ps)
   * - A[3:0]
     - -130 / -139 / -67
     - 183 / 190 / 95
   * - D[15:0]
     - -389 / -399 / -187
     - 462 / 460 / 215
   * - WE
     - 4 / -5 / -8
     - 186 / 185 / 88
   * - EN
     - -131 / -139 / -68
     - 182 / 191 / 96
   * - CODE[2:0]
     - -140 / -149 / -67
     - 191 / 190 / 95

A first read whose EN rises later than 3 ns ahead costs nothing at ss,
1.08 V, 0 C down to 1 ns ahead, because the delay line's offset chain holds
SAE until the wordline is up (late_en bench, ``signoff sim
bench/characterize_timing.toml late_en --corner ss`` at commit 71b27d3,
extracted column, schematic periphery, every bit read right):

.. list-table::
   :header-rows: 1

   * - EN ahead of CLK (ns)
     - 3
     - 2
     - 1.5
     - 1
   * - access, code 5 (ns)
     - 3.86
     - 3.86
     - 3.85
     - 3.82
   * - access, code 7 (ns)
     - 4.55
     - 4.57
     - 4.55
     - 4.53
   * - SAE before CLK falls, code 7 (ns)
     - 1.27
     - 1.24
     - 1.26
     - 1.29

Power-up
~~~~~~~~

The macro needs no reset. After power-up every cell holds an unknown value,
and Q and the input latches are undefined. The first access may be a read or
a write, and it needs EN high at least 3 ns before its rising edge, like any
first access after EN rises. A read of a row not written since power-up
returns that row's unknown contents, and Q is defined from the first read
on.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - clock period, at least
     - 10 ns at 50% duty (code 7 must fire within the 5 ns high phase at ss)
   * - setup of A, D, WE, EN, CODE to the rising edge
     - 1 ns
   * - setup of EN before the first read after EN
     - 3 ns
   * - hold to the rising edge
     - 0.5 ns (D), 0.2 ns (every other input)
   * - access, CLK to Q at 50%, code 5, ss 1.08 V 0 C
     - 3.86 ns (limit 5 ns)
   * - access, code 5, ss 1.08 V 85 C
     - 3.73 ns (limit 5 ns)
   * - access, code 5, tt
     - 2.30 ns (stretch limit 3 ns)

Access at code 5 at every corner, from the read bench (CLK to Q, Q loaded
with 10 fF, the worst bit of sixteen reads and the first read after EN):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss 0 C
     - ss 85 C
     - ff
     - sf
     - fs
   * - access (ns)
     - 2.30
     - 3.86
     - 3.73
     - 1.60
     - 2.89
     - 2.90
   * - first read after EN, EN 3 ns ahead (ns)
     - 2.30
     - 3.86
     - 3.73
     - 1.59
     - 2.89
     - 2.90

Code 0 fires SAE about 0.1 ns after the wordline reaches half swing (117 ps
at tt, 219 ps at ss, ladder bench), and every later code adds about 215 ps
at tt and 360 ps at ss. The cell's read current of 8.9 uA at tt (6.1 uA at
ss) then adds 65 to 69 mV of nominal bitline differential a code at tt and
75 to 85 mV at ss over codes 1 to 5, so every code of the walk moves the sensing window by a
step that a weak cell can fall through. The ladder bench reads one extracted
column slice through the decoder, delay line and timing control at every
code:

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - differential at SAE, tt (mV)
     - -1
     - 68
     - 134
     - 200
     - 266
     - 331
     - 398
     - 462
   * - differential at SAE, ss (mV)
     - 5
     - 90
     - 168
     - 243
     - 320
     - 396
     - 481
     - 569

At code 0 the latch has already decided, the wrong way, before SAE reaches
half swing (ladder bench at tt and ss, its latch nodes read), so the code-0
column is no read margin.

The sense-enable delay, CLK to SAE, against code (delay_line bench,
schematic delay line loaded with sixteen sense amplifiers):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - CLK to SAE, code 0 / 5 / 7 (ns)
     - 0.71 / 1.82 / 2.27
     - 1.14 / 3.00 / 3.74
     - 0.51 / 1.27 / 1.58
     - 0.87 / 2.26 / 2.80
     - 0.94 / 2.27 / 2.80
   * - smallest step between codes (ps)
     - 210
     - 360
     - 141
     - 260
     - 257

.. image:: delay_codes.png

Access against code at every corner, from the timed model
(``model/sram16x16_model.sv``, parameters from the block simulations of
the model bench at each corner). Code 0 reads wrong on every part, so it
is drawn as an open marker and gives no access time that a part can rely
on:

.. image:: access_codes.png

Power
-----

The read energy is 1.92 pJ a word at tt, averaged over fifteen reads in a
row that toggle every bit, each with its following precharge (read bench,
extracted column), against the specification's 2 pJ. The cell swings its
bitline by about a third of the supply at code 5, because the wordline
closes with SAE. At the other corners the energy is 1.51 pJ (ss),
2.46 pJ (ff), 1.52 pJ (sf) and 1.56 pJ (fs).

Supply current without an access, averaged over whole 10 ns clock periods
(idle_current bench of ``make characterize``, ``records/characterize.rst``,
extracted column). A cycle with EN high always holds an access, so that
state is given as a read of the same row in every cycle.

.. list-table::
   :header-rows: 1

   * - State
     - tt (uA)
     - ss 0 C (uA)
     - ss 85 C (uA)
     - ff (uA)
     - sf (uA)
     - fs (uA)
   * - EN low, clock stopped
     - 0.021
     - 0.002
     - 0.015
     - 1.07
     - 0.011
     - 0.153
   * - EN low, clock running
     - 5.64
     - 4.90
     - 4.93
     - 7.64
     - 5.04
     - 5.20
   * - EN high, clock stopped
     - 5.74
     - 3.90
     - 4.06
     - 8.96
     - 4.51
     - 5.35
   * - EN high, a read of one row every cycle
     - 136
     - 119
     - 118
     - 160
     - 120
     - 124

Standby with EN low, from a transient with every cell held in a stated
pattern: 228.5 nA in the array ground at ff, 1.32 V, 85 C (0.89 nA a bit),
1.08 uA for the whole macro there, and 32.0 pA a bit at tt, 37 C, against
the specification's 400 nA and 300 pA. Each access path is a stack of the
long device at the bitline and a minimum-length device at the storage node.
The short device keeps the kit's halo threshold, so in standby it holds
the current from the precharged bitline to about 0.4 nA a cell at ff,
where the long device alone leaked 4.2 nA.

Standby current at every corner (leakage bench of ``make characterize``,
``records/characterize.rst``, EN low, clock stopped, extracted column):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss 0 C
     - ss 85 C
     - ff
     - sf
     - fs
   * - array, into the array ground (nA)
     - 6.72
     - 0.92
     - 3.30
     - 228
     - 3.30
     - 71.7
   * - whole macro, from VDD (nA)
     - 20.8
     - 1.77
     - 14.7
     - 1077
     - 11.4
     - 153

Statistical margins
-------------------

The cell and the sense amplifier are sized from fixed-seed mismatch samples
of the kit's models, taking mean minus N sigma of a Gaussian fit. The read
SNM is Seevinck's largest square in the worse lobe of the read butterfly
("Variability in sub-100 nm SRAM designs", section III).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst corner
     - Samples
   * - read SNM, mean - 3 sigma, extracted cell
     - at least 50 mV
     - 232.1 mV at fs
     - 40 a corner
   * - write trip, mean - 4 sigma, extracted cell
     - at least 100 mV
     - 159.3 mV at sf
     - 40 a corner
   * - write trip, mean + 4 sigma
     - at most VDD - 300 mV
     - 409.0 mV at fs (limit 780 mV), 398.3 mV at tt (limit 900 mV)
     - 40 a corner
   * - sense-amplifier offset sigma, populated bitline, untrimmed
     - at most 10 mV
     - 6.90 mV at sf (extracted column, macro configuration; 6.62 mV at tt in the column's), standard error 0.91 mV
     - 30 a corner

The offset sigma is quoted from whichever of the macro's and the column's
sign-off configurations gives the larger figure. Both simulate the same
extraction with the same seeds, but the draws follow the netlist's order,
so the two sample sets differ. With 30 samples a fitted sigma carries a
standard error of about 13% of itself.

.. image:: butterfly.png

.. image:: distributions.png

A read succeeds when the bitline differential at SAE exceeds the column's
offset. The differential grows with the cell's read current for the time
from wordline to SAE, so a weak cell fails first at the fastest codes. The
code walk of the screen finds the code at which the weakest cell of a part
stops reading correctly.

Margin screen
-------------

The controller (``rtl/bist.sv``) sits between the SoC and the macro. In
screen mode, after ``start`` rises, it writes a physical checkerboard (even
rows 16'h5555, odd rows 16'hAAAA) and then runs one march element at each
code: at every address it reads the pattern, writes its complement and
reads the complement, with the address order reversed at each code. It
starts from the code register, 5 after reset, and steps down until a code
fails, the floor code (inclusive) has been read or code 0 has been read.
Q of a read is compared at the next rising edge. The walk never wraps, and
a start below the floor sets an error bit and ends at once.

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - busy
     - a walk is running
   * - done
     - the walk has ended
   * - pass_valid, pass_code
     - at least one code passed; the fastest passing code
   * - codes_passed
     - number of codes that passed
   * - fail_valid, fail_addr, fail_code
     - a code failed; its first failing row and the code
   * - start_errors
     - bits wrong at the start code
   * - error[0]
     - a second code load was ignored
   * - error[1]
     - the start code was below the floor

On transistors with the controller in the loop (screen bench, start code 5,
floor 3) the checkerboard reads back at codes 5, 4 and 3 at every corner,
with no bit wrong. ``make margin-scan CORNER=ss`` runs the whole walk from
code 7 down on transistors: at ss, 1.08 V, 0 C every code from 7 to 0
passed, so the walk ended at code 0 with no failure (``records/margin_scan_ss.rst``,
extracted column, schematic periphery). That run was made on the cell with
one access device and has not been repeated on the stacked access path. On
the stacked access path code 0 fails, so a walk to floor 0 ends with a
failure at code 0 whose ``fail_addr`` is not a weak cell, and a screen's
floor is code 1.

The yield of a part against its code follows from the model with read
currents and offsets drawn from 200 mismatch samples of the block benches,
over 1000 macros at each corner (``records/yield_sweep.rst``). Every macro
passes codes 7 to 1 at every corner, also with every sigma two standard
errors wider, so the failing fraction there is below 0.3% (95% bound).
Code 0 fails on every part: as the wordline rises, the reading access
device couples it into the falling bitline, and the latch decides before
the cell current has turned the differential round. Reads of the whole
macro on transistors (extracted columns, schematic periphery, nominal
devices, at tt, ss, ff, sf and fs; not a committed bench) return every bit
inverted at code 0 and every bit right at codes 1 to 7. The model has no
term for this coupling and passes code 0, so the code-0 points of the
yield plot below are the model's alone, and the record's shares of macros
that one weak cell stops a code higher rest on the model passing code 0
and do not hold for parts. The screen's guarantee is the guard band that it passes: every cell
and sense amplifier of a shipped part reads correctly two codes below the
shipped code, which is about 130 mV of differential at tt and 155 mV at
ss.

.. image:: yield_codes.png

Mission mode
------------

Outside a walk the controller passes the system port (``sys_en``,
``sys_we``, ``sys_addr``, ``sys_din``) to the macro on the falling edge and
drives CODE from its code register. The register resets to 5 and is
written from ``code_in`` by the first rising edge of ``code_load`` after
reset; every later load is ignored and sets ``error[0]``. The tester loads
the code found by the screen.

The controller is routed by the kit's stock OpenROAD flow with no
violation and meets setup and hold at the slow and fast Liberty corners
with a 5% derate (``doc/bist_flow.rst``). No output is unknown after reset.

Model
-----

``model/sram16x16_model.sv`` is a timed real-number model with the macro's
pins. A read integrates the selected cell's read current over the
wordline's own rise until SAE, with the current falling as the bitline
falls, so the differential is limited by the rail. Each column compares its
differential with its own offset, and Q follows after a resolve time that
grows as the differential shrinks. Each cell has one read current for each
stored value. The model bench takes every parameter from its own block
simulations at the corner (cell read currents, bitline capacitance,
sense-amplifier offset and resolve time, and wordline, sense-enable and
output timing from one column read through the periphery). It compares the
model's access with its own short transistor read of the whole macro, and
the growth of the bitline differential from code 2 to code 4 with the same
growth on its transistor slice.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - read current (uA)
     - 8.92
     - 6.05
     - 10.54
     - 6.81
     - 6.55
   * - access, model against transistors (%)
     - 1.44
     - 1.62
     - 0.84
     - 1.47
     - 1.04
   * - growth from code 2 to code 4, transistors (mV)
     - 132.7
     - 151.7
     - 102.0
     - 125.5
     - 117.2
   * - the same, model (mV)
     - 125.7
     - 143.8
     - 81.3
     - 119.9
     - 110.0
   * - slope difference (%)
     - 5.2
     - 5.2
     - 20.3
     - 4.4
     - 6.1

At ff the model's growth is 20% below the transistors', because its bitline
capacitance comes from a deck in which the other bitline floats and follows
the discharged one through the sense amplifier; the model is pessimistic
there (``doc/attempts/model_slope-1.rst`` to ``model_slope-3.rst``).

The controller's testbench (``bench/bist_tb.sv``) runs the walk around
the model with weak rows, a cell weak on one side, a stuck address bit and
the mission port, nine cases in all (``doc/model.rst``). ``make
model-check`` runs the model bench at every corner and that testbench.

Layout
------

The bitcell is 3.05 by 3.94 um, with its long access and pull-up devices
turned so that their channels run along the bitline. Each access stack is
drawn on one strip of diffusion with no contact between its two gates. The column slice
(sixteen cells, precharge and equalizer, write driver and sense amplifier)
is 3.05 um wide. The sense amplifier's input pair is interdigitated ABBA
in a common centroid with end dummies and every finger's current in the
same direction, its PMOS loads are drawn ABBA the same way, and its
isolation pair has one orientation. ``layout/column.tcl`` draws it, and it
passes the kit's DRC and LVS. Its nominal offset on the extraction is
1.2 mV at tt.

.. image:: column_layout.png
