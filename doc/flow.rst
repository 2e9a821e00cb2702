Logic implementation
====================

The control logic (top module sagtic_logic, rtl/\*.sv) is placed and routed by the stock OpenROAD flow scripts for ASAP7, with no change to the flow itself. The project gives the flow its design configuration (flow/config.mk) and constraints (flow/constraint.sdc), and times the routed result with its own short script (flow/sta.tcl). The generated table package rtl/sagtic_table_pkg.sv is read as it is. ``python3 -m sagtic.flow`` runs the whole sequence, and signoff runs it as the command bench flow.

Flow
----

Yosys reads the SystemVerilog with read_slang and maps it to the RVT cells of the slow Liberty corner (CORNER = WC). The floorplan is square, at 50% core utilisation with a 2 um margin, and global placement aims at a density of 0.60. The flow then builds the clock trees, routes globally and in detail, fills and finishes, where OpenRCX extracts the routed parasitics into 6_final.spef. Every timing repair works on the slow and fast corners together (CORNERS = slow fast) with a hold margin of 20 ps. The flow runs with NUM_CORES = 3.

The bench works in $SIGNOFF_DIR when signoff runs it, else in $SAGTIC_RUN_DIR or build/flow/run, and removes the flow's logs, objects, reports and results folders there before it starts, so that make never reuses an older stage.

Timing and figures
------------------

After the flow, openroad times 6_final.odb with 6_final.spef in one session for each corner, with that corner's Liberty alone, the committed SDC and every clock propagated. The Liberty lists are the ones that the flow resolves for SLOW_LIB_FILES and FAST_LIB_FILES. One corner a session keeps each corner's clock latency its own. It also avoids a mismatch of the kit's views, whose FF Liberty has non-unate XOR and XNOR arcs that the SS Liberty lacks, which the flow's two-corner sessions report as warnings (STA-1111). A session fails the bench if check_setup reports anything (a port without a delay, an unclocked register, an unconstrained endpoint, a loop), or if its report lacks a section or holds a line it cannot read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty (ASAP7 RVT, NLDM)
     - Supply
     - Temperature
   * - slow
     - SS
     - 0.63 V
     - 100 C
   * - fast
     - FF
     - 0.77 V
     - 0 C

The kit has Liberty at these two corners only. The supply range of the specification lies inside them, but its temperature range (-40 to 125 C) does not, and no timing at the temperature ends was run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - flow.setup_slack_ns
     - worst slack of every max check (setup, recovery, max delay, output), slow and fast, in ns
   * - flow.hold_slack_ns
     - worst slack of every min check (hold, removal, output), slow and fast, in ns
   * - flow.violations
     - violations in the detailed router's DRC report plus nets that break the antenna rule

The SDC and the reports are in ps, and the script divides by 1000 once when it prints. The DRC report must list exactly as many violations as the route metrics count, and a clean route leaves it empty.

Constraints
-----------

Both clocks enter at ports. The 5% derate (set_timing_derate -early 0.95 -late 1.05) is part of the SDC, so the flow repairs against the same figures that the bench reports.

.. list-table::
   :header-rows: 1

   * - Port or clock
     - Constraint
     - Reason
   * - refclk
     - clock, 4000 ps
     - the 250 MHz reference
   * - div
     - clock, 1250 ps
     - the Gray counter counts div edges. The fastest band at the fast corner runs near 7.6 GHz, 760 MHz after N = 10
   * - addr, wdata, write, read, rst_n
     - input delay 1200 ps max and 200 ps min on refclk, driven by BUFx2_ASAP7_75t_R
     - the bus comes from synchronous logic on the reference clock, and rst_n is released by a reset synchroniser there, so recovery and removal are timed on refclk
   * - every output
     - output delay 1200 ps max and 0 min on refclk, 4 fF load
     - the receivers sample on the reference clock
   * - wide
     - max delay 1000 ps without clock latency, no hold check
     - the PFD flag is asynchronous and passes a two-stage synchroniser
   * - div to refclk
     - max delay 1250 ps without clock latency, no hold check
     - the Gray count must reach the synchroniser within one div period, so that at most one bit changes between samples
   * - rst_n to the div registers
     - false path
     - rstb holds the divider while rst_n is released, so div has no edge near the release

Results
-------

The last run was ``signoff sim signoff/sagtic.toml flow`` on 2026-12-21, on this machine with up to three cores. It took 12 min 49 s of wall time and 1,671 CPU-s (1,601 s user, 70 s system), most of it in detailed routing (422 s).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - standard cells (fill excluded, 348 tap and 498 tie cells included)
     - 6,849
   * - of which registers
     - 495
   * - cell area
     - 754.1 um2
   * - die
     - 41.8 um x 41.8 um, 53% utilised
   * - setup slack, slow (div counter, binary[0] to binary[9])
     - 0.615 ns
   * - setup slack, slow, reference domain (count_mid to pump_code.remainder)
     - 0.681 ns
   * - setup slack, fast
     - 0.942 ns
   * - hold slack, slow
     - 0.049 ns
   * - hold slack, fast (counter.sync.meta to q)
     - 0.022 ns
   * - routing violations (after 4 detailed-route iterations) and antenna nets
     - 0 and 0

At either corner, report_check_types lists no slew, capacitance or fanout violator. The flow's own finish report, which times both corners in one session, gives the same worst setup slack (615.0 ps) and a hold slack of 22.1 ps.

.. image:: plots/flow_routing.png

The figure is the flow's own routing image of this run, scaled down.

Planted fault
-------------

The fault flow_clock_period writes the reference period in ns (4) where the SDC counts in ps (4000). Patched into a copy of the project and run as above, the bench printed a setup slack of -2.881 ns (slow; -1.376 ns fast) and a hold slack of -0.137 ns, so logic_setup_slack fails. The flow's repair of the hopeless clock made that run longer, 20 min 40 s of wall time and 2,804 CPU-s. The bench's time-out of 65 minutes covers that run on a machine twice as slow with a third to spare.

Not run
-------

Neither KLayout DRC nor LVS is run on the GDS. The flow's make lvs fails as installed, and make drc is not part of the bench. The violation count is the detailed router's and the antenna checker's. The flow's IR drop analysis runs at finish but is not judged. The crossings are bounded by the SDC but not checked structurally, and the Gray coding of the counter is not proved here.
