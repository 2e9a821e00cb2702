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

A 2 ps step keeps the ring period within 0.1% of a 0.5 ps run (297.7 ps against 297.5 ps), and halves the CPU time of a 1 ps step, so the loop and tuning benches use 2 ps. A 5 ps step moved the period by 0.5% and is not used. At 7.5 s per ns the loop fits 300 ns of settling in about 40 minutes, inside the loop bench's 60 minutes. In the signoff run with KLU and a 2.5 ps step, the loop bench took 2486 s of CPU at tt and 2475 s at ss, while the tuning bench ran beside it. Two repeats of each ring and buffer device were chosen against that budget. More repeats would improve the spacing row (not built yet) at a proportional cost in every loop run.

Operating point of the whole loop
---------------------------------

The first operating point of sagtic_pll failed in gmin and source stepping, although each block alone converged. Two causes were found. The ring with its keepers has many static solutions, and the self-biased quadrature buffers rest at mid-rail, which leaves the divider's clock at 0.33 V and its dynamic nodes undefined. The loop bench now starts from a snapshot of a running ring on all eight taps and holds divclk low during the operating point, after which the solution is unique and converges at once.

Behavioural loop
----------------

The loop was first closed on behavioural blocks (bench/behavioural/loop.sp, ``make behavioural``) at the planned operating point: Kv = 5 GHz/V, Icp = 46 uA, R1 = 2.5 kOhm, C1 = 50 pF, C2 = 1.5 pF, N = 12. From a 200 ps phase step the peak-to-peak phase error over 16 reference cycles falls to 4 ps in the second window (cycles 16 to 31) and below 1 ps from cycle 48, while the mean settles with the 125 ns time constant of R1 and C1. The transistor loop therefore runs 300 ns after the step and judges the last 16 cycles.

Preset accuracy and the slow tail
---------------------------------

The first transistor loop at tt started from a vctrl interpolated between the ring-path runs at vpre and vpre + 0.07 V. The ring ran 0.5% fast there (1.7 mV of vctrl at 8.4 GHz/V), the phase error swung to -114 ps and then decayed with the 125 ns time constant of R1 and C1, so the last 16 cycles still moved by 8.7 ps. Because a type-II loop removes a frequency error only as fast as C1 charges through R1, the preset must land within about 0.2 mV. The loop bench now refines the preset on the whole loop with the PFD held off, with one Newton step and one secant step, before it starts the phase step. A linear model of the same loop (Kv = 8.4 GHz/V, icode 3) gives 3.1 ps peak-to-peak over the last 16 cycles 300 ns after a clean 200 ps step, so the run is not shortened below 300 ns.

The ring-path runs first assumed vpre levels of 0.30, 0.37 and 0.44 V. The ladder scales with VDD, so at ss (0.665 V) the levels are about 5% lower, and the interpolated preset was 18 mV high. The bench now interpolates on the vctrl that each run measures.

KLU and the operating point
---------------------------

KLU runs the whole-loop transient about 16% faster than the default sparse solver with identical edge times, but its operating point failed on the ring path at ff. The loop bench tries KLU first, then the default solver, then the default solver with gminsteps=50. The tuning deck keeps the default solver.

At ff the whole loop's operating point still fails with all three settings, although the ring-path runs and the probes converge. The loop bench therefore gives no figure at ff, and the row for lock at every corner stays open. The next step is to find which latch or self-biased node has no unique solution at ff, as divclk had at tt.

Blocks
------

Ring. A keeper at 3.5 times the main inverter width flattened the frequency at 0.46 V, and at 4.5 times the ring stalled, so the keeper is held at 2.5 times. Linear band capacitors steepened the tuning, so the band switches are sized at one fin per 2 fF and hide part of each capacitor at low vreg. A band made of repeated unit cells cost 112 switch devices and 3.5 s per simulated ns, and one weighted cell per tap cut that to 48 devices and 2.2 s per ns. The ring gain stays at 6.8 to 12.2 GHz/V over corners against the planned 5 GHz/V, which is the slope of slvt devices between 0.28 and 0.46 V. The loop takes its pump code from the measured gain.

Regulator. A mirror-loaded error amplifier's output follows vdd, and feeding it to a vss-referenced stage turned supply ripple into gate error (-26 to -34 dB). A vdd-referenced PMOS stage into an NMOS mirror and a PMOS diode, with the compensation returned to vdd, fixed it. At ss and 125 C the first stage lost its gain at the bottom of the window until a fixed 60 uA sink held its output down. With the real ring current (10.5 mA at 0.46 V, not the 6 mA first assumed) the pass device fell into triode, and it grew from 640 to 2560 fins. An NMOS-diode replica load tracked the ring only within 30%, and a PMOS diode fitted to the ring's current tracks within 8%. Rejection at the top of the window at ss is still -31.1 dB, because with 0.2 V across the pass device the rejection holds only while the ring current stays within about 4% of the replica's.

Charge pump. With vctrl floating, the replica loop settled with its input pair off and no up current, and a fixed one-unit sink under the bias diode fixed it. Disabled slvt code switches leaked at 125 C and gave 3.4% mismatch at code 0, and lvt and rvt switches brought it to 2.1%. At ss and -40 C the replica amplifier's tail had 27 mV across it at vctrl 0.28 V, and wider slvt input devices brought the mismatch from 4.1% to 0.39% there.

PFD. Plain slvt gates spread the reset delay by 1.54 times from ss to ff, so no sizing met 40 to 60 ps at all three corners. One stage of the reset path is now starved by a current that rises with temperature and offsets the corner spread. Long chains of stacked l=40n devices gave NaN in the operating point, and the wide-flag delay line uses unstacked slvt l=40n inverters instead.

Divider. A plain three-flop Johnson count for N = 12 has a 010/101 loop that it can stay in, found by listing all 16 states. An extra skip term removed the loop and kept N = 10 and 14.

Quadrature buffer. The first input stage loaded each tap about twice as much as the inverter that the ring was sized against. One-fin inverters sharing a gate node between the two repeats brought it to 0.86 of that load. A 2 MOhm self-bias resistor left 1.8 ps of skew after ten cycles, and 1 MOhm settles it to 0.02 ps by cycle 20.

Benches. A deck kept inside its own run folder was overwritten by the runner's wrapper of the same name, which then included itself and crashed ngspice. Decks now live outside their run folders. Vectors made with ``let`` in a control block vanish after the next analysis, so the cell benches keep values in ``set`` variables.
