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

Figures come from `signoff run signoff/sagtic.toml` in a clean clone unless the row names another run. "Schematic" means ngspice on the transistors with 0.15 fF of estimated wire load on each local net and no layout. "Model" means the loop model fitted at that corner to schematic block runs made by the same bench. Random jitter is an estimate.

RESULTS_TABLE

Lock at every corner is judged by the specification's two runs, because the whole transistor loop takes over 30 minutes a corner. The settling run keeps the bias, PFD, pump, filter and regulator as transistors around a ring and divider stand-in fitted at that corner, and starts with the reference 200 ps ahead at its source. The second run is ten reference cycles of the whole transistor loop started at the lock vctrl with the same step, in which every divider interval holds exactly N ring cycles and vctrl rises to pull the divider in. `make loop` runs the whole transistor loop to settling at tt (last recorded at 1.09 ps of wander and 5.67 mW, before the pump range moved).

![lock transient](doc/plots/lock_transient.png)

![tuning curves](doc/plots/tuning.png)

![phase noise by source](doc/plots/phase_noise.png)

![cold start](doc/plots/cold_start.png)

Quadrature spacing and the reference spur are not measured yet, and the logic has not been through the OpenROAD flow. Their rows and parts stand in `signoff/pending`, which CI prints.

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
