Read energy, attempt 9
======================

Starting point: 2.160 pJ a word at tt (attempt 8, old cell).

Changes:

- the cell's access devices at 0.15/2.5 um and pull-ups at 0.15/1.5 um,
  for a read current of 8.4 uA at tt (53.6 uA before), with the bitcell
  and the column slice redrawn for it;
- the predecoders lost their WLEN input (NAND2 in place of NAND3), so WLEN
  reaches only the sixteen driver enables, and the wordline rises 0.59 ns
  after CLK at tt instead of 0.66 ns;
- the delay line and its code ladder unchanged (code 5 fires SAE 2.04 ns
  after CLK).

Result: 1.940 pJ in the read bench at tt with no bit error and an access
of 2.508 ns (``signoff sim signoff/alder_margin.toml read --corner tt``,
extracted column of the redrawn slice, main at 8939a1c). The bitline at
SAE was at 0.85 V in a four-cycle deck of the same netlist, and the
wordline fell 0.26 ns after SAE, so each read swings the bitline about
0.58 V instead of the rail.
