Read energy, attempt 2
======================

After attempt 1 the columns took half of the read energy. About half of a
column's switched capacitance is the sense amplifier's drain node, which the
isolation device joins to the bitline until SAE, so the latch load and
detector gates on that node were cut. The reference current was cut again.

Changes:

- latch loads 1 um to 0.5 um (L 0.2 um) and the skewed detectors 0.6/0.3 um
  to 0.4/0.15 um;
- SAE inputs of the set and reset gates 0.5/0.3 um to 0.3/0.15 um;
- precharge pull-ups 0.6 um to 0.45 um;
- delay-line reference 9 uA to 5.5 uA (rhigh 36 um long, diode 0.3/0.4 um).

Result (split deck, schematic, tt): 0.08, 0.43, 0.17, 0.13 and 0.83 pC, or
1.97 pJ for one read. The delay-line step at tt is 276 ps, code 5 fires
1.98 ns after CLK, and the bias settles in 1.56 ns, inside the 5 ns between
EN and the first access edge. The figure of the read bench itself, which
averages fifteen reads with every address bit toggling, is in the datasheet.
