Timed model
===========

``model/sram16x16_model.sv`` is a timed real-number model of the macro for
Icarus Verilog (``iverilog -g2012``). It has the ports of
``spice/sram16x16.spice`` less the supplies, and its timing, wordline,
read currents, bitline capacitance, sense latch and offsets come from block
simulations at one corner.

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
row ``a`` at that edge. A read gives each column the bitline differential
at SAE of the selected cell, compares it with the column's own signed
offset, and sets that column's bit of ``q`` once its latch has resolved.

The cell's current follows the wordline as it rises. The wordline is
piecewise linear through the times at which it crosses 10% to 90% of VDD in
steps of 10%, 95% and 99%, and from the 99% point on the cell gives its
full read current ``I_cell``. Below that the current is ``I_cell`` times the
tabled ratio ``s`` at the wordline's level, interpolated linearly. The
charge that the cell has moved by SAE, in nanoseconds of its full current,
is

.. math::

   T_\mathrm{q} = \int_{t_{10\%}}^{t_\mathrm{sae}[\mathrm{code}]} s\bigl(v_\mathrm{wl}(t)\bigr)\,\mathrm{d}t ,

which is zero when SAE comes before the wordline's 10% point. Without the
limit of the rail the bitline would then have moved
``x = I_cell T_q / C_BL``. The cell's current falls as its bitline drops
(the access device leaves saturation), by the tabled ratio ``g`` at drops of
0.1 to 0.9 VDD, linearly between them and to zero at the rail. The swing
``v`` solves ``dv/dx = g(v)``, which in each straight segment of ``g`` has the
closed form

.. math::

   v = v_a + \frac{g_a}{k}\left(e^{k (x - x_a)} - 1\right), \qquad k = \frac{g_b - g_a}{v_b - v_a},

so the differential stays below VDD however long the window. It is counted
as ``bl - blb``: positive when the cell holds 1 (``blb`` discharges),
negative when it holds 0, and ``I_cell`` is the cell's current on the side
that reads, so a cell can be weak on one side only.

A column reads 1 when its differential is above its offset and 0 otherwise.
Its latch input ``dv - offset`` sets the resolve time. ``q`` follows SAE
after

.. math::

   t_\mathrm{sq} = t_\mathrm{out} + \tau \ln\frac{\Delta V_\mathrm{ref}}{\lvert dv - \mathrm{offset}\rvert},

where ``t_out`` was taken on a read at a stated code and ``dV_ref`` is the
model's own nominal differential at that code, so each factor of e that the
input loses adds ``tau``. A latch input under 1 uV is taken as metastable
and the column reads unknown. Without a code for ``t_out`` the resolve time
is ``t_out`` whatever the input.

``q`` is unknown until the first read and holds between reads. A row that
was never written, and that the parameter file does not fill, reads
unknown. An unknown ``en``, or an unknown ``we``, ``a`` or ``code`` with
``en`` high, makes ``q`` unknown. The differential of each column's last
read is kept in ``differential_mv`` for the benches.

Parameters
----------

The parameter file is given with ``+params=FILE``. Without one, the model
keeps the typical-corner figures of the model bench on the schematic cell
and column, which the logic benches rely on only where their own files do
not set them.

.. list-table::
   :header-rows: 1

   * - Line
     - Unit
     - Meaning
     - Block simulation of the model bench
   * - ``vdd_v V``
     - V
     - supply, the rail of the bitline swing
     - the corner's supply
   * - ``wordline_ns T1 .. T11``
     - ns
     - CLK to the selected wordline at 10% to 90% of VDD, 95% and 99%
     - ``slice_timing``, mean of its first two reads
   * - ``t_wl_ns T``
     - ns
     - a wordline that steps to VDD at ``T``, in place of ``wordline_ns``
     -
   * - ``read_shape S1 .. S11``
     -
     - read current at each wordline level of ``wordline_ns`` over the
       current at a full wordline
     - ``column_currents``, mean of both sides
   * - ``bitline_shape G1 .. G9``
     -
     - read current with the reading bitline 0.1 to 0.9 VDD below VDD over
       the current at VDD
     - ``column_currents``, its lone bitcell, mean of both sides
   * - ``t_sae_ns T0 .. T7``
     - ns
     - CLK to SAE at half swing, for each code
     - ``slice_timing``, one read a code
   * - ``t_out_ns T [CODE]``
     - ns
     - SAE to Q at half swing on the nominal read at ``CODE``
     - ``slice_timing``, the slower of a rising Q at code 5 and a falling Q
       at code 6
   * - ``tau_ns T``
     - ns
     - regeneration time of the sense latch
     - ``sense_offset``, least-squares slope of SAE to Q against the log of
       the input at 100, 30, 10 and 3 mV beyond the offset
   * - ``c_bl_ff C``
     - fF
     - capacitance of the bitline differential
     - ``bitline_pair``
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
unknown key, a row or column outside 0 to 15, a code outside 0 to 7, a
wordline time earlier than the one below it, or a supply or bitline
capacitance that is not positive stops the simulation with an error.

