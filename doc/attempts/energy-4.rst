Read energy, attempt 4
======================

Starting point: 1.96 pJ a word at tt on the first-cut schematic with the
column's estimated wire loads, a 2% margin. A four-cycle deck with the
macro's supply split by block (latches, timing control by driver, delay
line, decoder, column precharge, sense amplifier, write driver) gave
1.98 pJ for one read with its precharge (schematic with the estimates,
trapezoidal integration at reltol 1e-4). The SAE driver took 0.18 pJ, the
latch-enable driver 0.13 pJ, the input latches 0.08 pJ and the sense
amplifiers' own supply 0.55 pJ, of which the Q loads of the bench are
about 0.12 pJ.

Changes:

- SAE inverter 6/3 um to 4/2 um, latch-enable buffers 1.2/0.6 and 3/1.5 um
  to 0.8/0.4 and 2/1 um, clock-enable NAND 1.2 um to 0.8 um;
- input latches at or near minimum width (pass gate 0.2/0.3 um, storage
  inverter 0.3/0.15 um, feedback 0.15 um, local open inverter 0.3/0.15 um);
- sense-amplifier tail 1.2 um to 0.8 um, SAE inputs of the set and reset
  gates 0.3 um to 0.2 um, their data inputs 0.5/0.3 um to 0.4/0.2 um,
  output latch 0.3 um to 0.2 um, Q buffer 0.6/1.2 um to 0.4/0.8 um.

Result: 1.80 pJ in the split deck with the estimates, and 1.62 pJ in the
read bench at tt on the schematic column without wire estimates (Gear and
trapezoidal agree within 0.25%, ``doc/speed_settings.rst``). With the
drawn column put back (``signoff sim signoff/alder_margin.toml read
--corner tt``, extracted column, first drawing) the read bench gave
2.280 pJ, over the limit: the extraction holds 7.2 fF of sae wiring, 5.4 fF
on the tail, 4.6 fF on each latch drain and 8.7 to 9.1 fF on each bitline
a column, where the estimates had 7.5 fF on the bitlines alone. The
sense-amplifier offset sigma at tt stayed at 7.1 mV (30 samples, extracted
column).
