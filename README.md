# SAGTIC

SAGTIC is a 3.0 GHz quadrature clock PLL for the time-to-digital converter of an automotive LiDAR receiver, on ASAP7 FinFETs. It multiplies a 250 MHz reference by N = 10, 12 or 14 and delivers four phases (I, Q, IB, QB) 83.3 ps apart at 3.0 GHz, each driving 10 fF of counter and delay-line input. The design is pre-layout on the ASAP7 predictive models, simulated in ngspice.

The oscillator is a four-stage pseudo-differential ring supplied by a replica-biased regulator, so the regulator output both tunes the ring and shields it from the digital supply. The quadrature phases come straight from ring taps 1 and 3 through identical buffers.

The technique that sets the design apart is a spread-free loop gain. The bias block makes the pump unit current as a fraction of VDD across a resistor of the loop-filter kind, so the product Icp·R1 carries none of the ±20% resistor spread. The remaining gain term, the ring gain, is measured around the lock point during calibration and the pump code is set from it. The bias cell bench (bench/cells/bias.sp, schematic) holds Icp·R1 at 114.05 mV within 0.015% for rspread from 0.8 to 1.2 at tt, within 0.011% at ss and within 0.0025% at ff.

```
 ref ──►┌─────┐ up/dn ┌────────────┐ vctrl ┌──────┐ vreg ┌──────┐ 8 taps ┌─────────┐──► i q ib qb (10 fF each)
        │ pfd ├──────►│ chargepump ├──┬───►│ regu-├─────►│ ring │───────►│ qbuffer │
 div ──►└──┬──┘       └─────▲──────┘  │    │ lator│      └──▲───┘        └────┬────┘
   ▲       │wide            │icode    │    └──────┘         │band            │divclk
   │  ┌────▼───┐      ┌─────┴─────┐   │                     │           ┌────▼────┐
   └──┤ logic  ├─────►│ loopfilter│◄──┘ vpre, pre           │           │ divider │──► div
      └────────┘      └───────────┘                         │           └─────────┘
          bias: unit current and vpre to every block; logic sets band, icode, nsel, pre, vsel, enables
```

## Results

Every figure below is from the schematic (transistors with 0.15 fF of estimated wire load on each local net, no layout), made by `signoff run signoff/sagtic.toml` in a clean clone unless the row names `make tuning-plot`, with the bench and corner named.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Phase wander, last 16 reference cycles, N = 12 | 1.09 ps | 5 ps | loop bench, tt |
| Phase wander, last 16 reference cycles, N = 12 | 2.88 ps | 5 ps | loop bench, ss (not a binding result: ff gives no figure) |
| Power at 3.0 GHz, 10 fF on each phase | 5.67 mW | 20 mW | loop bench, tt |
| Ring gain at lock (vpre to vpre + 0.07 V) | 7.86 GHz/V | planned 5, at most 6 | loop bench, tt |
| Band, vctrl and pump code at lock | band 4, 0.386 V, icode 4 (30 uA) | | loop bench, tt |
| Lowest frequency, slowest band at vctrl 0.28 V, worst corner | 1.67 GHz | at most 2.5 GHz | tuning bench, ff 125 C |
| Highest frequency, fastest band at vctrl 0.46 V, worst corner | 5.38 GHz | at least 3.5 GHz | tuning bench, ss 125 C |
| Least overlap of adjacent bands, worst corner | 54.1% | at least 20% | tuning bench, ss 125 C |
| CPU time of the loop bench | 41 min | 60 min bench limit | loop bench, tt, one ngspice thread |

Tuning range per band at tt (frequency at vctrl 0.28 and 0.46 V, GHz):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 25 C, `make tuning-plot` | 3.48 to 6.52 | 2.94 to 5.65 | 2.48 to 4.84 | 2.06 to 4.11 | 1.71 to 3.50 | 1.42 to 3.00 | 1.20 to 2.61 | 1.04 to 2.31 |

![lock transient](doc/plots/lock_transient.png)

![tuning curves](doc/plots/tuning.png)

The lock transient is drawn by `sagtic/plots.py` from the loop bench at tt, and the tuning curves by the same module from `make tuning-plot`. The loop starts with the reference leading by 200 ps at its source, which is 167 ps at the PFD input after the reference driver. The loop bench at ff stops in its operating point, so the row for lock at every corner stays open.

Random jitter, supply-induced jitter, bandwidth, peaking, cold start, quadrature spacing and the reference spur are not measured yet. Their parts stand in `signoff/pending`.

## Use

The project needs these tools on the path: ngspice 45 with OSDI, xschem, GNU make, Python 3.11 with numpy, scipy, control, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every figure against the specification's limits. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | Netlists the leaf cells, runs the whole loop on transistors at tt, and writes `doc/plots/lock_transient.png` |
| `make test` | Netlists the leaf cells, runs the unit tests, then `signoff run signoff/sagtic.toml` |

`make tuning-plot` writes `doc/plots/tuning.png` from a band sweep at tt, and `make behavioural` closes the loop on behavioural blocks. Each cell bench runs alone with `python3 -m sagtic.spice bench/cells/CELL.sp --corner tt`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, with the ASAP7 device symbols in `xschem/asap7` |
| `cells/` | The eight blocks as hand SPICE over the leaf cells, and the loop top `sagtic_pll` |
| `bench/` | The tuning deck, cell benches and the behavioural loop |
| `sagtic/` | Corner runner, waveform measurement, the loop and tuning benches, plots |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review table and design notes |