Model bench
-----------

The ``model`` bench (``bench/model.py``, a command bench of
``signoff/alder_margin.toml``) runs once a corner without mismatch. Each of
its decks includes the corner's header and the cell netlist that signoff
gives it. Its simulations are:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Figures
   * - ``column_currents``
     - One column, precharge and write driver off, SAE low. Each bitline is
       held by a source at VDD and stepped down by 50 mV in turn with every
       wordline low; then row 0 is selected in a stair of 0.3 ns steps
       through the levels of ``wordline_ns`` to VDD, holding 0 and (in a
       second run) holding 1. A lone bitcell beside the column, its
       wordline at VDD, has its reading bitline stepped from 0.9 to 0.1 VDD.
     - ``I0``, ``I1`` and ``read_shape`` from the current of the held
       bitline, ``bitline_shape`` from the lone cell, the single-bitline
       capacitance from the 50 mV steps. The low node of each cell must stay
       below VDD/2.
   * - ``bitline_pair``
     - One column, every wordline low. The precharge lets go of both
       bitlines at 1 ns and a source of the nominal read current pulls
       ``bl`` from 1.5 ns while ``blb`` floats.
     - ``C_BL`` as the current over the rate of the differential from 2 to
       3 ns, and how far the precharge left the bitlines above VDD.
   * - ``sense_offset``
     - One column, bitlines held through 2 kohm, SAE through a kit buffer.
     - Offset by eight-step bisection on the bitline differential from
       +/-60 mV, as ``bench/sa_offset.sp`` does it, then SAE to Q at 100,
       30, 10 and 3 mV beyond it for ``tau``.
   * - ``slice_timing``
     - One column read through the input latches, timing control, delay
       line and the decoder's path to rows 0 and 1 (every predecoder, the
       NOR and wordline driver of both rows, and the other rows' NOR
       inputs on the lines that switch), clock and inputs through kit
       buffers. The other fifteen columns are their sense amplifiers (on a
       held bitline), the gates of their access devices on the two
       wordlines in use (sized from the bitcell in the netlist), their
       precharge and write-enable gates, and their extracted wiring. Rows 0
       and 1 are read in turn at codes 5, 6, 7, 4, 3, 2, 1 and 0.
     - ``wordline_ns`` on the first two reads, where the wordline rises
       whole, ``t_sae`` for each code, ``t_out`` for a rising and a falling
       Q, and the differential ``bl - blb`` at SAE's half swing on every
       read.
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
       ``bench/model_read_tb.sv`` twice: on the macro read's sequence and
       starting rows, and on the slice's pattern reading row 1 at codes 2
       and 4.
     - Model access, measured the same way, and the model's own
       differential of the two slice reads. Every word must be right.

The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``error_pct``
     - ``100 x |model access - transistor access| / transistor access``
   * - ``slope_transistor_mv``
     - growth of the slice's differential at SAE from code 2 to code 4, in
       the direction of the read
   * - ``slope_model_mv``
     - the same growth from the model's own equations in Icarus
   * - ``slope_error_pct``
     - ``100 x |slope_model_mv - slope_transistor_mv| / slope_transistor_mv``
   * - ``i_read_ua``
     - mean read current of the two sides
   * - ``c_bl_ff``, ``c_bl_single_ff``
     - capacitance of the differential, and of one bitline against a held
       other
   * - ``tau_ps``, ``t_wl_ns``, ``t_out_ns``, ``delay_cN_ns``
     - the parameters as the model takes them
   * - ``cpu_s``
     - CPU of the script's ngspice and Icarus runs, with one figure a deck

