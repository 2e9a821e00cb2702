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

Lock in two runs
----------------

The whole transistor loop took 41 CPU-minutes at tt on one machine and more than its 60-minute bench time on another, so lock at every corner is judged by the specification's two runs. The settling run (bench/loop/settle.sp) keeps the bias, PFD, pump, filter and regulator as transistors and stands in for the ring and divider with a phase integrator whose frequency is the fitted quadratic of vreg for the chosen band, and whose supply current is the fitted power law of vreg. The second run (bench/loop/whole.sp) is ten reference cycles of sagtic_pll on transistors, started at the lock vctrl with the reference 200 ps ahead at its source. ``make loop`` still runs the whole transistor loop to settling at tt.

The first settling run at tt swung from +160 ps to -194 ps and still moved 17.5 ps over its last 16 cycles. With the stand-in's steady load the regulator holds vreg a few mV off the level that the running ring gives, so the stand-in started about 0.8% fast. The bench now reads vreg from the run's own operating point and shifts the stand-in's curve so that it runs at the ring path's frequency for the preset vctrl.

The settling run spends 99% of its time points at the largest step. A 5 ps step costs 1.9 CPU-s per simulated ns against 3.3 at 2.5 ps, while 7.5 and 10 ps stop with a time step too small at the first behavioural divider edge, so the deck uses 5 ps.

Later runs showed that 5 ps stops at tt and ff as well, and that the cause is the PFD, not the stand-in. The PFD alone between two pulse sources, each through the bench buffer, stops with a time step too small 44 ps after the first reference edge at 5 to 50 ps, with KLU or the default solver, with trap or gear, and with or without the 100 GOhm shunt, and runs through at 2.5 ps. Adding its gates one at a time, it first stops when the reset NAND closes the reset loop. The node that the solver names (xbias.enb, refin, divin) changes from run to run and is not the cause. A phase integrator with an XSPICE square source in place of the behavioural divider stopped as well. At tt a 4 ps step runs through (721 CPU-s against about 1,200 at 2.5 ps, wander 2.51 ps against 2.62), at ff it stops 16.9 ns in, and at ss 5 ps runs through. The settling run therefore tries 5 ps, then 4 ps, then 2.5 ps; a failed try stops within its first 17 ns.

Start of the stand-in runs at ff
--------------------------------

The first CI run on the split ring missed reference_spur (-22.3 dBc) and lock_corners (23.7 ps) at ff. In both decks with the ring stand-in the phase error went from +328 ps to +1,315 ps and -1,853 ps in the first three cycles before it decayed, with KLU and with the default solver alike. Moving the 100 GOhm shunt off the shared ring path, which had changed the stand-in's fit in its fifth digit, did not help: the spur bench at ff still gave -22.3 dBc on that tree (``signoff sim`` of spur at ff). The saved waves showed vctrl falling by 20 mV a nanosecond from t = 0, 40 mV before the first reference edge at 3 ns. The PFD was enabled through the operating point, so its flops started in whatever state the solver found, and at ff it found dn set. Both decks now hold pfden low through the operating point and release it at 1.5 ns, before the first edges, as the logic releases the PFD after the preset. The start no longer depends on the solver's choice of a latch state. With the release, ``signoff sim`` of spur gives -84.89, -80.75 and -91.54 dBc at tt, ss and ff, the phase error of every corner starts within 0.2 ps, and tt and ss are the same as before to the printed digit.

Operating point at ff
---------------------

At ff and -40 C the whole loop's operating point failed with KLU, the default solver and gminsteps=50, although every block converged alone and beside the ring path, and the PFD's nodes turned to NaN first in the failing solve. Adding blocks one at a time to the ring path showed that the PFD with the divider, or the PFD with the pump, already failed, while each alone converged. A shunt of 100 GOhm from every node to ground (rshunt, 7 pA at the rail) makes the operating point converge at every corner, and a 10 GOhm shunt did as well. The loop decks carry the 100 GOhm shunt, whose leakage on the filter is far below the pump's mismatch.

Supply jitter through the pump
------------------------------

The first model bench at tt gave 44 ps peak-to-peak of supply-induced jitter, nearly all of it from the bias path, because the model fed the bias current's supply sensitivity into the filter as a continuous current. Up and down move together with the bias, and in lock both sources conduct only during the reset pulse, so the model now scales the pump path by the reset duty and the bias path by the duty and the up/down mismatch. The same tt figures give 0.65 to 0.73 ps.

Spacing against repeats
-----------------------

The quadrature spacing spread was measured against the repeat count of every ring stage and buffer cell at ss (0.665 V, 125 C) on the schematic, with vreg held by a source and each seed retuned to 3.0 GHz or scaled by its measured period (``make repeats``, sagtic/repeats.py). On six seeds at 2 repeats, retuning and scaling agreed within 0.17 ps, so the larger counts are scaled.

.. list-table::
   :header-rows: 1

   * - Repeats
     - Devices
     - Pooled rms per spacing
     - Worst of the seeds
     - CPU per simulated ns
   * - 2
     - 252
     - 2.53 ps (6 seeds)
     - +4.89 ps
     - 3.0 to 4.0 s
   * - 4
     - 444
     - 2.22 ps (6 seeds)
     - +5.82 ps
     - 6.6 s
   * - 8
     - 828
     - 1.51 ps (6 seeds)
     - -3.30 ps
     - 12.3 s
   * - 16
     - 1596
     - 1.07 ps (2 seeds)
     - +1.52 ps
     - 24.3 s

The spread falls about as R^-0.41. With offsets on one group at a time at 2 repeats, the ring stages carry about 82% of the variance, the buffer 15% and the band cells 3%. On one seed, ff read about 12% worse than ss. Only 16 repeats of the ring stages come near the 1.0 ps target, at 6 to 8 times the CPU of every ring run, and the regulator cannot supply that ring at ss (with vctrl at 0.352 V, vreg fell from 0.334 V at 2 repeats to 0.269 V at 4). The cells therefore keep 2 repeats, the benches are timed at 2, and the spacing rows stay open until the regulator and band cells are sized for a 16-repeat ring.

Spacing by device split
-----------------------

The spacing bench (sagtic/spacing.py) runs the bias, regulator, ring and buffers at 3.0 GHz with 10 fF on each phase, over 32 fixed seeds, and every device carries its own DELVTRAND of 10 mV. Its first run at tt, four seeds on the two-repeat ring, spread the spacings by 2.2 ps rms, and the ring ran between 2.68 and 3.36 GHz at the vctrl of the ring without offsets. The regulator's and bias's offsets move vreg, so every seed is retuned as the loop would retune it.

One device at a time was given +10 mV to find where the spread comes from (tt, band 4, vctrl 0.386 V, spacings scaled to the period without offsets). The norm of the four spacing changes is given for one device.

.. list-table::
   :header-rows: 1

   * - Device
     - Two repeats of whole devices
     - Split at constant width
     - Split, keepers at 1.5 times the main width
   * - NMOS main
     - 1.17 ps
     - 0.31 ps (one of four)
     - 0.30 ps
   * - PMOS main
     - 0.61 ps
     - 0.31 ps (one of two)
     - 0.24 ps
   * - NMOS keeper
     - 0.62 ps
     - 0.32 ps (one of two)
     - 0.19 ps
   * - PMOS keeper
     - 0.91 ps
     - 0.45 ps (one of two)
     - 0.29 ps
   * - Restore PMOS of buffer 1
     - 0.27 ps (one of two copies)
     - 0.53 ps (one copy)
     - 0.65 ps
   * - Spread per spacing from the sum of squares
     - 3.5 ps
     - 2.3 ps
     - 1.9 ps

The spread falls with the number of devices that share a current, and not with their width, because each device carries the same 10 mV. The NMOS mains set half the variance of the two-repeat ring, so each stage device is now split into parallel devices of the same total fins, in proportion to the root of its share: four for each NMOS main and two for each PMOS main and keeper. The buffers set 5% of the variance at two copies, so they became one copy of double width, which pays for most of the added ring devices. At zero offset the split ring runs at the same frequency to four digits (2.8544 GHz in band 4 at the mid preset at tt), with 369 devices in the spacing bench against 337. The 32-seed bench at tt then gave a spread of 2.35 ps rms and spacings from 76.44 to 90.89 ps (``python3 -m sagtic.spacing --corner tt``, schematic), against 78.3 to 88.3 ps.

With the devices split, the ring path's operating point failed in gmin and source stepping in band 2 at tt and -40 C. The 100 GOhm shunt of the loop decks makes it converge, with the tuning figures unchanged to five digits, so the tuning decks and the spacing deck carry it. One seeded operating point also failed with KLU and converged with the default solver, so the spacing bench tries both.

Reaching 1.0 ps rms by splitting alone would need six to nine times the ring's stage devices at these sensitivities. Keepers at 1.5 times the main width were estimated to cut the ring's share by 40%, but were not run over 32 seeds. The design then turned to levers that lower each device's effect on the edge time, measured one device at a time below.

Spacing by sensitivity
----------------------

The ring and buffers were then chosen from one-device sensitivities rather than by adding devices. ``python3 -m sagtic.sensitivity --corner tt`` runs the spacing deck without offsets, retuned to 3.0 GHz as the spacing bench retunes a seed, then gives one device of each role +10 mV, retunes again and takes the change of each spacing, scaled by the run's own period. The ring's rotation and the symmetry of its two sides give every device of a role the same change up to the order of the spacings, so a role's share of the spread per spacing is the root of its device count times the mean square of the four changes, and the roles add in power. The bias, regulator and band-bit shifters move every tap alike and are left out, because retuning takes their offsets out. Every reference run starts with its coupling capacitors charged, as the probes do. The columns below are the design as it stood and five candidates, each a copy of the schematics with the change named, run with that command at tt (schematic). "Gain" is the ring gain at the lock point per volt of vctrl, from short ring runs 30 mV apart in the chosen band (20 mV apart for G, the design as built). G's 32-seed spacing bench at tt spreads by 1.110 ps per spacing against its root-sum-square of 1.081 ps.

.. list-table:: Share of the spread per spacing in ps, tt
   :header-rows: 1

   * - Role (devices)
     - A
     - B
     - C
     - D
     - E
     - F
     - G
   * - Keeper to main width
     - 2.5
     - 1.5
     - 1.0
     - 2.5
     - 0.5
     - 0.5, one device a side
     - 0.5, one device a side
   * - Tap load, restore stage
     - bands, one inverter
     - bands, one inverter
     - bands, one inverter
     - bands, one inverter
     - 200 fF fixed, one inverter
     - 200 fF fixed, four inverters
     - 200 fF fixed, switches of one fin per fF, four inverters
   * - Band, vreg at lock
     - 4, 0.377 V
     - 6, 0.360 V
     - 7, 0.367 V
     - 5, 0.443 V (vctrl 85 mV above the mid preset)
     - 4, 0.407 V
     - 4, 0.407 V
     - 2, 0.380 V (replica a quarter of the pass)
   * - Gain at lock (GHz/V)
     - 9.2
     - 13.1
     - 14.6
     - 5.6
     - 14.1
     - 14.1
     - 15.7
   * - Ring NMOS main (64)
     - 1.486
     - 1.159
     - 0.869
     - 1.066
     - 0.786
     - 0.776
     - 0.844
   * - Ring PMOS main (32)
     - 1.058
     - 0.696
     - 0.394
     - 0.790
     - 0.277
     - 0.249
     - 0.214
   * - Ring NMOS keeper (32; 16 in F and G)
     - 0.854
     - 0.507
     - 0.478
     - 0.946
     - 0.124
     - 0.173
     - 0.138
   * - Ring PMOS keeper (32; 16 in F and G)
     - 1.306
     - 0.795
     - 0.833
     - 1.223
     - 0.121
     - 0.217
     - 0.177
   * - Band switches that are on (8 of each)
     - 0.597
     - 0.827
     - 1.162
     - 0.310
     - 0.433
     - 0.421
     - 0.255
   * - Restore NMOS and PMOS, phase buffers (4 each; 16 in F and G)
     - 0.316, 0.442
     - 0.333, 0.658
     - 0.391, 0.653
     - 0.197, 0.447
     - 0.357, 0.651
     - 0.230, 0.265
     - 0.218, 0.253
   * - Shape NMOS and PMOS, phase buffers (8 each)
     - 0.200, 0.273
     - 0.369, 0.200
     - 0.329, 0.260
     - 0.286, 0.136
     - 0.366, 0.203
     - 0.357, 0.139
     - 0.342, 0.135
   * - Drive NMOS and PMOS, phase buffers (4 each)
     - 0.124, 0.139
     - 0.050, 0.227
     - 0.075, 0.192
     - 0.043, 0.216
     - 0.049, 0.227
     - 0.046, 0.223
     - 0.043, 0.218
   * - Root-sum-square per spacing
     - RSS_A
     - 2.043
     - RSS_C
     - 2.152
     - 1.301
     - 1.114
     - 1.081

The keepers set the tuning slope and the spread together. At 2.5 times the main width they hold the gain near 9 GHz/V at 0.38 V and near 5 GHz/V at 0.44 V, because their fight with the main devices grows with vreg, but the same fight makes the stage delay the difference of two currents, each with its own offset. Moving the lock point up (D) cut the main devices' shares by about a quarter and left the keepers' as they were. Below 1.0 times the keepers no longer flatten the slope (14 to 15 GHz/V at 3.0 GHz for 1.0 and 0.5 times), so the half-width keeper was taken with the least spread. The half-width keepers run the ring about five times faster in band 4, and a fixed 200 fF on each tap, which carries no threshold offset, brings 3.0 GHz back to band 4 at tt. With the band capacitors alone that ring reaches 3.0 GHz in no band, and the ring at 1.0 times locks in band 7 with all three band switches on, whose offsets (C) cost nearly as much as the main devices. The restore stage of four parallel inverters cut that stage's share from 0.74 to 0.35 ps, and the two keeper devices of a side became one, which costs 0.02 ps of the total and saves 32 devices in every ring run. The 16 restore devices of each dummy buffer and the band-bit shifters move no spacing by as much as 0.001 ps.

