# SAGTIC

SAGTIC is a 3.0 GHz quadrature clock PLL for the time-to-digital converter of an automotive LiDAR receiver, on ASAP7 FinFETs. It multiplies a 250 MHz reference by N = 10, 12 or 14 and delivers four phases (I, Q, IB, QB) 83.3 ps apart at 3.0 GHz, each driving 10 fF of counter and delay-line input. The design is pre-layout on the ASAP7 predictive models, simulated in ngspice.

The oscillator is a four-stage pseudo-differential ring supplied by a replica-biased regulator, so the regulator output both tunes the ring and shields it from the digital supply. The quadrature phases come straight from ring taps 1 and 3 through identical buffers.

The technique that sets the design apart is a loop gain that holds over resistor spread and temperature. The bias gives the pump a unit current proportional to absolute temperature, VT·ln 8 across a resistor of the loop-filter kind, so the product Icp·R1 carries none of the ±20% resistor spread. Calibration counts the ring at three preset levels whose steps are copies of that same unit through resistors of the same kind, so the pump code it sets from the measured ring gain holds Icp·R1·Kv at the temperature of calibration, and the unit's rise with temperature cancels the ring gain's fall as the part drifts. The bias cell bench (bench/cells/bias.sp, schematic, tt) holds Icp·R1 at 114.04 mV within 0.071% for rspread from 0.8 to 1.2 and gives steps of 69.87 and 69.79 mV at 25 C, and the unit rises 1.67 to 1.72 times from -40 to 125 C at every corner (doc/design_notes.rst, "Pump unit proportional to absolute temperature").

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

