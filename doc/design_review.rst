Design review findings
======================

The plan was reviewed twice before circuit work, by reading and hand calculation. The first review found R1 to R8; the second found C1 to C3. A review of the landed design at release readiness found E1 to E8, a review after the spacing design found F1 to F5 and G1 to G3, a review after the ring supply work found H1 to H7, of which H4 to H7 are listed here, and a review after the temperature work found J1 to J5, of which J1 and J3 are listed here. Each finding keeps its failing case, its severity, the fix taken and the run or test that covers it. E7, F3, G2, G3, H5, J1 and J3 stand open with their reasons, and each finding names the row or bench that covers it.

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
     - Bandwidth and peaking rows of the model bench at tt, ss and ff (bandwidth_low, bandwidth_high, peaking).
   * - R2
     - The three-step band search never counts its last code, so the residual can be a whole band step and calibration fails at ss, -40 C, N = 14 although band 0 reaches 3.52 GHz.
     - blocking
     - Count the final code and its slower neighbour and keep the count nearer 64; centre vpre at 0.37 V; fail only on an acquisition time-out.
     - The logic bench's cold-start cases at N = 10, 12 and 14 and its slow and fast ring cases (logic_bench). The loop bench uses the same search on transistors.
   * - R3
     - A pump table indexed by band corrects the wrong quantity and gives 19.0 MHz bandwidth at ff, -40 C.
     - serious
     - Measure the ring gain in calibration with two 128-cycle counts at vpre and vpre +/- 0.07 V and set icode in proportion to N/Kv.
     - Bandwidth rows at tt, ss and ff over every icode that calibration can return. The loop bench sets icode from the gain that it measures on transistors at its corner.
   * - R4
     - A frequency-only lock detector reports lock on a railed loop that slips one reference cycle in 100.
     - serious
     - The PFD raises wide when up or dn stays high too long; lock needs 256 cycles with no wide flag.
     - PFD cell bench (both signs of phase error) and the logic bench's case of a ring held 3% fast, which must not read locked (logic_bench).
   * - R5
     - At ss, N = 14, vreg 0.55 V leaves 115 mV across the pass device, which falls into triode and gives -24 dB of rejection.
     - serious
     - Window capped at 0.46 V, 0.2 V across the pass device at 0.665 V, regulator budget 3 mW.
     - Regulator cell bench, rejection at vctrl 0.28 and 0.46 V at tt and ss.
   * - R6
     - Regulator noise, rejection and pole sized at the planned 5 GHz/V fail at the 8 GHz/V ceiling (4.26 ps random jitter).
     - serious
     - Regulator noise <= 8 nV/rtHz, rejection <= -38 dB from the replica loop, bandwidth >= 100 MHz, and the loop designed from the measured ring gain.
     - Regulator cell bench (noise, rejection, bandwidth), the ring gain that the loop bench measures, and the random and supply jitter rows of the model bench.
   * - R7
     - NMOS band switches driven from VDD let 5 mV of supply ripple move the tap load, 5.7 ps peak-to-peak at 10 MHz.
     - serious
     - Transmission-gate band switches driven between vss and vreg, band bits level-shifted inside the ring, which has no vdd port.
     - The ring cell's port list and its level shifters, and the supply_jitter row of the model bench.
   * - R8
     - The loop bench needs about 6.4e8 device evaluations and cannot finish in a 30-minute bench time.
     - serious
     - minutes = 60 for the loop bench, run lengths and repeat counts chosen from a measured CPU rate.
     - The CPU time that the loop bench prints (cpu_s) and the rate in the design notes.
   * - C1
     - A wide flag sampled 150 ps after the reference edge misses a leading divider edge, so a ring held 3% fast reads locked.
     - serious
     - wide is set when up or dn stays high for more than 150 ps after its own rising edge, whichever input leads.
     - PFD cell bench with both signs of phase error, and the logic bench's case of a ring held 3% fast (logic_bench).
   * - C2
     - With an arbitrary divider phase at each gate, the two 128-cycle counts err by up to two counts, 16% of the gain difference against an 8% budget.
     - serious
     - Release the divider's rstb at a fixed reference edge as each gate opens, and judge bandwidth over every icode that calibration can return.
     - The divider cell bench (rstb releases from a known state), the logic bench's cases, and the bandwidth rows over every icode that calibration can return.
   * - C3
     - The supply-jitter figure from the ring path alone leaves out the qbuffer, divider, pump and bias paths that the budget counts.
     - serious
     - Measure the VDD sensitivity of qbuffer, divider, PFD, pump and bias at each corner and add them through the loop's transfer.
     - supply_jitter row of the model bench, which adds the qbuffer, divider, PFD, pump and bias paths at every corner.

