Design notes
============

Each entry records a design failure met while building the loop, with its cause and the fix taken. Figures name the bench and corner that gave them and come from the schematic unless marked otherwise.

Simulation cost
---------------

ASAP7 devices run through BSIM-CMG as OSDI, and every device is evaluated at every time point, whether or not it switches. The rate was taken on the first transistor runs at tt, with one ngspice thread, on this machine while other runs shared it.

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - Largest step
     - CPU rate
   * - sagtic_pll, 8 ns from a tap snapshot
     - 831
     - 1 ps
     - about 16 s per simulated ns
   * - sagtic_pll, 8 ns from a tap snapshot
     - 831
     - 2 ps
     - about 7.5 s per simulated ns
   * - ring path (bias, filter, regulator, ring, qbuffer), 8 ns
     - about 400
     - 2 ps
     - about 3 s per simulated ns

A 2 ps step keeps the ring period within 0.1% of a 0.5 ps run (297.7 ps against 297.5 ps), and halves the CPU time of a 1 ps step, so the loop and tuning benches use 2 ps. A 5 ps step moved the period by 0.5% and is not used. At 7.5 s per ns the loop fits 300 ns of settling in about 40 minutes, inside the loop bench's 60 minutes. Two repeats of each ring and buffer device were chosen against that budget. More repeats would improve the spacing row (not built yet) at a proportional cost in every loop run.

Operating point of the whole loop
---------------------------------

The first operating point of sagtic_pll failed in gmin and source stepping, although each block alone converged. Two causes were found. The ring with its keepers has many static solutions, and the self-biased quadrature buffers rest at mid-rail, which leaves the divider's clock at 0.33 V and its dynamic nodes undefined. The loop bench now starts from a snapshot of a running ring on all eight taps and holds divclk low during the operating point, after which the solution is unique and converges at once.

Behavioural loop
----------------

The loop was first closed on behavioural blocks (bench/behavioural/loop.sp, ``make behavioural``) at the planned operating point: Kv = 5 GHz/V, Icp = 46 uA, R1 = 2.5 kOhm, C1 = 50 pF, C2 = 1.5 pF, N = 12. From a 200 ps phase step the peak-to-peak phase error over 16 reference cycles falls to 4 ps in the second window (cycles 16 to 31) and below 1 ps from cycle 48, while the mean settles with the 125 ns time constant of R1 and C1. The transistor loop therefore runs 300 ns after the step and judges the last 16 cycles.
