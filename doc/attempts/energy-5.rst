Read energy, attempt 5
======================

Starting point: 2.280 pJ a word at tt with the extracted column
(attempt 4). Every femtofarad on a net that swings in all sixteen columns
costs about 23 fJ a read.

Changes, in the layout of the sense amplifier only (device sizes
unchanged):

- the input pair's common source, dummies included, on one Metal2 track
  down the middle of the ABBA stack, with the tail device turned so that
  its drain sits under the track;
- the vdd and vss Metal3 straps moved from beside the sae line to the slice
  edges;
- the data line of the write driver moved away from blb.

Result (extraction, wiring a column): sae 7.23 to 4.72 fF, tail 5.40 to
3.50 fF, drains 4.59/4.60 to 4.13/4.09 fF, bitlines unchanged at 8.8 fF.
The read bench at tt gave 2.161 pJ, still over the limit
(``signoff sim signoff/alder_margin.toml read --corner tt``, extracted
column). The systematic offset of the extracted slice is -0.70 mV and the
offset sigma at tt 7.24 mV (30 samples).
