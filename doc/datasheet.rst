SAGTIC datasheet
================

SAGTIC is an integer-N charge-pump PLL on ASAP7 that multiplies a 250 MHz reference by 10, 12 or 14 and drives four phases (i, q, ib, qb) of a four-stage ring to the TDC of a LiDAR receiver. Every figure below names the bench and corner that made it and says whether it comes from ngspice on the schematic (pre-layout, with 0.15 fF of estimated wire load on every local net) or from the loop model fitted to schematic block runs at that corner. No figure here is from an extracted layout.

Ports of sagtic_pll
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.70 V +/- 5%, -40 to 125 C
   * - ref
     - input
     - 250 MHz reference, vdd level
   * - en
     - input
     - enables bias and regulator
   * - pfden
     - input
     - enables the PFD; up and dn stay low while it is low
   * - pre
     - input
     - ties vctrl and the C1 node of the filter to vpre while high
   * - vsel1, vsel0
     - input
     - vpre of 0.37 V (00), 0.44 V (01) or 0.30 V (10) at vdd = 0.70 V
   * - band2 to band0
     - input
     - ring band, 0 fastest, 7 slowest
   * - icode4 to icode0
     - input
     - pump current 1.25 uA x (16 + icode), 20 to 58.75 uA
   * - nsel1, nsel0
     - input
     - N = 10 (00), 12 (01), 14 (10 or 11)
   * - rstb
     - input
     - divider reset, active low
   * - i, ib, q, qb
     - output
     - quadrature phases, 10 fF load each
   * - div
     - output
     - divided clock to the logic's counter
   * - wide
     - output
     - high for one reference cycle after up or dn stayed high alone longer than the wide window

Operation
---------

After reset the logic enables the bias and regulator, holds the filter at vpre, searches the band by counting divider edges, measures the ring gain at vpre - 0.07 V and vpre + 0.07 V, sets icode from that gain, and releases pre and the PFD from the preset level whose count lay nearest its target. Its sequence, ports and registers are given under Control logic below.

Loop figures
------------

Lock on transistors is judged at every corner by two runs of the loop bench (``signoff run``, N = 12, 10 fF on each phase). The bench first finds its band with the logic's own search on short ring-path runs and takes icode from calibration's formula on the counts that those runs give. The settling run keeps the bias, PFD, pump, filter and regulator as transistors around a ring and divider stand-in fitted at the corner (its frequency a quadratic of vreg, its supply current a power law of vreg), starts with the reference 200 ps ahead of the divider and runs 75 reference cycles. The second run is ten reference cycles of sagtic_pll on transistors, started at the lock vctrl with the same step after a probe of the free-running loop. The bench fails unless every divider interval of that run holds exactly 12 ring cycles and vctrl rises while the phase error shrinks. The model runs the same step from the same vctrl and is compared cycle by cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, icode, lock vctrl (V)
     - 2, 7, 0.3701
     - 0, 15, 0.3533
     - 6, 5, 0.3954
   * - ring gain at the lock point (GHz/V)
     - 15.75
     - 12.15
     - 16.46
   * - settling run, peak-to-peak phase error over the last 16 cycles (ps)
     - 2.43
     - 1.46
     - 1.91
   * - settling run, model against the run over its first 40 cycles
     - 1.19%
     - 1.69%
     - 2.71%
   * - ten transistor cycles, phase error at the first and last cycle (ps)
     - 167.3, -3.7
     - 164.6, -13.2
     - 179.7, -8.2
   * - ten transistor cycles, model against transistors, in percent of the step
     - 2.83%
     - 10.57%
     - 1.48%
   * - ten transistor cycles, power from vdd (mW)
     - 4.79
     - 3.52
     - 7.55
   * - CPU time of the bench (s)
     - 941
     - 681
     - 895

The figures are from the loop bench of the clean-clone CI run of 5453e07 (schematic, with the pump at 1.25 uA x (16 + icode)). The step at the PFD input is smaller than the 200 ps at the reference source, because the transistor run's reference passes a driver that its divider output does not. ``make loop`` runs the whole transistor loop to settling at tt. It has not run on the current ring and regulator; on the ring with keepers at 2.5 times the main width it gave 2.40 ps of wander over the last 16 of 75 cycles, a final error of -4.5 ps and 5.66 mW (band 4, icode 10, schematic, 5,692 CPU-s). The lock transient plot is from that run.

.. image:: plots/lock_transient.png

Reference spur
--------------

