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

## Results

Every figure below comes from the schematic (leaf netlists from xschem, with
junction areas from the kit and estimated wire loads), none yet from an
extracted layout or from the model. The table is the one that the sign-off
run (`signoff run signoff/alder_margin.toml`, all five corners, fixed-seed
mismatch samples) wrote for this revision; `Worst` is the statistic the row
names where it has samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pattern written and read back, whole macro, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| pattern written and read back, whole macro, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| read access, clock to valid data, default code | at most 5 | 3.6115 | ns | ss temp=0 | 3.2558 | 3.6115 | met on the schematic |
| read access at typical, extracted | at most 3 | 2.2644 | ns | tt | 2.2644 | 2.2644 | met on the schematic (stretch) |
| read energy per 16-bit word | at most 2 | 1.9632 | pJ | tt | 1.9632 | 1.9632 | met on the schematic |
| read SNM, mean minus 3 sigma | at least 50 | 88.026 | mV | ff, 3sigma of 40 samples | 88.026 | 253.62 | met on the schematic |
| write trip mean, tt | at least 100, at most 900 | 503.45 | mV | tt, mean of 40 samples | 503.45 | 503.45 | met on the schematic |
| write trip sigma, tt | no limit | 23.062 | mV | tt, sigma of 40 samples | 23.062 | 23.062 | measured on the schematic (stretch) |
| write trip mean, ss | at least 100, at most 780 | 364.78 | mV | ss, mean of 40 samples | 364.78 | 364.78 | met on the schematic |
| write trip sigma, ss | no limit | 23.414 | mV | ss, sigma of 40 samples | 23.414 | 23.414 | measured on the schematic (stretch) |
| write trip mean, ff | at least 100, at most 1020 | 672.34 | mV | ff, mean of 40 samples | 672.34 | 672.34 | met on the schematic |
| write trip sigma, ff | no limit | 23.205 | mV | ff, sigma of 40 samples | 23.205 | 23.205 | measured on the schematic (stretch) |
| write trip mean, sf | at least 100, at most 780 | 367.54 | mV | sf, mean of 40 samples | 367.54 | 367.54 | met on the schematic |
| write trip sigma, sf | no limit | 23.175 | mV | sf, sigma of 40 samples | 23.175 | 23.175 | measured on the schematic (stretch) |
| write trip mean, fs | at least 100, at most 780 | 498.89 | mV | fs, mean of 40 samples | 498.89 | 498.89 | met on the schematic |
| write trip sigma, fs | no limit | 22.959 | mV | fs, sigma of 40 samples | 22.959 | 22.959 | measured on the schematic (stretch) |
| sense-amplifier offset sigma on a populated bitline, untrimmed | at most 10 | 7.8525 | mV | ff, sigma of 30 samples | 6.8145 | 7.8525 | met on the schematic |
| checkerboard read back at the default code and the codes below it | at least 3 | 3 | codes | tt | 3 | 3 | met on the schematic |
| array standby leakage | at most 400 | 302.27 | nA | ff | 302.27 | 302.27 | met on the schematic |
| standby leakage per bit at 37 C | at most 300 | 26.244 | pA | tt temp=37 | 26.244 | 26.244 | met on the schematic (stretch) |
| smallest step between adjacent delay codes | at least 200 | 276.03 | ps | tt | 276.03 | 276.03 | met on the schematic |
| code 0 is fastest, each code slower than the one below | at least 0 | 180.17 | ps | ff | 180.17 | 433 | met on the schematic |
| model access time against transistors at the same corner | at most 10 |  | % |  |  |  | not measured |
| self-checking bench of the controller around the model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routed controller, violations | at most 0 |  | violations |  |  |  | not measured |
| setup slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The write trip goals of the same run (mean minus and plus 4 sigma) are
411 / 596 mV at tt, 271 / 458 at ss, 580 / 765 at ff, 275 / 460 at sf and
407 / 591 at fs, inside 100 mV and VDD minus 300 mV at every corner. The
screen passed codes 5, 4 and 3 with no bit error at all five corners. The
planted fault (pull-down and access widths swapped in the bitcell) fails the
snm row. Rows not built yet are listed in `signoff/pending`; the run ended
in SIGNOFF OPEN.

Further figures of the same run:

| Figure | tt | ss 0 C | ss 85 C | ff | sf | fs |
|---|---|---|---|---|---|---|
| read access, CLK to Q at code 5 (ns) | 2.26 | 3.61 | 3.26 | 1.50 | 2.76 | 2.56 |
| read energy a word (pJ) | 1.96 | 1.47 | 1.50 | 2.68 | 1.53 | 1.57 |
| bit errors in the read bench | 0 | 0 | 0 | 0 | 0 | 0 |
| highest unselected wordline (VDD) | 0.014 | 0.012 | 0.013 | 0.018 | 0.015 | 0.013 |
| CLK to SAE at code 0 / 5 / 7 (ns) | 0.42 / 1.98 / 2.64 | 0.68 / 3.10 / 4.11 | | 0.30 / 1.33 / 1.77 | 0.54 / 2.44 / 3.23 | 0.54 / 2.18 / 2.86 |
| smallest delay step (ps) | 276 | 433 | | 180 | 338 | 292 |
| EN to bias settled (ns) | 1.56 | 2.30 | | 1.03 | 1.86 | 1.54 |

Standby: 302 nA in the array ground at ff, 1.32 V, 85 C (1.18 nA a bit), and
26 pA a bit at tt, 37 C; the whole macro draws 1.24 uA at ff with EN low.
The read at code 3 at tt gives 1.62 ns against 2.26 ns at code 5, two
delay steps apart, so Q follows the sense-enable code
(`signoff sim` of the read bench typed out at code 3, schematic).

![CLK to SAE against CODE](doc/delay_codes.png)

## Using it

The project needs the machine's EDA tools (ngspice 45, xschem, Icarus
Verilog, Magic, KLayout with its Python module) and the IHP SG13G2 kit under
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
writes `doc/column_layout.png`, and `make benches` types out the generated
benches again after a change to their generators. The first read after EN
rises needs EN 3 ns ahead of its clock edge; every other input, and EN for
later reads, needs 1 ns.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, xschem schematics; `make` netlists them into `build/netlist/` |
| `layout/` | Magic Tcl that draws the bitcell and the column slice from the kit's device generators, and `rules.py`, the project's own LU.b and wide-metal spacing check |
| `spice/` | levels above the leaves, SPICE: `column.spice`, `decoder.spice`, `delay_line.spice`, `sram16x16.spice` |
| `rtl/` | `bist.sv`, the march self-test controller |
| `bench/` | ngspice benches, one for each bench name of the limits; `read.sp` and `leakage.sp` are typed out by the scripts beside them; `crossings.toml` runs them at the crossings of the ranges |
| `measure/` | measurement code: SNM, Gaussian statistics, sensing window |
| `signoff/` | the locked limits (a copy, never edited), the configurations (the macro, the drawn bitcell, the drawn column) and the list of open items |
| `tests/` | pytest tests of the measurement code, their inputs, and the planted faults |
| `doc/` | design review, design notes, simulator settings, crossings, CPU time, energy attempts |