The access time is set by the delay line, so it cannot test the bitline
law, and the differential at code 1 comes from a few tens of picoseconds of
wordline before SAE. The law is therefore checked on its slope between
codes 2 and 4. The row ``model_slope`` of ``signoff/alder_margin.toml``
holds ``slope_error_pct`` to at most 15% at every corner. A gain per code
15% off moves the screen's guard band of two codes by 0.3 of a code, and
15% is the size of the standard error of a sigma fitted to 30 mismatch
samples.

The script stops with an error when any simulation fails, when a measure is
missing, when ngspice falls back to a transient operating point, or when a
check above fails. The deck settings follow the read bench
(``doc/speed_settings.rst``): trapezoidal integration, reltol 1e-4, a 1 ns
maximum step, and gmin stepping straight away on the macro.

Results
-------

The model bench of the clean-clone CI run of 7f55cb3, on the extracted
column with the schematic periphery, one run a corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - transistor access (ns)
     - 2.288
     - 3.825
     - 1.587
     - 2.870
     - 2.895
   * - model access (ns)
     - 2.321
     - 3.887
     - 1.600
     - 2.912
     - 2.925
   * - error_pct
     - 1.44
     - 1.62
     - 0.84
     - 1.47
     - 1.04
   * - transistor differential, code 2 / code 4 (mV)
     - 121.9 / 254.6
     - 161.9 / 313.6
     - 81.6 / 183.7
     - 121.5 / 247.0
     - 112.1 / 229.3
   * - model differential, code 2 / code 4 (mV)
     - 140.8 / 266.6
     - 167.9 / 311.7
     - 93.0 / 174.4
     - 139.0 / 258.9
     - 124.5 / 234.6
   * - slope_transistor_mv
     - 132.7
     - 151.7
     - 102.0
     - 125.5
     - 117.2
   * - slope_model_mv
     - 125.7
     - 143.8
     - 81.3
     - 119.9
     - 110.0
   * - slope_error_pct
     - 5.24
     - 5.21
     - 20.29
     - 4.42
     - 6.07
   * - read current (uA)
     - 8.92
     - 6.05
     - 10.54
     - 6.81
     - 6.55
   * - ``C_BL``, differential / one bitline (fF)
     - 30.3 / 27.0
     - 29.8 / 27.2
     - 37.5 / 26.9
     - 30.1 / 27.1
     - 30.4 / 27.1
   * - bitlines above VDD after the precharge (mV)
     - 38
     - 33
     - 42
     - 34
     - 34
   * - ``t_wl``, wordline at half swing (ns)
     - 0.582
     - 0.893
     - 0.430
     - 0.711
     - 0.768
   * - wordline 10% to 90% (ns)
     - 0.293
     - 0.386
     - 0.227
     - 0.293
     - 0.402
   * - ``t_sae`` code 0 / 2 / 4 / 5 / 7 (ns)
     - 0.70 / 1.17 / 1.60 / 1.82 / 2.25
     - 1.13 / 1.91 / 2.63 / 3.02 / 3.73
     - 0.51 / 0.83 / 1.12 / 1.26 / 1.56
     - 0.87 / 1.46 / 1.99 / 2.27 / 2.81
     - 0.93 / 1.49 / 2.01 / 2.27 / 2.78
   * - ``t_out``, rising Q at code 5 (ns)
     - 0.500
     - 0.864
     - 0.338
     - 0.645
     - 0.650
   * - ``tau`` (ps)
     - 34.1
     - 98.2
     - 28.3
     - 49.7
     - 46.9
   * - offset (mV)
     - 1.17
     - 1.17
     - 1.17
     - 1.17
     - 1.17
   * - CPU of the run (s)
     - 110
     - 114
     - 107
     - 103
     - 104


The differentials are given as magnitudes. On this ladder code 0 fires
about 0.1 ns after the wordline reaches half swing at tt, so code 2 comes
well after the wordline has risen. The slope error at ff is open
(``doc/attempts/model_slope-1.rst`` to ``model_slope-3.rst``).

The model's differential at code 2 is 3 to 17 mV above the slice's (ss 3,
fs 10, tt 17, sf 15, ff 15 mV). As the wordline rises, the reading access
device's channel forms and couples the wordline into the reading bitline,
which the model has no term for, so its figures at the lowest codes are
optimistic by that much. With the ladder before it was placed on the
wordline this coupling turned the slice's code-2 differential the wrong way
at ff and fs; code 0 now waits for the wordline, and the slope between
codes 2 and 4 leaves the term out by design.

