SAGTIC datasheet
================

SAGTIC is an integer-N charge-pump PLL on ASAP7 that multiplies a 250 MHz reference by 10, 12 or 14 and drives four phases (i, q, ib, qb) of a four-stage ring to the TDC of a LiDAR receiver. Every figure below comes from ngspice on the schematic (pre-layout, with 0.15 fF of estimated wire load on every local net), and names the bench and corner that made it. No figure here is from an extracted layout or from the model, which is not built yet.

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
     - pump current 2.5 uA x (8 + icode)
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

The logic (not built yet) holds the filter at vpre, searches the band by counting divider edges, measures the ring gain with the filter at vpre and vpre +/- 0.07 V, sets icode in proportion to N over the measured gain, and releases pre. The loop bench does the same on transistors at its own corner: it picks the band whose frequency at vpre lies nearest 3.0 GHz, interpolates the vctrl for 3.0 GHz from the three vpre settings, refines it on the whole loop with the PFD held off, and then starts the loop with the reference leading the divider by 200 ps.

Loop figures
------------

From the loop bench (``signoff run``, schematic), N = 12, 10 fF on each phase, starting 200 ps from lock at the reference source (167 ps at tt and 183 ps at ss at the PFD input, after the reference driver).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, pump code
     - 4, icode 4
     - 2, icode 1
     - 6, icode 0
   * - vctrl at lock (V)
     - 0.386
     - 0.337
     - 0.385
   * - ring gain, vpre to the neighbouring vpre setting (GHz/V)
     - 7.86
     - 10.22
     - 14.64
   * - peak-to-peak phase error over the last 16 reference cycles (ps)
     - 1.09
     - 2.88
     - no figure, the whole loop's operating point fails
   * - mean phase error over the last 16 cycles (ps)
     - 0.68
     - -1.79
     -
   * - power from vdd (mW)
     - 5.67
     - 3.33
     -
   * - CPU time of the bench (s)
     - 2486
     - 2475
     -

.. image:: plots/lock_transient.png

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
     - 0.85
     - 7.03
     - 75.3%
   * - tt, 125 C
     - 1.22
     - 5.97
     - 60.4%
   * - ss, -40 C
     - 0.61
     - 6.37
     - 69.0%
   * - ss, 125 C
     - 0.88
     - 5.38
     - 54.1%
   * - ff, -40 C
     - 1.19
     - 7.56
     - 78.7%
   * - ff, 125 C
     - 1.67
     - 6.45
     - 63.6%

.. image:: plots/tuning.png

Blocks
------

The cell benches are plain decks under ``bench/cells``, run with ``python3 -m sagtic.spice bench/cells/CELL.sp --corner C``. Each feeds its clocks through a source resistance and inverters and loads its block with its next stage or a stated stand-in of it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss
     - ff
   * - ring
     - Kv near 3.0 GHz (GHz/V)
     - 9.47
     - 6.88 (125 C)
     - 7.18 (125 C)
   * - ring
     - current at vreg 0.37 V
     - 6.36 mA
     -
     -
   * - regulator
     - vdd-to-vreg rejection at 10 MHz, vctrl 0.28 / 0.46 V (dB)
     - -63.3 / -45.9
     - -49.5 / -31.1
     - -65.4 / -44.9
   * - regulator
     - vctrl-to-vreg bandwidth, vctrl 0.28 / 0.46 V (MHz)
     - 1472 / 1210
     - 880 / 631
     -
   * - regulator
     - output noise at 10 MHz, vctrl 0.28 / 0.46 V (nV/rtHz)
     - 4.63 / 4.15
     - 6.32 / 5.49
     -
   * - chargepump
     - up/down mismatch over 0.28 to 0.46 V at vdd 0.665 V, worst code
     - 0.49%
     - 1.75%
     - 0.23%
   * - chargepump
     - pump current at code 0 / 31 (uA)
     - 20.3 / 98.8
     - 20.4 / 98.9
     - 20.3 / 99.0
   * - pfd
     - reset pulse, up / dn (ps)
     - 46.6 / 48.2
     - 47.5 / 49.7
     - 45.0 / 46.3
   * - pfd
     - wide window (ps)
     - 158
     - 211
     - 125
   * - divider
     - ratio at 5 GHz, N = 10 / 12 / 14
     - 10 / 12 / 14
     - 10 / 12 / 14
     - 10 / 12 / 14
   * - divider
     - power at 3 GHz, N = 12 (uW)
     - 13.2
     - 12.9
     - 16.0
   * - qbuffer
     - delay tap to output (ps)
     - 22.4
     - 30.9
     - 16.2
   * - qbuffer
     - duty cycle of i and q
     - 49.9%
     - 49.8%
     - 50.0%
   * - loopfilter
     - preset settling from 0 V to 1 mV of 0.44 V (ns)
     - 100
     - 149
     -

The bias block makes its 2.5 uA unit as 0.3 VDD across a resistor of the loop-filter kind, so the pump current scales as 1/rspread while R1 scales as rspread. The bias cell bench at tt gives a unit current of 2.49 uA and an Icp·R1 product of 114.05 mV that moves by 0.015% for rspread from 0.8 to 1.2 (0.0025% at ff). vpre is 0.370 V and 0.440 V for vsel 00 and 01 at tt, and the buffer settles 62 pF from 0 V to 1 mV in 0.39 us, against the 0.2 us planned for the preset. The block draws 0.059 mW.

Known limits
------------

Regulator rejection at the top of the window at ss is -31.1 dB against the -38 dB target, because the pass device runs near triode with 0.2 V across it and the replica tracks the ring's current to only about 8% over corners. The ring gain is 6.8 to 12.2 GHz/V against the planned 5 GHz/V, and the loop sets its pump code from the measured gain. With two repeats of each ring device the ring alone spreads the quadrature spacing by about 3.9 ps rms under 10 mV threshold mismatch (four seeds at tt), so the spacing rows will need more repeats. The PFD reset pulse leaves its 40 to 60 ps window at the crossings (108.7 ps at ss and -40 C, 33.5 ps at ff, 125 C and 0.665 V). Random jitter is not given anywhere, because no noise estimate has been made yet, and the jitter of a noiseless transient is never random jitter.
