Timed model
===========

``model/sram16x16_model.sv`` is a timed real-number model of the macro for
Icarus Verilog (``iverilog -g2012``). It has the ports of
``spice/sram16x16.spice`` less the supplies, and its timing, read currents,
bitline capacitance and offsets come from block simulations at one corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - an access starts at the rising edge
   * - ``en``
     - input
     - access enable
   * - ``we``
     - input
     - 1 writes ``d``, 0 reads
   * - ``a[3:0]``
     - input
     - row address
   * - ``d[15:0]``
     - input
     - write data
   * - ``code[2:0]``
     - input
     - sense-enable delay code
   * - ``q[15:0]``
     - output
     - read data, held until the next read

Operation
---------

Every input is taken at the rising edge of ``clk``. A write stores ``d`` in
row ``a`` at that edge. A read finds, for each column, the bitline
differential at sense enable,

.. math::

   \Delta V = \frac{I_\mathrm{cell}\,(t_\mathrm{sae}[\mathrm{code}] - t_\mathrm{wl})}{C_\mathrm{BL}},

where the window is taken as zero when SAE comes before the wordline.
``I_cell`` is the read current of the selected cell for the value that it
holds, so a cell can be weak on one side only. The differential is counted
as ``bl - blb``: positive when the cell holds 1 (``blb`` discharges),
negative when it holds 0. A column reads 1 when its differential is above
its signed offset and 0 otherwise, so a column reads the wrong value when
the differential does not overcome an offset against it. ``q`` takes the
word ``t_sae[code] + t_out`` after the edge.

``q`` is unknown until the first read and holds between reads. A row that
was never written, and that the parameter file does not fill, reads
unknown. An unknown ``en``, or an unknown ``we``, ``a`` or ``code`` with
``en`` high, makes ``q`` unknown.

Parameters
----------

The parameter file is given with ``+params=FILE``. Without one, the model
keeps the typical-corner figures of the model bench on the extracted
column, which the logic benches rely on only where their own files do not
set them.

.. list-table::
   :header-rows: 1

   * - Line
     - Unit
     - Meaning
     - Block simulation of the model bench
   * - ``t_wl_ns T``
     - ns
     - CLK to the selected wordline at half swing
     - ``slice_timing``, mean of its eight reads
   * - ``t_sae_ns T0 .. T7``
     - ns
     - CLK to SAE at half swing, for each code
     - ``slice_timing``, one read a code
   * - ``t_out_ns T``
     - ns
     - SAE to Q at half swing
     - ``slice_timing``, the slower of a rising Q at code 5 and a falling Q at code 6
   * - ``c_bl_ff C``
     - fF
     - bitline capacitance
     - ``column_currents``, mean of both bitlines
   * - ``i_read_ua I0 I1``
     - uA
     - read current of a cell holding 0 and holding 1, for every cell
     - ``column_currents``
   * - ``offset_mv O`` or ``offset_mv COLUMN O``
     - mV
     - sense-amplifier offset, of every column or of one
     - ``sense_offset``
   * - ``cell ROW COLUMN I0 I1``
     - uA
     - read currents of one cell, for tests and the yield sweep
     -
   * - ``word ROW HEX``
     -
     - contents of a row at the start
     -

Lines starting with ``#`` are comments. A ``cell`` line must follow
``i_read_ua``, which sets every cell. A line that cannot be read, an
unknown key, a row or column outside 0 to 15, or a bitline capacitance that
is not positive stops the simulation with an error.

Model bench
-----------