The spur bench (``python3 -m sagtic.spur``) finds the lock point as the loop bench does, then runs the bias, PFD, pump, filter and regulator on transistors around the fitted ring and divider stand-in, started at the lock vctrl with the reference and divider edges together, for 22 reference cycles. It takes the 250 MHz component of vreg over the last 8 cycles, fitted together with a straight line and the harmonics, and turns it into the sideband of a narrowband FM with the stand-in's slope of ring frequency against vreg at the lock point. The ss corner runs at 125 C, so it carries the leakage of the preset switches.

.. list-table::
   :header-rows: 1

   * - Figure (spur bench, schematic with a fitted ring stand-in)
     - tt
     - ss
     - ff
   * - reference spur at 250 MHz offset, N = 12 (dBc)
     - -90.4
     - -90.2
     - -85.9
   * - 250 MHz ripple on vreg, on vctrl (uV)
     - 0.98, 0.90
     - 1.24, 0.84
     - 1.66, 1.57
   * - slope of ring frequency against vreg at lock (GHz/V)
     - 15.53
     - 12.49
     - 15.29
   * - static phase offset, div after ref (ps)
     - -0.09
     - 1.72
     - 1.73

These figures come from the spur bench of the clean-clone CI runs of 23800bf and 5453e07, which agree (schematic with a fitted ring stand-in), at the lock point that the loop bench finds (band 2, 0, 6 and icode 7, 15, 5 at tt, ss, ff). On the pump of 1.25 uA x (16 + icode), which runs about 30 to 40% less current at the lock point than the doubled pump before it and has half its switch devices, the ripple on vctrl fell at every corner and the spur by 6.0, 5.2 and 9.6 dB. Every corner stays more than 50 dB inside its row.

Quadrature spacing
------------------

The spacing bench (``python3 -m sagtic.spacing``) runs the bias, regulator, ring and buffers with 10 fF on each phase at the band that calibration picks for N = 12. Every device carries its own threshold offset (DELVTRAND) drawn with a sigma of 10 mV, and the bench refuses a sample whose offsets do not show that spread. Each of 32 fixed seeds is retuned to 3.0 GHz by vctrl, as the loop would retune it, and a seed whose retune leaves the window of 0.28 to 0.46 V is retuned in the neighbouring band instead (seeds 14 and 15 at ss, which would otherwise lock at 0.277 and 0.280 V), and its spacings (i to q, q to ib, ib to qb, qb to i) are scaled by the period of its last run. The figures are untrimmed.

.. list-table::
   :header-rows: 1

   * - Figure (spacing bench, schematic, 32 seeds)
     - tt
     - ss
     - ff
   * - band, ring gain at the lock point (GHz/V)
     - 2, 15.8
     - 0, 12.1
     - 6, 16.5
   * - narrowest spacing (ps), at least 78.3
     - 80.07
     - 80.45
     - 80.08
   * - widest spacing (ps), at most 88.3
     - 86.40
     - 85.90
     - 86.47
   * - spread per spacing (ps rms), run of fcc0407
     - 1.11
     - 0.98
     - 1.06
   * - largest mean error of a spacing over the seeds (ps)
     - 0.37
     - 0.19
     - 0.44
   * - ring frequency before retuning (GHz)
     - 2.06 to 4.47
     - 2.31 to 4.08
     - 1.95 to 4.53
   * - CPU time of the bench (s)
     - 546
     - 544
     - 564

These figures come from the clean-clone CI run of 5453e07 (``signoff run``), which repeats every figure of the runs of 23800bf and 6248600 since the ring, buffers, bias and regulator are unchanged. The regulator's driver sink filter moved the widest and narrowest spacings by up to 0.04 ps against the run of eb4d82b. Each seed's runs resume from the ring and buffer state of a settled run (design notes, "Bench cost, spacing"). The ring without offsets spaces its phases within 0.02 ps of 83.3 ps. Seed 1 holds the narrowest spacing at every corner. The spread comes mostly from the ring's NMOS main devices, with the buffers' shape, restore and drive stages next (design notes, "Spacing by sensitivity", where the one-device figures at tt add to 1.138 ps per spacing against the 32-seed 1.106 ps of the spacing bench, both on the resumed runs).

The ring and buffers were sized for matching by levers that lower each device's effect on the edge time: keepers of half the main width, a fixed 200 fF on each tap, band switches of one fin per fF and the lock point near the mid preset. The ring's main devices are also split into parallel devices of the same total width, and the restore stage of each buffer is four parallel inverters. Under the specification's mismatch model every device carries 10 mV whatever its size, so the split averages offsets, while in silicon a device's offset falls with the root of its area and the split at constant width gains nothing. The spacing figures above therefore hold under the specification's model, and a silicon estimate would need the kit's area-scaled mismatch, which ASAP7 does not give.

Model figures
-------------