Figures come from `signoff run signoff/sagtic.toml` in the clean-clone CI run of commit 59cf5fd unless the row names another run. "Schematic" means ngspice on the transistors with 0.15 fF of estimated wire load on each local net and no layout. "Model" means the loop model fitted at that corner to schematic block runs made by the same bench. Random jitter is an estimate.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band, -40 / 125 C (GHz) | 0.61 / 1.07 | 0.40 / 0.71 | 0.93 / 1.61 | at most 2.5 | tuning bench, schematic |
| Highest frequency of the fastest band, -40 / 125 C (GHz) | 6.68 / 6.01 | 4.73 / 4.24 | 9.40 / 8.48 | at least 3.5 | tuning bench, schematic |
| Least overlap of adjacent bands, -40 / 125 C | 75.5% / 64.5% | 74.6% / 63.7% | 77.0% / 66.0% | at least 20% | tuning bench, schematic |
| Closed-loop bandwidth over N = 10, 12, 14, every icode calibration returns, and calibration at either temperature end run at the other (MHz) | 10.44 to 12.03 | 9.38 to 12.75 | 10.73 to 12.38 | 8 to 15 | model bench, model |
| Jitter-transfer peaking, the same cases (dB) | 1.04 | 0.88 | 1.42 | at most 2 | model bench, model |
| Cold start to within 5 ps, worst N (us) | 3.96 | 4.49 | 3.75 | at most 5 (4.5 planned) | model bench, SystemVerilog model with the logic |
| Random jitter, 10 kHz to 125 MHz, worst lock point with the drift cases (ps rms) | 2.54 | 3.05 | 2.06 | at most 4 (stretch 3) | model bench, model estimate on a twin-run impulse sensitivity |
| Supply-induced jitter, 10 mVpp at 10 MHz (ps pp) | 2.69 | 5.09 | 1.44 | at most 12 (stretch 8) | model bench, model fed by schematic runs |
| Phase wander over the last 16 of 75 reference cycles after a 200 ps step (ps) | 2.17 | 1.81 | 1.81 | at most 5 | loop bench settling run, schematic with a fitted ring stand-in |
| Model against transistors over ten cycles after the step | 2.97% | 11.12% | 0.66% | at most 20% | loop bench, schematic and model |
| Power at 3.0 GHz, 10 fF on each phase (mW) | 4.83 | 3.58 | 7.57 | at most 20 at tt | loop bench ten transistor cycles, schematic |
| Reference spur at 250 MHz offset, N = 12 (dBc) | -90.4 | -93.9 | -86.9 | at most -35 | spur bench, schematic pump, filter and regulator with a fitted ring stand-in |
| Narrowest and widest quadrature spacing, worst of 32 mismatch seeds (ps) | 80.30, 86.45 | 80.81, 85.65 | 80.45, 86.79 | 78.3 to 88.3 | spacing bench, schematic |
| Spacing spread per spacing over the 32 seeds (ps rms) | 1.10 | 1.01 | 1.12 | 1.3 planned | spacing bench, schematic |
| Free-running ring over the 32 seeds at the nominal vctrl, before retuning (GHz) | 2.10 to 3.95 | 2.31 to 3.69 | 1.98 to 4.02 | about 2.6 to 3.4 planned | spacing bench, schematic |
| Regulator tracking limit, vctrl_max_v: vrep 5 mV under vctrl or vreg's gain halved (V) | 0.582 | 0.552 | 0.612 | 10 mV above the top preset level (0.442, 0.422, 0.463) planned | model bench regulator deck, schematic with the fitted ring load |
| Band, icode and lock vctrl at N = 12 | 2, 9, 0.370 V | 0, 9, 0.353 V | 6, 14, 0.395 V | | loop bench, schematic |
| Pump codes that calibration can return, N = 10, 12, 14, own temperature | 8 to 10 | 9 to 17 | 10 to 15 | two or more from 0 and 31 planned | model bench, model |
| Seeds of 32 that cannot calibrate at some N, on their own counts, at -40 C / 125 C | 0 / 0 | 13 (N = 12, 14) / 12 (N = 14) | 4 (N = 10) / 4 (N = 10) | 0 planned | `make seed-calibration` on f5ff026, schematic, not in CI |
| Pump codes over the 32 seeds and every N, on their own counts, at -40 C / 125 C | 0 to 20 / 9 to 31 | 0 to 15 / 10 to 31 | 0 to 14 / 9 to 31 | two or more from 0 and 31 planned | `make seed-calibration` on f5ff026, schematic, not in CI |
| Bandwidth calibrated at one temperature end and run at the other, -40 to 125 C / 125 to -40 C (MHz) | 11.25 to 12.03 / 10.44 to 11.60 | 9.38 to 12.33 / 10.65 to 12.75 | 11.02 to 12.38 / 10.73 to 11.69 | 8 to 15 | model bench, model |
| Pump unit to calibration step ratio over 32 mismatch seeds, step up / step down (rms) | 3.43% / 4.17% | | | 5% planned | `make bias-match` on 1334863, tt and 25 C, schematic, not in CI |
| Ring gain at lock, N = 12 (GHz/V) | 15.75 | 12.05 | 16.65 | | loop bench, schematic |
| Logic bench failures, Icarus and Verilator; unknown outputs after reset | 0; 0 | | | 0; 0 | logic bench |
| Logic setup and hold slack, routed, slow and fast Liberty with a 5% derate (ns) | 0.618, 0.021 | | | at least 0 | flow bench, OpenROAD flow, extracted routing of the logic |
| Logic routing violations after detailed route | 0 | | | 0 | flow bench |
| Coarse-bin DNL of the TDC, narrowest and widest bin (LSB of 83.3 ps) | -0.036, +0.037 | -0.030, +0.028 | -0.035, +0.041 | | from the spacing bench, schematic; the datasheet's TDC error section holds an earlier run |
| Single-shot range error from random jitter (mm rms) | 0.38 | 0.46 | 0.31 | | from the model bench, estimate; the datasheet's TDC error section holds an earlier run |

