# alder-margin

alder-margin is a 16 x 16 single-port 6T SRAM hard macro on IHP SG13G2, built
from sg13_lv devices only, for a medical patch SoC. It runs from 1.08 V to
1.32 V over 0 C to 85 C. Each of the sixteen rows holds one 16-bit word, so
every column has its own precharge, write driver and sense amplifier. Its main
figure is the read access time with a guaranteed sensing window: the
sense-enable time comes from a current-starved delay line set by a 3-bit code,
and a march self-test controller walks that code downward in a margin screen
to find weak cells.

The cell and the sense amplifier are sized statistically. The read SNM
(Seevinck's largest square) and the write trip point are taken as mean minus
N sigma from a Gaussian fit to a fixed-seed mismatch sample, and the sense
amplifier's offset is measured on a bitline populated with sixteen varying
cells.

## Block diagram

```
        A[3:0] D[15:0] WE EN CODE[2:0]     CLK
           |      |     |  |    |            |
        +--v------v-----v--v----v--+   +-----v-----------+
        | input latches            |<--| timing control  |
        | open: CLK low, WLEN low  |   | PRE_N WLEN WEN  |
        +--+------+-----------+----+   | RSTART          |
           |      |           | CODE   +--+---------^----+
        +--v----------+   +---v---------v-+         |
        | row decoder |   | delay line    |-- SAE --+
        | NAND-NOR    |   | bias on EN,   |
        | WL drivers  |   | 7 stages, mux |
        +--+----------+   +---------------+
           | WL[15:0]
        +--v----------------------------------------------+
        | column 0 .. column 15 (one column slice each)    |
        |   precharge + equalize (PMOS)                    |
        |   16 bitcells on BL/BLB, cell ground VSSA        |
        |   write driver (NMOS)         <- D[i], WEN       |
        |   drain-fed latch sense amp, SAE-gated output    |
        |   latch -> Q[i]                                  |
        +--------------------------------------------------+
```

The macro's pins, timing, power, margins, screen procedure and model are
described in the datasheet, `doc/datasheet.rst`.

## Results

The bitcell and the column slice are drawn, and every bench simulates their
capacitance-only extraction; the decoder, delay line, input latches and
timing control are still schematics with estimated wire loads. The table is
the one that the sign-off run of `signoff/alder_margin.toml` wrote in a
clean-clone CI run of this revision (all five corners, fixed-seed mismatch
samples, trapezoidal integration as `doc/speed_settings.rst` gives it);
`Worst` is the statistic the row names where it has samples. signoff calls a
row "on the schematic" when any block of its bench is a schematic, so the
read, screen and leakage rows here are on the extracted column with the
schematic periphery, and snm and write trip are on the extracted bitcell
alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard read back at the default code and the codes below it | at least 3 | 3 | codes | tt | 3 | 3 | met on the schematic |
| model access time against transistors at the same corner | at most 10 | 1.876 | % | sf | 0.763 | 1.876 | met on the schematic |
| pattern written and read back, whole macro, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| pattern written and read back, whole macro, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| read access, clock to valid data, default code, 0 C | at most 5 | 3.9967 | ns | ss | 3.9967 | 3.9967 | met on the schematic |
| read access, clock to valid data, default code, 85 C | at most 5 | 3.6647 | ns | ss temp=85 | 3.6647 | 3.6647 | met on the schematic |
| read access at typical, extracted | at most 3 | 2.4792 | ns | tt | 2.4792 | 2.4792 | met on the schematic (stretch) |
| read energy per 16-bit word | at most 2 | 2.1231 | pJ | tt | 2.1231 | 2.1231 | missed on the schematic |
| read SNM, mean minus 3 sigma | at least 50 | 80.897 | mV | ff, 3sigma of 40 samples | 80.897 | 262.13 | met |
| write trip mean, tt | at least 100, at most 900 | 501.29 | mV | tt, mean of 40 samples | 501.29 | 501.29 | met |
| write trip sigma, tt | no limit | 16.827 | mV | tt, sigma of 40 samples | 16.827 | 16.827 | measured (stretch) |
| write trip mean, ss | at least 100, at most 780 | 363.05 | mV | ss, mean of 40 samples | 363.05 | 363.05 | met |
| write trip sigma, ss | no limit | 17.381 | mV | ss, sigma of 40 samples | 17.381 | 17.381 | measured (stretch) |
| write trip mean, ff | at least 100, at most 1020 | 671.91 | mV | ff, mean of 40 samples | 671.91 | 671.91 | met |
| write trip sigma, ff | no limit | 15.657 | mV | ff, sigma of 40 samples | 15.657 | 15.657 | measured (stretch) |
| write trip mean, sf | at least 100, at most 780 | 365.87 | mV | sf, mean of 40 samples | 365.87 | 365.87 | met |
| write trip sigma, sf | no limit | 17.175 | mV | sf, sigma of 40 samples | 17.175 | 17.175 | measured (stretch) |
| write trip mean, fs | at least 100, at most 780 | 497.08 | mV | fs, mean of 40 samples | 497.08 | 497.08 | met |
| write trip sigma, fs | no limit | 16.594 | mV | fs, sigma of 40 samples | 16.594 | 16.594 | measured (stretch) |
| sense-amplifier offset sigma on a populated bitline, untrimmed | at most 10 | 5.6756 | mV | ss, sigma of 30 samples | 5.5213 | 5.6756 | met on the schematic |
| array standby leakage | at most 400 | 301.1 | nA | ff | 301.1 | 301.1 | met on the schematic |
| standby leakage per bit at 37 C | at most 300 | 36.969 | pA | tt temp=37 | 36.969 | 36.969 | met on the schematic (stretch) |
| smallest step between adjacent delay codes | at least 200 | 275.54 | ps | tt | 275.54 | 275.54 | met on the schematic |
| code 0 is fastest, each code slower than the one below | at least 0 | 180.22 | ps | ff | 180.22 | 431.21 | met on the schematic |
| self-checking bench of the controller around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routed controller, violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| setup slack at the slow Liberty corner, 5% derate | at least 0 | 0.5045 | ns | tt | 0.5045 | 0.5045 | met |
| hold slack at the slow Liberty corner, 5% derate | at least 0 | 0.287 | ns | tt | 0.287 | 0.287 | met |
| setup slack at the fast Liberty corner, 5% derate | at least 0 | 3.0759 | ns | tt | 3.0759 | 3.0759 | met |
| hold slack at the fast Liberty corner, 5% derate | at least 0 | 0.109 | ns | tt | 0.109 | 0.109 | met |

The read energy is over its limit on the extracted column and open in
`signoff/pending` after three recorded attempts (`doc/attempts/`). The same
CI run signed off the drawn cells on their own: `signoff/bitcell.toml`
(DRC, LVS, read SNM mean minus 3 sigma 80.9 mV at ff over 40 samples a
corner) and `signoff/column.toml` (DRC, LVS, offset sigma 7.24 mV at tt over
30 samples) both ended in SIGNOFF PASS, and the planted layout fault (pull-down
and access widths swapped in the drawn cell) failed the snm row. The
planted circuit fault (the delay-line bias resistor drawn ten times too
short) failed the delay_step row, a second planted circuit fault (the
select labels of the tap multiplexer's lanes 3 and 4 swapped) failed the
delay_monotonic row, and the planted logic fault (the
controller's compare taken at the edge that issues the read) failed
bist_bench. The timed model agreed with the model bench's own transistor
read within 1.9% at every corner, the controller's bench around the model
passed its nine cases, and the controller routed with no violation and
positive slack at both Liberty corners (`doc/bist_flow.rst`). The run ended
in SIGNOFF OPEN.

Further figures of the same run (extracted column):

| Figure | tt | ss 0 C | ss 85 C | ff | sf | fs |
|---|---|---|---|---|---|---|
| read access, CLK to Q at code 5 (ns) | 2.48 | 4.00 | 3.66 | 1.64 | 3.06 | 2.85 |
| first read after EN, EN 3 ns ahead (ns) | 2.46 | 3.99 | 3.63 | 1.63 | 3.06 | 2.81 |
| read energy a word (pJ) | 2.12 | 1.62 | 1.66 | 2.87 | 1.67 | 1.72 |
| bit errors in the read bench | 0 | 0 | 0 | 0 | 0 | 0 |
| highest unselected wordline (VDD) | 0.019 | 0.016 | 0.017 | 0.025 | 0.021 | 0.018 |
| CLK to SAE at code 0 / 5 / 7, delay_line bench (ns) | 0.45 / 2.02 / 2.68 | 0.72 / 3.15 / 4.15 | | 0.32 / 1.36 / 1.81 | 0.56 / 2.46 / 3.26 | 0.59 / 2.23 / 2.91 |
| smallest delay step (ps) | 276 | 431 | | 180 | 337 | 291 |
| EN to bias settled (ns) | 1.55 | 2.30 | | 1.01 | 1.86 | 1.53 |

Standby: 301 nA in the array ground at ff, 1.32 V, 85 C (1.18 nA a bit),
and 37 pA a bit at tt, 37 C; the whole macro draws 1.19 uA at ff with EN
low. Each block's bench also ran once at the crossings of the supply,
temperature and passive ranges (`doc/crossings.rst`), with no bit error and
no row missed there. The clean-clone CI run of 454be86 took 192 CPU
minutes and 27.1 minutes on eight cores, within the 200 CPU minutes that CI
is allowed, though the run of a73c3e0 with the same benches took 238
(`doc/cpu_time.rst`).

The delay curve is from the delay_line runs of the same CI run (schematic
delay line, `make plots`), and the picture of the drawn column from `make
column-layout`. The datasheet's other curves (`doc/datasheet.rst`) come
from the same run, and the yield curve from `records/yield_sweep.rst`.

![CLK to SAE against CODE](doc/delay_codes.png)

![The drawn column slice](doc/column_layout.png)

## Using it

The project needs the machine's EDA tools (ngspice 45, xschem, Icarus
Verilog, Magic, KLayout with its Python module, Yosys, OpenROAD and OpenSTA,
with the OpenROAD flow scripts under `FLOW_HOME`) and the IHP SG13G2 kit under
`PDK_ROOT`, and `signoff`, the sign-off command of this machine, which judges
every bench against the locked limits and checks the drawn cells' DRC and
LVS.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

On a fresh machine, the read bench at the typical corner:

    make read-typ

and the tests (the measurement tests, the project's own layout rules, then
the whole sign-off run of each configuration in `signoff/`, then the list of
open items):

    make test

`make corners` runs every bench at every corner, `make crossings` runs each
block's bench once at the crossings of the supply, temperature and passive
ranges, `make column-layout` draws, checks and extracts the column slice and
writes `doc/column_layout.png`, `make margin-scan CORNER=ss` runs the
controller's whole code walk from code 7 on transistors and writes
`records/margin_scan_ss.rst`, and `make benches` types out the generated
benches again after a change to their generators. `make model-check` runs
the model against the transistors at every corner and the controller's
bench around the model, and `make yield-sweep` walks the model's codes over
many macros with mismatch spreads from the block benches
(`records/yield_sweep.rst`). The first read after EN
rises needs EN 3 ns ahead of its clock edge; every other input, and EN for
later reads, needs 1 ns.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, drawn xschem schematics (`tap_mux.sch` is generated by `tap_mux.py`, `make schematics`); `make` netlists them into `build/netlist/` |
| `layout/` | Magic Tcl that draws the bitcell and the column slice from the kit's device generators, and `rules.py`, the project's own LU.b and wide-metal spacing check |
| `spice/` | levels above the leaves, SPICE: `column.spice`, `decoder.spice`, `delay_line.spice`, `sram16x16.spice` |
| `rtl/` | `bist.sv`, the march self-test controller |
| `flow/` | the controller's OpenROAD flow: configuration, constraints, timing at the slow and fast Liberty corners |
| `model/` | `sram16x16_model.sv`, the timed real-number model of the macro (`doc/model.rst`) |
| `bench/` | ngspice benches, one for each bench name of the limits; `read.sp` and `leakage.sp` are typed out by the scripts beside them; `crossings.toml` runs them at the crossings of the ranges and `scan.toml` runs the margin scan; the model bench and the controller's bench are scripts with their SystemVerilog testbenches, and `yield.toml` draws the mismatch samples of the yield sweep |
| `measure/` | measurement code: SNM, Gaussian statistics, sensing window |
| `signoff/` | the locked limits (a copy, never edited), the configurations (the macro, the drawn bitcell, the drawn column) and the list of open items |
| `tests/` | pytest tests of the measurement code, their inputs, and the planted faults |
| `doc/` | the datasheet and its curves, the model, design review, design notes, simulator settings, crossings, CPU time, energy attempts, the controller's flow |
| `records/` | records of the make targets that run outside CI, each written by its target |