The lighter ring drew less current than sixteen times the regulator's replica load, so with the 36-fin load vreg sat 30 mV above vctrl at tt and 60 mV at ff, and the regulator stopped tracking (5 mV off its line) at vctrl 0.439 V at tt and 0.449 V at ff, below the top preset level of 0.440 and 0.462 V. Calibration's high count then fell one count short of the references at tt (logic bench). A 28-fin load brought vreg within 15 mV of vctrl and the tracking limit to 0.447 V at tt, 0.458 V at ss and 0.453 V at ff (bench/model/regulator.sp with the ring's fitted load), which left the lock point at vreg 0.36 to 0.38 V, where the NMOS mains' share rose to 0.84 to 0.94 ps at tt. In band 6 and 7 at ff all three band switches are on, and at one fin per 2 fF their offsets cost nearly as much as the main devices (C), so the switches went to one fin per fF. That steepened the banded codes and raised the gain at lock.

The model bench at ss on that design, with 170 fF on each tap, gave 4.61 ps of random jitter (N = 12, band 0, vctrl 0.326 V), with the regulator at 3.44 ps and R1 at 2.82 ps against 2.33 and 2.08 ps on the design as it stood, because both scale with the gain at lock. ``.noise`` of the regulator with the ring's fitted load showed 94% of the vreg noise power in the replica's load diode and pass. The replica went from 1/16 to 1/4 of the pass (640 fins and a 112-fin load), which halves the replica noise voltage for 0.6 mW, and the fixed tap load went back to 200 fF so that 3.0 GHz at ss locks near the mid preset rather than 26 mV below it.

Under the specification's model each device carries 10 mV whatever its size, so the four restore inverters and the split main devices average their offsets, where in silicon a device's offset falls with the root of its area and the split gains nothing. The keeper ratio, the fixed tap load and the stronger band switches lower each device's effect on the edge time and would carry over.

The spacing deck's runs now resume from a settled state ("Bench cost, spacing"), and the command shares them. Run again on G at tt (``python3 -m sagtic.sensitivity --corner tt --jobs 6``, schematic, 291 CPU-s), it gives a root-sum-square of 1.138 ps per spacing, the ring's NMOS main devices at 0.899 ps and the phase buffers' shape NMOS at 0.347 ps leading, against a 32-seed spread of 1.106 ps in the spacing bench of the clean-clone CI run of eb4d82b, 2.9% apart. The table keeps the figures of the runs that chose the design.

Spacing bench runs
------------------

Every seed starts with a short run of 2.5 ns at the vctrl where the ring without offsets runs at 3.0 GHz, and one secant step with the slope of that ring sets the vctrl of its full run. A full run that lands more than 2% off 3.0 GHz gives the next secant point. The spacings of the last full run are scaled by its own period. A 1% frequency error moves a spacing by about 0.04 ps, where 12% moved it by 0.49 ps, and four seeds at tt gave the same spacings within 0.07 ps as a search of short runs to within 1% before the full run, at 57% of its CPU. The short runs had been half of the bench's CPU at ss. From a cold start the buffers' coupling capacitors charge through their self-bias resistors, and the spacings settle to 0.1 ps in 7 ns. A seed's full run therefore starts with each coupling capacitor at the steady charge of the run without offsets, moved by that gate's own bias point from the seed's first operating point, and settles within 0.14 ps of the cold-start figure in 3 ns, so the bench measures after 3.5 ns. At ff seven of the 32 seeds found no operating point with their gates forced this way, in gmin and source stepping with either solver, and those seeds settle from a cold start instead.

On the half-width-keeper ring the first spacing bench at ff stopped twice. A seed whose offsets slowed it below 2 GHz gave four rising edges in the 2.5 ns short run, and the short run is now made once more at 5 ns when that happens. The seeds then stepped with the 8 GHz/V that the ring without offsets had been assumed to have, because its first full run landed within 1% and measured no slope, while the ring's gain at ff is about 20 GHz/V. A seed that started at 4.6 GHz stepped 203 mV down and gave five edges in its full run. The bench now measures the gain without offsets from two short runs 20 mV apart, and cuts any secant step to 80 mV. A retune that lands outside the window of 0.28 to 0.46 V is not a lock point the part can hold, and in the clean-clone run of 5453e07 seeds 14 and 15 at ss landed at 0.2766 and 0.2798 V in band 0. Such a seed is now retuned once more in the neighbouring band, the slower one under the window and the faster one over it, and the bench stops with its reason when that retune leaves the window too. On the first 15 seeds at ss both moved to band 1 and spaced within 81.70 to 84.40 ps, inside the extremes of the other seeds (``python3 -m sagtic.spacing --corner ss --seeds 15``).

Frequency under one-device offsets
----------------------------------

Under the specification's mismatch the free-running ring of the spacing deck spreads widely before the loop retunes it. At the nominal vctrl the 32 seeds of the spacing bench run at 2.034 to 4.437 GHz at tt (-32.2% to +47.9% of 3.0 GHz), a standard deviation of 22.7% of 3.0 GHz. ``python3 -m sagtic.frequency --corner tt`` finds the devices that set this spread. It runs the spacing deck without offsets, chooses the band by ``spacing.band_search``, retunes to 3.0 GHz and settles. At that vctrl, without a retune, each device then gets +10 mV in a 1.5 ns short run resumed from the settled state, and the ring frequency is compared with the same short run without offsets (2.9929 GHz, vreg 0.3801 V). Every device of the bias, the regulator and the band-bit shifters is probed on its own. The ring and buffers are probed one device a role as in "Spacing by sensitivity". The ring's rotation gives every device of a role the same change, so a role's share is the root of its count times that change. The shares add in power. The command reads the untuned spread from ``spacing_notes.txt`` of the spacing bench (``python3 -m sagtic.spacing --corner tt``) and stops before any simulation if that log is missing, ends in a failure or holds fewer than two seeds. It writes the whole table to ``frequency_table.txt`` in its run folder.

The table is from that command at tt (schematic, band 2, vctrl at the mid preset, ring gain 15.82 GHz/V), run at commit 0544cb1 against the spacing bench run at 271ff40, whose design is the same. Devices that move the frequency by less than 0.01% are grouped.

.. list-table:: Ring frequency change for +10 mV on one device, tt
   :header-rows: 1

   * - Device or role
     - Function
     - Count
     - Change per +10 mV (%)
     - Share (%)
   * - xregulator.xpass.n1
     - Pass device, 2560 fins
     - 1
     - +10.794
     - 10.794
   * - xregulator.xreplica.n1
     - Replica, 640 fins
     - 1
     - -10.687
     - 10.687
   * - xregulator.xamp.n3
     - Amplifier input on vrep, 256 fins
     - 1
     - -5.358
     - 5.358
   * - xregulator.xamp.n2
     - Amplifier input on vctrl, 256 fins
     - 1
     - +5.336
     - 5.336
   * - xregulator.xreplica.n2
     - Replica load diode, 112 fins
     - 1
     - +4.549
     - 4.549
   * - xregulator.xamp.n5
     - Amplifier mirror output, 128 fins
     - 1
     - -3.459
     - 3.459
   * - xregulator.xamp.n4
     - Amplifier mirror diode, 128 fins
     - 1
     - +3.303
     - 3.303
   * - xregulator.xamp.n1
     - Amplifier tail, 256 fins
     - 1
     - +0.219
     - 0.219
   * - xregulator.xdriver.n1
     - Driver input
     - 1
     - +0.161
     - 0.161
   * - xregulator.xdriver.n2
     - Driver sink
     - 1
     - -0.125
     - 0.125
   * - xregulator.xdriver.n4
     - Driver mirror to the gate
     - 1
     - +0.049
     - 0.049
   * - xregulator.xdriver.n5
     - Gate diode
     - 1
     - -0.048
     - 0.048
   * - xregulator.xdriver.n3
     - Driver diode
     - 1
     - -0.042
     - 0.042
   * - xregulator.xamp.n6, xdriver.n6, xpass.n2
     - Disable devices
     - 3
     - 0.000 each
     - 0.000 each
   * - xregulator.xbias.n1, xbias.n2
     - Bias switches
     - 2
     - 0.000 each
     - 0.000 each
   * - xregulator.xinvert.n1, xinvert.n2
     - Enable inverter
     - 2
     - 0.000 each
     - 0.000 each
   * - xbias.xbuffer.nfeedback
     - Preset buffer input on vpre
     - 1
     - -5.357
     - 5.357
   * - xbias.xbuffer.ninput
     - Preset buffer input on the preset tap
     - 1
     - +5.339
     - 5.339
   * - xbias.xbuffer.nloaddrive
     - Preset buffer load, output side
     - 1
     - -3.869
     - 3.869
   * - xbias.xbuffer.nloaddiode
     - Preset buffer load diode
     - 1
     - +3.663
     - 3.663
   * - xbias.xbuffer.ntail
     - Preset buffer tail
     - 1
     - +0.276
     - 0.276
   * - xbias.xbuffer.nsink
     - Preset buffer output sink
     - 1
     - -0.231
     - 0.231
   * - xbias.xbuffer.noutput
     - Preset buffer output
     - 1
     - +0.204
     - 0.204
   * - xbias.xcore.nmirror
     - Unit current mirror
     - 1
     - +0.136
     - 0.136
   * - xbias.xcore.nreference
     - Reference diode
     - 1
     - -0.111
     - 0.111
   * - xbias.xcore.nunit
     - Unit diode (ibn)
     - 1
     - -0.086
     - 0.086
   * - xbias.xcore.ninfb
     - Unit loop input on vrb
     - 1
     - +0.020
     - 0.020
   * - xbias.xcore.ninref
     - Unit loop input on vref
     - 1
     - -0.018
     - 0.018
   * - xbias.xcore.nloadref
     - Unit loop load diode
     - 1
     - +0.018
     - 0.018
   * - xbias.xcore.nloadfb
     - Unit loop load
     - 1
     - -0.017
     - 0.017
   * - Other bias devices
     - Enable, ladder switch, selector, start-up and disable devices
     - 51
     - at most 0.003 each
     - at most 0.003 each
   * - Band-bit shifters
     - Level shifters of the three band bits
     - 12
     - 0.000 each
     - 0.000 each
   * - Ring NMOS main
     -
     - 64
     - +0.038
     - 0.302
   * - Ring PMOS main
     -
     - 32
     - +0.072
     - 0.408
   * - Ring NMOS keeper
     -
     - 16
     - -0.041
     - 0.162
   * - Ring PMOS keeper
     -
     - 16
     - -0.021
     - 0.083
   * - Band NMOS and PMOS switches, bit 1
     - The switches that are on in band 2
     - 8 and 8
     - -0.039, -0.040
     - 0.112, 0.113
   * - Phase and dummy buffer roles
     - Restore, shape and drive devices
     - 88
     - at most 0.001
     - 0.005 together
   * - Regulator, root-sum-square
     -
     - 20
     -
     - 18.209
   * - Bias, root-sum-square
     -
     - 65
     -
     - 9.262
   * - Ring, root-sum-square
     -
     - 144
     -
     - 0.562
   * - Root-sum-square
     -
     - 329
     -
     - 20.437
   * - Untuned spread of the spacing bench
     - Standard deviation of 32 seeds
     -
     -
     - 22.689

The regulator holds 79% of the variance. The pass device and its replica form a 4:1 mirror outside the amplifier's loop, which holds only the replica's output at vctrl, so 10 mV on either moves the ring current and the frequency by 10.8%. Those two devices alone give 55% of the variance. An offset on either amplifier input moves vreg as 10 mV of vctrl would (5.3%, the ring gain times 10 mV), a device of the amplifier's mirror load adds 3.3 to 3.5% and the replica's load diode 4.5%. The amplifier pair and its mirror give 19% of the variance and the load diode 5%. The tail, driver, enable and bias devices stay below 0.22% each.

The bias block's 21% comes almost entirely from the preset buffer (xbias.xbuffer), whose input pair and load move vpre. The deck holds vctrl a fixed step above vpre, as calibration does when it counts the ring at a preset level, so the buffer's offset reaches the ring exactly as an amplifier input offset does. In the locked loop vctrl comes from the filter, and this part moves only the vctrl at which the band is chosen. The ring's own devices give 0.56%, the buffers 0.005% and the shifters nothing.

The root-sum-square of 20.4% stands against the 22.7% of the 32 seeds, within the 13% standard error of a standard deviation from 32 samples. Run by hand with -10 mV, the pass, the replica, its load diode, the vctrl input and the preset buffer input give the same change with the opposite sign within 0.1 percentage points, and full runs resumed from the same state (2 ns settle, six cycles) agree with the short runs within 0.03 points. The skew of the seeds (+47.9% against -32.2%) therefore comes from sums of offsets larger than one device's, which the linear sum does not model. Under the specification's model the 2560-fin pass carries the same 10 mV as a 2-fin switch, where in silicon its offset would be far smaller.

The command took 487.5 CPU-s (3.5 minutes with ``--jobs 3``) for 111 probes, all resumed, and the spacing bench it reads took 550.6 CPU-s.

Ring supply sensing its own output
----------------------------------

The table above makes the pass device, its replica, the replica's load and the amplifier pair most of the spread, because the pass runs open loop from the replica's gate. A regulator whose amplifier compares vctrl with vreg itself removes the first three, so it was built and measured, and set aside.

The amplifier's second input moved from vrep to vreg and the replica and its load were removed. The amplifier became four 64-fin amplifiers in parallel with one 320 uA tail in all, so that each pair's offset reaches vreg at half weight, and its compensation rose from 3 pF to 8 pF. On the regulator deck of the model bench (static power-law ring load, tt's law at every corner) the figures were as follows.

.. list-table:: Replica-biased regulator against one sensing vreg, regulator deck
   :header-rows: 1

   * - Figure (tt / ss / ff)
     - Replica, as built
     - Sensing vreg, 3 pF
     - Sensing vreg, 8 pF
   * - DC gain vreg / vctrl
     - 1.130 / 0.862 / 1.386
     - 0.997 / 0.990 / 0.999
     - 0.997 / 0.990 / 0.999
   * - vctrl_max_v (V)
     - 0.456 / 0.605 / 0.452
     - 0.568 / 0.514 / 0.618
     - 0.568 / 0.514 / 0.618
   * - vdd to vreg at 10 MHz (dB)
     - -51.0 / -41.5 / -64.1
     - -65.9 / -75.5 / -65.8
     - -48.9 / -42.5 / -54.3
   * - Peaking of vctrl to vreg (dB)
     - 
     - 2.5 / 1.1 / 6.4
     - 0.0 / 0.0 / 1.9

With the driver sink's filter of the next section, the spacing bench at tt (schematic, 32 seeds) gave untuned frequencies of 2.332 to 3.529 GHz around 2.941 GHz, -20.7% to +20.0% with a standard deviation of 11.5%, against -32.2% to +47.9% and 22.7% for the replica. The spacings were 80.145 to 87.690 ps (1.303 ps rms). The slowest seeds show what is left. Seed 18 holds vreg 11.6 mV under the part without offsets, 5.1 mV of it from the preset buffer's offset on vpre and 5.7 mV from the amplifiers, which accounts for 6% of frequency, yet it runs 21% slow. A ring fed from a held voltage passes its own devices' offsets straight to its frequency, where the replica's pass fed it a current that its devices' offsets barely move (0.56% in the table above), so most of the remaining spread belongs to the ring once its supply is held.

The model bench at ss then showed why the design was set aside for now. Every ring run of the benches starts from a snapshot of the taps, which draws 15.6 mA through the ring's fighting stages at ss in band 0 against 4.8 mA when running. The regulator's operating point sets the pass gate for that current, so when the taps are released vreg overshoots to 0.56 V and takes 4 to 5 ns to come back through the 8 pF compensation, longer than the characterisation's short ring runs. The fit then read a DC gain of 1.67 and a ring gain at lock of 19.8 to 22.7 GHz/V, calibration's codes fell to the clamp, and the impulse-sensitivity edges scattered by 3 to 26 ps. The replica's pass current does not depend on the ring's draw, so the same snapshot starts cleanly there. Sensing vreg needs every ring bench to start from a state without the fight, or to run 5 ns longer, before it can be judged on the loop, and the replica-biased regulator stays. Run by hand on the same ss, band 0 deck with the snapshot set on p1 and n1 alone, the regulator sensing vreg started with vreg within 6 mV of its settled 0.420 V in the first nanosecond and settled within 2 ns, the ring drawing its running 4.76 mA, so a snapshot of one tap pair in every ring bench is the step that would let that regulator be judged.

A second attempt kept the replica-biased regulator and placed its amplifier, pass device and replica each as four parallel instances of a quarter of the width (64-fin amplifier pairs with 32-fin mirrors, 640-fin passes, 160-fin replicas with 28-fin loads), so that under the specification's model each device's offset reaches vreg at half weight. Without offsets the circuit is the same. The spacing bench at tt (schematic, 32 seeds, on commit 6248600 with that regulator) gave untuned frequencies of 2.569 to 3.855 GHz around 3.0125 GHz, -14.7% to +28.0% with a standard deviation of 10.9%, against -31% to +49% as built, and spacings of 80.287 to 86.202 ps (1.083 ps rms). The bench took 541.5 CPU-s against 522.9. The split was not kept. It helps only under the per-device model, since in silicon the offset of a 2560-fin pass is far below 10 mV, and the 30 added devices in every ring-path run would take CI past its 215 CPU-minutes. The preset buffer's offset on vpre and the ring's own devices remain once the regulator is held, as the first attempt showed.

Regulator tracking limit
------------------------

The model bench's vctrl_max_v is the vctrl at which vreg falls 5 mV under the line through its first 10 mV above the mid preset, on the regulator deck with the lock band's ring current as a power-law load. Its figures on the current regulator are 0.446, 0.452 and 0.453 V at tt, ss and ff (clean-clone CI run of 6248600), against the window's top at 0.46 V and top preset levels of 0.442, 0.422 and 0.463 V, so ss clears its level by more than 10 mV and tt and ff do not. Two changes were measured on that deck with each corner's fitted load (tt 3.957 mA at 0.37 V, exponent 3.231; ss 3.410 mA, 2.651; ff 4.661 mA, 3.539), giving vreg at the mid preset, DC gain and vctrl_max_v.

.. list-table:: Regulator tracking limit by replica and pass size, regulator deck
   :header-rows: 1

   * - Pass, replica and replica load (fins)
     - tt
     - ss
     - ff
   * - 2560, 640, 112 (as built)
     - 0.446 V
     - 0.452 V
     - 0.453 V
   * - 2560, 640, 100
     - 0.449 V (vreg 0.372 V at the mid preset)
     - 0.466 V
     - 0.455 V
   * - 2560, 640, 124
     - 0.443 V
     - 0.441 V
     - 0.452 V
   * - 3840, 960, 168
     - 0.435 V (vreg 0.432 V)
     - 0.420 V
     - 0.448 V
   * - 5120, 1280, 224
     - 0.427 V (vreg 0.468 V)
     - 0.405 V
     - 0.443 V

A wider pass and replica at the same ratio lower the limit, because the replica's load then holds vreg further above vctrl and the pass meets its drop-out sooner. A lighter load brings vreg to vctrl at tt and lifts ss to 0.466 V, but tt and ff gain 3 and 2 mV only, short of 10 mV above the top preset level. Neither was kept. The regulator that senses vreg directly reached 0.568, 0.514 and 0.618 V on the same deck (above).

That figure measured the bend of vreg against vctrl, not the end of the regulator's range. On the regulator deck at ff the replica holds vrep within 1 mV of vctrl from the mid preset up to 0.57 V, and the amplifier output, the driver's mirror node and the pass gate move smoothly over the whole sweep. What departs is vreg from vrep, by +16 mV at the mid preset falling to 0 at 0.52 V, because the ring's current follows a steeper law than the replica's load diode, and a line through the first 10 mV meets that bend 5 mV off at 0.453 V. With the running ring the regulator follows vctrl with a gain of 1.005, 0.961 and 1.064 at tt, ss and ff between the mid and top preset levels of the lock band (model bench ring runs), and the band curves already hold this gain, since every ring run is taken through the regulator. Two replica loads with a law nearer the ring's were tried on the deck, a 160-fin pmos_slvt diode at 40 nm and 72 pmos_slvt with 48 pmos_lvt fins. Both brought vreg to within 1 mV of vctrl at the mid preset at tt, but the bend stayed and the tangent figure moved by less than 5 mV (tt 0.450 and 0.447 V, ff 0.455 and 0.454 V), so neither was kept.

The regulator deck now takes the tracking limit where its loop lets go: vrep 5 mV under vctrl (amplifier, driver or pass out of range), or vreg's small-signal gain from vctrl at half of its value over the first 10 mV, whichever comes first. It prints the tangent figure beside it as vreg_tangent_5mv_v. The limit is 0.5815, 0.5523 and 0.6118 V at tt, ss and ff (the loop's hold in each case, the gain halves 16, 18 and 10 mV higher), 140, 130 and 149 mV above the top preset levels (model bench of the clean-clone CI run of 5453e07, schematic regulator with the fitted ring load). The lock points keep 20 mV under it, so the window's top at 0.46 V now bounds them at every corner.

Regulator sensing vreg, judged on the loop
------------------------------------------

The regulator sensing vreg had been set aside because the benches' tap snapshot made its pass gate recover for 4 to 5 ns. It was built again and judged on the model and spacing benches, with every ring bench started from one tap pair (``.ic v(p1)=0.28 v(n1)=0`` in bench/ring_path.spi, bench/spacing/spacing.sp, bench/loop/whole.sp, sagtic/repeats.py and the noise bench's ring path), and then a regulator that senses a mix of the replica output and vreg. None of them was kept, and the design stays as in the clean-clone CI run of 6248600. Every figure below is from ``signoff sim signoff/sagtic.toml BENCH --corner C`` on a trial branch (schematic), with other runs sharing the machine, so the CPU figures are high by up to a third.

