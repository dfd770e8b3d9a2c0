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

The cell is sized for its read current: each access path is a 0.15/2.2 um
device at the bitline in series with a 0.15/0.13 um device at the storage
node, which gives 8.9 uA at tt and holds the standby leakage, and the code
ladder is placed on the wordline, so each code adds 65 to 69 mV of bitline
differential at tt and 75 to 85 mV at ss. The wordline is gated at its
driver and ends with the selected delay tap. The bitcell and the column
slice are drawn, and every bench simulates their capacitance-only
extraction; the decoder, delay line, input latches and timing control are
still schematics with estimated wire loads. The table is the one that the
sign-off run of `signoff/alder_margin.toml` wrote in the clean-clone CI run
of 7f55cb3 (all five corners, fixed-seed mismatch samples, the settings of
`doc/speed_settings.rst`); `Worst` is the statistic the row names where it
has samples. signoff calls a row "on the schematic" when any block of its
bench is a schematic, so the read, screen, ladder and leakage rows here are
on the extracted column with the schematic periphery, and snm and write
trip are on the extracted bitcell alone. The last three rows are the
project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard read back at the default code and the codes below it | at least 3 | 3 | codes | tt | 3 | 3 | met on the schematic |
| model access time against transistors at the same corner | at most 10 | 1.624 | % | ss | 0.837 | 1.624 | met on the schematic |
| pattern written and read back, whole macro, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| pattern written and read back, whole macro, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| read access, clock to valid data, default code, 0 C | at most 5 | 3.8633 | ns | ss | 3.8633 | 3.8633 | met on the schematic |
| read access, clock to valid data, default code, 85 C | at most 5 | 3.7318 | ns | ss temp=85 | 3.7318 | 3.7318 | met on the schematic |
| read access at typical, extracted | at most 3 | 2.2978 | ns | tt | 2.2978 | 2.2978 | met on the schematic (stretch) |
| read energy per 16-bit word | at most 2 | 1.9211 | pJ | tt | 1.9211 | 1.9211 | met on the schematic |
| read SNM, mean minus 3 sigma | at least 50 | 232.13 | mV | fs, 3sigma of 40 samples | 232.13 | 368.02 | met |
| write trip mean, tt | at least 100, at most 900 | 323.19 | mV | tt, mean of 40 samples | 323.19 | 323.19 | met |
| write trip sigma, tt | no limit | 18.787 | mV | tt, sigma of 40 samples | 18.787 | 18.787 | measured (stretch) |
| write trip mean, ss | at least 100, at most 780 | 248.96 | mV | ss, mean of 40 samples | 248.96 | 248.96 | met |
| write trip sigma, ss | no limit | 19.675 | mV | ss, sigma of 40 samples | 19.675 | 19.675 | measured (stretch) |
| write trip mean, ff | at least 100, at most 1020 | 329.81 | mV | ff, mean of 40 samples | 329.81 | 329.81 | met |
| write trip sigma, ff | no limit | 17.125 | mV | ff, sigma of 40 samples | 17.125 | 17.125 | measured (stretch) |
| write trip mean, sf | at least 100, at most 780 | 237.05 | mV | sf, mean of 40 samples | 237.05 | 237.05 | met |
| write trip sigma, sf | no limit | 19.429 | mV | sf, sigma of 40 samples | 19.429 | 19.429 | measured (stretch) |
| write trip mean, fs | at least 100, at most 780 | 338.53 | mV | fs, mean of 40 samples | 338.53 | 338.53 | met |
| write trip sigma, fs | no limit | 17.618 | mV | fs, sigma of 40 samples | 17.618 | 17.618 | measured (stretch) |
| sense-amplifier offset sigma on a populated bitline, untrimmed | at most 10 | 6.9047 | mV | sf, sigma of 30 samples | 6.6841 | 6.9047 | met on the schematic |
| array standby leakage | at most 400 | 228.45 | nA | ff | 228.45 | 228.45 | met on the schematic |
| standby leakage per bit at 37 C | at most 300 | 32.002 | pA | tt temp=37 | 32.002 | 32.002 | met on the schematic (stretch) |
| smallest step between adjacent delay codes | at least 200 | 210.32 | ps | tt | 210.32 | 210.32 | met on the schematic |
| code 0 is fastest, each code slower than the one below | at least 0 | 141.07 | ps | ff | 141.07 | 359.56 | met on the schematic |
| self-checking bench of the controller around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routed controller, violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| setup slack at the slow Liberty corner, 5% derate | at least 0 | 0.5045 | ns | tt | 0.5045 | 0.5045 | met |
| hold slack at the slow Liberty corner, 5% derate | at least 0 | 0.287 | ns | tt | 0.287 | 0.287 | met |
| setup slack at the fast Liberty corner, 5% derate | at least 0 | 3.0759 | ns | tt | 3.0759 | 3.0759 | met |
| hold slack at the fast Liberty corner, 5% derate | at least 0 | 0.109 | ns | tt | 0.109 | 0.109 | met |
| growth of the bitline differential at SAE from code 2 to code 4, model against the transistor slice | at most 15 | 20.294 | % | ff | 4.425 | 20.294 | missed on the schematic |
| bitline differential gained per code, codes 1 to 5, least | at least 50 | 64.554 | mV | tt | 64.554 | 74.725 | met on the schematic |
| bitline differential gained per code, codes 1 to 5, most | at most 100 | 84.627 | mV | ss | 69.273 | 84.627 | met on the schematic |