The model bench characterises the blocks at its corner (bench/model), fits the model, and judges every N and every icode that calibration can return (each count off by -1, 0 or +1). Random jitter is an estimate from the ring's impulse sensitivity and ``.noise`` of its devices, pump, regulator and bias, and the reference is taken as noiseless. The figures below come from the model bench of the clean-clone CI run of 59cf5fd (model fitted to schematic block runs). Bandwidth, peaking and random jitter take the drift cases of the next section as well as the corner's own.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model)
     - tt
     - ss
     - ff
   * - band at N = 10 / 12 / 14
     - 3 / 2 / 1
     - 1 / 0 / 0
     - 7 / 6 / 4
   * - ring gain at lock, N = 10 / 12 / 14 (GHz/V)
     - 13.5 / 15.7 / 18.7
     - 9.9 / 12.0 / 11.5
     - 15.4 / 16.6 / 21.1
   * - closed-loop bandwidth with the drift cases (MHz)
     - 10.44 to 12.03
     - 9.38 to 12.75
     - 10.73 to 12.38
   * - peaking with the drift cases (dB)
     - 1.04
     - 0.88
     - 1.42
   * - cold start to within 5 ps, worst N (us)
     - 3.96
     - 4.49
     - 3.75
   * - pump codes that calibration can return at the corner's own temperature, N = 10 / 12 / 14
     - 8-9 / 9-10 / 8-9
     - 9-10 / 9-10 / 12-17
     - 10-12 / 12-15 / 10-12
   * - random jitter, 10 kHz to 125 MHz, worst lock point with the drift cases (ps rms, estimate)
     - 2.54
     - 3.05
     - 2.06
   * - supply-induced jitter, 10 mVpp at 10 MHz (ps pp), .ac and ripple transient
     - 2.69, 2.65
     - 5.09, 4.28
     - 1.44, 1.42
   * - regulator tracking limit vctrl_max_v, vrep 5 mV under vctrl or vreg's gain halved (V)
     - 0.582
     - 0.552
     - 0.612
   * - vreg's gain from vctrl between the mid and top preset levels, running ring
     - 1.005
     - 0.957
     - 1.069

Random jitter is judged at every lock point that the band choice can leave, each over its own calibration codes. The ring's share comes from kick steps taken against a twin run without kicks, and the noise run stops when its doubled kicks or its edge scatter fail their check (design notes, "Noise estimate"). The sources at the worst lock point of each corner are given below from the earlier run of 5453e07 (``python3 -m sagtic.levers`` on each corner's run folder, ps rms, estimate), which has not been made again on the PTAT bias.

.. list-table::
   :header-rows: 1

   * - Source
     - tt (N = 10, band 3, icode 6)
     - ss (N = 10, band 1, icode 15)
     - ff (N = 12, band 5, icode 2)
   * - ring
     - 0.61
     - 0.74
     - 0.39
   * - regulator
     - 1.53
     - 2.07
     - 1.20
   * - R1
     - 1.79
     - 1.69
     - 1.64
   * - pump and bias
     - 0.37
     - 0.40
     - 0.33
   * - divider, PFD and buffers
     - 0.07
     - 0.10
     - 0.04
   * - total
     - 2.46
     - 2.80
     - 2.09

The stretch goal of 3 ps is met at every corner at the corner's own temperature, and missed at ss by the drift case calibrated at -40 C and run at 125 C (3.05 ps), with 24% margin on the 4 ps row (clean-clone CI run of 59cf5fd). The regulator's share fell when the bias block's noise was filtered out of its driver, and R1's when R1 was halved with C1, C2 and the pump current doubled. Supply jitter is the larger of the .ac figure and a ripple transient of the regulator and running ring at the worst .ac case of the corner. It rose from 1.37, 4.03 and 1.30 ps with that filter, which also took part of a supply feedforward out of the regulator, and it stays inside the 8 ps stretch row. Every code that calibration returns lies two codes or more from either end of the pump's range (design notes, "Pump range").

.. image:: plots/phase_noise.png

.. image:: plots/cold_start.png

Calibration per part
--------------------

The spacing bench's ``--calibrate`` runs calibration on each of its 32 mismatch seeds from the seed's own reads at the preset levels, at N = 10, 12 and 14, and retunes the seed at N = 12 in the band it keeps. Each band and level is read from a run resumed from a settled run without offsets in that band and level, and four of the seeds have every read checked against a full run within 1%. ``make seed-calibration`` runs every corner at -40 C and 125 C (commit f5ff026, schematic bias, regulator, ring and buffers). It is not part of CI.

