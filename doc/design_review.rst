Design review findings
======================

The plan was reviewed twice before circuit work, by reading and hand calculation. The first review found R1 to R8; the second found C1 to C3. Each finding keeps its failing case, its severity, the fix taken and the run or test that covers it. A finding whose part is not built yet names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A filter set for a 10 MHz crossover gives 14.0 MHz closed-loop bandwidth and 1.55 dB peaking at tt, and 15.2 MHz and 2.02 dB at ff.
     - blocking
     - Filter designed for the closed-loop figure: crossover 7.4 MHz, C1 = 50 pF, C2 = 1.5 pF, R1 = 2.5 kOhm, Icp = 46 uA from a 2.5 uA unit.
     - Bandwidth and peaking rows of the model bench (model not built, pending).
   * - R2
     - The three-step band search never counts its last code, so the residual can be a whole band step and calibration fails at ss, -40 C, N = 14 although band 0 reaches 3.52 GHz.
     - blocking
     - Count the final code and its slower neighbour and keep the count nearer 64; centre vpre at 0.37 V; fail only on an acquisition time-out.
     - Logic bench cases at the band edges (logic not built, pending). The loop bench uses the same search on transistors.
   * - R3
     - A pump table indexed by band corrects the wrong quantity and gives 19.0 MHz bandwidth at ff, -40 C.
     - serious
     - Measure the ring gain in calibration with two 128-cycle counts at vpre and vpre +/- 0.07 V and set icode in proportion to N/Kv.
     - Bandwidth rows at ss and ff (model not built, pending). The loop bench sets icode from the gain that it measures on transistors at its corner.
   * - R4
     - A frequency-only lock detector reports lock on a railed loop that slips one reference cycle in 100.
     - serious
     - The PFD raises wide when up or dn stays high too long; lock needs 256 cycles with no wide flag.
     - PFD cell bench (both signs of phase error); lock detection in the logic (not built, pending).
   * - R5
     - At ss, N = 14, vreg 0.55 V leaves 115 mV across the pass device, which falls into triode and gives -24 dB of rejection.
     - serious
     - Window capped at 0.46 V, 0.2 V across the pass device at 0.665 V, regulator budget 3 mW.
     - Regulator cell bench, rejection at vctrl 0.28 and 0.46 V at tt and ss.
   * - R6
     - Regulator noise, rejection and pole sized at the planned 5 GHz/V fail at the 8 GHz/V ceiling (4.26 ps random jitter).
     - serious
     - Regulator noise <= 8 nV/rtHz, rejection <= -38 dB from the replica loop, bandwidth >= 100 MHz, and the loop designed from the measured ring gain.
     - Regulator cell bench (noise, rejection, bandwidth); ring gain measured by the loop bench; jitter rows of the model (not built, pending).
   * - R7
     - NMOS band switches driven from VDD let 5 mV of supply ripple move the tap load, 5.7 ps peak-to-peak at 10 MHz.
     - serious
     - Transmission-gate band switches driven between vss and vreg, band bits level-shifted inside the ring, which has no vdd port.
     - The ring cell's port list and its level shifters; supply-jitter row (model not built, pending).
   * - R8
     - The loop bench needs about 6.4e8 device evaluations and cannot finish in a 30-minute bench time.
     - serious
     - minutes = 60 for the loop bench, run lengths and repeat counts chosen from a measured CPU rate.
     - The CPU time that the loop bench prints (cpu_s) and the rate in the design notes.
   * - C1
     - A wide flag sampled 150 ps after the reference edge misses a leading divider edge, so a ring held 3% fast reads locked.
     - serious
     - wide is set when up or dn stays high for more than 150 ps after its own rising edge, whichever input leads.
     - PFD cell bench with both signs of phase error; the logic bench case of a ring held 3% fast (logic not built, pending).
   * - C2
     - With an arbitrary divider phase at each gate, the two 128-cycle counts err by up to two counts, 16% of the gain difference against an 8% budget.
     - serious
     - Release the divider's rstb at a fixed reference edge as each gate opens, and judge bandwidth over every icode that calibration can return.
     - The divider's rstb releases from a known state (divider cell bench); the logic and model parts (not built, pending).
   * - C3
     - The supply-jitter figure from the ring path alone leaves out the qbuffer, divider, pump and bias paths that the budget counts.
     - serious
     - Measure the VDD sensitivity of qbuffer, divider, PFD, pump and bias at each corner and add them through the loop's transfer.
     - Supply-jitter row of the model (model not built, pending).
