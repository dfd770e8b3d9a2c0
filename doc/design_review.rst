Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits, and who worked concrete cases
through it by hand. A second review of the plan added cases 10 and 11, and a
review of the first-cut macro added cases 12 to 19. A review of the drawn
macro added cases 20 to 27, a review of the sized read that answers them
added cases 28 to 32, and transistor reads of the whole macro at every code
added case 33. Each fault below but case 33, which no limit names, is
fixed in the circuits or the controller, and the last column
names the test or run that covers it. A run named as pending is listed in
``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A delay line biased from CLK stays fired through the low phase, so on
       the second read SAE follows RSTART within 0.15 ns, before the wordline
       is at half swing, and about half the bits read wrong. Restarting the
       bias each cycle costs 0.3 to 0.8 ns at tt.
     - high
     - The bias is enabled by EN. Every stage resets through an unstarved
       device while RSTART is low, and SAE is the selected tap ANDed with
       RSTART.
     - ``delay_line`` bench, two reads at every code, every corner, which
       also times the first read after EN rises (within 10 ps of the
       second at every corner); ``read`` bench reads 2 to 16
   * - 2
     - An output latch fed straight from the latch drains follows the
       bitline with the isolation on, so Q switches before SAE, access
       ignores CODE, and a write changes Q.
     - high
     - The output latch is set and reset through NAND2 gates qualified by
       SAE.
     - ``read`` bench read-write-read (Q is sampled during the write).
       One run of the read bench at code 3 at tt gave an access of 1.62 ns
       against 2.26 ns at code 5, two delay-line steps apart (655 ps on the
       ``delay_line`` bench), schematic
   * - 3
     - The controller compares Q at the rising edge that starts the read,
       where Q still holds the previous word, so the checkerboard fails at
       code 5 and the logged address is one read late.
     - high
     - Q of a read is compared at the next rising edge. Address, expected
       word and code travel one read behind, and the code steps only after
       the last compare of a pass.
     - ``screen`` bench at every corner; ``bist_bench`` around the model,
       and the planted logic fault that takes the compare at the access
       edge, which fails six of its nine cases
   * - 4
     - With no valid bits a failure at code 5 leaves the reset value as the
       passing code, an all-pass walk leaves fail_addr 0, and a start below
       the floor wraps through code 7.
     - high
     - done, pass_valid and fail_valid outputs, codes_passed counted, an
       inclusive floor, no wrap, and an error bit for a start below the
       floor.
     - ``bist_bench`` cases ``row15_fails_at_4``, ``all_pass_to_floor``,
       ``start_below_floor`` and ``floor_above_start``
   * - 5
     - Inputs launched at the falling edge reach the decoder and write
       driver before WLEN and WEN fall, so a row made of the new and old
       address halves pulses while the old word is on the bitlines.
     - medium
     - Input latches for A, D, WE, EN and CODE, open only while CLK is low
       and WLEN has fallen.
     - ``read`` bench write order, in which a glitch lands on a row that
       already holds another word. The same bench switches every input
       exactly at the falling edge and prints the highest peak of an
       unselected wordline (``wl_peak_vdd``, 0.014 VDD at tt, schematic), at
       every corner of the ``function`` row
   * - 6
     - At power-up every cell and output latch settles at its metastable
       point, and an idle transient from there reads milliamps.
     - medium
     - The leakage bench sets every cell by ``.ic`` in a checkerboard and
       prints no figure when any cell has abs(q - qb) under 0.9 VDD. The
       model drives Q unknown until the first read.
     - ``leakage`` bench at ff and tt 37 C with its state check; the
       ``bist_reset`` run is pending
   * - 7
     - A cell-VDD probe misses the access-device leakage from the
       precharged bitline, and a whole-VDD probe adds about 100 nA of
       periphery.
     - medium
     - array_na is the current in the array ground VSSA, which the column
       brings out apart from VSS, and macro_na is printed beside it.
     - ``leakage`` bench. One run at ff with the cell supply and the
       precharge supply split (schematic) gave 302 nA in VSSA, 194 nA from
       the cell supply and 257 nA from the precharge. VSSA equals the cell
       supply plus the access-device share (256 x 0.43 nA from a one-cell
       operating point) within 1%; the other 149 nA of the precharge current
       leaks through the write-driver stacks to VSS, so a plain sum of the
       two supplies would not match
   * - 8
     - A write trip aimed at 400 mV at tt falls to 170 mV at sf, where mean
       minus 4 sigma is about 70 mV.
     - high
     - A long pull-up and a tt mean near 510 mV, with targets of at least
       210 mV at sf and at most 670 mV at fs, and SNM checked at fs.
     - ``write_trip`` with 40 samples at every corner and the locked write
       trip goals
   * - 9
     - Priced at the idle floor, CI took 240 to 390 CPU minutes, over the
       120-minute limit on a 2-core machine.
     - high
     - CI is capped at 200 CPU minutes with a per-bench table, a 50 ps
       maximum step, sa_offset by bisection of short transients, and faults
       aimed at short benches.
     - CPU time of every bench from a clean-clone CI run, recorded in
       ``doc/cpu_time.rst``: 232 CPU minutes, still over the cap, which is
       listed as open
   * - 10
     - The screen reads each cell with one data value, so a cell weak on one
       side passes, and with A[3] stuck low rows 8 to 15 alias rows 0 to 7,
       which hold the same words, so half the memory passes unread.
     - high
     - At every code the screen runs a march element: read the pattern,
       write its complement, read the complement, at each address, with the
       address order reversed at each code. Both polarities are read at
       every code, and an aliased row is caught because its twin was
       rewritten first. The model is to carry two read currents per cell.
     - ``screen`` bench; ``bist_bench`` cases ``stuck_address_bit`` and
       ``weak_one_side``, on the model with two read currents a cell
   * - 11
     - Once the column is drawn, a read bench on the schematic column with
       its estimated loads removed gives a better access time than the
       extracted slice, and no run puts the extracted slice back into the
       macro.
     - high
     - The column is drawn, so its estimated wire loads are gone and every
       bench simulates its extraction; the schematic column serves LVS. The
       read bench instantiates the extracted column sixteen times, with the
       schematic decoder, delay line and timing control, and states its
       sense-amplifier latches by their extracted net names, so it stops
       on the schematic column.
     - ``read`` bench in the ``models`` configuration, every corner
   * - 12
     - The read energy of 1.96 pJ at tt left a 2% margin on the schematic,
       and every column swings one bitline full rail (0.01 V at SAE, code
       5), so the drawn column's wiring can push the row over 2 pJ.
     - high
     - The SAE, latch-enable and clock-enable drivers, the input latches,
       the sense amplifier's tail, set and reset gates, output latch and Q
       buffer were resized for energy, and the macro-level wire estimates
       of pre_n, wen and sae, which the column's extraction now carries,
       were removed. The bitline swing stays full: the cell discharges the
       bitline within 0.6 ns of the wordline at tt, so only a much weaker
       cell or a wordline pulse shorter than code 2 would limit it, and
       either would change the window that the screen walks.
     - ``read`` bench energy on the extracted column at tt (``energy``
       row): 2.124 pJ, over the limit after three recorded attempts
       (``doc/attempts/energy-4.rst`` to ``energy-6.rst``), and listed as
       open
   * - 13
     - The ``sa_offset`` bench holds both bitlines through 2 kohm for the
       whole SAE edge, so the latch's kickback onto a floating bitline and
       the leakage of the unselected cells do not act.
     - medium
     - ``bench/sa_offset_float.sp`` precharges the bitlines with the
       column's own precharge, releases them, draws a set charge from one
       side and measures the differential just before SAE. Over 30 samples
       at each corner its sigma was 6.84 to 7.68 mV against 6.85 to
       7.82 mV for the held bench, equal or lower at every corner, with
       the offsets of each sample correlated at 0.998 (schematic column).
       The held bench, which gives the worse sigma, stays in the sign-off.
     - both benches, 30 samples at every corner, recorded here; ``sa_offset``
       row on the extracted column
   * - 14
     - The delay bias starts on EN and settles in 2.3 ns at ss, so with EN
       1 ns ahead of the first read the SAE came 0.58 ns late, and no bench
       read right after EN.
     - medium
     - The first read after EN has its own EN setup of 3 ns, at which
       SAE came 12 ps later than with the bias settled (9 ps with EN 4 ns
       ahead, 70 ps with 2 ns, 627 ps with 1 ns; delay_line bench at ss,
       schematic). Later reads keep the 1 ns setup.
     - ``read`` bench reads row 6 right after EN rises 3 ns ahead, at every
       corner, and prints ``first_access_ns`` and ``first_sae_ns``; its
       access is part of ``access_ns``
   * - 15
     - A circuit fault meant to move a model figure cannot fail
       model_agreement, because the model takes its delay per code from
       the same patched netlist.
     - high
     - The circuit fault enters the delay-line bias resistor ten times too
       short, which drops the smallest delay step from 275 ps to 140 ps at
       tt and fails ``delay_step`` on the ``delay_line`` bench. A starve
       device drawn twice as wide was tried first and only moved the step
       to 250 ps, so it was not caught. The model's record with and
       without the patch comes with the model.
     - ``[[fault]]`` on ``delay_step``; with the fault the model bench at
       tt gave a model access of 1.672 ns against 1.645 ns on transistors,
       and 2.482 against 2.459 ns without it (``doc/model.rst``)
   * - 16
     - Once the bitcell is drawn, snm runs on its extraction, so the
       schematic ratio-swap fault no longer moves it.
     - high
     - The layout fault is a patch of the script that draws the bitcell.
       Since the access device became 0.15/2.5 um it enters the pull-down
       with the access device's sizes, which brings the cell ratio to one,
       caught by ``snm`` on the extraction at fs.
     - ``[[fault]]`` of ``signoff/bitcell.toml`` on ``snm``
   * - 17
     - Five screen runs of 170 cycles, six read runs and the statistical
       benches take 250 to 380 CPU minutes at the first-cut speed of a
       macro cycle.
     - high
     - Trapezoidal integration replaces Gear, at reltol 1e-4 where the
       delay timing needs it, after a committed comparison at codes 5 and
       3, tt and ss, and on the screen to its end.
     - ``doc/speed_settings.rst``; CPU of a clean-clone CI run in
       ``doc/cpu_time.rst``: 192 CPU minutes and 27.1 minutes on eight
       cores at 454be86, but 238 at a73c3e0 with the same benches, so it
       stays open in ``signoff/pending``
   * - 18
     - Fault patches written against the typed-out sheets stop applying
       once the sheets are redrawn.
     - medium
     - The leaf sheets are drawn, and the circuit-fault patch is written
       against the drawn ``delay_bias`` sheet. It applied with ``git apply
       --check`` in a fresh clone and netlisted the resistor at 3.6 um; the
       thirteen redrawn leaves netlisted device for device as before (netgen
       and a comparison of names, models and sizes).
     - ``[[fault]]`` applied in signoff's copy
   * - 19
     - The model bench runs once a corner without mismatch, so it cannot
       give the read-current and offset spreads for a yield figure.
     - medium
     - The yield sweep takes its spreads from a few hundred mismatch
       samples of the block benches.
     - ``make yield-sweep`` at tt, recorded in ``records/yield_sweep.rst``
   * - 20
     - The screen finds only nearly open cells. The cell gave 53.6 uA into
       24.4 fF, so one 275 ps code step added about 600 mV, and at ss the
       nominal differential at SAE was 29 mV at code 1 and 652 mV at code 2.
     - high
     - The read current is sized with the code ladder: access devices of
       0.15/2.5 um for 8.4 uA at tt, the ladder placed on the wordline.
     - ``ladder`` bench on one extracted column slice (differential at SAE
       and its growth per code, held to 50 to 100 mV a code over codes 1
       to 5 at tt and ss); the yield sweep's stop-a-code-higher figures
   * - 21
     - Read energy 2.12 pJ at tt against 2 pJ, with the bitline swung to the
       rail and the wordline falling 0.5 ns after SAE.
     - high
     - Sized read current, the wordline gated at its driver and ended by the
       selected delay tap, the data latches shut on reads, the tail dummy
       drawn off the tail net.
     - ``energy`` row on the extracted column; ``doc/attempts/energy-7.rst``
       to ``energy-11.rst``; 1.913 pJ at tt in the clean-clone CI run of
       121816d
   * - 22
     - The model's access was the transistor SAE time plus its output delay,
       so model_agreement could not test its bitline law, which was 1.5 to
       2.7 times optimistic at code 1 and not limited by the rail.
     - high
     - The model integrates the read current over the wordline's own rise,
       limits the swing by the rail and times the latch from its input.
     - ``model`` bench prints the growth of the differential from code 2 to
       code 4 on its transistor slice and in the model at every corner; the
       project's ``model_slope`` row holds their difference to 15%
   * - 23
     - The latch loads were two islands with opposite current directions and
       no dummies, and the isolation pair was mirrored.
     - medium
     - Loads drawn ABBA with every source above its drain, the isolation
       pair in one orientation. The first such drawing had a systematic
       offset of -15.7 mV from uneven wiring on sa and sab, mended by a
       tail strip above the first drain and matched jogs (design notes).
     - column DRC and LVS; ``sa_offset`` on the extraction; nominal offset
       +1.17 mV at tt (``signoff sim signoff/column.toml sa_offset
       --samples 0``); the column picture
   * - 24
     - The offset sigma at tt on one extraction with the same seeds was
       7.24 mV in the column's configuration and 5.57 mV in the macro's,
       and the datasheet quoted the lower figure.
     - medium
     - Quote the larger figure with its sample count and standard error.
     - the datasheet's statistical table: the macro configuration's 6.90 mV
       at sf against the column's 6.62 mV at tt, 30 samples, standard error
       0.91 mV
   * - 25
     - With EN 1 ns ahead of a first read at ss, 0 C, SAE fired 0.59 ns late
       and the datasheet did not state the penalty.
     - low
     - State the penalty from a read-bench case.
     - the late_en bench (``bench/characterize_timing.toml``) at ss, 0 C,
       EN 3, 2, 1.5 and 1 ns ahead at codes 5 and 7: no penalty on the
       macro with the offset chain (3.82 to 3.86 ns at code 5), in the
       datasheet's timing section
   * - 26
     - The project's rules script had a passing and a failing layout for
       only 4 of its 11 rules.
     - medium
     - A case pair for every rule, and the report names the rules that
       found nothing to measure in each layout.
     - ``tests/test_layout_rules.py``: a passing and a failing layout for
       LU.b and for each of the eleven wide-line spacing rules
   * - 27
     - The read bench generator's comment said that a run without the
       extracted column stops, which holds only under signoff.
     - low
     - The comment now says what happens in each case.
     - none beyond signoff's failure on a missing layout
   * - 28
     - With no threshold but each column's offset, a half-current cell and a
       nominal one pass and fail the same codes at tt, so a target that a
       half-current cell fails a code higher cannot be met.
     - high
     - The screen's guarantee is its two-code guard band, and the yield
       sweep reports how often one weak cell stops the walk a code higher.
     - ``make yield-sweep`` at every corner (``records/yield_sweep.rst``)
   * - 29
     - Code 0 fired 0.21 ns before the wordline reached 50% at tt, so with
       the wordline gated by SAE it would never open.
     - high
     - Code 0 placed after the wordline at tt and steps of about 220 ps.
     - ``delay_line`` bench at every corner and crossing; ``ladder`` bench
   * - 30
     - An agreement taken on the differential at code 1 tests the skew of
       two paths, not the bitline law.
     - medium
     - Agreement on the growth from code 2 to code 4.
     - the ``model`` bench's slope figure (case 22)
   * - 31
     - The CPU table booked the screen at 90 minutes and totalled 200
       exactly, while it takes 110 and the sized read adds runs.
     - high
     - The table is based on measured runs, and the new benches run on one
       column slice.
     - ``doc/cpu_time.rst`` from a clean-clone CI run
   * - 32
     - At 15 uA each code gains 169 to 203 mV and code 5 reaches 0.69 VDD.
     - medium
     - Read current of 6.5 to 10 uA from an access path of a 0.15 by 2.2 um
       device and a minimum-size one in series (the long device alone
       leaked too much in standby).
     - the ``model`` bench's read current: 8.92 uA at tt on the extracted
       column, with the stacked access path
   * - 33
     - Code 0 reads every bit wrong on the stacked access path: the latch
       decides on wordline coupling. The model passes it.
     - medium
     - None in the circuits. A screen's floor is code 1.
     - whole-macro transistor reads, not a committed bench
