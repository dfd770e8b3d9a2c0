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
in ``doc/cpu_time.rst``, on the whole macro with sixteen extracted column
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

Operation
---------

A, D, WE, EN and CODE pass through latches that are open while CLK is low
and the wordline enable has fallen, and close at the rising edge. While
CLK is low the bitlines are precharged and equalized and every delay stage
is reset. At the rising edge the precharge turns off and one wordline
rises.

In a read the selected tap of the delay line raises SAE CODE stages after
the edge. SAE isolates the bitlines from the latch, enables the latch and
closes the wordline, and the output latch takes the result while SAE is
high. Q changes only in a read and holds through writes and idle cycles.
In a write the wordline stays open for the whole high phase while the
write driver pulls BL or BLB low. Q is undefined after power-up until the
first read.

The delay-line bias starts when EN rises and settles in 1.0 ns at ff,
1.6 ns at tt and 2.3 ns at ss. The first read after EN therefore needs EN
3 ns ahead of its rising edge, where later accesses need the ordinary 1 ns
setup. EN may stay high between accesses.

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
   * - hold after the falling edge
     - 0 ns
   * - access, CLK to Q at 50%, code 5, ss 1.08 V 0 C
     - 4.00 ns (limit 5 ns)
   * - access, code 5, ss 1.08 V 85 C
     - 3.66 ns (limit 5 ns)
   * - access, code 5, tt
     - 2.48 ns (stretch limit 3 ns)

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
     - 2.48
     - 4.00
     - 3.66
     - 1.64
     - 3.06
     - 2.85
   * - first read after EN, EN 3 ns ahead (ns)
     - 2.46
     - 3.99
     - 3.63
     - 1.63
     - 3.06
     - 2.81

Each code step adds at least 200 ps at tt. Code 0 fires SAE before the
wordline reaches half swing at every corner (at tt 0.45 ns against
0.66 ns, from the model bench's timing slice), so it never reads, and
code 1 leaves about 60 ps of bitline development at tt. Codes 2 and up are
the usable range; the screen's floor is 3. The sense-enable delay, CLK to
SAE, against code (delay_line bench, schematic delay line loaded with
sixteen sense amplifiers):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - CLK to SAE, code 0 / 5 / 7 (ns)
     - 0.45 / 2.02 / 2.68
     - 0.72 / 3.15 / 4.15
     - 0.32 / 1.36 / 1.81
     - 0.56 / 2.46 / 3.26
     - 0.59 / 2.23 / 2.91
   * - smallest step between codes (ps)
     - 276
     - 431
     - 180
     - 337
     - 291

.. image:: delay_codes.png

Access against code at every corner, from the timed model
(``model/sram16x16_model.sv``, parameters from the block simulations of
the model bench at each corner):

.. image:: access_codes.png

Power
-----

The read energy is 2.12 pJ a word at tt, averaged over fifteen reads in a
row that toggle every bit, each with its following precharge (read bench,
extracted column). This is over the specification's 2 pJ. Most of it is the
full swing of one bitline in every column: columns 1.23 pJ, timing control
0.51 pJ, delay line 0.20 pJ, decoder 0.13 pJ, input latches 0.06 pJ
(``doc/design_notes.rst``, section Read energy by block). At the other
corners the energy is 1.62 pJ (ss), 2.87 pJ (ff), 1.67 pJ (sf) and
1.72 pJ (fs).

Standby with EN low, from a transient with every cell held in a stated
pattern: 301 nA in the array ground at ff, 1.32 V, 85 C (limit 400 nA,
1.18 nA a bit), 1.19 uA for the whole macro there, and 37 pA a bit at tt,
37 C.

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
     - 80.9 mV at ff
     - 40 a corner
   * - write trip, mean - 4 sigma, extracted cell
     - at least 100 mV
     - 293.5 mV at ss
     - 40 a corner
   * - write trip, mean + 4 sigma
     - at most VDD - 300 mV
     - 563.5 mV at fs (limit 780 mV)
     - 40 a corner
   * - sense-amplifier offset sigma, populated bitline, untrimmed
     - at most 10 mV
     - 5.68 mV at ss (extracted column)
     - 30 a corner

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
code 7 down on transistors: at ss, 1.08 V, 0 C codes 7 to 2 pass and code 1
fails first at row 5 (``records/margin_scan_ss.rst``, extracted column,
schematic periphery).

The yield of a part against its code follows from the model with read
currents and offsets drawn from 200 mismatch samples of the block benches,
over 1000 macros (``records/yield_sweep.rst``, tt only). Every macro passed
codes 7 to 1 and failed code 0, also with every sigma two standard errors
wider, so the failing fraction at code 1 is below 0.3% (95% bound). The
model's linear bitline law overstates the swing at the slow codes, and no
transistor run reads code 1 at tt, so the model's pass there is not
checked against transistors; on transistors at ss code 1 fails.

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
pins. A read gives each column a bitline differential of the selected
cell's read current times the time from wordline to SAE over the bitline
capacitance, and the column reads correctly only where that differential
exceeds its offset. Each cell has one read current for each stored value.
The model bench takes every parameter from its own block simulations at
the corner (cell read currents, bitline capacitance from a charge
measurement, sense-amplifier offset, and wordline, sense-enable and output
timing from one column read through the periphery) and compares the
model's access with its own short transistor read of the whole macro.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - transistor access, code 5 (ns)
     - 2.459
     - 3.999
     - 1.629
     - 3.022
     - 2.820
   * - model access (ns)
     - 2.482
     - 4.029
     - 1.642
     - 3.079
     - 2.847
   * - difference (%)
     - 0.93
     - 0.76
     - 0.81
     - 1.88
     - 0.95

The controller's testbench (``bench/bist_tb.sv``) runs the walk around
the model with weak rows, a cell weak on one side, a stuck address bit and
the mission port, nine cases in all (``doc/model.rst``). ``make
model-check`` runs the model bench at every corner and that testbench.

Layout
------

The column slice (sixteen cells, precharge and equalizer, write driver and
sense amplifier with an interdigitated common-centroid input pair) is drawn
by ``layout/column.tcl`` and passes the kit's DRC and LVS.

.. image:: column_layout.png
