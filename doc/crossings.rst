Crossings
=========

Each block's shortest bench ran once, without mismatch, at the crossings of
the supply, temperature and passive ranges (``make crossings``, which is
``signoff sim bench/crossings.toml`` on the drawn bitcell and column and the
schematic of every other block, trapezoidal integration as in the sign-off).
The figures below are from that run on the sized cell and the new code
ladder (main before the sign-off run of the sized read).

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss (slow and cold)
     - ss
     - 1.08
     - 0
     - wcs
   * - ff_hot_low (fast and hot at low supply)
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_hot_high (slow, hot, high supply)
     - ss
     - 1.32
     - 85
     - wcs
   * - ss_res_bcs (fast bias resistor, slow MOS)
     - ss
     - 1.08
     - 0
     - bcs resistor, wcs capacitors
   * - ff_res_wcs (slow bias resistor, fast MOS)
     - ff
     - 1.32
     - 85
     - wcs resistor, bcs capacitors

Delay line (delay_line bench, CLK to SAE, ps). Code 7 must fire inside the
5 ns high phase, and the codes must rise in order:

.. list-table::
   :header-rows: 1

Code ladder (ladder bench, one extracted column slice read at every code):

   * - Crossing
     - Code 0
     - Code 5
     - Code 7
     - Smallest step
     - First read after EN, code 5
     - EN to bias settled
   * - ss
     - 1137.0
     - 2996.2
     - 3738.4
     - 359.6
     - 3019.6
     - 1566
   * - ff_hot_low
     - 723.9
     - 1738.3
     - 2125.5
     - 192.2
     - 1742.2
     - 1605
   * - ss_hot_high
     - 737.6
     - 1872.4
     - 2308.6
     - 216.3
     - 1872.7
     - 1663
   * - ss_res_bcs
     - 1137.8
     - 2822.6
     - 3493.5
     - 322.0
     - 2855.3
     - 1418
   * - ff_res_wcs
     - 512.4
     - 1354.9
     - 1671.4
     - 150.8
     - 1341.8
     - 1629

Whole macro (read bench, code 5, extracted column):

.. list-table::
   :header-rows: 1

Cell, sense amplifier and standby (no mismatch):

   * - Crossing
     - Gain a code, codes 1 to 5 (mV)
     - Differential at code 5 (mV)
     - Code 0 after the wordline (ps)
     - Wordline fall after SAE (ps)
     - Code 7 latch resolved after CLK (ns)
   * - ss
     - 71.2 to 76.0
     - 383
     - 219
     - 79
     - 4.10
   * - ff_hot_low
     - 33.9 to 46.2
     - 218
     - 118
     - 54
     - 2.33
   * - ss_hot_high
     - 45.0 to 53.8
     - 264
     - 141
     - 58
     - 2.53
   * - ss_res_bcs
     - 65.0 to 68.0
     - 347
     - 219
     - 79
     - 3.88
   * - ff_res_wcs
     - 39.5 to 54.5
     - 256
     - 85
     - 39
     - 1.83

Every block works at every crossing: the codes rise in order, code 7 fires
and its latch resolves by 4.10 ns at ss, and every read is right. Three
figures fall outside what the specification asks at its own corners, and
none of them is a limit at a crossing. The smallest step is 192 ps at
ff_hot_low and 151 ps at ff_res_wcs, where the specification asks 200 ps at
tt only. The gain a code falls to 34 to 54 mV at the fast and hot crossings,
where the project's ladder rows hold 50 to 100 mV at tt and ss only.

The figures above are from the cell with a single 0.15/2.5 um access
device. With it the array standby current at the fast and hot crossings
was 1178 and 1240 nA. The stacked access path (``doc/design_notes.rst``,
Standby leakage of the long access device) gives 8.92 against 8.41 uA of
read current at tt, and the leakage bench alone was run again at the
crossings on it (``signoff sim bench/crossings.toml leakage`` at commit
890a5ee, extracted column):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Array (nA)
     - Whole macro (nA)
   * - ss
     - 3.8
     - 47
   * - ff_hot_low
     - 191.3
     - 1124
   * - ss_hot_high
     - 6.0
     - 191
   * - ss_res_bcs
     - 3.8
     - 44
   * - ff_res_wcs
     - 225.7
     - 1314

Every crossing is inside the 400 nA that the specification asks at ff,
1.32 V, 85 C. The array current at 0 C is a few nanoamps of settling
current.
