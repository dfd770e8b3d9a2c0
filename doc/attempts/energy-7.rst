Read energy, attempt 7
======================

Starting point: 2.123 pJ a word at tt with the extracted column (attempt 6,
clean-clone CI run of 13cf112).

Change: the sixteen data latches open only while the WE pin is high. A new
gate (``data_enable``) ANDs the latch enable with WE straight from its pin,
so the data latches stay shut through a read and the write drivers' data
inverters do not follow D. The read bench sets D to 0 on every read, so
before this change every bit of D toggled between the last written word and
0 in the first read after a write, and the enables of all sixteen latches
toggled on every cycle.

Result: 2.061 pJ in the read bench at tt with no bit error and an access of
2.482 ns (``signoff sim signoff/alder_margin.toml read --corner tt``,
extraction of the drawn column of 13cf112 with the cell of that revision,
the read bench at reltol 1e-4 throughout). Still 3% over the limit.