The first transistor loop was then read as a designer reads it at a design review, and the revised plan was read once more by hand calculation. That review found D1 to D11.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The whole loop has no operating point at ff, -40 C in any solver setting, although every block converges alone and with the ring path.
     - blocking
     - A 100 GOhm shunt from every node to ground (rshunt, 7 pA at the rail) in the loop decks. The failing solve turns the PFD's nodes to NaN first.
     - The loop bench's ten transistor cycles at ff (lock_corners at ff).
   * - D2
     - At ff the ring gain asks for 13 to 16 uA of pump current and the pump's lowest code gives 20 uA.
     - serious
     - Pump current 1.25 uA x (10 + icode), 12.5 to 51.25 uA, code step at most 10%, unit still from the bias block's 0.3 VDD/Rb.
     - Charge-pump cell bench at tt, ss and ff; bandwidth and peaking rows over every icode that calibration can return.
   * - D3
     - At ss, vctrl 0.46 V, rejection falls to -31 dB, about 18 ps peak-to-peak at 12 GHz/V from that path alone.
     - serious
     - Supply jitter is judged at the lock point that calibration reaches at every N, and at the highest vctrl that the band choice can leave.
     - supply_jitter row of the model bench, at every corner.
   * - D4
     - The preset settles in 0.39 us against the 0.2 us of the start-up budget.
     - moderate
     - Cold start is judged with the settling measured at the corner.
     - cold_start row (the model bench measures preset settling and the SystemVerilog cold start uses it).
   * - D5
     - The 200 ps step at the reference source is 167 to 183 ps at the PFD input.
     - moderate
     - The model comparison takes the step measured at the PFD input.
     - model_agreement row (loop bench).
   * - D6
     - On a second machine the loop bench ran past its 60 minutes at tt and ss, so lock_typical and power gave no value.
     - blocking
     - The specification's two runs serve for lock at every corner: a settling run with a behavioural ring and divider fitted at the corner, and ten reference cycles of the whole transistor loop started in lock. The whole transistor loop at tt is ``make loop``. Tuning runs stop after eight periods of 0.8 of the frequency that the band before reached, capped at seven periods of the slowest that the band reaches at any corner. The settling run tries 5, 4 and 2.5 ps steps in turn, and the divider's and PFD's supply runs serve all four supply-jitter cases of a corner.
     - CI wall time and CPU total in the README; each bench's CPU in its log.
   * - D7
     - A spacing bench with vctrl held reads each seed's frequency error (about 4.5% from regulator offset) as spacing error.
     - serious
     - Each seed is retuned in short runs to within 1% of 3.0 GHz, and the spacings of its full run are scaled by that run's own period. At tt the seeds run from 2.34 to 3.57 GHz before retuning, so the offset is larger than the 4.5% estimated.
     - The spacing bench (spacing_low and spacing_high), which prints the frequencies before and after retuning.
   * - D8
     - A one-sided secant misreads the slope at lock by -17% to +27% on a curved band.
     - serious
     - Counts at vpre - 0.07 V and vpre + 0.07 V give a central difference, corrected to the lock point with the curvature from the count at vpre. The loop bench takes its code from the same formula.
     - The logic bench's curved-ring case; the bandwidth rows; the loop bench.
   * - D9
     - Spacing repeats multiply the CPU of every bench that holds the ring.
     - serious
     - Spread against repeats measured at the worst corner first. The spread goes with the number of devices that share a current, not their width, so each stage device is split at constant width by its share of the spread, and the buffers are one copy. The split ring costs 10% more CPU in each ring run and spreads by 2.35 ps at tt against about 3.5 ps, short of the 1.0 ps planned.
     - The repeat sweep and the sensitivities in the design notes, the spacing bench and each bench's minutes.
   * - D10
     - A divider clock that never toggles hangs calibration with no failure flag.
     - serious
     - Each count times out in the reference domain and reads as zero. The 8 us acquisition time-out runs from reset over the whole calibration.
     - The logic bench's cases of a ring that never starts and a ring that cannot reach the target.
   * - D11
     - At ss the regulator stops regulating above vctrl 0.431 V with the ring as its load, and the datasheet's block figures were not those of the current design.
     - serious
     - Partly fixed. Calibration's lock points at ss lie at 0.331 to 0.340 V for N = 10, 12 and 14, and at most 0.40 V within half a band step, where rejection is -36.8 dB. The regulator still holds vreg 14 to 30 mV below vctrl at ss with the running ring, because its replica load draws less than a sixteenth of the ring's current, so the replica load must be refitted to the running ring. ``make blocks`` writes the block table from the cell benches, and its last run is on the current design.
     - Regulator cell bench (vctrl_max_v and rejection at 0.28, 0.40 and 0.46 V); the model bench's highest lock vctrl and supply_jitter at every corner.
   * - E1
     - The spacing rows' out-of-reach argument aimed at the planned 1.0 ps rather than the row, whose worst of 32 seeds asks for about 1.3 ps per spacing, and counted CPU time as a physical limit.
     - blocking
     - The out-of-reach wording is gone. The ring and buffers were chosen from one-device sensitivities measured on the spacing deck at tt for seven designs (``python3 -m sagtic.sensitivity --corner tt``, design notes, "Spacing by sensitivity"), with levers that cut each device's effect taken before added devices. The chosen design's root-sum-square is 1.081 ps per spacing at tt against a 32-seed spread of 1.110 ps.
     - spacing_low and spacing_high at every corner.
   * - E2
     - The keepers carried half of the ring's spacing variance, because the stage delay was a race of main against keeper current.
     - serious
     - Keepers measured at 2.5, 1.5, 1.0 and 0.5 times the main width, and at the lock point moved up. At 0.5 times, one device a side, with a fixed 200 fF on each tap to bring 3.0 GHz back into the band plan, the keepers' share fell from 1.56 to 0.22 ps at tt.
     - The sensitivity table; the spacing rows; range_low, range_high and band_overlap at both temperature ends.
   * - E3
     - The buffer's restore inverter passed its own offsets into the edge time.
     - serious
     - The restore stage is four parallel 2-fin inverters on one self-biased gate, the same in all four buffers. Its share fell from 0.74 to 0.33 ps at tt.
     - The sensitivity table; the spacing rows.
   * - E4
     - Random jitter was judged only at the nominal band of one divide ratio, where a neighbour band that the band choice can leave has more gain.
     - moderate
     - The model bench estimates random jitter at every lock point that the band choice can leave (each N, the kept band and a neighbour whose count lies within two counts of the kept band's distance from 64), each over its own calibration codes, and reports the worst. A point gets its own noise run unless sources measured at another point leave its estimate more than 10% under the worst, which bounds the 7.4% that borrowed sources understated by at tt.
     - random_jitter and random_jitter_stretch at every corner.
   * - E5
     - Supply jitter came from an .ac of the regulator with a behavioural ring load, not from the regulator and ring.
     - moderate
     - The model bench runs the ripple transient of the regulator and running ring (10 mVpp at 10 MHz, one ripple period of each sign) at the worst .ac case of each corner and reports the larger of the two figures. It adds about 800 CPU-s a corner.
     - supply_jitter and supply_jitter_stretch at every corner.
   * - E6
     - Splitting a device at constant width helps only under the specification's per-device mismatch model.
     - moderate
     - The datasheet says so beside the spacing figures, and the design notes separate the levers that carry over to silicon (keeper ratio, fixed tap load, band switch strength) from those that do not (split devices, the four restore inverters).
     - Datasheet, "Quadrature spacing".
   * - E7
     - The ring tuned over 0.6 to 7.6 GHz, and its gain at lock of 9 to 11.5 GHz/V was about twice what the range asks.
     - moderate
     - Not fixed. The keepers flatten the tuning slope only through the fight that carries the spread, and below 1.0 times the main width the gain at 3.0 GHz is 14 to 18 GHz/V whatever the lock level. The window is set by the corner spread, since 3.5 GHz at ss and 125 C needs band 0 and 2.5 GHz at ff and -40 C band 7. The regulator's replica was made a quarter of the pass, which cut the regulator's share of random jitter, so random jitter holds its row with the higher gain: 3.99 ps at ss (model bench by hand on the current design, every lock point).
     - range_low, range_high, random_jitter and supply_jitter at every corner.
   * - E8
     - The references accepted a lock point on the regulator's ceiling, where the loop cannot lock.
     - moderate
     - Calibration refuses a band that counts 128 or fewer at vpre + 0.07 V and falls back to the faster neighbour, or ends in the failure flag. The references bound the lock point 20 mV below the fitted tracking limit and refuse a gain taken outside the ladder. The replica load was resized to the running ring, so the tracking limit lies above the top preset level at tt and ss; at ff it lies 9 mV below it (0.453 against 0.462 V, behavioural ring load), where no lock point comes near it. The logic bench holds a case with the lock point on the ceiling, which ends in the failure flag, one 25 mV below it, which locks, and one where the faster neighbour serves.
     - logic_bench (ceiling, margin and neighbour cases); bandwidth_low, bandwidth_high and peaking.
   * - F1
     - The ring's impulse sensitivity at ss failed its own linearity check (doubled kicks at 0.18 and 0.60 of their singles) because the ring path was still settling, and random jitter at ss rested on it.
     - blocking
     - Each kick's step is taken against a twin run without kicks, edge by edge. Eight doubled kicks are judged against the single kicks interpolated at their own phase, and the noise run stops with its reason when one is more than 15% off or the edge scatter exceeds a tenth of the smallest judged step. At ss the common-period fit had read the ISF 40 to 66% high. Every lock point of every corner now passes (ratios 0.957 to 1.117, scatter at most 82% of its threshold, model bench on commit 020c00d).
     - random_jitter and random_jitter_stretch at every corner; tests/test_noise.py (synthetic edge trains with a drift and an outlier, a factor of 2, a swapped sign, a scatter and a missing twin).
   * - F2
     - Random jitter at ss was 3.99 ps, 0.3% inside its row, with the regulator (2.77 ps) and R1 (2.44 ps) leading.
     - serious
     - The bias block's noise reached vreg through the driver's sink and is now filtered (500 kOhm, 2 pF, with 0.2 pF from vdd for the supply feedforward), and R1 was halved with C1, C2 and the pump current doubled. Random jitter is 2.46, 2.84 and 1.99 ps at tt, ss and ff, and the lever table in the design notes ("Noise by lever") gives what each further lever would buy. Supply jitter rose to 2.73, 5.09 and 1.44 ps.
     - random_jitter, random_jitter_stretch, supply_jitter and supply_jitter_stretch at every corner; ``python3 -m sagtic.levers``.
   * - F3
     - At ff calibration asks for codes below 0 and gets the clamp.
     - moderate
     - Fixed at the three corners for the part without offsets, open for the seeds. The pump is 1.25 uA x (16 + icode), and calibration returns codes 6 to 8 at tt, 15 to 29 at ss and 3 to 6 at ff, each two codes or more from both ends, with a step of at most 5.3% (design notes, "Pump range"). The logic bench's steep case asks for code 2 and gets it. At the other temperature end the part without offsets takes codes 2 to 3 at tt, 0 to 6 at ss and 3 to 5 at ff at -40 C, and 15 to 20 at tt, 16 to 20 at ss and 16 to 19 at ff at 125 C (make seed-calibration). Calibrated on each seed's own counts, each band read from a run that settled there, the codes run 0 to 20 at -40 C and 9 to 31 at 125 C at every corner, and the part without offsets takes code 0 at ss and -40 C, N = 10 (design notes, "Calibration reads in every band").
     - bandwidth_low, bandwidth_high and peaking at every corner.
   * - F4
     - Cold start takes 4.87 us of 5 at ss.
     - moderate
     - Fixed. The loop is released from the preset level whose count lay nearest its target, and the first two binary steps of the band search count 16 reference cycles instead of 64, while the third step, the final pair and the gain counts keep their length (design notes, "Release level after calibration" and "Band search on coarse counts"). Cold start is 3.958, 4.390 and 3.738 us at tt, ss and ff, within 4.5 us at every N (clean-clone CI run of 5453e07). The bias preset still settles in 0.39 us against its 0.2 us budget, which the sequencer's wait covers.
     - cold_start at every corner; logic_bench; tests/test_model.py and tests/test_logic.py (coarse steps).
   * - F5
     - The regulator stops tracking at vctrl 0.449 V at ss and 0.453 V at ff.
     - moderate
     - Fixed by measurement. That figure was the vctrl at which vreg lay 5 mV under its tangent at the mid preset, a bend of the ring's current law against the replica's, while the replica's loop still held vrep within 1 mV of vctrl. The regulator deck now takes the limit where the loop lets go (vrep 5 mV under vctrl, or vreg's gain from vctrl halved): 0.5815, 0.5523 and 0.6118 V at tt, ss and ff, 130 mV or more above the top preset levels. With the running ring, vreg follows vctrl with a gain of 0.96 to 1.06 between the mid and top preset levels. Two replica loads with a steeper law were tried and left the bend as it was (design notes, "Regulator tracking limit").
     - The model bench's vctrl_max_v, vreg_gain_top and vreg_tangent_5mv_v at every corner; the regulator cell bench at tt, ss and ff.
   * - G1
     - The ring gain rises 1.64 times from 125 C to -40 C, and nothing recalibrates a loop that stays locked.
     - serious
     - Fixed in the design. The bias gives the pump a unit proportional to absolute temperature (ibpump, 1.67 to 1.72 times from -40 to 125 C at every corner), and the calibration steps are copies of the same unit through resistors of the filter's kind, so the code holds Icp·R1·Kv at the temperature of calibration. The model bench calibrates at each temperature end and runs the loop at the other: 9.38 to 12.75 MHz over every corner, N, code and drift, at most 1.42 dB of peaking, random jitter at most 3.05 ps (clean-clone CI run of 59cf5fd, model), against 5.60 to 22.17 MHz before. The calibration target was raised 7.6% to centre that spread on 10.95 MHz.
     - bandwidth_low, bandwidth_high, peaking and random_jitter at every corner, with the drift cases; ``make op-matrix`` (0 of 850 points failed, 1448c40); tests/test_drift.py and tests/test_bench.py (drift lock points, temperatures kept apart).
   * - G2
     - Under the specification's offsets the free-running ring spreads by -32% to +48% at a fixed vctrl, and some seeds at ss find no lock point for 3.5 GHz.
     - blocking
     - Measured, not fixed. ``python3 -m sagtic.frequency`` shows the pass and replica at 10.8% a device, the amplifier pair at 5.3% and the preset buffer's input pair at 5.3%, 20.4% root-sum-square against the bench's 22.7%. A regulator sensing vreg cut the spread to -20.7% to +20.0% at tt, and to -5.4% to +21.2% on benches started from one tap pair, and was set aside for the reasons under F5; 0.3 of vreg mixed into the replica's feedback gave -34.0% to +39.0%, and the pass, replica and amplifier split into four parallel instances gave -14.7% to +28.0% but was not kept, because it helps only under the per-device model and costs CI's CPU budget.
     - The spacing bench's untuned_ghz_low and untuned_ghz_high at every corner.
   * - G3
     - The spacing bench retunes every seed in the band of the part without offsets.
     - serious
     - Built, not in CI. ``--calibrate`` runs calibration on each seed's own counts at N = 10, 12 and 14 and retunes the seed at N = 12 in the band it keeps. Every seed calibrates at tt, 12 of 32 cannot at ss (no band for N = 14 at 125 C, once the refusal hands over to the faster neighbour of any refused band), 4 cannot at ff (N = 10, where even band 7 runs too fast at vpre low at -40 C), and the spacing rows hold in the kept bands (design notes, "Calibration on each seed's own counts"). It took 1,560 to 3,900 CPU-s a corner on a shared machine, so CI still runs the bench without it.
     - ``make seed-calibration``; tests/test_spacing.py (seed calibration on synthetic counts).
   * - H4
     - A kept band that counts over 128 at vpre low locks under the ladder, and the logic released it with a code from an extrapolated gain.
     - moderate
     - Fixed in the logic and the model, the ladder not yet widened. The sequencer goes from GAIN_LOW to REFUSED when the low count exceeds 128, and the time-out raises the failure flag, as at the top of the ladder. The slower neighbour is not tried, since the search keeps a band over it only for a mid count nearer 64. The model's calibration_band raises the same refusal and the spacing bench's seed calibration reports the model's reason. Before the change the logic bench's floor case kept band 7 with icode 0 and locked at about 0.291 V, and it now ends refused without releasing the loop (logic bench on 96e44f1). The four seeds at ff, N = 10 that reach this refusal still cannot calibrate, since the ladder is still 0.07 V a side.
     - logic_bench (floor and ceiling cases, Icarus and Verilator); tests/test_model.py, tests/test_logic.py and tests/test_spacing.py (refusal at both ends of the ladder).
   * - H5
     - The spacing bench cannot calibrate seeds at the other temperature end, and the codes leave the pump range even without offsets.
     - serious
     - Runs, not fixed. Reads now resume from a settled run in their own band and level, and the bench takes ``--temp``. ``make seed-calibration`` ran every corner at -40 C and 125 C on commit f5ff026 with no operating-point failure. Seeds that cannot calibrate: 0 and 0 at tt, 13 and 12 at ss, 4 and 4 at ff (-40 and 125 C). Codes over the seeds run 0 to 20 cold and 9 to 31 hot at every corner, and the part without offsets takes code 0 at ss and -40 C, N = 10 (design notes, "Calibration reads in every band"). The ladder and the pump range are not yet widened.
     - ``make seed-calibration``; tests/test_spacing.py (reads across a band change, full runs too short).
   * - H6
     - Fast seeds at ss seemed to slow down between vpre mid and vpre high in band 4.
     - answered by H7
     - The non-monotonic reads came from short runs resumed from band 0's state. No seed run on the settled reads of H7 shows them, and the four sampled seeds agree with full runs within 1% at every corner and end.
     - As H7.
   * - H7
     - Seed calibration read every band from 1.5 ns runs resumed from another band's state, up to 24% fast.
     - serious
     - Fixed in the bench. Each band and level is read from a 2.5 ns run resumed from a settled run without offsets made there, timed over the last two periods after 1 ns, and a short read across a band or level change is refused. Seeds 1, 9, 17 and 25 have every read compared with a full run resumed from it, and the bench stops past 1%. With 1.5 ns reads from the settled runs the check stopped at tt and -40 C at -1.67% (seed 1, band 3 at vpre low), which the 1 ns settle removed. At ss and 125 C the 12 seeds that fail at N = 14 are the same as before, and seeds 14 and 30 keep band 3 with code 31 and band 2 with code 24 at N = 10 (design notes, "Calibration reads in every band").
     - ``make seed-calibration``; tests/test_spacing.py (short read across a band change refused, sampled reads checked, reads timed after their settle).
   * - J1
     - CI was already at 261 CPU-minutes, and the drift fits and random jitter at drifted lock points would add more.
     - blocking
     - Cut, not yet within the bound. Decks without offsets run on merged parallel devices (checked at one ring point a bench, at most 0.01%), ring points, the ISF pair and the tuning sweep take the bias's outputs as sources (checked at one point a corner and end, at most 0.1%), and random jitter is measured in full at the worst lock point of each temperature only, the others from sources scaled to their ring frequency (within 0.4% at tt, and a full run more than 5% from its scaled estimate fails the figure). The model bench at tt fell from 1,713 to 858 CPU-s before the drift cases. The PTAT bias then added to every deck that holds it as transistors (spacing 945 to 1,022 CPU-s a corner against 597 to 663), and the clean-clone run of 59cf5fd, with the drift cases in, took 249 CPU-minutes with three other simulations sharing the machine for its first 40 minutes.
     - ci_cpu_total in signoff/pending; README, CI time; design notes, "Bench cost after the merge"; tests/test_merge.py.
   * - J3
     - A 5% rms unit-to-step spread takes the worst seed at ss under 8 MHz after a drift.
     - serious
     - Ratio within 5%, per-seed target not built. Every mirror after the PTAT core is a bank of 16 one-fin cells with 100 kOhm source resistors, so the ratio of the pump unit to the step copies spreads by 3.43% (step up) and 4.17% (step down) rms over 32 seeds of 10 mV offsets at tt and 25 C (``make bias-match``, 1334863, schematic). The calibration target was raised so that the part without offsets spans 9.38 to 12.75 MHz over every drift. The make target that runs each seed's own ratio and ring gain through a drift is not built.
     - ``make bias-match``; seed_drift_bandwidth in signoff/pending.
