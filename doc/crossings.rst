Crossings
=========

Each block's shortest bench ran once, without mismatch, at the crossings of
the supply, temperature and passive ranges (``make crossings``, which is
``signoff sim bench/crossings.toml`` on the drawn bitcell and column and the
schematic of every other block, trapezoidal integration as in the sign-off).
The figures below are from that run of this revision.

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

   * - Crossing
     - Code 0
     - Code 5
     - Code 7
     - Smallest step
     - First read after EN, code 5
   * - ss
     - 723.7
     - 3148.1
     - 4157.9
     - 432.1
     - 3159.5
   * - ff_hot_low
     - 457.8
     - 1728.2
     - 2264.9
     - 225.7
     - 1724.2
   * - ss_hot_high
     - 466.7
     - 2071.5
     - 2748.4
     - 279.3
     - 2059.7
   * - ss_res_bcs
     - 723.9
     - 2615.7
     - 3393.5
     - 342.9
     - 2615.9
   * - ff_res_wcs
     - 324.2
     - 1658.3
     - 2232.4
     - 228.9
     - 1649.1

Whole macro (read bench, code 5, extracted column):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bit errors
     - Access (ns)
     - First read after EN (ns)
     - CLK to SAE (ns)
     - Energy (pJ)
     - Highest unselected wordline (VDD)
   * - ss
     - 0
     - 4.014
     - 4.014
     - 3.163
     - 1.615
     - 0.016
   * - ff_hot_low
     - 0
     - 2.166
     - 2.142
     - 1.734
     - 1.828
     - 0.024
   * - ss_hot_high
     - 0
     - 2.557
     - 2.534
     - 2.077
     - 2.560
     - 0.018
   * - ss_res_bcs
     - 0
     - 3.464
     - 3.464
     - 2.617
     - 1.635
     - 0.016
   * - ff_res_wcs
     - 0
     - 1.906
     - 1.882
     - 1.666
     - 2.898
     - 0.025

Cell, sense amplifier and standby (no mismatch):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read SNM (mV)
     - Write trip (mV)
     - Systematic offset (mV)
     - Array standby (nA)
     - Macro standby (nA)
   * - ss
     - 236.9
     - 365.1
     - -0.23
     - -2.2
     - 195.6
   * - ff_hot_low
     - 134.8
     - 502.8
     - -0.70
     - 262.7
     - 1057.3
   * - ss_hot_high
     - 218.7
     - 567.9
     - -0.70
     - 7.8
     - 261.1
   * - ss_res_bcs
     - 236.9
     - 365.1
     - -0.23
     - -2.2
     - 195.6
   * - ff_res_wcs
     - 128.9
     - 672.9
     - -0.70
     - 301.1
     - 1186.6

Every block works at every crossing and no row of the specification is
missed there. Code 7 fires 0.84 ns inside the high phase at ss, and the
smallest step, 226 ps at ff_hot_low, stays above the 200 ps that the
specification asks at tt. The write trip stays inside 100 mV and VDD less
300 mV at each supply. The array standby current at 0 C is below the
bench's resolution, a few nanoamps of settling current that can take either
sign. The read energy at the high supply (2.56 and 2.90 pJ) is not a limit
of the specification, which gives it at tt; the tt figure is open in
``signoff/pending``.
