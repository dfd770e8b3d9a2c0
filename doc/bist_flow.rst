Controller implementation
=========================

The march self-test controller (``rtl/bist.sv``) is synthesised, placed and
routed by the kit's stock OpenROAD flow on ihp-sg13g2. ``flow/bist_flow.sh``
runs the flow once with ``flow/config.mk`` and ``flow/bist.sdc``, counts the
detailed-route violations in the router's own report, and then times the
routed design in OpenSTA with one Liberty corner loaded at a time. It is the
bench ``bist_flow`` of ``signoff/alder_margin.toml`` and is started with
``make bist-flow``. The flow works in the run folder (``build/flow`` when the
script is run by hand).

Clocking
--------

The controller runs on the macro clock, 10 ns at 50% duty. Its state
registers take the rising edge, and the registers that drive the macro
(``mem_en``, ``mem_we``, ``mem_addr``, ``mem_din``, ``mem_code``) take the
falling edge, because the macro's input latches are open while CLK is low.
A path from one edge to the other has half a cycle.

Constraints
-----------

Every delay is taken from the clock port, and every port is driven by
``sg13g2_buf_4`` and loaded with 10 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Reference edge
     - Max (ns)
     - Min (ns)
     - Reason
   * - tester inputs (``rst_n``, ``sys_*``, ``code_in``, ``code_load``,
       ``start``, ``floor_code``)
     - falling
     - 1.0
     - 0
     - launched on the falling edge, as the benches drive the macro
   * - ``mem_q``
     - rising
     - 5.0
     - 0
     - the specification's read access limit; Q is taken to change at the
       edge at the earliest
   * - ``mem_*`` outputs
     - rising
     - 1.0
     - 0
     - the macro's setup before the rising edge
   * - status outputs
     - rising
     - 1.0
     - 0
     - strobed by the tester 1 ns ahead of the rising edge

The SDC sets the 5% derate (``set_timing_derate -early 0.95 -late 1.05``),
so the flow repairs against it, and the timing script sets it again before
it reports. ``rst_n`` is timed as a synchronous release (recovery and
removal) from the falling edge.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - corners repaired
     - ``CORNERS = slow fast``, the kit's ``slow_1p08V_125C`` and
       ``fast_1p32V_m40C`` standard-cell Liberty
   * - synthesis
     - Yosys, ``read_slang``
   * - core utilisation, placement density
     - 40%, 0.60
   * - routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
   * - global-routing layer adjustment
     - 0.3
   * - clock tree
     - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 100``
   * - repair margins
     - 0.1 ns for setup and hold
   * - fill cells
     - ``sg13g2_fill_1``, ``sg13g2_fill_2`` (no decap cells)
   * - threads
     - 2

The Liberty fanout limit of 8 also applies to the clock tree, which is why
the sink clusters are held to 8. The platform's default track pitches do
not fall on the cell grid.

Results
-------

From ``signoff sim signoff/alder_margin.toml bist_flow --corner tt`` at this
revision. Each slack is the worst over setup or hold, recovery and removal,
with the routed design's SPEF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - detailed-route violations
     - 0
     -
   * - setup slack, slow
     - 0.505 ns
     - ``mem_q`` to ``walk_code``
   * - hold slack, slow
     - 0.287 ns
     - ``op_check`` to ``issued_check``
   * - setup slack, fast
     - 3.076 ns
     - ``floor_code`` to ``walk_code``
   * - hold slack, fast
     - 0.109 ns
     - ``sys_din`` to ``mem_din``, through hold buffers

The design holds 100 flip-flops. The flow inserted 42 hold buffers, and the
routed cell area is 12,362 um2 at 51% utilisation of a 192.7 um square die.
Three runs took 2.2 to 2.7 minutes and 2.9 to 3.8 CPU minutes, and gave the
same figures.

Reset test
----------

The bench ``bist_reset`` (``bench/bist_reset.sv`` in Icarus, started with
``make bist-reset``) holds ``rst_n`` low with every other input driven to an
idle value and ``mem_q`` unknown, as the macro's Q is before its first read.
It samples all 55 output bits before the first clock edge, after two cycles
in reset and three cycles after the release, and prints the number of bits
that were x or z at any sample (``unknown_outputs``). The run at this
revision gave 0.
