Read energy, attempt 3
======================

After attempt 2 the read bench gave 2.09 pJ a word at tt (schematic, Gear
integration with the default reltol), above the split deck's 1.97 pJ because
the bench averages fifteen reads in which every address bit and at least
twelve Q bits toggle.

Changes:

- sense-amplifier input pair 4/0.25 um to 2.8/0.25 um (0.7 um2 a device),
  which takes about 3 fF off each drain node and so off every discharged
  bitline;
- predecoder NAND3 NMOS 1 um to 0.7 um and PMOS 0.6 um to 0.45 um;
- wordline driver 2.4/1 um to 1.6/0.6 um, first inverter 0.8/0.4 um to
  0.6/0.3 um.

Result: 1.83 pJ in the split deck and 1.96 pJ in the read bench at tt
(``signoff sim`` of the read bench at tt, schematic), inside the limit. The
sense-amplifier offset sigma rose from 6.6 mV to 7.9 mV at ff and is 6.8 to
7.9 mV over the five corners (30 samples each), against the limit of 10 mV.
