Logic implementation
====================

The control logic (top module sagtic_logic, rtl/\*.sv) is placed and routed by the stock OpenROAD flow scripts for ASAP7, with no change to the flow itself. The project gives the flow its design configuration (flow/config.mk) and constraints (flow/constraint.sdc), and times the routed result with its own short script (flow/sta.tcl). The generated table package rtl/sagtic_table_pkg.sv is read as it is. ``python3 -m sagtic.flow`` runs the whole sequence, and signoff runs it as the command bench flow.

Flow
----

Yosys reads the SystemVerilog with read_slang and maps it to the RVT cells of the slow Liberty corner (CORNER = WC). The floorplan is square, at 40% core utilisation with a 2 um margin, and global placement aims at a density of 0.55. Global and detailed placement pad every cell by one site on each side, which leaves the detailed router fewer violations to repair. The flow then builds the clock trees, routes globally and in detail, and fills. Global routing runs pin access, so the detailed router is started with -no_pin_access and does not repeat it. Its arguments (DETAILED_ROUTE_ARGS) replace the stock list, which config.mk therefore repeats. The bench asks make for the final report (6_report.log) and not for finish, so OpenRCX still extracts the routed parasitics into 6_final.spef and 6_final.odb is written, but no GDS is merged. Every timing repair works on the slow and fast corners together (CORNERS = slow fast) with a hold margin of 20 ps. Setup repair works on the worst 5% of failing endpoints (TNS_END_PERCENT = 5) and skips the last gasp (SKIP_LAST_GASP = 1). The logic shows no setup violation at any repair step, so neither setting changes its result, and both bound the time that repair spends on a clock that cannot be met (see Planted fault). The flow runs with NUM_CORES = 2.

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

The last run was ``signoff sim signoff/sagtic.toml flow -j 2`` at commit 3000575, on this machine with up to two cores. It took 7 min 16 s of wall time and 728 CPU-s, most of it in detailed routing (556 CPU-s over six iterations).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - standard cells (fill excluded, 326 tap and 519 tie cells included)
     - 4,596
   * - of which registers
     - 516
   * - cell area
     - 538.5 um2
   * - die
     - 39.3 um x 39.3 um, 44% utilised
   * - setup slack, slow (div counter, binary[0] to binary[9])
     - 0.618 ns
   * - setup slack, slow, reference domain (pump_code.difference to pump_code.remainder)
     - 1.881 ns
   * - setup slack, fast
     - 0.943 ns
   * - hold slack, slow
     - 0.052 ns
   * - hold slack, fast (counter.sync.meta to q)
     - 0.022 ns
   * - routing violations (after 6 detailed-route iterations) and antenna nets
     - 0 and 0

At either corner, report_check_types lists no slew, capacitance or fanout violator. The flow's own final report, which times both corners in one session, gives the same worst setup slack (618.0 ps).

.. image:: plots/flow_routing.png

The figure is the flow's own routing image (final_all) of the flow bench in the clean-clone CI run of eb4d82b, scaled down.

Planted fault
-------------

The fault flow_clock_period writes the reference period in ns (4) where the SDC counts in ps (4000). Patched into a copy of the project at commit 3000575 and run as above, the bench printed a setup slack of -1.848 ns (slow, -0.894 ns fast) and a hold slack of -0.098 ns, so logic_setup_slack fails. The run took 6 min 51 s of wall time and 693 CPU-s. The bench's time-out of 65 minutes leaves ample room for it.

Not run
-------

The bench stops after the final report, so no GDS is merged, and neither KLayout DRC nor LVS is run. The flow's make lvs fails as installed in any case. The violation count is the detailed router's and the antenna checker's. The flow's IR drop analysis runs in the final report but is not judged. The crossings are bounded by the SDC but not checked structurally, and the Gray coding of the counter is not proved here.
