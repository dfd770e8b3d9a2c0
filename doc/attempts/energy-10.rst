Read energy, attempt 10
=======================

Starting point: 1.940 pJ a word at tt (attempt 9), with the wordline
falling 0.26 ns after SAE.

Change: the wordline enable falls on the selected delay tap instead of on
SAE. The tap rises one NAND and the SAE buffer ahead of SAE, so WLEN now
falls before SAE and the wordline 14 ps after it (four-cycle deck of the
same netlist at tt), where it had fallen 0.26 ns after. The bitline stops
at 0.75 V instead of 0.64 V.

Result: 1.930 pJ in the read bench at tt with no bit error and an access of
2.548 ns (``signoff sim signoff/alder_margin.toml read --corner tt``,
extracted column of 7369f61 with this change). SAE came 37 ps later,
because the tap now also drives the WLEN gate (3 um NMOS and 3.5 um PMOS);
the NMOS went to 2 um afterwards, which put the wordline's fall 51 ps after
SAE and SAE back within 9 ps of where it was.