The ``model`` bench (``bench/model.py``, a command bench of
``signoff/alder_margin.toml``) runs once a corner without mismatch. Each of
its decks includes the corner's header and the cell netlist that signoff
gives it, so the column is the extracted one and every other leaf is its
schematic. Its five simulations are:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Figures
   * - ``column_currents``
     - One column, precharge and write driver off, SAE low. Each bitline is
       held by a source at VDD and stepped down by 50 mV in turn with every
       wordline low; then row 0 is selected, holding 0 and (in a second run)
       holding 1.
     - ``C_BL`` as the charge of the 50 mV step less the leakage before it,
       which includes the sense amplifier's drain node behind its isolation
       device; ``I0``, ``I1`` from the current of the held bitline. The
       low node of the cell must stay below VDD/2.
   * - ``sense_offset``
     - One column, bitlines held through 2 kohm, SAE through a kit buffer.
     - Offset by eight-step bisection on the bitline differential from
       +/-60 mV, as ``bench/sa_offset.sp`` does it.
   * - ``slice_timing``
     - One column read through the input latches, timing control, delay
       line and the decoder's path to rows 0 and 1 (every predecoder, the
       NOR and wordline driver of both rows, and the other rows' NOR
       inputs on the lines that switch), clock and inputs through kit
       buffers. The other fifteen columns are their sense amplifiers (on a
       held bitline), the gates of their access devices on the two
       wordlines in use, their precharge and write-enable gates, and their
       extracted wiring. Rows 0 and 1 are read in turn at codes 5, 6, 7,
       4, 3, 2, 1 and 0.
     - ``t_wl``, ``t_sae`` for each code, ``t_out`` for a rising and a
       falling Q.
   * - ``macro_read``
     - ``spice/sram16x16.spice`` with its cells, every cell and output latch
       stated by ``.ic``, inputs through kit buffers, 10 fF on each Q. EN
       rises 4 ns ahead of the first edge, which writes A55A to row 15
       (which holds 5AA5); the next edge reads it, so each bit of Q rises
       or falls from 5AA5.
     - Transistor access: the latest CLK to Q at half swing over the
       sixteen bits. Every bit of Q must be right.
   * - Icarus
     - The model with the measured parameters, run by
       ``bench/model_read_tb.sv`` on the same sequence and starting rows.
     - Model access, measured the same way; every word must be right.

``error_pct`` is ``100 x |model access - transistor access| / transistor
access``. The script stops with an error when any simulation fails, when a
measure is missing, when ngspice falls back to a transient operating point,
or when a check above fails. The deck settings follow the read bench
(``doc/speed_settings.rst``): trapezoidal integration, reltol 1e-4, a 1 ns
maximum step, and gmin stepping straight away on the macro. Source stepping
found the same operating point in half the time at tt but failed at ss, so
it is not used.

Results
-------

``signoff sim signoff/alder_margin.toml model --corner CORNER`` at each
corner (``make model-check`` runs all five), extracted column with the
schematic periphery:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - transistor access (ns)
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
   * - error_pct
     - 0.93
     - 0.76
     - 0.81
     - 1.88
     - 0.95
   * - transistor CLK to SAE (ns)
     - 2.011
     - 3.140
     - 1.353
     - 2.457
     - 2.210
   * - ``t_wl`` (ns)
     - 0.663
     - 1.083
     - 0.468
     - 0.857
     - 0.855
   * - ``t_sae`` code 0 / 5 / 7 (ns)
     - 0.446 / 2.013 / 2.680
     - 0.716 / 3.154 / 4.139
     - 0.322 / 1.353 / 1.799
     - 0.560 / 2.456 / 3.259
     - 0.584 / 2.217 / 2.903
   * - ``t_out``, rising / falling Q (ns)
     - 0.469 / 0.397
     - 0.876 / 0.741
     - 0.289 / 0.220
     - 0.623 / 0.476
     - 0.630 / 0.547
   * - read current, either side (uA)
     - 53.7
     - 29.2
     - 78.2
     - 33.5
     - 41.5
   * - ``C_BL`` (fF)
     - 24.4
     - 24.6
     - 24.2
     - 24.5
     - 24.5
   * - offset (mV)
     - -0.70
     - -0.23
     - -0.70
     - -0.23
     - -0.70
   * - CPU of the run (s)
     - 113
     - 92
     - 117
     - 99
     - 110

The model is late at every corner. Its ``t_sae`` at code 5 is within 14 ps
of the macro's CLK to SAE, so the difference is in ``t_out``: the slice's
rising Q, on the first read after the operating point, is the slower one
and exceeds the macro's SAE to Q by 13 to 20 ps at four corners and by
58 ps at sf. The two read currents of a cell are equal without mismatch,
and the 50 mV step gives the same capacitance on both bitlines within
0.03%.

The wordline reaches half swing after SAE at code 0 at every corner, and
at most 0.07 ns before it at code 1, so the model reads code 0 by the
offsets alone.

The CPU figure is ``cpu_s``, the ngspice and Icarus runs of the script,
and it varies by about 10% from run to run on a shared machine. Another
run at tt took 121 s: 2 s for the column currents, 7 s for the offset,
42 s for the timing slice and 71 s for the macro read.

Circuit fault
-------------

With ``tests/faults/delay_bias_resistor_short.patch`` applied in a copy of
the project (``git apply``, ``make netlist``), the model bench at tt gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, bias resistor short
   * - transistor access (ns)
     - 2.459
     - 1.645
   * - model access (ns)
     - 2.482
     - 1.672
   * - error_pct
     - 0.93
     - 1.66
   * - ``t_sae`` code 0 / 5 / 7 (ns)
     - 0.446 / 2.013 / 2.680
     - 0.446 / 1.169 / 1.465
   * - ``t_out``, rising Q (ns)
     - 0.469
     - 0.503