Sensing vreg alone (one 256-fin amplifier with inm on vreg, replica and its load removed, 8 pF compensation). The tracking limit rose to 0.570, 0.544 and 0.599 V at tt, ss and ff, and the model bench's band choice, bandwidth and peaking stayed as before. Three things stopped it:

- The impulse-sensitivity check failed at tt (edge scatter 16.37 fs against 14.97 fs) and at ss (a doubled kick at 0.734 of its singles, scatter 36.8 fs against 19.76 fs); ff passed with 1.83 ps. The periods of the kicked run show, after every kick, a recovery of 50 to 300 fs in the next cycle, 10 to 30% of the step, which the replica-biased regulator's run does not show. The kick's charge moves vreg, and the loop through the ring takes about one ring period to put it back, so a kick is not a clean phase step.
- Supply jitter rose to 5.60, 9.46 and 2.89 ps (from 2.73, 5.09 and 1.44), past the 8 ps stretch row at ss. With 5 pF compensation and 0.05 pF from vdd onto the driver sink's gate, the .ac figure at ss fell to 2.07 ps, but the sensitivity check still failed at tt (23.3 fs against 13.8 fs) and ss (0.842, 36.9 fs against 17.4 fs).
- The spacing bench's resumed runs solve the regulator at the frozen taps' draw, so vreg slewed for nanoseconds and seed 18 never converged. With the regulator's nodes resumed as well, the bench gave untuned frequencies of 2.822 to 3.616 GHz around 2.983 GHz (-5.4% to +21.2%) and spacings of 81.13 to 86.02 ps (0.98 ps rms), but took 107 runs and 940 CPU-s against 78 runs and 523 CPU-s, because each retune step now waits on the regulator's settling.

Replica with a share of vreg. The amplifier's inm was fed from vrep and vreg through two resistors, so that vreg's share holds the pass's and replica's offsets and the bend of the ring's current law against the replica load, and the replica's share keeps the loop fast. On the regulator deck with each corner's fitted load, the tracking limit by vreg's share was:

.. list-table:: Tracking limit by vreg's share at the amplifier, regulator deck (5 pF, replica load 112 fins)
   :header-rows: 1

   * - vreg's share
     - tt
     - ss
     - ff
   * - 0 (as built)
     - 0.446 V
     - 0.452 V
     - 0.453 V
   * - 0.3
     - 0.460 V
     - 0.469 V
     - 0.466 V
   * - 0.5
     - 0.473 V
     - 0.486 V
     - 0.479 V
   * - 0.7
     - 0.498 V
     - 0.512 V
     - 0.502 V

On the model bench, a share of 0.3 gave random jitter of 2.51 and 2.92 ps at tt and ss and supply jitter of 1.97 and 3.54 ps, but the check failed at ff (a doubled kick at 1.191 of its singles), and the tracking limit at ff, 0.466 V, stays short of 0.473 V. The spacing bench at tt gave untuned frequencies of 1.970 to 4.151 GHz around 2.987 GHz (-34.0% to +39.0%) in 809 CPU-s, so 0.3 of vreg leaves most of the spread. A share of 0.5 reached 0.473 and 0.485 V at tt and ss, but its check failed at ss (scatter 19.62 fs against 17.73 fs). A share of 0.4 with a 100-fin replica load reached 0.472 V at ff, 1 mV short, with 2.01 ps there.

