Read energy, attempt 1
======================

Starting point: the first whole-macro read bench at tt gave 2.79 pJ per word
(schematic, ``signoff sim signoff/alder_margin.toml read --corner tt --at
temp=27``), against the limit of 2 pJ. A four-cycle deck with the macro's
supply split by block (latches, timing control, delay line, decoder, columns)
gave, for one read cycle with its following precharge, 0.08, 0.67, 0.33, 0.13
and 0.98 pC. Timing control was 0.70 pJ against 0.20 pJ in the plan's budget,
because sixteen sense-amplifier tails and isolation gates load SAE and
sixteen precharge units load PRE_N.

Changes:

- sense amplifier tail 4 um to 1.2 um and isolation PMOS 1 um to 0.5 um;
- precharge pull-ups 1 um to 0.6 um and equalizer 0.5 um to 0.3 um;
- timing control drivers scaled to the smaller loads (SAE inverter 12/6 um
  to 6/3 um, PRE_N 6/3 um to 4/2 um, CE NAND 2 um to 1.2 um);
- delay-line reference 22 uA to 9 uA, with the diode narrowed so that each
  stage keeps its current.

Result (split deck, schematic, tt): 0.08, 0.46, 0.21, 0.13 and 0.89 pC, or
2.12 pJ. The delay-line step at tt went from 257 ps to 266 ps and the bias
settling time from 454 ps to 936 ps (``delay_line`` bench at tt). The row is
still missed.