Lock at every corner is judged by the specification's two runs, because the whole transistor loop takes over 30 minutes a corner. The settling run keeps the bias, PFD, pump, filter and regulator as transistors around a ring and divider stand-in fitted at that corner, and starts with the reference 200 ps ahead at its source. The second run is ten reference cycles of the whole transistor loop started at the lock vctrl with the same step, in which every divider interval holds exactly N ring cycles and vctrl rises to pull the divider in. `make loop` runs the whole transistor loop to settling at tt. It has not run on the current ring and regulator. Its last run, on the ring with keepers at 2.5 times the main width, started 173.1 ps from lock at the PFD input and gave 2.40 ps of wander over the last 16 of 75 cycles, a final error of -4.5 ps and 5.66 mW over those cycles (band 4, icode 10, schematic), in 5,692 CPU-s. The lock transient plot below is from the design before the spacing changes. The tuning curves are from `make tuning-plot` at tt on the current ring (schematic), and the phase noise (model estimate) and cold start (SystemVerilog model with the logic) plots are from `python3 -m sagtic.plots` on the model bench's tt folder of the clean-clone run of 5453e07.

![lock transient](doc/plots/lock_transient.png)

![tuning curves](doc/plots/tuning.png)

![phase noise by source](doc/plots/phase_noise.png)

![cold start](doc/plots/cold_start.png)

Quadrature spacing is met at every corner. The spacing bench runs the bias, regulator, ring and buffers over 32 fixed seeds, every device with its own 10 mV threshold offset, and retunes each seed to 3.0 GHz as the loop would. The ring and buffers were chosen from the spacing change that a 10 mV offset on one device at a time gives (`python3 -m sagtic.sensitivity --corner tt`, doc/design_notes.rst, "Spacing by sensitivity"): keepers of half the main width, a fixed 200 fF on each tap, band switches of one fin per fF and a restore stage of four parallel inverters in each buffer. The light keepers leave the ring's gain at lock at 10 to 21 GHz/V, about twice the plan, so the noise that reaches vctrl and vreg was cut instead: the regulator's replica is a quarter of the pass, the driver's sink takes its bias through a 500 kOhm, 2 pF filter that keeps the bias block's noise off vreg, and R1 is 1.25 kOhm with C1 = 100 pF, C2 = 3 pF and the pump at 1.25 uA x (16 + icode), so that every code that calibration returns lies two codes or more from either end of the range (doc/design_notes.rst, "Pump range"). The ring's impulse sensitivity is taken against a twin run without kicks, and the noise run stops when its own linearity and scatter check fails (doc/design_notes.rst, "Noise estimate" and "Noise by lever"). Under the specification's offsets the free-running ring still spreads by -32% to +48% at a fixed vctrl before the loop retunes it, mostly from the regulator's pass, replica and amplifier (`python3 -m sagtic.frequency --corner tt`); `signoff/pending` holds that as regulator_offset_hold.

Calibration holds through a temperature drift, judged in CI. The model bench fits the ring at both temperature ends of each corner from its own runs, calibrates at each end and runs the loop at the other, and the bandwidth, peaking and random-jitter rows take the worst of those cases: 9.38 to 12.75 MHz over every corner, N, code and drift, centred on 10.95 MHz, with at most 1.42 dB of peaking (doc/design_notes.rst, "Drift cases in the model bench"). Calibration part by part runs outside CI. On each spacing seed's own counts (`make seed-calibration` on f5ff026, before the PTAT bias, each band read from a run that settled there, at -40 C and 125 C), every seed calibrated at tt, but at ss 13 of 32 found no band for 3.5 GHz inside the ladder at -40 C and 12 at 125 C, and at ff 4 found none for 2.5 GHz at either end. It has not run on the present bias. `signoff/pending` holds these as seed_band_calibration and seed_pump_range, and the per-seed drift target as seed_drift_bandwidth (doc/design_notes.rst, "Calibration on each seed's own counts").

The logic is placed and routed by the stock OpenROAD flow for ASAP7 from `flow/config.mk` and `flow/constraint.sdc`, and timed on its extracted routing at the kit's slow and fast Liberty corners (doc/flow.rst). The pump code computes its multiplies by shift and add and its quotient by restoring division, one step a reference cycle, so the routed logic holds 4,799 cells and 560.7 um² of cells with the coarse search steps, the neighbour hand-over and the refusal of a band whose lock point lies under the ladder. The flow bench took 10 minutes and 954 CPU-s in the clean-clone run of a4d3a91.