.. list-table::
   :header-rows: 1

   * - Figure (make seed-calibration, schematic)
     - tt, -40 C / 125 C
     - ss, -40 C / 125 C
     - ff, -40 C / 125 C
   * - codes of the part without offsets, N = 10, 12, 14
     - 2, 3, 3 / 20, 15, 15
     - 0, 3, 6 / 17, 16, 20
     - 3, 5, 4 / 16, 19, 17
   * - seeds that cannot calibrate at some N
     - 0 / 0
     - 13 (N = 12, 14) / 12 (N = 14)
     - 4 (N = 10) / 4 (N = 10)
   * - seeds that keep another band than the part without offsets, N = 10 / 12 / 14
     - 27 / 23 / 22, 24 / 20 / 17
     - 13 / 8 / 4, 21 / 8 / 3
     - 14 / 24 / 26, 9 / 23 / 25
   * - pump codes over every seed and N
     - 0 to 20 / 9 to 31
     - 0 to 15 / 10 to 31
     - 0 to 14 / 9 to 31
   * - narrowest and widest spacing in the band kept at N = 12 (ps)
     - 80.31, 87.38 / 80.69, 86.35
     - 80.29, 86.58 / 80.64, 85.90
     - 80.31, 86.82 / 80.99, 85.66

The model bench in CI fits the ring at both temperature ends of each corner from its own runs, calibrates at each end and runs the loop model at the other, at every N and every code that calibration returns (clean-clone CI run of 59cf5fd, model fitted to schematic block runs). The pump unit follows absolute temperature and the calibration steps are made from it, so the code set at one end holds the loop gain at the other.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model)
     - tt
     - ss
     - ff
   * - bandwidth, calibrated at -40 C and run at 125 C (MHz)
     - 11.25 to 12.03
     - 9.38 to 12.33
     - 11.02 to 12.38
   * - bandwidth, calibrated at 125 C and run at -40 C (MHz)
     - 10.44 to 11.60
     - 10.65 to 12.75
     - 10.73 to 11.69
   * - greatest peaking with the drift cases (dB)
     - 1.04
     - 0.88
     - 1.42
   * - random jitter with the drift cases (ps rms, estimate)
     - 2.54
     - 3.05
     - 2.06

Under the specification's offsets in the bias alone, the ratio of the pump unit to the calibration step spreads by 3.43% rms for the step up and 4.17% for the step down over 32 seeds at tt and 25 C (``make bias-match`` on 1334863, schematic). Each seed's own bandwidth after a drift has no figure yet.


TDC error
---------

The TDC counts cycles of i and takes each quarter period (83.33 ps at 3.0 GHz) as one coarse bin, which its vernier splits into eight steps of 10.42 ps. The four phase spacings are therefore the widths of the four coarse bins, and their error is the bins' differential nonlinearity. Time turns into range at c/2, 0.1499 mm per ps. The figures below are derived from the spacing bench (schematic, 32 seeds, untrimmed) and the model bench (model) of the clean-clone CI run of 23800bf, as in the tables above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - narrowest coarse bin, DNL (LSB of 83.33 ps)
     - -0.039
     - -0.035
     - -0.039
   * - widest coarse bin, DNL (LSB)
     - +0.037
     - +0.031
     - +0.038
   * - bin-width spread (LSB rms)
     - 0.013
     - 0.012
     - 0.013
   * - worst bin-width error as range (mm)
     - -0.49 / +0.46
     - -0.43 / +0.38
     - -0.49 / +0.47
   * - bin-width spread as range (mm rms)
     - 0.17
     - 0.15
     - 0.16
   * - single-shot range error from random jitter (mm rms, estimate)
     - 0.37
     - 0.42
     - 0.31
   * - range error from 10 mVpp supply ripple at 10 MHz (mm pp)
     - 0.41
     - 0.76
     - 0.22

The worst bin is 3.07 ps wider than ideal at tt, 0.29 of a vernier step, and every bin of the 32 seeds lies within ±0.04 LSB, inside the ±5 ps spacing limit (±0.06 LSB). The bin error is static for a given part and temperature, so a histogram calibration that measures each coarse bin's width from uniformly distributed hits can remove it. Random jitter is the loop model's integrated estimate over 10 kHz to 125 MHz with a noiseless reference, and sets the single-shot error of one stop edge against the ideal time grid. The supply figure is the peak-to-peak jitter that 10 mVpp at 10 MHz on vdd gives through the regulator and the loop, the case of the histogram DSP beside the TDC.

Control logic
-------------

