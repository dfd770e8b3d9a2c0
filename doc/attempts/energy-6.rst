Read energy, attempt 6
======================

Starting point: 2.161 pJ a word at tt with the extracted column
(attempt 5).

Changes, in the row decoder, whose address lines all toggle in the read
bench's complementary address order:

- address buffers 0.5/1 um to 0.3/0.6 um;
- predecoder NAND3 0.7/0.45 um to 0.5/0.3 um;
- row NOR2 1/0.3 um to 0.6/0.2 um.

Result: 2.124 pJ in the read bench at tt, still 6% over the limit
(``signoff sim signoff/alder_margin.toml read --corner tt``, extracted
column), with no bit error and an access of 2.49 ns.

What is left is mostly the full swing of one bitline and one latch drain
in every column, about 20 fF a column at 1.2 V, or 0.46 pJ a read. The
cell discharges its bitline within 0.6 ns of the wordline at tt, and the
wordline closes only at SAE, so the swing is full at every code from 2 up.
Trimming the remaining drivers and gates would give less than 0.1 pJ. A
bitline swing limited to a few hundred millivolts, by a wordline pulse
timed from a replica bitline or by a much weaker cell, would meet the
limit, but it changes the sensing window that the margin screen walks and
so needs the architecture reviewed first.
