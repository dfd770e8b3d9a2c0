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

RESULTS_TABLE

## Using it

The project needs the machine's EDA tools (ngspice 45, xschem, Icarus
Verilog) and the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off
command of this machine, which judges every bench against the locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

On a fresh machine, the read bench at the typical corner:

    make read-typ

and the tests (the measurement tests, then the whole sign-off run, then the
list of open items):

    make test

`make corners` runs every bench at every corner, and `make benches` types out
the generated benches again after a change to their generators.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, xschem schematics; `make` netlists them into `build/netlist/` |
| `spice/` | levels above the leaves, SPICE: `column.spice`, `decoder.spice`, `delay_line.spice`, `sram16x16.spice` |
| `rtl/` | `bist.sv`, the march self-test controller |
| `bench/` | ngspice benches, one for each bench name of the limits; `read.sp` and `leakage.sp` are typed out by the scripts beside them |
| `measure/` | measurement code: SNM, Gaussian statistics, sensing window |
| `signoff/` | the locked limits (a copy, never edited), the configuration and the list of open items |
| `tests/` | pytest tests of the measurement code, their inputs, and the planted faults |
| `doc/` | datasheet, design review, design notes, CPU time |