The logic (rtl/, top module sagtic_logic) runs on the reference clock. After reset it enables the bias and regulator, holds the filter at vpre, and searches the band with a reference-gated counter on div: three binary steps MSB first, the first two over 16 reference cycles, where a count of 16 or more selects a slower band, and the third over 64, where a count above 64 does. The band of the third step always belongs to the final pair, the final code and its slower neighbour, so the other band of the pair is counted over 64 cycles next, and calibration keeps whichever count is nearer 64. The chosen band is counted first over 128 cycles at vpre + 0.07 V. A band that counts 128 or fewer there would lock at or above the top of the ladder, next to the regulator's tracking limit, so it is refused, and its faster neighbour (the band below) is counted at vpre + 0.07 V in its place and kept when it counts more than 128. A neighbour that the search did not count over 64 cycles is counted at vpre in state GAIN_MID, which adds 131 reference cycles to the 195 of the second high count. Band 0 has no neighbour, and when the neighbour is refused too the loop stays open (state REFUSED) until the acquisition time-out raises the failure flag. With the gain measurement on, the kept band is then counted over 128 cycles at vpre - 0.07 V. A band that counts more than 128 there would lock under the bottom of the ladder, so it is refused in the same way and its slower neighbour is not tried. The counts at vpre + 0.07 V and vpre - 0.07 V give the ring gain as a central difference, corrected to the lock point by the curvature that the 64-cycle count at vpre gives, and the pump code follows as

``icode = round(1.53334e-4 / (1.25e-6 * sL) - 16)``, clamped to 0 to 31,

where sL is the slope at the lock point in div edges per reference cycle per volt. The ladder and the pump unit both scale with VDD, so the nominal 0.14 V step serves at every supply. The loop is released from the preset level (low, mid or high) at which the kept band's count lay nearest its target, 64 at mid and 128 at low and high, so that C1 starts nearer the lock point. The divider's rstb is released at a fixed reference edge as each count gate opens. The counter on div is Gray-coded and synchronised into the reference domain, and a count that never comes reads as zero. Lock is declared after 256 reference cycles with no wide flag and the 64-cycle count within 1 of 64, and lost on 4 wide flags in 64 cycles or a count off by 3 or more, which restarts calibration. Calibration fails only when the loop has not locked 8 us after reset, and the sequencer then holds the PFD off and sets the failure flag.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - refclk
     - input
     - 1
     - 250 MHz reference, clock of the sequencer, registers and synchronisers
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - div
     - input
     - 1
     - divider output, which clocks the Gray counter, asynchronous to refclk
   * - wide
     - input
     - 1
     - PFD wide flag, synchronised inside
   * - addr, wdata, write, read
     - input
     - 4, 16, 1, 1
     - register bus
   * - rdata
     - output
     - 16
     - read data, one cycle after read
   * - en, pfden, pre
     - output
     - 1 each
     - bias and regulator enable, PFD enable, filter preset
   * - vsel
     - output
     - 2
     - 00 vpre, 01 vpre + 0.07 V, 10 vpre - 0.07 V
   * - band, icode, nsel
     - output
     - 3, 5, 2
     - ring band, pump code, divide ratio (00 N = 10, 01 N = 12, 10 N = 14)
   * - rstb
     - output
     - 1
     - divider reset, released at a fixed reference edge
   * - locked, failed
     - output
     - 1 each
     - status

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0x0
     - CONTROL
     - [0] enable, [1] restart (clears itself), [2] gain measurement enable
     - 0x5
   * - 0x1
     - DIVIDE
     - [1:0] nsel; a new value restarts at the preset
     - 01
   * - 0x2
     - BAND_OVERRIDE
     - [2:0] band, [8] override enable
     - 0
   * - 0x3
     - ICODE_OVERRIDE
     - [4:0] icode, [8] override enable
     - 0
   * - 0x4
     - STATUS (read only)
     - [0] locked, [1] failed, [7:4] sequencer state
     - 0
   * - 0x5
     - RESULT (read only)
     - [2:0] band, [12:8] icode
     - 0
   * - 0x6, 0x7
     - TABLE_INDEX, TABLE_DATA
     - index nsel x 8 + band, and the icode that serves when gain measurement is off
     - generated from the typical fit
   * - 0x8 to 0xB
     - COUNT_MID, COUNT_LOW, COUNT_HIGH, LAST_COUNT (read only)
     - [9:0] the last calibration's counts and the last lock-detection count
     - 0

The table package rtl/sagtic_table_pkg.sv is generated by rtl/make_table.py from tests/cases/fit_tt.json, which ``make fit-tt`` writes from the model decks at tt. Yosys (read_slang, generic synthesis) maps the logic to 3,036 cells. The pump code computes its multiplies by shift and add and its quotient by restoring division, so a code is ready 18 reference cycles after its three counts.