So the share of vreg that brings the tracking limit 10 mV above the top preset level at ff is the share at which the kick's recovery spoils the impulse-sensitivity check at ss. The recovery is the ring and regulator's own response to a charge on a tap, so it belongs in the noise estimate rather than being a fault of the run: the kick method assumes a clean phase step, and a regulator that senses vreg needs a method that takes the step after the recovery (more cycles between kicks, or a kick response fitted with the regulator's time constant) and a spacing retune that waits on the regulator's settling. Neither is built, and neither is shown out of reach. The levers not yet tried are those two measurements and a faster regulator loop (a larger driver diode, so that the pass gate's pole allows less compensation). Both measurements cost CPU, which sets how they must be built, not whether the design can meet the target.

Regulator noise through the driver sink
---------------------------------------

``.noise`` of the regulator deck at the mid preset, 5 to 150 MHz, gave 201 uV rms on vreg at ss and 95 uV at tt, and the largest terms were not the regulator's own devices but the bias block's core mirror, reference and unit devices, its resistor and the regulator's bias switch. Their noise reaches vreg through the driver's 60 uA sink, whose current subtracts from the diode that the pass mirrors at 160 times, faster than the replica loop corrects it. The sink's gate is now fed through 500 kOhm with 2 pF to ground (a corner near 160 kHz), and the amplifier's tail keeps the unfiltered bias, whose noise the pair rejects as common mode. vreg noise fell to 62.6 uV at ss, 44.5 uV at tt and 37.4 uV at ff, now set by the driver and the amplifier, and vdd to vreg at 10 MHz reads -58.7, -46.1 and -55.0 dB against -51.0, -41.5 and -64.1 dB. The sink's bias takes about 1 us to come up at enable, which only moves the amplifier's operating point while it does.

The model bench then read more supply jitter, 6.61 against 4.03 ps at ss. The unit current is 0.3 vdd / rb, so the unfiltered sink had followed vdd and cancelled part of the pass device's own ripple at 10 MHz. 0.2 pF from vdd onto the filtered sink gate restores that path at 10 MHz without the bias block's noise: on the model bench's regulator deck at ss, N = 14 (vctrl 0.396 V), vdd to vreg reads 0.0079 against 0.0105 filtered alone and 0.0072 unfiltered, and 0.1, 0.15, 0.25, 0.3 and 0.5 pF gave 0.0083, 0.0079, 0.0083, 0.0091 and 0.0134. Supply jitter came to 2.73, 5.09 and 1.44 ps at tt, ss and ff (model bench on commit 020c00d), against 1.37, 4.03 and 1.30 ps before the filter, inside the 8 ps stretch row.

The regulator cell bench (``python3 -m sagtic.spice bench/cells/regulator.sp --corner C``, schematic, band 3 ring, on commit 020c00d) was run on this regulator at tt, ss and ff. vdd to vreg at 10 MHz with the running ring reads -49.0, -49.6 and -43.0 dB at vctrl 0.28, 0.40 and 0.46 V at tt, -38.6, -44.9 and -35.7 dB at ss and -52.2, -53.2 and -45.1 dB at ff, so the top of the window at ss misses the -38 dB block target by 2.3 dB. vreg follows vctrl within 5 mV up to 0.56 V at tt and 0.530 V at ss with that ring, where the model bench's fit, with the heavier lock band as a static load, reads 0.446 and 0.452 V. Output noise is 3.0 to 3.3 nV/Hz^0.5 at 10 MHz at tt and 4.5 to 4.7 at ss. At ss and 125 C the disabled regulator still passes 169 uA and leaves vreg at 43.8 mV. At ff the bench stopped at the operating point of its last run, the vctrl staircase, after its rejection runs, so ff has no tracking-limit figure from it. Each corner took about 21 minutes of one core.

Noise by lever
--------------

``python3 -m sagtic.levers FOLDER`` takes the fit and the measured noise sources of a model bench run folder and gives random jitter by source at the worst lock point and icode, for the design as built and for each lever applied to those sources: R1 divided by k with C1, C2 and every pump current times k (the R1 density falls as 1/k, the pump's and bias block's current densities rise as k), the vreg noise halved, and the ring's current and tap load doubled at the same frequency (its phase noise 3 dB lower). Every row but the first is therefore an estimate scaled from the first one's sources, not a new simulation. The table is from the ss folder of ``signoff sim`` of the model bench on commit 020c00d (ps rms, model estimate).

.. list-table:: Random jitter by lever at the worst lock point of ss (N = 10, band 1, icode 5)
   :header-rows: 1

   * - Lever
     - Total
     - Ring
     - Regulator
     - R1
     - Pump
     - Logic and buffers
   * - As built (R1 1.25 kOhm, sink filter)
     - 2.84
     - 0.75
     - 2.10
     - 1.71
     - 0.40
     - 0.10
   * - R1 halved again, C1, C2 and pump doubled
     - 2.56
     - 0.75
     - 2.10
     - 1.21
     - 0.28
     - 0.10
   * - R1 quartered, C1, C2 and pump times 4
     - 2.40
     - 0.75
     - 2.10
     - 0.86
     - 0.20
     - 0.10
   * - Regulator noise halved
     - 2.18
     - 0.75
     - 1.05
     - 1.71
     - 0.40
     - 0.10
   * - Ring current and tap load doubled
     - 2.79
     - 0.53
     - 2.10
     - 1.71
     - 0.40
     - 0.10

The design reached that first row in two measured steps from the landed one (3.99 ps at ss, N = 12, band 0: ring 1.44, regulator 2.77, R1 2.44, pump 0.44 ps, common-period fit). The driver sink's filter and R1 halved with C1 (100 pF), C2 (3 pF) and every pump slice placed twice gave 3.01 ps on the common-period fit (ring 1.29, regulator 2.06, R1 1.73, pump 0.40 ps), and the twin-run sensitivity then gave 2.84 ps. The pump's code step stays 10% at its lowest code, and the preset switches and the bias buffer's output were doubled for the doubled capacitors. With the ring's share down to 0.75 ps, more ring current buys 0.05 ps for about 2.4 mW at tt, so the ring keeps its current. The regulator is now the largest term. A larger replica fraction and a regulator whose vreg follows vctrl with a gain below one were not simulated. Random jitter at the worst lock point is 2.46, 2.84 and 1.99 ps at tt, ss and ff, inside the 3 ps stretch row with 29% margin on the 4 ps row at ss.

Tuning windows
--------------

The tuning deck ran every band for 14 ns. Each run now stops after seven periods of the slowest frequency that its band reaches at that end of the window at any corner and temperature, and reads the frequency over periods 3 to 6, which cuts the simulated time from 224 to 92 ns. At ss the figures agree with the longer runs within 0.5%.

Those fixed stops run the ring for 12 to 14 periods at tt and ff. Each band after the first now stops after eight periods of 0.8 of the frequency that the band before it reached (each band runs 11 to 26% slower than the one before, the widest step being band 6 to 7 at ss and -40 C), capped at the fixed stop, and a run that gave fewer than seven rising edges reruns at the fixed stop. The frequencies are read over the same periods, so they equal the fixed-stop figures to the last printed digit. A larger step was tried first: 5 ps ran at tt and 125 C (0.4% off the 2.5 ps figures at 6 GHz), but stopped with a time step too small in most runs at ff, so the deck keeps 2.5 ps.

Pump range
----------

At ff the ring gain asked for less current than the pump's lowest code gave (20 uA), so the pump moved to 1.25 uA x (10 + icode). The least significant bit is a slice with one fin in every device, at the same current per fin as the other slices and the replica, so its switch drops and mirror drain voltages match theirs. A 2:1 mirror inside the pump would have added a second stage's offset and output conductance to every code. The base is a four-unit and a one-unit slice (12.5 uA), bits 1 to 3 are the one-, two- and four-unit slices and bit 4 a single eight-unit slice. The cell bench's operating point failed at ss and -40 C with code 14 and dn on, and a 1 TOhm shunt on every node of the bench fixed it without changing any current in its first five digits. Over the corners and both temperature ends the largest code step is 10.0% and the worst up/down mismatch 1.69% (ss, 125 C, code 0 at vctrl 0.46 V, from leakage of the disabled slices).

The filter change that halved R1 then placed every slice twice, 2.5 uA x (10 + icode), and kept the gain target per unit, so the codes stayed where they were. With the ring's gain at lock of 10 to 21 GHz/V, calibration's unclamped code was -0.31 and -0.19 at ff for N = 10 and 14 (the clamp at 0 then set the current, not calibration), 1.4 to 1.7 at tt and 6 to 9 at ss, and codes 13 to 31 were never used. The pump is now single slices again with a base of one 16-unit slice, 1.25 uA x (16 + icode), 20 to 58.75 uA, and the model, the logic's reference and the RTL's code arithmetic take the offset of 16 from one constant (CODE_OFFSET, written into rtl/sagtic_table_pkg.sv by rtl/make_table.py). The step at the lowest code that calibration returns is 1/19 of the current, 5.3%.

The codes that calibration can return (the model bench's icodes, over the count errors that the logic allows) are 6 to 8 at tt, 15 to 17 at ss for N = 10 and 12 and 19 to 29 for N = 14, and 3 to 6 at ff (model bench of the clean-clone CI run of 23800bf, model fitted to schematic block runs). Each set keeps two codes or more from both ends of 0 to 31. The sets only cover the three corners at their own temperatures; from the ring gain's rise of 1.61 to 1.64 times from 125 C to -40 C, ff at 125 C asks for about 1.6 times its current (codes 14 to 19), ss at -40 C about 0.6 times (codes 3 to 12) and tt at -40 C about 0.83 times (codes 2 to 4), so tt and ss at -40 C come close to the bottom. These are estimates: the model bench has no case at the other temperature end yet. The logic bench's steep case scales every band's slope about the typical lock point so that the gain target asks for code 2, and calibration returns code 2 there with Icp x slope 1.3% off target (logic bench, ``signoff sim signoff/sagtic.toml logic`` on 23800bf). On the finer step the neighbour case lands 4.6% off target, where it was +23.0% on 2.5 uA steps and listed as a miss, so it is no longer listed.

Release level after calibration
-------------------------------

Cold start at ss, N = 14 took 4.858 us against the 5 us row (clean-clone CI run of 23800bf). The loop closes 3.81 us after reset, and the phase error then decays by about 1.9 times every 100 ns, the tail of the filter's zero (R1 C1 = 125 ns), from 1.54 ns at release, because the mid preset level left the kept band counting 55 of 64, 14% slow, and C1 had to move about 45 mV. The sequencer now releases the loop from the preset level whose count of the kept band lay nearest its target (64 at mid, the 128-cycle gain gate at low and high, the mid distance doubled to the same scale), read from the counts that calibration already holds. At ss, N = 14 that is the high level (138 of 128), and cold start fell to 4.778 us; N = 10 (4.610 us) and N = 12 keep the mid level, and tt and ff are unchanged at 4.058 and 3.854 us (``signoff sim signoff/sagtic.toml model`` at each corner, model with the logic). The logic bench reports no failure and the same lock times at tt, and the flow closes with 0.620 ns of setup slack. The cold-start row is met, but the 4.5 us aimed for at every corner and N is not: calibration itself, 3.8 us, is the larger part, and its shorter search counts are not built.

Band search on coarse counts
----------------------------

After the release-level change, cold start at ss, N = 14 still took 4.778 us against the 4.5 us aimed for at every corner and N. Every search count took 71 reference cycles with its lead and read-out, and at ss all three binary steps read slow, so band 0 took a fourth count and the loop was released at 3.814 us against 3.530 us at tt and ff. The first two binary steps now count 16 reference cycles (COARSE_GATE in the sequencer, COARSE_CYCLES in the model) and read a count of 16 or more as too fast. A count reads up to one edge low, and a threshold of 17 would move the boundary 6% above the target. The third step keeps its 64 cycles. Its band always belongs to the final pair, so its count serves the pair, and the other band of the pair is counted in full next. The pair is then decided on two full counts exactly as before. The search takes 188 reference cycles with a slower neighbour and 117 when it ends on band 7, against 213 and 284. A coarse step and a full count can only read a band differently when it counts 63 or 64 of 64, and such a band enters the final pair either way, where the full comparison keeps it while the band step exceeds about 3% (the fits' steps at vpre mid are 10% to 24%). The logic's reference follows both readings of a coarse count whose range spans the threshold. Band, code and counts are the same as before in every cold start, and the worst cold start is 4.390 us at ss, N = 14 (model bench of the clean-clone CI run of 5453e07, model with the logic: 3.958, 4.390 and 3.738 us at tt, ss and ff). The logic bench passes every case and the band-search fault patch now inverts both comparisons of the search. Two further levers were not tried: computing the pump code while vpre settles (about 18 cycles) and 8-cycle coarse steps.

Faster neighbour of a refused band
----------------------------------

Calibration refuses a band that counts 128 or fewer at vpre high, because its lock point lies at or above the top of the ladder. The faster neighbour was counted in its place only when the search had kept the slower band of its final pair, so it had counted that neighbour already. On the seeds' own counts at ss, seeds 14 and 30 at N = 10 ended on band 4 as the final code, which counts 126 and 127 of 128 at vpre high, and band 3, about 10% faster, was never tried. The sequencer now counts the band below any refused band other than band 0 at vpre high and keeps it when it counts more than 128. When the search did not count that band over 64 cycles, it is counted at vpre in a new state (GAIN_MID, 64 cycles of lead after the step down from vpre high), so that the mid count of the pump code always belongs to the kept band. A neighbour the search counted keeps the search's count, so that path is unchanged in band and counts. A band forced through the override register is never replaced. The hand-over adds 195 reference cycles, and 131 more for the mid count, so a part that needs it takes about 0.8 to 1.3 us longer to start. The model's calibration_band and the logic's references follow the same rule. The logic bench's flat case holds band 4 flat just above the target, so the search keeps it and refuses it at 128 of 128, and band 3 serves with icode 6, 1.2% off the gain target. Every other case is unchanged, the band-search fault gives 100 failures, and the flow closes with 0.621 ns of setup and 0.019 ns of hold slack (4,741 cells).

The other end of the ladder is checked in the same way. A kept band that counts more than 128 at vpre low runs faster than the target there, so its lock point lies under the ladder and the pump code comes from an extrapolated gain. At ff and -40 C one seed kept band 7 at N = 10 with 152 counts at vpre low and 241 at vpre high, and the loop was released toward about 0.27 V, under the window of 0.28 to 0.46 V, where no bench judges bandwidth, pump matching or regulator rejection. The sequencer now goes from GAIN_LOW to REFUSED when the low count exceeds 128, and the time-out raises the failure flag as at the top. The slower neighbour is not tried, because a band below 7 is only kept over it when its count at vpre mid lies nearer 64, and with band gains equal or in proportion to frequency a ladder that cannot bring the kept band down to the target cannot bring the neighbour up to it at vpre high either. A further 128-cycle gate (about 0.5 us of cold start) would therefore end in the same refusal. The check adds no gate and applies only with the gain measurement on, since the table path (gain measurement off or icode override) takes no low count. The model's calibration_band raises the same refusal with the band and its count, and the spacing bench's seed calibration reports the model's reason in place of its own check.

The logic bench's floor case scales the ring so that band 7 locks 10 mV under vpre low (0.291 V, inside the window). Before the change it counted 140 at vpre low and locked at 4.47 us with icode 0. It now ends in REFUSED without releasing the loop, and the references predict the refusal from the range of the low count. The fast case, whose band 7 runs at 1.5 times the target at vpre low, was released and timed out, and it now takes the same refusal. Every case passes in Icarus and Verilator with unchanged lock times (logic bench on 96e44f1). The flow closes with 0.617 ns of setup and 0.022 ns of hold slack and no violation (4,813 cells, 564.2 um2).

Calibration on each seed's own counts
-------------------------------------

The spacing bench retunes every seed in the band that the part without offsets keeps. With ``--calibrate`` it first runs calibration on each seed's own counts: the band search reads short runs at vpre mid, each resumed from the settled run without offsets, and the band it ends on and its faster neighbour are then run at vpre low and high (the deck selects the preset level, so the seed's own bias sets each level). The counts go through the model's own search, band refusal and pump code, so they follow the logic. A seed cannot calibrate at an N when the refusal leaves no band, or when its kept band counts more than 128 at vpre low as well, so that its lock point lies under the ladder. Each seed is then retuned at N = 12 in the band it keeps, starting from vpre mid, and a retune that leaves the window of 0.28 to 0.46 V stops the bench with its reason. ``make seed-calibration`` runs the three corners. It took 1,560 to 3,900 CPU-s a corner on a shared machine, against 650 for the bench in CI, so it is not part of CI, and the row for the seeds that cannot calibrate is not in the configuration yet.

.. list-table:: Calibration on each seed's own counts, spacing bench with --calibrate (schematic bias, regulator, ring and buffers)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Seeds that keep another band than the part without offsets, N = 10, 12, 14
     - 26, 21, 22
     - 21, 8, 3
     - 14, 24, 26
   * - Seeds that find no lock point, N = 10, 12, 14
     - 0, 0, 0
     - 0, 0, 12
     - 4, 0, 0
   * - Seeds that cannot calibrate at some N
     - 0
     - 12
     - 4
   * - Pump codes over every seed and N
     - 0 to 31
     - 10 to 31
     - 0 to 14
   * - Spacing in the band kept at N = 12, least and greatest (ps)
     - 80.582, 86.770
     - 80.654, 85.898
     - 80.199, 86.817
   * - CPU (s)
     - 2,701
     - 1,562
     - 3,916

At tt the search of three 64-cycle steps and the one with coarse first steps give the same bands and counts for every seed. At ss twelve seeds find no band for N = 14: band 0 counts 113 to 127 of 128 at vpre high, so 3.5 GHz lies above the ladder at 125 C for every seed slower than the part without offsets, whose own lock point is already 47.5 mV above vpre mid there. Seeds 14 and 30 failed at N = 10 on the first run at ss, because the search ends on band 4, which counts 126 and 127 at vpre high, and the refusal only turned to the faster neighbour when the search kept the slower one (see above). With the hand-over both keep band 3 with code 31. At ff four seeds (14, 15, 22 and 30) find no lock point for N = 10: even band 7 counts 135 to 152 of 128 at vpre low at -40 C, so 2.5 GHz lies under the ladder for the fastest seeds. The spacing rows are met in the bands that the seeds keep. The misses sit at the two ends of the ladder, not in the band plan's overlap. The slowest seed at ss (seed 19, 113 of 128 at vpre high in band 0) needs about 36 mV more above vpre high at the slope of band 0 there, and the fastest at ff (seed 14, 152 of 128 at vpre low in band 7, 241 at vpre high) needs 38 mV under vpre low. A ladder of about 0.11 V either side of the mid preset, against 0.07 V, would reach both, with the regulator tracking to 0.55 V at ss, but it stretches the span over which calibration takes the ring gain and puts ff's low level near 0.27 V, under today's window. That change was not tried. The pump codes show the other side of the free-running spread. At tt the codes that calibration asks for before the clamp run from -1.0 to 35.8, since a seed that sits in a slow band at low vreg has less than half the gain of one in a fast band, so the pump's range of 20 to 58.75 uA (2.9 to 1) does not cover every seed. The spacing bench in CI still retunes every seed in the band of the part without offsets. The table above is from the first form of the bench, whose reads in bands other than the root's were not settled. The figures under "Calibration reads in every band" replace it.

Calibration reads in every band
-------------------------------

The first form of seed calibration read every band and level from a 1.5 ns run resumed from the settled run without offsets, which sits in the band of its own lock at vpre mid, and took the frequency from the last two periods. Reads in that band held within 0.2% of full runs. Reads in another band did not, because the band's capacitors and vreg start from the other band's state, and at ss band 4 read 22 to 24% fast. Each band and level is now read from a run that settled there. The first read in a band and level runs the part without offsets there as a full run from the snapshot of the taps (12 ns of settle), and every seed's read resumes from it. The root serves its own band at vpre mid. A short run resumed from a run in another band or level is refused with its reason, and a unit test covers that case.

A read resumed from the settled run of its own band still starts with the part's own vreg, not the seed's. The first pass, with 1.5 ns reads, stopped at tt and -40 C on seed 1, band 3 at vpre low, where the read gave 2.0751 GHz and a full run resumed from it 2.1105 GHz (-1.67%). Its waveform shows the first period at 489.5 ps and the second at 474.3 ps while vreg rose from 0.325 to 0.357 V, and the full run's ten periods all lie within 0.1 ps of 473.8 ps. A read is therefore 2.5 ns long and times the last two periods that begin after 1 ns, and it runs again at twice and four times that length when too few edges come. Every eighth seed (1, 9, 17 and 25) has each of its reads compared with a full run resumed from it (2 ns of settle and nine periods), and a difference over 1% stops the bench with both figures. A full run far from 3.0 GHz, such as an anchor at a ladder end, can hold too few periods after its settle (seed 1, band 2 at vpre low at ss and -40 C gave seven rising edges of eight), so it also runs again at two and four times its measured time.

The spacing bench in CI takes the same anchor when a seed's retune moves it to the neighbouring band. At ss, where seeds 14 and 15 move to band 1, ``signoff sim signoff/sagtic.toml spacing --corner ss`` gave 80.445 and 85.898 ps with 0.978 ps rms, as before, with one more full run (836.9 CPU-s with other runs sharing the machine).

``--temp`` runs the bench at another temperature, and ``make seed-calibration`` runs each corner at -40 C and 125 C.

.. list-table:: Calibration on each seed's own counts at both temperature ends, 32 seeds, spacing bench with --calibrate --temp (schematic bias, regulator, ring and buffers)
   :header-rows: 1

   * - Figure
     - tt, -40 C
     - tt, 125 C
     - ss, -40 C
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
   * - Codes of the part without offsets, N = 10, 12, 14
     - 2, 3, 3
     - 20, 15, 15
     - 0, 3, 6
     - 17, 16, 20
     - 3, 5, 4
     - 16, 19, 17
   * - Seeds that cannot calibrate, and at which N
     - 0
     - 0
     - 13 (13 at N = 14, 4 of them also at N = 12)
     - 12 (N = 14)
     - 4 (N = 10)
     - 4 (N = 10)
   * - Pump codes over every seed and N
     - 0 to 20
     - 9 to 31
     - 0 to 15
     - 10 to 31
     - 0 to 14
     - 9 to 31
   * - Seeds that keep another band than the part without offsets, N = 10, 12, 14
     - 27, 23, 22
     - 24, 20, 17
     - 13, 8, 4
     - 21, 8, 3
     - 14, 24, 26
     - 9, 23, 25
   * - Spacing in the band kept at N = 12, least and greatest (ps)
     - 80.308, 87.379
     - 80.691, 86.353
     - 80.288, 86.583
     - 80.641, 85.898
     - 80.311, 86.823
     - 80.991, 85.658
   * - CPU (s)
     - 5,526
     - 4,566
     - 5,113
     - 4,096
     - 5,307
     - 4,446

The six runs were made at once, two ngspice runs each, on this machine (commit f5ff026), and each took 53 to 67 minutes. Every sampled read agreed with its full run within 1%, so no run stopped on the check. Every seed at tt calibrates at both ends. At ss and -40 C, 13 seeds find no band for 3.5 GHz and 4 of them none for 3.0 GHz either, because band 0 counts 100 to 127 of 128 at vpre high (seed 19 counts 117 at N = 12), and the part without offsets takes code 0 at N = 10. At ss and 125 C the same 12 seeds fail at N = 14 as in the first form, whose root-band reads held. At ff the four seeds 14, 15, 22 and 30 find no lock point for N = 10 at either end (seed 14 counts 147 at vpre low and 202 at vpre high in band 7 at 125 C). The codes of the part without offsets move from 2 to 3 at -40 C to 15 to 20 at 125 C at tt, from 0 to 6 to 16 to 20 at ss and from 3 to 5 to 16 to 19 at ff, and over the seeds the codes run 0 to 20 cold and 9 to 31 hot, so the pump's 2.9 to 1 range holds neither the drift nor the seeds. The spacing rows (78.3 to 88.3 ps) hold in the kept bands at every corner and end.

Loop gain after a temperature drift
-----------------------------------

Calibration measures the ring gain once, and the sequencer restarts only on a lost lock, so a part keeps its band and pump code while its temperature moves. ``make drift`` (python3 -m sagtic.drift) takes the band and every code that calibration returns at one temperature end and runs the loop model at the other end with that end's band curve, lock point, regulator and pump currents. The corner's own fit serves at its own end (ss at 125 C, ff at -40 C). At any other end the band search runs on ring-deck runs at vpre mid made as it asks for them, and the band it ends on at each N and its faster neighbour, with every band that calibration at the other end keeps, are run at all three levels, which is all that calibration and the loop read. The pump, timing and regulator decks run at that temperature. A unit test checks that such a fit searches and calibrates exactly as the whole fit does.

The table is from ``make drift`` on commit a56c526's design (build/drift, model fitted to schematic block runs). It gives the same figures as the earlier study that characterised every band at both ends, with 10 ring runs at tt and -40 C instead of 24. The ring, pump and regulator decks at -40 C now start from a nodeset on vctrl, vpre and the bias mirror, because from ngspice's own start their operating points did not solve at tt and ss (trouble with node vctrl, and with node en in the pump deck, where each failed code then ran for minutes).

.. list-table:: Bandwidth and peaking after a drift, every N and code, model
   :header-rows: 1

   * - Corner
     - Calibrated at -40 C, run at 125 C
     - Calibrated at 125 C, run at -40 C
   * - tt
     - 6.28 to 6.70 MHz, peaking 1.53 dB
     - 16.18 to 19.37 MHz, 0.77 dB
   * - ss
     - 5.60 to 6.49 MHz, 1.26 dB
     - 17.25 to 22.17 MHz, 0.59 dB
   * - ff
     - 6.69 to 7.12 MHz, 2.09 dB
     - 16.37 to 18.26 MHz, 1.04 dB

Every case leaves the 8 to 15 MHz rows, and ff calibrated cold and run hot peaks at 2.09 dB against 2 dB. The ring gain at the lock point of the kept band is 1.60 to 1.73 times higher at -40 C than at 125 C, and the pump current moves by under 1%, so the code of the part without offsets moves by the same factor in the same band: 3 at -40 C against 15 at 125 C at tt, N = 12, 3 against 16 at ss and 5 against 19 at ff.

A pump unit proportional to absolute temperature cancels most of the drift only if calibration learns the unit it sets. The ladder step is therefore to be made from the same unit through a resistor of the filter's kind, so that the counts measure ring gain times unit times resistance and the code sets Icp·R1·Kv whatever the temperature at calibration. With the ring gain falling as T to the power 0.92 the residual is (T/Tc) to the power 0.08, under 5% end to end. A first bias of this kind was drawn (left out of the design). Its pump unit comes from a loop that forces Vgs of eight 1-fin nmos_rvt diodes at about 20 nA a fin to that of eight 16-fin ones plus I·Rp, so the unit is VT·ln 16 / Rp. The core mirrors are eight 1-fin lines each with a 650 kOhm source resistor, a copy of one core branch is sourced into tap44 and sunk from tap30 through 452 kOhm each, and the regulator keeps its own unit that follows vdd. Its operating point did not solve at -40 C in the bias cell bench, at tt or ff, from a zero start or with a nodeset on the new loop, and the ring and pump decks at ss and -40 C needed a nodeset on the unit mirrors.

Two more cores were built outside the design, and their runs were not kept. The second solved on its own, after the start-up detector moved from ibn to the core diode, but the decks that hold it lost their operating point by chance at -40 C: the model regulator deck with every node at NaN after vctrl moved by 0.3 mV, and one of the pump deck's 65 cold points at ss. Newton's direct iteration from the zero start failed at every point of those decks, and at a failing point it left a state that gmin stepping, source stepping and the transient all inherited. With ideal sources in place of the core no point failed, so the core set the odds: its devices ran at 1 to 20 nA a fin, where 50 mV of gate voltage moves the current by a decade at -40 C. The third core dropped the source resistors and ran at four times the current, and lost far fewer points, but without degeneration its unit-to-step ratio spread several times more under the specification's offsets than the 5% that the loop can take. The core in the design (next section) therefore runs its ratio devices at 0.16 and 0.02 uA a fin and degenerates every mirror after the core.

Pump unit proportional to absolute temperature
----------------------------------------------

The bias now gives the pump its own unit (ibpump), proportional to absolute temperature, while the regulator and the preset buffer keep the unit that follows vdd (ibn). A core of two 8-fin nmos_lvt diodes against eight 16-fin devices (l = 100 nm, ratio 8) forces VT·ln 8 across Rptat (24.5 kOhm). The diodes run at about 0.15 uA a fin and the ratio devices at 19 nA a fin, and no device has a source resistor of its own. The core's pmos mirror is four 2-fin l = 200 nm devices a branch, with 51 and 40 kOhm in the drains of the load and the copy, so that their drains sit near that of the diode and the ratio holds over corners. A start-up device pulls the pmos gate down while a detector on the core diode sees no current, and a running core holds the detector's node within 15 mV of ground, so the start-up device is off.

Every mirror after the core is a cell of one 1-fin l = 40 nm slvt device with 100 kOhm of source resistor, a quarter unit each. The drop of 62 mV at 25 C cuts the offset gain of the bare device to about a third and leaves the step source cells saturated at the high tap at ss and 125 C. An nmos reference drives 16 feed cells into a 16-cell pmos reference. From it 16 cells feed eight 1-fin nmos_lvt l = 40 nm diodes (ibpump, four units at the pump mirrors' current a fin) and 16 cells source four units into tap44. Sixteen nmos cells sink four units from tap30. The divider (16.5 and 18.5 kOhm) sets tap37, and the copies flow through 7.05 kOhm above and below it alone, so both steps are four units times a resistor of the filter's kind, and Icp·R1 and the steps are free of rspread. Resistors of 10 and 12 kOhm bring the feed and pump cell drains near those of the references and the source cells.

The table is from ``python3 -m sagtic.biasmatch --table`` on commit 1334863 (schematic, operating points without offsets, select code 00). The unit is the current of the pump diodes per two fins, and the ratios are the pump diodes' current over the source and sink copies.

.. list-table:: PTAT unit and preset steps, schematic
   :header-rows: 1

   * - Corner, temperature
     - Unit (uA)
     - High less mid (mV)
     - Mid less low (mV)
     - Mid (V)
     - Unit to step up
     - Unit to step down
   * - tt, -40 C
     - 1.9545
     - 54.85
     - 54.74
     - 0.3696
     - 1.0049
     - 1.0070
   * - tt, 25 C
     - 2.4915
     - 69.87
     - 69.79
     - 0.3695
     - 1.0057
     - 1.0067
   * - tt, 125 C
     - 3.3343
     - 92.95
     - 93.36
     - 0.3688
     - 1.0116
     - 1.0072
   * - ss, -40 C
     - 1.5851
     - 53.56
     - 53.67
     - 0.3508
     - 1.0014
     - 0.9994
   * - ss, 25 C
     - 2.0121
     - 68.01
     - 68.26
     - 0.3506
     - 1.0012
     - 0.9975
   * - ss, 125 C
     - 2.6490
     - 89.46
     - 90.56
     - 0.3494
     - 1.0020
     - 0.9899
   * - ff, -40 C
     - 2.5069
     - 56.11
     - 55.81
     - 0.3883
     - 1.0079
     - 1.0134
   * - ff, 25 C
     - 3.1978
     - 71.53
     - 71.20
     - 0.3883
     - 1.0085
     - 1.0132
   * - ff, 125 C
     - 4.3108
     - 95.77
     - 95.64
     - 0.3880
     - 1.0155
     - 1.0168

From -40 to 125 C the unit rises 1.706, 1.671 and 1.720 times at tt, ss and ff, and the unit-to-step ratios move by at most 1.0% over temperature at any corner. At ss and 125 C the low level is 0.259 V, below the window, because the steps grow with the unit. Every one of the nine operating points solves from ngspice's own start.

``make bias-match`` (python3 -m sagtic.biasmatch, commit 1334863, schematic) gives every device of the bias its own 10 mV-sigma DELVTRAND for seeds 1 to 32 and solves the operating point at tt and 25 C.

.. list-table:: Spread over 32 seeds, tt and 25 C, schematic
   :header-rows: 1

   * - Figure
     - Mean
     - rms spread
   * - Unit to step up
     - 1.0111
     - 3.43%
   * - Unit to step down
     - 0.9995
     - 4.17%
   * - Unit to the mean of both steps
     - 1.0049
     - 3.21%
   * - Unit
     - 2.510 uA
     - 18.4%
   * - Mid tap
     - 1.07 mV below its value without offsets
     - 3.76 mV

Both steps are within 5% rms but above 2.8%. Offsets of one group at a time show where the spread comes from. The pump cells and the source cells each give about 1.9% to the step up. The step down also takes the feed cells (2.5%), the pmos reference (2.5%) and the sink cells (2.7%), because the sink copies the nmos reference while the pump copies the pmos one. A sink that a feedback on tap37 sets equal to the source copy would give both steps the source copy alone. The ratios above take the unit as the current that the bias drives into the pump diodes. An offset-free pump mirror device on ibpump also sees the offsets of the eight diodes, and its ratio to the mean step spreads by 8.4%, because the pump mirrors run at 1.25 uA a fin (l = 40 nm), where 10 mV moves the current by about 23%. Halving that share would take 32 diodes and 40 uA, so it is left to the pump mirror's current density.

``python3 -m sagtic.biasmatch --decks -40`` (commit effd89f, schematic) runs the model ring deck (bands 2 and 6 at vpre mid), the model pump deck (65 operating points) and the model regulator deck at tt and ss at -40 C, each from ngspice's own start with the corner's header at -40 C. All eight solved, with the ring at 2.92680 and 1.71503 GHz at tt and 1.74407 and 1.00130 GHz at ss, all 65 pump points and all 13 regulator figures finite.

The bias holds 186 devices against 65 before, most of them the 16-cell banks, so every deck that holds it as transistors runs longer (the first 60 ns of the bias cell bench's transient took 117 s against 57 s at tt, run side by side), and a mismatch deck that holds the bias draws its offsets for the other blocks from later places in the seed's sequence. The drift cases of the model bench and the per-seed calibration have not yet run on this bias.

The bias cell bench prints the new unit and the steps as ptat_unit_ua, step_up_mv, step_down_mv, unit_step_up_ratio and unit_step_down_ratio, and its Icp·R1 figures now come from a pump stand-in on ibpump. The table gives ``python3 -m sagtic.spice bench/cells/bias.sp --corner tt`` on commit 1334863 (schematic) beside the block table's figures for the bias that follows vdd.

.. list-table:: Bias cell bench at tt and 25 C, schematic
   :header-rows: 1

   * - Figure
     - Bias that follows vdd
     - PTAT bias
   * - unit_ua (ibn)
     - 2.492
     - 2.4908
   * - ptat_unit_ua
     - none
     - 2.4915
   * - step_up_mv, step_down_mv
     - 70.0, 70.0 (from the vpre levels)
     - 69.87, 69.79
   * - unit_step_up_ratio, unit_step_down_ratio
     - none
     - 1.0057, 1.0067
   * - vpre_v01, vpre_v00, vpre_v10 (V)
     - 0.4402, 0.3702, 0.3002
     - 0.4416, 0.3713, 0.3013
   * - power_mw
     - 0.0589
     - 0.0988
   * - off_current_na
     - 19.77
     - 70.97
   * - vpre_settle_us, preset_settle_us
     - 0.0956, 0.3912
     - 0.0747, 0.3884
   * - step_up_settle_us, step_down_settle_us
     - 0.2716, 0.3493
     - 0.2698, 0.3510
   * - icp_r1_spread_pct
     - not in the block table
     - 0.071

The off current rises with the leakage of the larger banks and the 128-fin ladder switch. The bench took 47 minutes at tt on the shared machine, and its runs at the other corners and temperatures have not finished.

Model fit
---------

The model is fitted at each corner from five decks in bench/model. The ring runs through bias, preset filter, regulator and buffers at the three preset levels, so each band curve holds the regulator's offset and DC gain, and these are exactly the levels that calibration counts at. A ring run stops after 12 rising edges and reads the frequency from edge 5, which agrees with a 16 ns run within 0.085%. The regulator's pole is taken with a static load fitted to the ring current and no ring capacitance. At ss and ff the preset levels do not span the whole window, so the ends of the band curves there are extrapolated. The ring deck is most of the characterisation's CPU (486 to 644 s of 650 to 782 s a corner, with the machine shared).

Noise estimate
--------------

Ring phase noise is estimated by the impulse-sensitivity method. Forty 2 fC kicks on p1 through one cycle give the impulse sensitivity function, and eight doubled kicks test that the ring stays linear (below). ``.noise`` of the tap's devices at 24 phases of the cycle gives their white and flicker current noise, combined by the Hajimiri-Lee formula over the eight taps. Regulator noise is a separate source (vreg noise times the ring gain). The regulator's rejection is taken from an ``.ac`` whose static ring load is set to the vreg that the running ring gives, because with a plain static load the ``.ac`` read 4.6 times lower rejection than a transient with 10 mVpp of ripple at tt. With the corrected load it agrees with that transient within 14% and reads low.

Each kick's step is taken against a twin run, the same deck without the kick source, which runs at the same time as a second ngspice process of one thread. Rising p1 edges of the two runs are matched by index, and a kick's step is the change across it of the mean edge difference, without the edges in the recovery window after each kick. The slow settling of bias, regulator and ring cancels in the difference. The former fit with one common period read it as steps: in the twin run at ss, N = 12, band 0, the period shortens by 0.25 ps over the 44 ns after the first kick while vreg rises by 0.23 mV.

Eight of the forty single kicks are followed three periods later by a kick of twice the charge. Each doubled kick is compared with the single kicks' sensitivity per coulomb interpolated round the cycle at the doubled kick's own phase, because the ring runs up to a few tenths of a percent off its fitted period, so a doubled kick lands a few ps away from its single, which on a steep part of the sensitivity moved the ratio by 26% at ff. The noise run stops with its reason when a doubled kick is more than 15% from that interpolated sensitivity, judged where the interpolated single step is at least half the rms single step (at least two judged), or when the edge scatter exceeds a tenth of the smallest judged single step. A first version judged four doubled kicks at quarters of the cycle against the single just before each, and failed at ss (one pair judged) and at ff (1.262) for those reasons alone.

The table gives each corner's lock points in ``signoff sim signoff/sagtic.toml model`` on commit 020c00d (schematic), with the ISF rms of the common-period fit of the same kicked run beside it. The free-running ring jitter, 10 kHz to 125 MHz, is an estimate.

.. list-table::
   :header-rows: 1

   * - Lock point
     - Judged ratios
     - Scatter against threshold (fs)
     - ISF rms, twin (common-period fit), 1e12 rad/C
     - Free-running ring jitter (ps)
   * - tt, N = 10, band 3
     - 0.986 to 1.017, six judged
     - 1.4 against 14.4
     - 2.04 (2.03)
     - 35.1
   * - tt, N = 12, band 2
     - 0.989 to 1.019, four judged
     - 2.4 against 15.3
     - 2.36 (2.49)
     - 35.1
   * - tt, N = 14, band 1
     - 0.989 to 1.008, five judged
     - 3.5 against 21.9
     - 2.78 (2.92)
     - 35.3
   * - ss, N = 12, band 0
     - 0.974 to 1.018, four judged
     - 2.9 against 20.7
     - 2.97 (4.94)
     - 37.4
   * - ss, N = 10, band 1
     - 0.996 to 1.008, five judged
     - 1.8 against 18.0
     - 2.48 (3.57)
     - 38.1
   * - ff, N = 12, band 5
     - 0.978 to 1.117, five judged
     - 4.3 against 5.2
     - 1.44 (1.43)
     - 23.6
   * - ff, N = 10, band 7
     - 0.957 to 1.032, five judged
     - 3.2 against 12.3
     - 1.43 (1.44)
     - 29.8
   * - ff, N = 14, band 4
     - 0.976 to 1.008, five judged
     - 5.1 against 13.7
     - 1.97 (1.95)
     - 29.9
   * - ff, N = 12, band 6
     - 0.966 to 1.084, five judged
     - 3.3 against 9.0
     - 1.49 (1.49)
     - 29.4

At tt and ff the two methods agree within 6%, and at ss the common-period fit read the settling drift as sensitivity, 40 to 66% high. The ring's share of random jitter at ss falls from 1.29 to 0.75 ps with the twin method. The scatter at ff, N = 12, band 5 is 82% of its threshold, the closest of any lock point. The twin doubles the transient's CPU but not its wall time: each run of the pair took 103 to 144 CPU-s, and cpu_s_random_jitter was 749, 510 and 993 CPU-s at tt, ss and ff.

The kicks were first spaced two predicted periods apart, and the edges within one period after each kick are left out while the ring's amplitude recovers, which leaves about one clean edge a stretch. In the wire-load study the model bench at ss with doubled loads stopped there, because its ring ran a little slower than its fit and one stretch kept no clean edge. The kicks are now three periods apart. At wscale = 1 the estimate moved from 2.23, 3.52 and 2.30 ps to 2.23, 3.52 and 2.32 ps at tt, ss and ff (``signoff sim`` of model), and the ss run at doubled loads completes.

Supply jitter is taken at the lock point of each N and at the highest lock vctrl, four cases a corner, and each case reran the divider's and the PFD's supply runs (about 118 CPU-s together at tt), although neither depends on band or vctrl. They now run once a corner and serve all four cases.

Logic and its models
--------------------

The counter on div is Gray-coded and synchronised into the reference domain, and its gates are timed by the reference clock alone, so a missing div counts zero. A version with a div-clocked reset synchroniser swallowed the first two edges of the first gate, and the div-side counter now leaves reset while rstb still holds div. The real-number models advance the filter and regulator in closed form between events and integrate the ring phase exactly over that trajectory.

On the typical fit of the half-width-keeper ring, the logic bench's fast case, a ring scaled by 3, locked in band 7, because the bands now span 2.8 to 1 at the mid preset. The case is now scaled so that band 7 runs 1.5 times the target at vpre low, whatever the fit. With the 1/16 replica the regulator stopped tracking 1 mV below vpre high at tt, and the real-number regulator model, which clamps there, gave a high count one below the references, so the replica was resized (Spacing by sensitivity).

Several simulator differences were met on the way. In Verilator, ``$realtime * k`` inside an expression is rounded to the time unit, so it is copied into a real first. A comment starting with the simulator's own name is read as a pragma. Several delayed non-blocking writes to one variable in one time step keep only the last, so edges are scheduled from one process with fork, join_any and disable fork, which both simulators run. In Icarus, ``$realtime`` inside a package function has no time unit, and string locals of automatic functions fail.

Ten transistor cycles at ff
---------------------------

At ff the ten-cycle run of the whole transistor loop stopped 24 ns in with a time step too small at the reference driver's input, with KLU and with the default solver, and gear integration stopped at 5 ns. A 2 ps largest step runs through with either solver (every divider interval holds 12 ring cycles, and the error falls from 177 ps to -7.6 ps over the ten cycles), so the run uses 2 ps and falls back to 2.5 ps. The settling run's 5 ps step likewise stops at a divider edge at tt and ff, and falls back to 2.5 ps. Neither fallback prints the solver's message, because the sign-off reads such words in a command's output as a failed run.

Band-weight fault
-----------------

The planted fault that swaps the bit 1 and bit 2 band capacitors (288 fF and 144 fF) makes band 4 faster than band 3, but the ring tunes over about twice its band step, so every adjacent pair still overlapped by 51% or more and the tuning rows passed. The overlap figure took the two bands of a pair as they came, whichever ran faster. The band search halves the code range on each count, so it relies on each band running slower than the one before at both ends of the window, and a target between two bands out of order can send it to the wrong half. The tuning figure now counts a pair out of that order as minus the share of the wider band by which the slower code runs above; on the fault run's own logs of the earlier clean-clone run this gives -31.6% at ff and 125 C, -15.9% at ff and -40 C and -10.3% at tt and 125 C, and the unpatched figures are unchanged, so the fault is caught.

Reference spur
--------------

The spur bench first started its reference source at 3 ns, so the 20 ps ramp crossed vdd/2 10 ps after the divider stand-in, and the loop began with a 10 ps phase step. That step excited the 125 ns tail of R1 and C1, and at tt the 250 MHz ripple on vreg still fell by 1.7 dB between the last two 8-cycle windows of a 50-cycle run. The source now starts 10 ps early. The phase error then comes within 0.1 ps of its final value by cycle 14 at every corner, and the bench runs 22 cycles. At -40 C the leakage is small enough that the tail's own charge still sets most of the ripple, so the ff figure reads about 9 dB above that of a 50-cycle run (-100.4 dBc). At ff the kit's devices stop converging at the first PFD edge with 5 ps and 4 ps steps, and KLU's operating point fails, so the ff run uses 2.5 ps on the default solver and takes 14 CPU-minutes against 8 to 9 at tt and ss. The ripple on vreg is larger than that on vctrl at tt and ss (4.3 against 0.8 uV at ss), so part of it reaches the ring supply by a path other than the regulator's input.

Open items at release
---------------------

Every binding row is met on the current design in the runs named above, and the stretch rows are met at every corner in the clean-clone CI run of 23800bf. The open items are parts and design targets rather than rows. The crossings, the block table and the wire-load study ran on older cells and must run again on the current ones. The regulator's tracking limit with the lock band's load lies short of the window's top, and under the specification's offsets the free-running ring spreads by -31% to +49% at tt, mostly from the regulator's open-loop pass and replica (regulator_replica and regulator_offset_hold); a regulator that senses vreg holds both but fails the impulse-sensitivity check and costs CI CPU that it does not have ("Regulator sensing vreg, judged on the loop"). The logic bench lists no miss since the pump's step is 1.25 uA. CI took 208 CPU-minutes in that run, inside the 215 CPU-minutes that a two-core machine allows, and no two-core run has been made.

Bench cost, tuning
------------------

Each tuning run now pauses at every crossing of vdd/2 on v(i) (``stop when`` and ``resume``) and ends at the sixth rising edge, where the stops of Tuning windows ran the ring for eight periods or more. The 2.5 ps step and the reading over rising edges 3 to 6 are kept, and the list of fixed stops only caps a run. A run that reaches its cap short of six rising edges prints its edge count in place of a frequency, and the post script fails on the missing band. The first pause waits for t > 0, because a pause at the operating point leaves time a scalar that the control loop cannot index.

Every run prints "Too many iterations without convergence" at its first pause. It is the message of the direct Newton attempt at the operating point, which dynamic gmin stepping then solves, and ngspice prints the stored message in place of "pause requested". The run goes on from the pause, and signoff does not count the line as an error. At tt the simulated time fell from 97 to 62 ns at -40 C and from 69 to 43 ns at 125 C. The table gives the CPU time of ``signoff sim signoff/sagtic.toml tuning -j 1`` over both temperatures of a corner. The runs before the change at ss and ff were not made.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (CPU-s)
     - After (CPU-s)
   * - tt
     - 344
     - 221
   * - ss
     - not run
     - 304
   * - ff
     - not run
     - 159

At tt every band frequency equals the unchanged deck's to the six printed digits. The edge times move by 1 fs at most, because the pauses change the time steps slightly. The ss and ff figures equal those of the last clean-clone run in the datasheet to its printed digits.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Slowest band at 0.28 V (GHz)
     - Fastest band at 0.46 V (GHz)
     - Least band overlap (%)
   * - tt, -40 C
     - 0.60851
     - 6.6909
     - 75.503
   * - tt, 125 C
     - 1.0686
     - 6.0092
     - 64.538
   * - ss, -40 C
     - 0.40316
     - 4.7346
     - 74.604
   * - ss, 125 C
     - 0.71429
     - 4.2360
     - 63.704
   * - ff, -40 C
     - 0.92724
     - 9.4123
     - 76.964
   * - ff, 125 C
     - 1.6132
     - 8.4860
     - 66.111

The band-weight fault (tests/faults/band_weights_swapped.patch on a copy of the tree, after ``make netlists``) still misses band_overlap at ff with the new deck, at -32.27% at -40 C and -46.38% at 125 C.

Bench cost, spur
----------------

The spur bench took its ring stand-in from the loop bench's whole fit, which also runs the pump deck and the PFD and divider timing deck, and its ring runs on bench/loop/ring_point.sp lasted at least 6 ns however fast the ring ran. The bench now has its own fit (``ring_fit`` in sagtic/spur.py). It makes the same band search, the same runs of the chosen band at the three preset levels and the same regulator run for the ceiling (vctrl_max_v), and leaves out the pump and timing decks, because neither the stand-in nor the presets read them. Its ring runs use bench/spur/ring_point.sp, the same ring path paused at each crossing of vdd/2 and ended at the eighth rising edge, with the frequency and the averages read over rising edges 4 to 8 as before. A 48 ns cap ends a ring that never gets there, and its failed measurements stop the bench.

The table gives the CPU time of ``signoff sim signoff/sagtic.toml spur -j 1``, with the bench's own cpu_s_fit in parentheses. The locked run is unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (CPU-s)
     - After (CPU-s)
   * - tt
     - 171 (104)
     - 105 (35)
   * - ss
     - 168 (98)
     - 112 (43)
   * - ff
     - 280 (105)
     - 207 (36)

Every figure that the bench prints is unchanged to its printed digits at all three corners, and the ring runs agree to six digits. The spur is -84.769 dBc at tt (band 2, icode 2), -78.979 dBc at ss (band 0, icode 6) and -84.989 dBc at ff (band 6, icode 1).

Bench cost, loop
----------------

The loop bench spent CPU on tries that stopped, on a pump deck run at every code, and on ring-path runs longer than their measurement. Four changes remove that work, and every figure that the bench prints is unchanged at tt, ss and ff.

A run that stalls in its transient, with a time step too small after the start, goes straight to the next step on KLU. The default solver never got past the point where KLU stopped, and each such try cost a run up to that point. It is still tried when KLU finds no operating point, as in the free-running probe at ff. A failed operating point also ends in a time step too small, at the initial time point, so only a stall at a later time counts.

The settling run falls back from 5 ps straight to 2.5 ps. At ss the 5 ps run goes through, while at tt and ff both 5 ps and 4 ps stop at a PFD edge, so the 4 ps tries never gave a run.

The pump is measured at the chosen code alone (bench/loop/pump.sp), in three operating points in place of 65, because no figure uses another code. The other codes hold nan. The up and down currents at the chosen code agree with those of the model deck to the printed six digits at every corner. The spur bench takes its fit from the same function, and it no longer runs the pump either, which none of its figures uses.

A ring-path run starts from nine periods plus 0.3 ns of the fastest run already made at a band no faster and a level no higher, and from 6 ns when there is none. The deck counts the rising edges before it asks meas for them and doubles a run that falls short. Before, a run that fell short stopped the bench, because the failed meas printed an error.

CPU-s are the bench's own cpu_s from ``signoff sim signoff/sagtic.toml loop -j 1`` at each corner, with the unchanged code run first on the same machine. Other benches shared the machine throughout, and the runs common to both versions took 3% less CPU at tt, 10% more at ss and 6% more at ff in the second set, which hides the ss saving.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 975.6
     - 795.4
   * - ss
     - 619.5
     - 659.9
   * - ff
     - 882.2
     - 866.2

Split by run, from the total analysis time in each ngspice log, the parts that changed fell at every corner. Tries that stopped or failed are the bench's cpu_s less the logs of the runs kept.

.. list-table::
   :header-rows: 1

   * - Part (CPU-s)
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - Tries that stopped or failed
     - 127.0
     - 5.2
     - none
     - none
     - 54.0
     - 20.8
   * - Pump
     - 19.3
     - 0.9
     - 8.6
     - 0.4
     - 15.7
     - 0.7
   * - Ring-path runs
     - 65.6
     - 49.9
     - 71.0
     - 65.6
     - 66.9
     - 57.7
   * - Runs common to both
     - 763.8
     - 739.5
     - 540.1
     - 593.4
     - 745.6
     - 787.0

Every run kept is the same deck on the same solver and step as before, and the settling, probe and ten-cycle waveforms are identical byte for byte. The printed figures are therefore equal at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - band
     - 2
     - 2
     - 0
     - 0
     - 6
     - 6
   * - icode
     - 2
     - 2
     - 6
     - 6
     - 1
     - 1
   * - vctrl_lock_v
     - 0.37010
     - 0.37010
     - 0.35320
     - 0.35320
     - 0.39541
     - 0.39541
   * - ring_gain_ghz_per_v
     - 15.7483
     - 15.7483
     - 12.1706
     - 12.1706
     - 16.4558
     - 16.4558
   * - settle_start_error_ps
     - 189.805
     - 189.805
     - 190.327
     - 190.327
     - 189.843
     - 189.843
   * - wander_ps
     - 2.7486
     - 2.7486
     - 1.5596
     - 1.5596
     - 2.3317
     - 2.3317
   * - settle_final_error_ps
     - -1.851
     - -1.851
     - -4.441
     - -4.441
     - 0.763
     - 0.763
   * - settle_model_error_pct
     - 1.618
     - 1.618
     - 1.853
     - 1.853
     - 3.319
     - 3.319
   * - transistor_start_error_ps
     - 168.790
     - 168.790
     - 162.397
     - 162.397
     - 180.802
     - 180.802
   * - transistor_end_error_ps
     - -4.130
     - -4.130
     - -13.585
     - -13.585
     - -8.238
     - -8.238
   * - transistor_vctrl_rise_mv
     - 0.2423
     - 0.2423
     - 0.2201
     - 0.2201
     - 0.3018
     - 0.3018
   * - model_error_pct
     - 1.795
     - 1.795
     - 9.673
     - 9.673
     - 0.418
     - 0.418
   * - power_mw
     - 4.7810
     - 4.7810
     - 3.5103
     - 3.5103
     - 7.5334
     - 7.5334

Bench cost, spacing
-------------------

Every run of the spacing bench after the first ones now resumes from the end of an earlier run instead of starting from the snapshot of the taps. Each run prints the voltage of every node at its last time point into state.txt, and a resumed run sets the 70 nodes of the ring and buffers as ``.ic`` and the bias and regulator nodes as ``.nodeset``. The bias and regulator are therefore solved at the run's own offsets and vctrl. Forcing their nodes as well was tried first, and the bias core's gate then drifted by 30 mV over 18 ns, which moved the seed's frequency by about 5% through its measured cycles. The ``.nodeset`` lets the operating point converge without gmin stepping, which saves about 0.8 CPU-s a run.

The run without offsets starts cold and settles for 12 ns (7 ns before), and every seed resumes from its end. A seed's first short run reads the frequency over two periods of a 1.5 ns run at the nominal vctrl, and its full run resumes from that short run at the retuned vctrl and measures after a 2 ns settle. A secant step cut to 80 mV lands on another short run rather than a full run. A resumed run that finds no operating point starts cold, as before, but no seed did so at any corner, where the charged start of "Spacing bench runs" left eight seeds cold at ff. ``SAGTIC_JOBS`` sets the number of ngspice runs at a time (3 when unset, one thread each), and ``--jobs`` overrides it.

The CPU figures below are ``cpu_s`` of ``SAGTIC_JOBS=2 signoff sim signoff/sagtic.toml spacing --corner C -j 2``, before and after the change, on this machine while other benches shared it. The clean-clone CI run, with every bench running at once, had taken 1,749, 1,658 and 2,730 CPU-s for the same bench. All three corners were run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - CPU-s
     - 740.7
     - 475.2
     - 663.0
     - 466.8
     - 1090.7
     - 509.2
   * - min_ps
     - 80.098
     - 80.101
     - 80.483
     - 80.429
     - 80.090
     - 80.086
   * - max_ps
     - 86.614
     - 86.435
     - 86.397
     - 85.931
     - 86.443
     - 86.457
   * - rms_ps
     - 1.110
     - 1.106
     - 0.985
     - 0.986
     - 1.055
     - 1.054
   * - mean_error_ps
     - 0.354
     - 0.362
     - 0.569
     - 0.192
     - 0.427
     - 0.443
   * - nominal_error_ps
     - 0.011
     - 0.003
     - 0.106
     - 0.015
     - 0.002
     - 0.001
   * - slope_ghz_per_v
     - 15.708
     - 15.817
     - 11.788
     - 12.184
     - 16.404
     - 16.500
   * - untuned_ghz_low
     - 2.0549
     - 2.0338
     - 2.2786
     - 2.2703
     - 1.9653
     - 1.9520
   * - cold_started_seeds
     - 0
     - 0
     - 0
     - 0
     - 8
     - 0

The narrowest and widest seeds are the same as before at every corner. To judge which reading is the more accurate, the seeds below were run from a cold start for 25 ns at the final vctrl of each reading, and the spacings were averaged over the windows ending in the last 10 ns, each of which lay within 0.05 ps of that mean. The table gives the largest error of the four scaled spacings of a seed against its reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seeds
     - Largest error before
     - Largest error after
   * - tt
     - 1, 6, 13, 15, 16, 26
     - 0.162 to 0.183 ps
     - 0.008 to 0.024 ps
   * - ss
     - 1, 2, 7, 16
     - 0.422 to 0.476 ps
     - 0.017 to 0.057 ps
   * - ff
     - 1, 2, 13
     - 0.026 to 0.044 ps
     - 0.005 to 0.013 ps

The charged start read the first spacing high and the third low by about the same amount at every seed, so the old runs had not settled, and the error was largest at ss. The widest spacing at ss falls from 86.397 to 85.931 ps, against a reference of 85.921 ps for seed 16 at the old vctrl and 85.913 ps at the new one. The narrowest at ss reads 80.429 ps against a reference of 80.486 ps, 0.057 ps low, where the old reading happened to lie 0.013 ps above its own reference on that spacing. The run without offsets at ss read 83.227 and 83.437 ps after the 7 ns cold settle and 83.322 and 83.350 ps after 25 ns, so nominal_error_ps falls from 0.106 to 0.015 ps. The untuned frequencies and the slope now come from resumed short runs, which read a seed within 0.05% of a 20 ns run where a cold 2.5 ns run read up to 0.8% fast.

Bench cost, flow
----------------

The flow bench runs in every sign-off, and the clock-period fault runs it a second time on the patched SDC. Three changes make both cheaper.

The floorplan was enlarged to 40% utilisation at a placement density of 0.55, and both placers pad each cell by one site, so the detailed router starts with fewer violations. Global routing already runs pin access, and the detailed router is now told to skip its own pass. The bench stops after the final report, which writes the database and the SPEF that it times, so no GDS is merged. The flow runs on two cores.

Setup repair works on the worst 5% of failing endpoints and skips the last gasp. The logic reports no setup violation at any repair step (RSZ-0098 at floorplan, clock tree and global route), so both settings leave its result alone. With the 4 ps clock of the fault, repair otherwise works through all 932 failing endpoints at global route, most of them without a change.

The pump code was rewritten as a sequential datapath. Q = D^2 + 8 C M is accumulated MSB first over the 11 bits of M, with D^2 taken over the bits of D in the same adder, while PUMP_GAIN x D is accumulated LSB first in the remainder register, where only floor(PUMP_GAIN x D / 2^10) is kept. A restoring division of A = floor(PUMP_GAIN x D / 2^15) by Q then gives a 7-bit half quotient, one bit a cycle as the remainder shifts up, and the code is (half + 1) / 2. This equals the old floor((2 PUMP_GAIN D + Q 2^16) / (Q 2^17)) for every input. A half quotient of 128 or more comes out as 127, because the partial remainder never exceeds the leading bits of A, so the saturation check of the old module is not needed. The remainder is 29 bits and Q 26 bits, where the old module carried 56-bit operands through a barrel shift. done now follows a usable start by 18 cycles instead of 8. Counts refused at once (a zero count, or c_hi not above c_lo) still answer in one cycle, and a Q of zero or less is found after eleven. The sequencer waits for done in CODE and issues no start while the datapath is busy (a restart goes through PRESET, 100 cycles), so calibration is unchanged apart from its length.

The combinational module stays in bench/logic/sagtic_pump_code_bench.sv as sagtic_pump_code_reference, and the code bench compares the two on every vector. Outputs may move only with done, and done may last one cycle.

.. list-table::
   :header-rows: 1

   * - Check of the sequential pump code
     - Vectors
     - Failures
   * - every count triple, Verilator, ``+sweep`` in two halves of c_mid (1,501 and 1,596 CPU-s)
     - 1,073,741,824
     - 0
   * - 53 directed cases (Q of 0, 1, below 0 and largest, quotients at 9 to 11, 40 to 42 and 63 to 65, saturation edge), 64 grid corners and 20,000 random triples, Icarus, counts scrambled and starts given while busy
     - 20,117
     - 0
   * - the logic bench's 3,000 code vectors against the Python reference, Icarus
     - 3,000
     - 0

The sweep is rebuilt with ``verilator --binary --timing --top-module sagtic_pump_code_bench`` on rtl/sagtic_table_pkg.sv, rtl/sagtic_pump_code.sv and the code bench, and run as ``bench +sweep +mid_from=0 +mid_to=511`` and ``+mid_from=512 +mid_to=1023``. tests/test_logic.py runs the directed cases and 2,000 random triples in Icarus.

A stand-alone synthesis of the module (Yosys synth and abc on the SS RVT Liberty) gives 1,118 cells and 123.6 um2, of which 102 are registers, against 3,222 cells and 317.7 um2 for the combinational module. In the flow's own synthesis the whole logic went from 6,039 cells and 712.3 um2 to 3,798 cells and 498.7 um2.

Every run below is ``signoff sim signoff/sagtic.toml flow -j 2``, whose bench has no corners and times its own slow and fast Liberty. CPU-s is the bench's own figure, the user and system time of all its child processes. The fault runs are on copies of the project with tests/faults/flow_clock_period.patch applied.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-s
     - Wall
     - Setup slack
     - Hold slack
     - Violations
     - Cells
     - Area
     - Die
   * - before (e137ba7, the earlier floorplan on two cores)
     - 1,015
     - 600 s
     - 0.600 ns
     - 0.021 ns
     - 0
     - 6,840
     - 751.0 um2
     - 41.7 um
   * - floorplan, padding, one pin access pass, no GDS (fb70abd)
     - 787
     - 475 s
     - 0.511 ns
     - 0.024 ns
     - 0
     - 6,888
     - 751.9 um2
     - 46.2 um
   * - after (3000575, with the sequential pump code and the bounded repair)
     - 728
     - 436 s
     - 0.618 ns
     - 0.022 ns
     - 0
     - 4,596
     - 538.5 um2
     - 39.3 um
   * - fault, before (e137ba7)
     - 1,382
     - 773 s
     - -2.928 ns
     - -0.120 ns
     - 0
     - 8,378
     - 892.0 um2
     - 41.7 um
   * - fault, sequential pump code, repair not bounded (5f70c65)
     - 867
     - 501 s
     - -1.871 ns
     - -0.139 ns
     - 0
     - 5,709
     - 645.0 um2
     - 39.3 um
   * - fault, after (3000575)
     - 693
     - 411 s
     - -1.848 ns
     - -0.098 ns
     - 0
     - 5,631
     - 623.2 um2
     - 39.3 um

The setup slack of the first and third rows is set by the div counter (binary[0] to binary[9]), and that of the second by the path from count_mid into the old division. The reference domain now has 1.881 ns of setup slack, against 0.658 ns before. The fault is caught by its negative setup slack in every run. CPU-s depends on the load of the machine: the same configuration as the second row was measured earlier at 1,693 CPU-s and its fault at 2,978, with identical cells, area and slack, and the configuration before these changes at 2,643. Detailed routing takes three quarters of the time, and its iterations vary from one netlist to the next (four for a first form of the new pump code, six for the committed one).

The logic bench (``signoff sim signoff/sagtic.toml logic``) reports 0 failures before and after, with the same two listed misses. Its cold-start lock times move from 3.994, 3.810 and 4.006 us to 4.026, 3.834 and 4.038 us for N = 10, 12 and 14, against the ten reference cycles (40 ns) that the pump code now adds. The model bench, whose cold start runs the same logic, was not run and will show a similar rise of its lock_time_us against the 5 us limit. Neither bench has process corners, and no corner of another bench was run.

Bench cost, model
-----------------

The model bench was made cheaper in three places, with every figure kept.

The ring characterisation runs as 24 ngspice runs of bench/model/ring.sp, one for each band and preset level, two at a time, and their values are gathered in ring.txt in the run folder. The single deck that it replaces stepped from band 7 down and set each stop time from a guess extrapolated from the slower bands, so bands 0 to 6 ran to rising edge 13 of i at every corner. Their runs now end there through ngspice's autostop and read the frequency over edges 5 to 13 as before. Band 7 had no slower band to guess from and ran to edges 12 to 23, and reading it over edges 5 to 13 instead moved its frequencies by up to 0.025% at ff, where it is the lock band of N = 10, and with them kv_ghz_per_v_n10 (15.2330 to 15.2392), bw_max_mhz (10.9742 to 10.9784) and rj_ps_n10_b7 (2.5392 to 2.5401). Band 7 therefore keeps its former stop times (13 periods of 0.8 GHz at vsel low, then 13 periods of 1.3 and 1.15 times the level below), its three levels running in turn beside the other points. The ring's CPU stays about the same, because most of it is simulated time that the measurement needs, but the characterisation takes about half its former wall time. The deck ends its control block with quit, because batch mode would otherwise run the ring path's own .tran again once the netlist holds a .meas.

The ripple transient pair runs with a 4 ps largest step, and both signs run again at 2.5 ps if either stops. The step used is printed with the ripple result and kept in supply.json. At tt and ss the pair runs through at 4 ps with 37.5% fewer time points. At ff the 4 ps run stops with a time step too small about 6 ns in, as 3 ps does, so the pair runs at 2.5 ps there after about 15 CPU-s per sign lost on the try. The ISF run, the snapshot and the buffer, divider and PFD supply runs keep their steps.

The logic stages' noise runs depend on neither band nor vctrl and run once a bench, not once for each lock point.

KLU was tried on one ring point and saved about 1% of its CPU, so the decks keep the default solver.

CPU seconds are the bench's own cpu_s from ``signoff sim signoff/sagtic.toml model -j 2``, and they follow the load of the shared machine by up to 40%. The runs before and the first runs after were made one after another on the shared machine at tt, ss and ff, with band 7 then read over edges 5 to 13 as well. The final code, which adds only band 7's former stop times, ran while the load average was about 12 and read 1,547, 1,380 and 1,581 CPU-s at tt, ss and ff with the same figures. The accepted time points, summed over every transient of the bench, do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU-s before
     - CPU-s after
     - Time points before
     - Time points after (final code)
   * - tt
     - 1,329
     - 1,179
     - 270,400
     - 236,655
   * - ss
     - 1,204
     - 1,087
     - 298,476
     - 263,424
   * - ff
     - 1,357
     - 1,346
     - 250,697
     - 248,899

Every figure that the final code prints (lock bands, lock vctrl, gains, icodes, bandwidth, peaking, lock times, random jitter at each lock point, supply jitter) equals the figure before at each of the three corners, except the ripple transient's own figure, which moves in its last digit at tt and ss and is not the one taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - dj_pp_ps_ripple before
     - dj_pp_ps_ripple after
     - dj_pp_ps (from the .ac)
     - rj_ps
   * - tt
     - 1.1330
     - 1.1329
     - 1.3702
     - 3.1751
   * - ss
     - 3.4155
     - 3.4154
     - 4.0287
     - 3.9884
   * - ff
     - 1.1404
     - 1.1404
     - 1.2989
     - 2.5638

The rest of the bench's CPU is simulated time that its figures depend on: the ring points, the ISF run at each lock point measured (about 100 CPU-s each at tt) and the ripple pair's 103 ns. Shorter runs or larger steps there would move the figures.

Bench cost after the temperature work
-------------------------------------

The clean-clone run of a8d2fd9 took 247 CPU-minutes against the 215 that a two-core machine allows. The benches were profiled one at a time at tt on commit 767161a, with ngspice's own analysis times, while one other run shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU-s
     - Largest parts
   * - model
     - 1,764
     - 24 ring points 436, random jitter 703 (ISF kicked run 111 to 134 and twin 108 to 128 at each of three lock points), supply jitter 552 (ripple pair 195 and 196 at 4 ps)
   * - loop
     - 1,023
     - settling run 470 at 2.5 ps, ten transistor cycles 318 at 2 ps, probe 71, ring points 88
   * - tuning
     - 248
     - 32 ring runs over both temperatures, each with an operating point of about 2.4 s in gmin stepping
   * - flow
     - 822
     - detailed routing 646 s of wall time on one core

Five ways to cut it were tried and none was kept.

- **Ring runs at 4 ps.** Band 2 at tt read 3.0151 GHz against 3.0162 at 2.5 ps and 3.0168 at 1.25 ps, in 8.1 against 14.2 CPU-s. The model bench's ring points at tt fell from 436 to 285 CPU-s, with bw_min_mhz 9.959 against 9.979, and the tuning bench at tt from 248 to 182 CPU-s. At ff the ring path then stops with a time step too small 0.7 to 1.1 ns into its run (trouble with node vctrl), in the model's ring deck, the tuning deck at -40 C and the spur bench's ring point, and the loop bench's ring point, which doubles its length until it sees eight edges, ran on without end. Gear integration runs through at ff but reads 0.25% under trap at 2.5 ps, and trap with xmu = 0.4 still stops.
- **Settling run at a larger step.** At tt a 5 ps step stops at 28.86 ns, as a falling div edge passes the PFD's clock buffers (trouble with node xbias.enb), with trap, gear, xmu = 0.45, itl4 of 50 or 100, and 1 or 5 fF on enb alike. A 4 ps step runs through in 307 against 470 CPU-s, but gives 1.80 against 2.43 ps of wander and -1.94 against -2.55 ps of final error, so the step moves the row's figure.
- **A shorter ripple pair.** Fitted over the first 40 to 75 ns of the tt pair, the ripple reads 3.51e7 to 3.55e7 Hz/V against 3.62e7 over the whole period. One sign alone, with a polynomial for the slow settling, reads 3.34e7 to 3.93e7 Hz/V, so both signs are needed.
- **The flow on one core** took 822 CPU-s, against 666 to 801 on two. The stock detailed-route arguments with the router's own pin access, or 30% utilisation at a placement density of 0.45, still spent 8.6 and 8.8 CPU-minutes in detailed routing on two cores, and both runs were stopped there.
- **A faster operating point.** A nodeset on the 47 bias, regulator and filter nets at their solved values cut a ring point's operating point from 2.44 to 1.57 s, and Newton's method still needed gmin stepping.

What remains is simulated time at the steps that the figures need. The ISF twin is the largest part that another method might remove (about 1,100 CPU-s over three corners). A fit of the kicked run's own clean edges, with a polynomial of degree 2 to 8 in time for the slow drift and an intercept between kicks, was tried on the tt run's lock point at N = 12 (band 2). It gave steps 183 to 359 fs rms off the twin's, against 312 fs rms of step, and an ISF of 0.42 to 0.81 times the twin's rms with its mean lost, because kicks of one sign at every phase add a steady ramp to the edges that a drifting period also makes. The twin is therefore kept. A ring path that converges at 4 ps at ff would remove about 500 CPU-s, which does not reach 215 CPU-minutes alone.

The bias costs the short runs most. The ring deck of band 2 at tt and vpre mid, with the bias replaced by sources at the ibn, ibp and vpre that its own operating point gives, read the same 3.01623 GHz and 0.381379 V of vreg to the printed digit in 8.3 to 9.6 against 14.2 CPU-s. The saving is therefore about 5 CPU-s on each short ring-path run, which over the model's 24 ring points and the tuning bench's 32 runs a corner, with the band-weight fault's second pass, comes to about 15 CPU-minutes of CI. The ripple pair and the noise runs must keep the transistor bias, whose supply rejection and noise they measure. The ring points and the ISF pair of the model bench now take them (section Bench cost after the merge).

CPU table before the cuts
-------------------------

The table holds each bench and fault of CI with its CPU in the quiet clean-clone run of a4d3a91 (270 CPU-minutes, 16,210 CPU-s) and the figure expected after the three cuts that the plan allows. The expected figures are estimates scaled from measured single runs, not runs of a changed bench: a ring point at tt took 9.04 s of analysis as built, 6.58 s with each set of parallel devices on the same nodes merged into one device of the summed fins, and 4.64 s with the bias's outputs as sources as well, and random jitter measured in full only at a corner's worst lock point removes two of the three ISF pairs that the model bench runs at tt. The benches have since taken these cuts (section Bench cost after the merge).

.. list-table:: CI CPU by bench, a4d3a91, and the estimate after the cuts
   :header-rows: 1

   * - Bench or fault
     - CPU-s now (tt, ss, ff)
     - Expected CPU-s
     - Cut
   * - model
     - 2,000, 1,837, 2,102
     - about 1,250 a corner
     - ring points merged with bias sources (436 to about 225 at tt), ISF pair at the worst lock point only (703 to about 250), ripple pair merged (552 to about 400)
   * - loop
     - 1,187, 835, 1,176
     - about 1,000 a corner
     - ten transistor cycles and ring points merged
   * - spacing
     - 686, 769, 726
     - unchanged
     - keeps the split netlist, since every device carries its own offset
   * - spur
     - 164, 160, 314
     - about 140 to 280
     - ring point merged with bias sources
   * - tuning, and the band-weight fault's rerun
     - about 1,000 each over three corners and two temperatures (read as the remainder of the total)
     - about 650 each
     - a command bench on the merged netlist
   * - flow, and the clock-period fault's rerun
     - 954 each
     - unchanged
     -
   * - logic, its fault and the unit tests
     - under 150 together (435 unit tests, 12 CPU-s)
     - unchanged
     -

Summed, the estimate comes to about 12,850 CPU-s (214 CPU-minutes) without drift cases, which only just meets the 215 CPU-minute bound. The drift fits at the other temperature end (573 CPU-s at tt with the third bias core) leave no room on top of that, so a further cut is needed before they go in, and the ISF pair at a corner's worst lock point alone is the largest one left.

Random jitter from scaled sources
---------------------------------

The model bench measures the noise sources in full at every lock point whose estimate lies within 10% of the worst, which at tt is all three (N = 10 band 3, N = 12 band 2 and N = 14 band 1), and each full measurement costs an ISF pair of 285 to 362 CPU-s. A model bench run at tt on the code of 3e97dd4 (``signoff sim``, schematic, with other runs sharing the machine, so its CPU reads high) gave 2.4592, 2.3799 and 2.4374 ps at those lock points and took 939 CPU-s of random jitter out of 2,007.

Across these lock points the pump current is the same (29 uA at tt) and the ring's phase noise rises almost exactly as f0 squared: from N = 10 band 3 it rises by 1.39 dB at N = 12 band 2 and by 2.78 dB at N = 14 band 1, against 1.59 and 2.92 dB for f0 squared. The sources of N = 10 band 3 with the ring term scaled by (f0 / 2.4964 GHz) squared to each lock point's frequency were put through the loop model over the codes that calibration can return there, as a calculation on that run's noise.json and fit.json. They give 2.3706 ps at N = 12 band 2 (-0.39% against its full run) and 2.4438 ps at N = 14 band 1 (+0.26%), against -1.40% and -1.31% with the sources unscaled. This is the case that the cut needs at tt, inside 5%. The model bench now measures in full at the worst lock point of each temperature alone, with the others scaled and any scaled one that comes out worse measured in turn (section Bench cost after the merge). ss and ff have no such case of their own.

The ring path's bias outputs are not bare gate lines. ibn also passes through the regulator's enable switch to its node nb and on through 500 kOhm to the driver sink's gate, and within the bias it carries the 2 MOhm tilt resistor and the buffer's gates, while vpre drives the filter's preset switches in the model ring deck and only 1 pF in the noise ring path. Sources that stand in for the bias must therefore be solved with the same loads, from the ring path's own operating point at each preset level.

Operating points of the decks that hold the bias
------------------------------------------------

``make op-matrix`` (sagtic/opmatrix.py) solves the cold operating points of every deck that holds the bias as transistors. It runs tt, ss and ff at -40, 25 and 125 C, each corner with its own supply and passive spread, and the fast-and-hot crossing of bench/crossings.toml (ff transistors at 125 C, vdd 0.665 V, rspread and cspread 0.8). Each corner and temperature has 85 points in 21 runs, every run in its own folder under build/op_matrix with one ngspice thread.

.. list-table:: Points of one corner and temperature
   :header-rows: 1

   * - Deck
     - Setting
     - Runs
     - Points
   * - bias alone (bench/op_matrix/bias.sp)
     - vsel1 vsel0 at 00, 01 and 10
     - 3
     - 3
   * - model regulator deck
     - vctrl 0.3688 to 0.3712 V in 0.3 mV steps
     - 9
     - 9
   * - model ring deck
     - bands 0 to 7 at vpre mid, the transient cut to 1 ns
     - 8
     - 8
   * - model pump deck
     - its first operating point and the up and down operating points of every code
     - 1
     - 65

The model decks are built as the model bench builds them. The command echoes a mark before each operating point and prints every node after it, so that each point is read from its own part of the log. A regulator point covers the four solves of its run (at its own vctrl, at vpre, and at the start of the ac and dc analyses). In the ring run every node of the transient's operating point is read from ngspice's initial transient solution, and vctrl, vpre, vreg, ibn, ibp, p1, n1, i and q at the first and last time points. A point fails when ngspice reports "DC solution failed" in it, when a node reads NaN, when an expected value is missing, or when the log holds an error or abort that no failed point explains, whatever the exit code.

The table is from ``make op-matrix`` at commit 00c3605 (schematic, the design as on main at aa65251), which took 540 CPU-s and 279 s of wall time two runs at a time.

.. list-table:: Failed operating points (make op-matrix, 00c3605, schematic)
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - vdd (V)
     - Points
     - Failed
     - CPU-s
   * - tt
     - -40, 25, 125
     - 0.700
     - 85 each
     - 0, 0, 0
     - 75.1, 48.2, 43.2
   * - ss
     - -40, 25, 125
     - 0.665
     - 85 each
     - 0, 0, 0
     - 62.7, 47.4, 41.2
   * - ff
     - -40, 25, 125
     - 0.735
     - 85 each
     - 0, 0, 0
     - 70.9, 53.9, 54.4
   * - fast and hot at low supply (ff)
     - 125
     - 0.665
     - 85
     - 0
     - 42.8

No point of the 850 failed. Every one of the 1,120 cold solves (112 at each corner and temperature) failed in Newton's method from ngspice's own start and was then found by dynamic gmin stepping, with no source stepping. The points exist, and the bias, regulator, ring and pump decks alike reach them only through that stepping. The pump deck keeps its 1 TOhm shunt and its nodeset on ibn, and the ring deck its nodeset on vctrl and vpre, as before.

The matrix ran again on the bias with the pump unit proportional to absolute temperature (``make op-matrix`` on commit 1448c40, schematic, which reads ibpump beside ibn and ibp). No point of the 850 failed at any corner and temperature or at the fast-and-hot crossing, every cold solve again reached its point through dynamic gmin stepping, and the matrix took 980 CPU-s in 504 s of wall time two runs at a time. No deck needed `.option noopiter` or a new nodeset for this bias, and tests/test_opmatrix.py keeps the logs of a failed point, a NaN node and an abort.

Bench cost after the merge
--------------------------

Decks without threshold offsets now run on a netlist in which every set of parallel devices on the same nodes is one device of the summed fins (sagtic/merge.py). The split mains of the ring stage, the two repeats of each stage, the PFD's starved delay and the qbuffer's restoring stage are merged this way, and so are the bias's banks of degenerated cells (a device whose source only one resistor reaches, merged with its like into one device over the parallel resistor). Every other device is left as drawn. The model, loop, spur and tuning benches write the merged netlist into their run folder. Each of them first runs the model ring deck at band 2 and vpre mid on the split and on the merged netlist and fails when the frequency moves by more than 0.01%. The model bench's ring points also take the bias's outputs (ibp, ibn and vpre at each preset level) as sources from the operating points of the bias deck (bench/model/bias.sp) at that corner, and the same check point run with the bias as transistors must agree within 0.1%. The ISF pair takes the same sources at vpre mid, while the pump, timing, regulator and settle decks, the .noise runs and the ripple pair keep the bias as transistors. Random jitter is measured in full only at the worst lock point, and the others take those sources with the ring term scaled by the square of their ring frequency (section Random jitter from scaled sources). A lock point whose scaled estimate comes out above every measured figure is measured in turn, and it fails the figure when its full run lies more than 5% from that estimate.

The figures below are from ``signoff sim`` of each bench on commit 294561b (schematic). Two other simulation jobs shared the machine, so the CPU reads high against a quiet run.

.. list-table:: Bench cost on the merged netlist, 294561b
   :header-rows: 1

   * - Bench
     - Corner
     - CPU-s
     - Before (2111ac8 clean clone)
     - Check point (merge, sources)
   * - model
     - tt
     - 858
     - 1,713
     - -13.3 ppm, +3.3 ppm
   * - model
     - ss
     - 1,049
     - 1,563
     - -9.9 ppm, +113.9 ppm
   * - model
     - ff
     - 1,069
     - 1,831
     - -20.8 ppm, +2.1 ppm
   * - loop
     - tt
     - 909
     - 1,050
     - -13.3 ppm
   * - spur
     - tt
     - 113
     - 139
     - -13.3 ppm
   * - tuning
     - tt at 25 C, by hand
     - 88 (19 of them the check point)
     - 150 for the same sweep on the split netlist
     - -13.3 ppm

In the model bench at tt the 24 ring points took 150 against 436 CPU-s and random jitter 196 against 703 to 939, with one ISF pair in place of three. Every figure that the rows read is unchanged at tt and ff, and the tuning bench gave the same figures at tt at -40 and 125 C. The loop bench's settling run, which has a fitted ring, is most of its cost, so the merge saves little there.

At ss the worst random jitter moved from 2.80 ps at N = 10 band 1 (measured in full in the 2111ac8 run) to 2.7783 ps at N = 12 band 0, because N = 10 band 1 now reads 2.7603 ps from scaled sources, about 1.4% under its full run, and so ranks second. The scaled figure stays within the 5% that the method allows, and the row's limit is 4 ps.

With the drift cases and the PTAT bias in, the quiet clean-clone run of f22135e took 243 CPU-minutes, against 238 for 2111ac8 and the estimate of 214 in section CPU table before the cuts. The cuts did what the table expected of them, and the new work took it back.

.. list-table:: CI CPU by bench, 2111ac8 and f22135e (quiet clean clones)
   :header-rows: 1

   * - Bench
     - 2111ac8, tt, ss, ff (CPU-s)
     - f22135e, tt, ss, ff (CPU-s)
     - What moved it
   * - model
     - 1,713, 1,563, 1,831
     - 1,603, 1,401, 1,365
     - merge, bias sources and scaled random jitter less about 850 a corner; drift fits 149 to 302 and one more ISF measurement a temperature end add 300 to 450
   * - loop
     - 1,050, 742, 1,046
     - 1,151, 852, 1,097
     - the PTAT bias in the settling and ten-cycle runs, less the merge
   * - spacing
     - 597, 663, 627
     - 971, 952, 1,025
     - the PTAT bias's 186 devices with their offsets, which the bench keeps split
   * - spur
     - 139, 151, 291
     - 166, 197, 331
     - the PTAT bias, less the merge
   * - tuning, logic, flow, unit tests and faults
     - 3,844 together
     - 3,442 together
     - two flow runs of about 950 each; the tuning sweeps and the band-weight fault's reruns on the merged netlist with bias sources, about 400 less with their check points


Drift cases in the model bench
------------------------------

The model bench now fits the ring at both temperature ends of its corner from its own runs (sagtic/drift.py, the runs that the band search and calibration read, with the pump, timing and regulator decks at that end), calibrates at each end and runs the loop model at the other, at every N and every code that calibration can return. bandwidth_low, bandwidth_high and peaking take the worst of the corner's own cases and both drifts, and the bench prints each direction apart (bw_min_mhz_hot for a part calibrated at -40 C and run at 125 C, bw_min_mhz_cold for the reverse). At each other end the bias deck is solved again and the check point runs with the bias and with the sources. A drift case with no lock point at its running end fails the figures.

Random jitter takes the drift cases as lock points of their running temperature. Sources measured at one temperature stand in only at that temperature, scaled to each lock point's ring frequency, so each temperature that a corner reaches gets one full measurement at its worst lock point: three at tt and two at ss and ff. Sources of 25 C scaled to a drift case at 125 C had read 3.03 against 2.46 ps at tt on the bias that followed vdd (``signoff sim`` of model on commit c058107, schematic), 23% apart, and the bench's own 5% check stopped the figure, which is why temperatures are kept apart.

With the pump unit proportional to absolute temperature, the calibration target was raised 7.6% (GAIN_TARGET 1.65e-4 against the planned 1.53334e-4), computed on the fits of the bench's own runs so that the bandwidth over every corner, N and drift centres on 10.95 MHz. The figures below are from the model bench of the clean-clone CI run of 59cf5fd (model fitted to schematic block runs). The geometric middle of 9.38 and 12.75 MHz is 10.94 MHz.

.. list-table:: Bandwidth and peaking with the drift cases, every N and code (clean-clone run of 59cf5fd, model)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - own temperature (MHz)
     - 10.92 to 11.63
     - 10.17 to 12.18
     - 10.76 to 11.94
   * - calibrated at -40 C, run at 125 C (MHz)
     - 11.25 to 12.03
     - 9.38 to 12.33
     - 11.02 to 12.38
   * - calibrated at 125 C, run at -40 C (MHz)
     - 10.44 to 11.60
     - 10.65 to 12.75
     - 10.73 to 11.69
   * - greatest peaking (dB)
     - 1.04
     - 0.88
     - 1.42
   * - random jitter, worst lock point with the drift cases (ps rms, estimate)
     - 2.54 (N = 10, run at -40 C)
     - 3.05 (N = 10, band 0, run at 125 C)
     - 2.06 (N = 12, band 5, own temperature)
   * - drift fits and random jitter (CPU-s)
     - 302, 528
     - 176, 317
     - 149, 321

Every case lies inside 8 to 15 MHz with at most 1.42 dB of peaking, against 5.60 to 22.17 MHz and 2.09 dB on the bias that followed vdd. The worst random jitter at ss now comes from a drift case: a part that calibrates at -40 C keeps band 0 at N = 10 and, run at 125 C, locks at 0.313 V with 3.05 ps, against 2.54 ps for the part calibrated at 125 C, which keeps band 1 there. It stays inside the 4 ps row and leaves the 3 ps stretch goal. Cold start at ss rose from 4.39 to 4.49 us, since the preset steps now grow with temperature and the lock point sits further from the release level at 125 C.