## Use

The project needs these tools on the path: ngspice 45 with OSDI, xschem, Icarus Verilog, Verilator, GNU make, Python 3.11 with numpy, scipy, control, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command. `signoff` judges every figure against the specification's limits. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | Netlists the leaf cells, runs the unit tests, then `signoff run signoff/sagtic.toml` (the CI job) with each bench keeping one ngspice run at a time (`SAGTIC_JOBS=1`), since signoff runs the benches side by side |
| `make loop` | Runs the whole loop on transistors to settling at tt and writes `doc/plots/lock_transient.png` |
| `make model` | Runs the model bench at tt by hand |
| `make logic` | Runs the logic bench in Icarus and Verilator and the reset test |
| `make fit-tt` | Writes the typical fit `tests/cases/fit_tt.json` from the model decks and regenerates the logic's table package |
| `make blocks` | Runs every cell bench at tt, ss and ff into `doc/blocks.rst` (last run 22,952 CPU-s, 2.3 hours of wall time three runs at a time) |
| `make repeats` | Sweeps the quadrature spacing spread against ring stage repeats at ss |
| `make seed-calibration` | Runs calibration on each spacing seed's own counts at N = 10, 12 and 14 and retunes the seed in the band it keeps, at tt, ss and ff at -40 C and 125 C into `build/seed_calibration` (4,100 to 5,500 CPU-s a corner and end, three runs at a time) |
| `make op-matrix` | Solves the cold operating points of every deck that holds the bias at tt, ss and ff at -40, 25 and 125 C and at the fast-and-hot crossing, and fails if any point fails (last run on 1448c40: 0 of 850, 980 CPU-s) |
| `make bias-match` | Gives the spread of the pump unit against each calibration step over 32 seeds of device offsets in the bias, at tt and 25 C |
| `make drift` | Gives the bandwidth and peaking of a part calibrated at one temperature end and run at the other, at every corner, into `build/drift/table.txt`, from the corner's own fit at its own end and the runs that calibration reads at the other (about 14 minutes a corner, two ngspice runs at a time) |
| `python3 -m sagtic.sensitivity --corner tt` | Gives one device of each role a 10 mV offset on the spacing deck and tabulates each role's share of the spacing spread |
| `python3 -m sagtic.frequency --corner tt` | Gives each bias, regulator and shifter device and one device of each ring and buffer role a 10 mV offset at a fixed vctrl and tabulates the ring frequency change against the spacing bench's untuned spread |
| `python3 -m sagtic.levers FOLDER` | Gives random jitter by source at the worst lock point of a model bench run folder, for the design and for each filter, regulator and ring lever scaled from its measured sources (estimate) |
| `make crossings` | Runs each block's shortest bench at the four crossings of supply, temperature and passive spread into `doc/crossings.rst` |
| `python3 -m sagtic.flow` | Runs the logic through the OpenROAD flow into `build/flow/run` and times it at the slow and fast corners |
| `make wireload` | Reruns every sign-off bench with doubled wire loads on the ring, regulator and buffers into `doc/wireload.rst` (last run 286 CPU-minutes, 102 minutes four runs at a time) |

`make tuning-plot` writes `doc/plots/tuning.png` from a band sweep at tt, and `make behavioural` closes the loop on behavioural blocks. Each cell bench runs alone with `python3 -m sagtic.spice bench/cells/CELL.sp --corner tt`.

### Planted faults

Each fault is a patch in `tests/faults` that `signoff run` applies to a copy of the project. It must turn a row that passes into one that fails.