The model's access moves with the fault by 0.81 ns while it still agrees
with the transistors, so model_agreement does not catch this fault, and
``delay_step`` does. With the fault the model reads code 1 by the offsets
alone, since SAE comes 0.08 ns before the wordline's half swing.

Controller bench
----------------

``bist_bench`` (``bench/bist_bench.py``) builds ``rtl/bist.sv``, the model
and ``bench/bist_tb.sv`` in Icarus and runs each case in its own simulation
with its own parameter file, ``tests/cases/bist/CASE.params``. The files set
timing near the model bench's tt figures and make weak cells by lowering
their read currents against a column offset. A case passes when every
check holds; the bench prints one line a case and ``failures``, and a case
whose simulation stops or prints no verdict counts as a failure.

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Expected
   * - ``row15_fails_at_4``
     - cell (15, 6) at 0.21 uA, 10 mV offset against 1 in column 6, floor 3
     - fail_addr 15, fail_code 4, pass_code 5, one code passed
   * - ``row0_fails_at_3``
     - cell (0, 9) at 0.29 uA, 10 mV offset against 1 in column 9, floor 3
     - fail_addr 0, fail_code 3, pass_code 4, two codes passed
   * - ``all_pass_to_floor``
     - offsets of -9.1 to 9.5 mV, floor 3
     - codes 5, 4 and 3 read and passed, no failure, no errors at the start code
   * - ``start_below_floor``
     - code 2 loaded, floor 3
     - error bit 1, done, no read
   * - ``floor_above_start``
     - reset code 5, floor 6
     - error bit 1, done, no read
   * - ``second_code_load``
     - code 4 loaded, then code 6, floor 3
     - error bit 0, the walk reads at codes 4 and 3 only
   * - ``stuck_address_bit``
     - A[3] held low between the controller and the model
     - fail_addr 8, fail_code 5, no code passed
   * - ``weak_one_side``
     - cell (7, 12) at 0.05 uA holding 0, cell (3, 12) at 0.05 uA holding 1,
       10 mV offset favouring 1 in column 12
     - fail_addr 7, fail_code 5; through the mission port row 7 reads 1000
       for 0000 and FFFF right, row 3 reads both right
   * - ``mission_port``
     - code 3 loaded, the weak cell of ``row0_fails_at_3``, no walk
     - writes and reads pass, every read reaches the macro at code 3, and
       row 0 reads FDFF for FFFF

All nine cases pass on this revision. The planted logic fault,
``tests/faults/bist_compare_at_access_edge.patch``, compares Q at the edge
that issues the read, where the macro still holds the word before; with it
six of the nine cases fail. Two deliberate slips of the model in a copy
(the lower of a cell's two currents for both sides, and the sign of the
differential reversed) failed one and seven cases.

Tests
-----

``tests/test_model.py`` checks the model's equations on a known answer
(10 uA for 1 ns into 20 fF gives 500 mV, held against offsets of 499 and
501 mV of either sign), the access time (``t_sae[5] + t_out``), a cell weak
on one side, a wordline later than SAE, and that a garbled or missing
parameter file stops the simulation.

Yield sweep
-----------

``make yield-sweep`` draws mismatch samples of the read current
(``bench/cell_current.sp`` on the extracted bitcell) and of the offset
(``bench/sa_offset.sp``) through ``bench/yield.toml``, runs the model bench
at the same corner for the timing, and walks many macros of the model from
code 7 to code 0 with the controller (``bench/yield_sweep.py``,
``bench/yield_walk_tb.sv``). ``YIELD_CORNER``, ``YIELD_SAMPLES`` and
``YIELD_MACROS`` set the corners (with commas), samples and macros; the
result is ``records/yield_sweep.rst``.

It was run at tt only, with 200 samples of each block bench and 1000
macros. Every macro passed codes 7 to 1 and failed code 0, at the fitted
sigmas and at sigmas two standard errors wider, so the failing fraction at
code 1 is below 0.3% (95% bound) and code 0 fails because the wordline
reaches half swing after SAE. At code 1 a cell whose weaker side is
6 sigma low still gives 91 mV, 12.6 offset sigmas. The linear law of the
model overstates the differential where the bitline swings far (it is
discharged within 0.6 ns of the wordline at tt). No transistor bench reads
the macro below code 3, so the model's pass at codes 2 and 1 is not
checked against transistors.