The stock OpenROAD flow for ASAP7 places and routes the logic from flow/config.mk and flow/constraint.sdc (``python3 -m sagtic.flow``, the flow bench of ``signoff run``). With refclk at 4000 ps, div at 1250 ps and a 5% derate, the routed logic has 0.621 ns of setup slack at the slow corner (SS, 0.63 V, 100 C) and 0.019 ns of hold slack at the fast corner (FF, 0.77 V, 0 C), and the detailed router leaves no violation. It holds 4,741 cells and 558.3 um² of cells (flow bench of the clean-clone CI run of 5453e07, 801 CPU-s), against 4,596 cells before the coarse search steps and the neighbour hand-over were added. doc/flow.rst gives the constraints and their reasons.

.. image:: plots/flow_routing.png

Tuning
------

From the tuning bench (``signoff run``, schematic), with vctrl held at each end of the window and the bias, regulator, ring and buffers loaded as in the loop.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - slowest band at 0.28 V (GHz)
     - fastest band at 0.46 V (GHz)
     - least band overlap
   * - tt, -40 C
     - 0.61
     - 6.69
     - 75.5%
   * - tt, 125 C
     - 1.07
     - 6.01
     - 64.5%
   * - ss, -40 C
     - 0.40
     - 4.73
     - 74.6%
   * - ss, 125 C
     - 0.71
     - 4.24
     - 63.7%
   * - ff, -40 C
     - 0.93
     - 9.41
     - 77.0%
   * - ff, 125 C
     - 1.61
     - 8.49
     - 66.1%

The window is wider than the 2.5 to 3.5 GHz that the rows ask for, because 3.5 GHz at ss and 125 C needs band 0 and 2.5 GHz at ff and -40 C needs band 7, and each band spans about two to one over the vctrl window at a gain of 10 to 21 GHz/V. The least margin is 21% at the top (ss, 125 C) and 36% at the bottom (ff, 125 C). The plot below is of the ring before the spacing changes.

.. image:: plots/tuning.png

Blocks
------

The cell benches are plain decks under ``bench/cells``, run with ``python3 -m sagtic.spice bench/cells/CELL.sp --corner C``. Each feeds its clocks through a source resistance and inverters and loads its block with its next stage or a stated stand-in of it. ``make blocks`` runs every cell bench at tt, ss and ff and writes the whole block table to doc/blocks.rst, included at the end of this section. Its last run made all 24 runs with every figure present in 8,433 s of wall time and 22,952 CPU-s, three runs at a time, most of it in the regulator bench's 120 ns ripple runs at a 1 ps step. That run was made on the ring with keepers at 2.5 times the main width and the regulator with a 1/16 replica, so its bias, ring, qbuffer, regulator and charge-pump figures are not those of the current cells (the pump has since become 1.25 uA x (16 + icode), and the bias's unit followed vdd where it now follows absolute temperature), and ``make blocks`` has not run on them. The table below picks the regulator and pump figures from that run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss
     - ff
   * - regulator
     - vdd-to-vreg rejection at 10 MHz with the ring as load, vctrl 0.28 / 0.40 / 0.46 V (dB)
     - -62.5 / -53.7 / -43.7
     - -57.0 / -36.8 / -25.4
     - -65.1 / -60.0 / -51.6
   * - regulator
     - vreg with the ring as load, vctrl 0.28 / 0.40 / 0.46 V (V)
     - 0.2728 / 0.3901 / 0.4500
     - 0.2663 / 0.3744 / 0.4308
     - 0.2728 / 0.3979 / 0.4617
   * - regulator
     - power with the ring as load, vctrl 0.28 / 0.40 / 0.46 V (mW)
     - 1.29 / 3.00 / 3.68
     - 1.33 / 2.35 / 2.73
     - 1.27 / 4.01 / 5.20
   * - regulator
     - vctrl-to-vreg bandwidth, vctrl 0.28 / 0.46 V (MHz)
     - 1472 / 1210
     - 880 / 631
     - 2353 / 2099
   * - regulator
     - output noise at 10 MHz, vctrl 0.28 / 0.46 V (nV/rtHz)
     - 4.63 / 4.15
     - 6.32 / 5.49
     - 3.64 / 3.25
   * - chargepump
     - current at code 0 / 15 / 31, up (uA)
     - 12.69 / 31.73 / 52.04
     - 12.71 / 31.72 / 52.01
     - 12.73 / 31.83 / 52.21
   * - chargepump
     - largest code step
     - 10.0%
     - 9.97%
     - 10.0%
   * - chargepump
     - up/down mismatch over 0.28 to 0.46 V at vdd 0.665 V, codes 0, 15 and 31
     - 0.49%
     - 1.69%
     - 0.23%
   * - chargepump
     - idle power at code 0 / 31 (uW)
     - 84 / 112
     - 80 / 107
     - 89 / 118