| Fault | Slip | Row it must fail | Last result |
|---|---|---|---|
| `band_weights_swapped` | The bit 1 and bit 2 band capacitors of the ring are swapped | band_overlap | caught: -49.96% at ss and 125 C, the six corner-temperatures from -49.96% to -32.24% (clean-clone run of 59cf5fd, schematic) |
| `band_search_inverted` | The band search's comparisons, coarse and full, are inverted | logic_bench | caught: 102 failures (clean-clone run of 59cf5fd) |
| `flow_clock_period` | The flow's reference period is written in ns (4) where the SDC counts in ps | logic_setup_slack | caught: -1.898 ns (clean-clone run of 59cf5fd) |
| `pump_ratio_halved` | The pump's nmos mirror is drawn with half its fins, so every code gives half the current | bandwidth_low | runs in the release run only, and has not run on the current design; on the ring with keepers at 2.5 times the main width it was caught at 4.70 to 5.75 MHz against at least 8 at every corner (model) |

### CI time

The last clean-clone run, of commit a4d891f, was made as CI makes it: a fresh clone with a copy of shared/ beside it, empty HOME, CI=true, and no other simulation running. It ended SIGNOFF PASS with exit 0 (spec 21 of 21 in 27 minutes, faults 3 of 3 in 7 minutes, 466 unit tests) in 34 minutes of wall time and 178 CPU-minutes (10,495 s user, 167 s system). Its figures equal those of the run of 59cf5fd that the tables cite, except the tuning bench's, which moved by under 0.01% when its sweep took the bias outputs as sources. Its benches took model 1,178, 1,035 and 997 CPU-s at tt, ss and ff, loop 806, 579 and 788, spacing 687, 683 and 727, and spur 137, 155 and 258, and the tuning runs, logic, flow, unit tests and faults took the remaining 2,632 CPU-s. Every bench ended within 27 minutes of the spec group's start, so each kept more than a third of its minutes (tuning within 3 of 30, spur within 9 of 30, flow 8 of 65, logic under 1 of 10).

The fall below the 215 CPU-minute bound is the machine's, not the design's. The quiet clean-clone run of f22135e, whose design is that of a4d891f and whose benches differ from it only by a regrouping in sagtic/merge.py that leaves the merged netlist the same byte for byte, took 243 CPU-minutes in 47 minutes on the machine of the earlier runs, and every bench here took 0.68 to 0.83 of its CPU there. So signoff/pending keeps ci_cpu_total open. The merged netlist, the bias sources and one ISF measurement a temperature cut the model bench at tt from 1,713 to 858 CPU-s on that machine before the drift cases (doc/design_notes.rst, "Bench cost after the merge"), but the drift cases and the PTAT bias, whose 186 devices every deck with offsets must keep, took most of it back. Scaled by the two-core run of 3e97dd4 (261 CPU-minutes on 8 cores, 107.1 minutes on two), a4d891f would take about 73 minutes on two cores of this machine's speed and about 100 minutes on two of the earlier machine's, inside the 120-minute cut. `signoff run signoff/sagtic.toml --release` has not run on the current design.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, with the ASAP7 device symbols in `xschem/asap7` |
| `cells/` | The eight blocks as hand SPICE over the leaf cells, and the loop top `sagtic_pll` |
| `rtl/` | The control logic in SystemVerilog, its real-number block models (`rtl/model`) and the generator of its table package |
| `bench/` | The tuning deck, the loop decks (`bench/loop`), the spur deck (`bench/spur`), the spacing deck (`bench/spacing`), the model's characterisation decks (`bench/model`), cell benches, the logic testbenches (`bench/logic`) and the behavioural loop |
| `sagtic/` | Corner runner, measurement, characterisation and fit, the loop model, the noise estimate, the loop, spur, spacing, model and logic benches, mismatch and repeat sweep, the spacing, frequency and noise-lever tables, crossings, wire-load study, the flow bench, plots |
| `flow/` | The OpenROAD flow's design configuration and constraints for the logic, and the timing script |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `tests/` | Unit tests, their inputs (`tests/cases`) and the planted faults (`tests/faults`) |
| `doc/` | Datasheet, design review table and design notes |