The differential's capacitance exceeds that of one bitline at the hot
corners. The gate capacitance of the sense amplifier's cross-coupled input
pair ties each bitline's drain node to the other, and the bitlines, which
the precharge leaves above VDD, drift back towards it through the
precharge devices (design notes, "Model slope against the single-bitline
capacitance").

Circuit fault
-------------

With ``tests/faults/delay_bias_resistor_short.patch`` applied in a copy of
the project (``git apply``, ``make netlist``), the model bench at tt gave
the following, on the extracted column of the cell before its resizing and
with the model's earlier law (the full read current from the wordline's
half swing):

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
timing near the model bench's tt figures of the cell before its resizing,
with a wordline that steps to VDD (``t_wl_ns``) and a fixed SAE to Q, and
make weak cells by lowering their read currents against a column offset.
Their differentials are under 12 mV, where the model's default bitline
table changes them by less than 0.1%. A case passes when every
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

``tests/test_model.py`` checks the model's equations on known answers:

.. list-table::
   :header-rows: 1

   * - Case
     - Known answer
   * - step wordline
     - 10 uA for 1 ns into 20 fF gives 500 mV, counted +500 for a 1 and
       -500 for a 0, and reads against offsets of 499 and 501 mV of either
       sign as it should
   * - ramp
     - a current growing linearly from zero at 1 ns to full at 2 ns, read at
       2.5 ns, gives the same 500 mV, where a law from the wordline's half
       swing would give 750 mV
   * - rail
     - a free swing of 1200 mV gives 1155.85 mV with the current falling to
       zero from 0.9 VDD, a free swing of 100 V stops at the 1200 mV rail,
       and a current halved from 0.1 VDD down turns 500 mV into 286.82 mV
   * - resolve time
     - with ``tau`` 0.1 ns and the reference read at 500 mV, an input of
       500/e mV adds 0.1 ns, and one of 816 mV saves 0.049 ns
   * - metastable input
     - a differential exactly at the offset reads unknown
   * - access, weak side, late wordline
     - access is ``t_sae[5] + t_out``; a cell weak on one side fails only
       holding that value; a wordline after SAE gives no differential
   * - parameter file
     - a garbled, short, out-of-range or missing file stops the simulation

Each case fails when its equation is off by a factor of 2 or has a sign
reversed (the charge, the swing's sign, the resolve term, the rail's
exponent, the trapezoid and the bitline-level step were each changed in a
copy and failed at least one case).

Yield sweep
-----------

``make yield-sweep`` draws mismatch samples of the read current
(``bench/cell_current.sp`` on the bitcell) and of the offset
(``bench/sa_offset.sp`` on the column) through ``bench/yield.toml``, runs
the model bench at the same corner for the tables and timing, and walks
many macros of the model from code 7 to code 0 with the controller
(``bench/yield_sweep.py``, ``bench/yield_walk_tb.sv``). Every macro at the
fitted sigmas is walked twice more, with one cell at a random place set to
50% and then 70% of the nominal read current on both sides, and the record
gives the share of macros whose lowest passing code is higher with the weak
cell, with its 95% interval. The differentials in the record (a nominal
cell, the gain per code, a cell 6 sigma weak) come from the model itself,
run by ``bench/model_read_tb.sv`` on the same parameters. The model passes
code 0, which the transistor macro fails (datasheet, Margin screen), so the
record's code-0 yields and weak-cell shares are the model's alone.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - ``YIELD_CORNER``
     - ``tt``
     - corners, with commas (``tt,ss,ff,sf,fs``)
   * - ``YIELD_SAMPLES``
     - 200
     - mismatch samples of each block bench
   * - ``YIELD_MACROS``
     - 1000
     - macros walked at each corner
   * - ``SIM_FLAGS``
     -
     - ``--schematic`` while ``build/layout`` holds an older cell

The result is ``records/yield_sweep.rst``. A walk takes about 0.26 CPU s,
so 1000 macros take about 17 CPU minutes a corner beside the samples.

``make yield-sweep`` ran at all five corners on the extracted column of this
revision with 200 samples of each block bench and 1000 macros a corner, its
corners swept side by side (``YIELD_JOBS``); its record is
``records/yield_sweep.rst``.