The regulator and pump figures are from their cell benches on the schematic, with an ideal 2.5 uA unit feeding the pump bench, so its currents stand for Icp·R1 rather than for the absolute current at ss and ff. The mismatch is also met at ss, -40 C (0.39%) and ff, 125 C (1.14%).

The bias block gives the pump its own unit, proportional to absolute temperature: VT·ln 8 across a 24.5 kOhm resistor of the loop-filter kind, so the pump current scales as 1/rspread while R1 scales as rspread. The regulator and the preset buffer keep a unit that follows vdd (ibn), and the preset steps are copies of four pump units through 7.05 kOhm of the same kind, so Icp·R1 and the steps carry no resistor spread (doc/design_notes.rst, "Pump unit proportional to absolute temperature"). The bias cell bench at tt and 25 C (``python3 -m sagtic.spice bench/cells/bias.sp --corner tt`` on commit 1334863, schematic, with a pump stand-in on ibpump) gives a pump unit of 2.4915 uA and an ibn unit of 2.4908 uA, steps of 69.87 and 69.79 mV, and an Icp·R1 product of 114.04 mV that moves by 0.071% for rspread from 0.8 to 1.2. vpre is 0.4416, 0.3713 and 0.3013 V for vsel 01, 00 and 10, and the buffer settles 62 pF from 0 V to 1 mV in 0.39 us, against the 0.2 us planned for the preset. The block draws 0.099 mW, and 71 nA when off. The bench has not run at ss or ff, nor at -40 or 125 C, on this bias. At the operating points alone (``python3 -m sagtic.biasmatch --table`` on 1334863, schematic) the pump unit rises 1.706, 1.671 and 1.720 times from -40 to 125 C at tt, ss and ff, and at ss and 125 C the low preset level is 0.259 V, below the window.

.. include:: blocks.rst

Crossings
---------

The sign-off corners pair slow transistors with heat, low supply and slow passives, and fast transistors with cold, high supply and fast passives. The specification's ranges also allow four crossings: slow and cold, fast and hot at 0.665 V, and slow or fast transistors against the opposite passive spread. ``make crossings`` (sagtic/crossings.py) runs each block's shortest bench once at each of them on the schematic, outside CI, and writes the table included below. The crossings, the bench of each block and the block targets are kept in bench/crossings.toml. Every block uses its cell bench under bench/cells, because the model decks under bench/model measure the model's parameters rather than the block targets. The timing deck is shorter for the PFD (64 CPU-s at tt, against 428 to 464 CPU-s for the cell bench at the crossings) and gives the reset pulse and the wide window, but neither the PFD's power nor the wide flag's response to 100 ps and 300 ps leads. The pump bench takes its mismatch at 0.665 V at every crossing, because that target is set at minimum supply.

The last run made 28 of the 32 runs, three at a time, in 8,273 s of wall time and 24,407 CPU-s, and the pump's two passive crossings were then made with ``--only`` in 334 CPU-s. The regulator runs take about 40 CPU-minutes each and the bias runs about 30, so the set could not end within 2.5 hours on three cores. The regulator with fast transistors and slow passives, its crossing with the most supply headroom, was therefore not run. The divider at that crossing was not run either, because neither the divider nor its bench holds a resistor or capacitor with spread, so the run would repeat the ff corner of ``make blocks``. The regulator runs load the regulator with the ring cell as it was before its stage devices were split for mismatch averaging, while the ring and qbuffer runs use the split cell. No run stopped or printed nothing.

These figures miss their block targets:

- The PFD reset pulse is 108.7 ps (up) and 110.3 ps (dn) slow and cold, and 33.5 ps and 35.4 ps fast and hot at 0.665 V, against 40 to 60 ps. At the passive crossings it stays within the window (44.1 to 50.0 ps).
- The regulator's rejection at 10 MHz with vctrl at 0.46 V is -36.8 dB slow and cold and -29.0 dB with slow transistors and fast passives, against -38 dB. At 0.28 V and 0.40 V it is met at every crossing that ran.
- Fast and hot at 0.665 V, the regulator draws 3.55 mW at vctrl 0.40 V and 4.07 mW at 0.46 V against its 3 mW budget.
- The ring draws 1.92 mW slow and cold, 3.23 mW fast and hot at 0.665 V and 1.997 mW with slow transistors and fast passives, against its 2 to 3 mW budget.
- The bias buffer settles the 62 pF preset in 0.39 to 0.40 us at every crossing, against the 0.2 us planned, as at the sign-off corners.
- The pump's down current at code 0 is 13.05 uA fast and hot at 0.665 V, just above the 13 uA that the pump range must reach. The bench feeds an ideal 2.5 uA unit, so this current stands for Icp·R1 rather than for the absolute current.