One row is missed and open in `signoff/pending`: the model's growth of
the differential from code 2 to code 4 is 20.3% below the transistors' at
ff, after three recorded attempts on the earlier cell (`doc/attempts/`).
The array standby leakage, 1240 nA at ff with a single long access device,
is 228.5 nA with the stacked access path (`doc/attempts/leakage-1.rst`).
The run ended in SIGNOFF OPEN, with model_slope as the only open item.

The same CI run signed off the drawn cells on their own:
`signoff/bitcell.toml` (DRC, LVS, read SNM mean minus 3 sigma 232.1 mV at
fs over 40 samples a corner) and `signoff/column.toml` (DRC, LVS, offset
sigma 6.62 mV at tt over 30 samples) both ended in SIGNOFF PASS, and the
planted layout fault (the pull-down drawn with the long access device's
sizes) failed the snm row. The planted circuit faults (the delay-line bias
resistor drawn ten times too short, and the select labels of the tap
multiplexer's lanes 3 and 4 swapped) failed delay_step and
delay_monotonic, and the planted logic fault (the controller's compare
taken at the edge that issues the read) failed bist_bench. The run took
250 CPU minutes and 45.1 minutes on eight cores, which two characterization
runs shared. A later clean-clone CI run of 64b36fd, with the same decks and
the machine to itself, gave the same table and verdicts, the lock compared
and every planted fault caught, and took 350 CPU minutes and 49.1 minutes.
Both are over the 200 CPU minutes that CI is allowed (`doc/cpu_time.rst`).

Further figures of the same run (extracted column):

| Figure | tt | ss 0 C | ss 85 C | ff | sf | fs |
|---|---|---|---|---|---|---|
| read access, CLK to Q at code 5 (ns) | 2.30 | 3.86 | 3.73 | 1.60 | 2.89 | 2.90 |
| read energy a word (pJ) | 1.92 | 1.51 | 1.50 | 2.46 | 1.52 | 1.56 |
| bit errors in the read bench | 0 | 0 | 0 | 0 | 0 | 0 |
| CLK to SAE at code 0 / 5 / 7, delay_line bench (ns) | 0.71 / 1.82 / 2.27 | 1.14 / 3.00 / 3.74 | | 0.51 / 1.27 / 1.58 | 0.87 / 2.26 / 2.80 | 0.94 / 2.27 / 2.80 |
| EN to bias settled (ns) | 1.44 | 1.57 | | 1.46 | 1.46 | 1.71 |
| model read current (uA) | 8.92 | 6.05 | | 10.54 | 6.81 | 6.55 |

Every block's bench also ran once at the crossings of the supply,
temperature and passive ranges (`doc/crossings.rst`), with no bit error,
on the cell with one access device; the leakage bench ran again at the
crossings on the stacked access path, and the array is inside its limit at
every crossing.
`make margin-scan CORNER=ss` passed every code from 7 to 0 on the cell with
one access device (`records/margin_scan_ss.rst`); it was not run again on
the stacked access path, on which code 0 fails on every part (datasheet,
Margin screen). `make yield-sweep` at all five corners, on the stacked
access path, finds every macro of the model passing codes 7 to 1
(`records/yield_sweep.rst`); its code-0 yields and its shares of macros
that one weak cell stops a code higher are the model's alone, because the
model passes code 0.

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
(`records/yield_sweep.rst`; `YIELD_CORNER=tt,ss,ff,sf,fs YIELD_JOBS=3`
sweeps every corner, three at a time). `make characterize` measures what
an SoC integration needs on the whole macro with the extracted columns:
input capacitance of every pin, supply current in the idle states, standby
leakage at every corner (`records/characterize.rst`), and `make
characterize-timing` the set-up and hold of every input at ss (0 C and
85 C) and ff and the first read after a late EN
(`records/characterize_timing.rst`). The first read after EN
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
| `bench/` | ngspice benches, one for each bench name of the limits and `ladder.sp` for the project's ladder rows; `read.sp` and `leakage.sp` are typed out by the scripts beside them; `crossings.toml` runs them at the crossings of the ranges, `scan.toml` runs the margin scan and `characterize.toml` and `characterize_timing.toml` the characterization benches (`pin_cap.sp`, `idle_current.sp` and the set-up, hold and late-EN decks, typed out by the scripts beside them, which share `macro_deck.py`); the model bench and the controller's bench are scripts with their SystemVerilog testbenches, and `yield.toml` draws the mismatch samples of the yield sweep |
| `measure/` | measurement code: SNM, Gaussian statistics, sensing window, and the record writers of the margin scan and the characterization |
| `signoff/` | the locked limits (a copy, never edited), the configurations (the macro, the drawn bitcell, the drawn column) and the list of open items |
| `tests/` | pytest tests of the measurement code, their inputs, and the planted faults |
| `doc/` | the datasheet and its curves, the model, design review, design notes, simulator settings, crossings, CPU time, the recorded attempts at missed rows, the controller's flow |
| `records/` | records of the make targets that run outside CI, each written by its target |
