Read energy, attempt 8
======================

Starting point: 2.061 pJ a word at tt (attempt 7).

Change: the wordline is gated at its driver. Each driver's first stage
became a NAND2 of the row select and WLEN, so the wordline falls two gates
after SAE instead of after the predecoder, the row NOR and both driver
stages. The driver was widened for the long access gates that the sized
cell brings (4/2 um PMOS/NMOS, from 1.6/0.6 um), and WLEN drives sixteen
driver enables besides the predecoders.

Result: 2.160 pJ in the read bench at tt with no bit error and an access of
2.486 ns (same bench and extraction as attempt 7, old cell). The change
cost 0.10 pJ with the old cell, because that cell discharges its bitline to
the rail within 0.6 ns of the wordline, before SAE at every code from 2 up,
so closing the wordline earlier saves no bitline charge, while the wider
drivers and the longer WLEN line swing on every read. It is kept for the
sized cell, whose bitline is still falling at SAE. The predecoders then lost
their WLEN input (attempt 9), which takes that load off the line again.