The divider counts 10, 12 and 14 from a 5 GHz clock at every crossing that ran, the PFD's wide flag stays low for 100 ps leads and goes high for 300 ps leads, and the pump's mismatch stays below 1.7%.

.. include:: crossings.rst

Wire loads
----------

Every local net carries 0.15 fF of estimated wire load, scaled by the wscale parameter of its cell (1 in every figure above). ``make wireload`` reruns the signoff benches with wscale = 2 on the ring, regulator and qbuffer instances, while the bias, pump, filter, PFD and divider stay at 1. At each of tt, ss and ff it runs the tuning deck at -40 C and 125 C, the model bench, the loop bench, the spur bench and the spacing bench, and then the whole transistor loop of ``make loop`` at tt. The model is refitted from the block runs that the model bench makes at the doubled load. Each figure stands beside the one of the last signoff run, with both margins to the limit.

The tuning, spacing and power figures and the whole loop are from the schematic. The spur comes from the schematic pump and filter around the fitted ring stand-in, and lock (wander) from the loop bench's settling run around that stand-in. Bandwidth, peaking, jitter and cold start are model figures, and model agreement compares the model with ten cycles of the schematic loop. The tap, vreg and divider clock nets between the cells carry their wire load in the benches and in sagtic_pll, outside the ring and qbuffer cells, and it scales with wscale there too, while the nets of the bias, pump and filter stay at 0.15 fF. A run that fails stays in the table as failed, under its own name. The whole study takes about 290 CPU-minutes, or two and a half hours two runs at a time (``make wireload``). ``python3 -m sagtic.wireload --only RUN`` makes single runs, and ``--table`` rebuilds the table from the runs already made.

The study has not run on the current ring, buffers and regulator. Its last run, on the ring with keepers at 2.5 times the main width, made all 19 runs with wscale = 2, four at a time, in 102 minutes of wall time and 286 CPU-minutes, after which the three model runs were made again (3,453 CPU-s) because the impulse-sensitivity measurement had changed. Its first model run at ss had stopped in that measurement, as the design notes describe under Noise estimate. The figures at wscale = 1 are those of the clean-clone CI run, collected into doc/wireload_nominal.csv by ``python3 -m sagtic.wireload --save-nominal``. The whole loop at wscale = 1 is not part of that run, and its last ``make loop`` gave 2.40 ps and 5.66 mW.

Doubling the wire loads moves no row across its limit. The tuning ends move by less than 0.1%, because 0.15 fF is small against the ring's own tap capacitance. Bandwidth, peaking and cold start move by less than 1%, and the jitters by less than 5%. Lock wander moves most, from 1.37 to 2.24 ps at ss and from 2.51 to 2.62 ps at tt, still with at least 2.38 ps of margin, and the whole transistor loop at tt settles to 2.27 ps. The spacing rows, missed at wscale = 1, stay missed by about the same amount.

.. include:: wireload.rst

Known limits
------------

Calibration does not yet hold every part. Calibrated on each mismatch seed's own counts (``make seed-calibration`` on f5ff026, schematic, before the bias unit that follows absolute temperature; it has not run on the present bias), 13 of 32 seeds at ss found no band for 3.5 GHz (N = 14) inside the ladder at -40 C and 12 at 125 C, and 4 at ff found none for 2.5 GHz (N = 10) at either end, because the specification's 10 mV offsets spread the free-running ring by -32% to +48% at a fixed vctrl at tt, mostly through the regulator's pass, replica and amplifier (see "Calibration per part"). The pump's 20 to 58.75 uA did not give every seed its loop gain either: over the seeds the codes ran 0 to 20 at -40 C and 9 to 31 at 125 C. Bandwidth after a temperature drift has a figure for the part without offsets only: calibrated at either temperature end and run at the other, it keeps 9.38 to 12.75 MHz and at most 1.42 dB of peaking at every corner and N (model bench of the clean-clone CI run of 59cf5fd, model). No mismatch seed's bandwidth after a drift has been computed, although the seeds' unit-to-step ratio spreads by up to 4.17% rms (``make bias-match`` on 1334863, schematic). The ring's gain at lock is 10 to 21 GHz/V over the corners, about twice the planned 5 to 7 GHz/V, because keepers light enough for the spacing rows no longer flatten the tuning slope, so the regulator and R1 set most of the random jitter. The regulator's cell bench reads -35.7 dB of supply rejection at 10 MHz at ss and vctrl 0.46 V against the -38 dB block target. The PFD reset pulse leaves its 40 to 60 ps window at two crossings (108.7 ps at ss and -40 C, 33.5 ps at ff, 125 C and 0.665 V), and the other misses at the crossings are listed under Crossings. Random jitter is an estimate, and the jitter of a noiseless transient is never random jitter.
