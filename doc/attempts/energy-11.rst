Read energy, attempt 11
=======================

Starting point: 1.930 pJ a word at tt (attempt 10).

Change: the code ladder placed on the wordline. A chain of stacked gates
before the first starved stage holds code 0 until the wordline is up, and
the stages take about 215 ps a code at tt, so code 5 fires SAE 1.82 ns
after CLK instead of 2.07 ns. The bias moved to an rppd resistor with the
same 5.7 uA.

Result: 1.913 pJ in the read bench at tt with no bit error and an access of
2.306 ns (``signoff sim signoff/alder_margin.toml read --corner tt``,
extracted column, main at the merge of the ladder with its bench loads
updated). The ladder bench at tt gives 314 mV of nominal differential at
code 5 (0.26 VDD) and 55 to 63 mV a code over codes 1 to 5.
