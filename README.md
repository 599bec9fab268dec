# gotjoule

gotjoule is an 868 MHz RF energy-harvesting front end on SKY130 for a batteryless microcontroller. A
threshold-compensated three-stage Greinacher rectifier fills a 20 pF on-chip reservoir. When the reservoir
reaches 1.1 V, LDU1 starts a current-starved ring VCO and an eight-stage Dickson pump, which move the charge
up to an off-chip storage capacitor. LDU2 watches the storage and closes the output switch at 3.0 V, giving
the MCU a 3 V burst until the storage falls to 1.8 V. The clock stops at 3.3 V. The design follows
H. Reinisch, "Ultra Low Power Electro-Magnetic Energy Harvesting for a Wireless Sensor Node Enhanced with
RFID Functionality" (doctoral thesis, Graz University of Technology, 2014), sections 2.4.4 and 3.3 to 3.4.

```
 868 MHz, 50 ohm -- L (off-chip, Q 30) -- RFIN --> rect_core --> VRECT (0 to 1.8 V)
                                                  3-stage I-VTC     |
                                                  Greinacher, clamp +--> reservoir, 20 pF MIM
                                                                    +--> LDU1: reference, divider,
                                                                    |    2 comparators, latch --EN, IBIAS--+
                                                                    +--> VCO (current-starved ring) <------+
                                                                    |         | CK, CKB        ^ STOP
                                                                    +--> pump (8 pfet lvt stages)
                                                                              |
                                        storage, 100 nF off-chip <-- VSTORE (0 to 3.6 V)
                                                                              +--> LDU2 (5 V devices): reference,
                                                                              |    one ladder, 3 comparators,
                                                                              |    latch --> SWN, STOP
                                                                              +--> out_switch --> VOUT, MCU 10 uA
```

## Results

Every figure below is from the schematic: the rectifier core is not drawn yet, so the rows that the
specification holds on the extracted core are judged on its schematic for now. The runs are
`signoff sim signoff/gotjoule.toml BENCH --schematic` on the circuits of commit 55d51cf, at the corners
of each row. `.ci/run` in a fresh clone of commit d100415 repeated them all in `signoff run` and gave the
same figures, with the verdict SIGNOFF OPEN (the open items below).

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Sensitivity (`sensitivity`) | at most -14 dBm | -18.72 dBm (ss_cold), -18.28 dBm (ss_hot) | ss_cold, ss_hot | met, stretch -18 dBm met |
| Power conversion efficiency, -10 dBm, 1.0 V (`pce`) | at least 15% | 18.9% (ss_hot) to 21.7% (ff_cold) | all five | met |
| Highest rectifier output at -5 dBm (`clamp`) | at most 1.8 V | 1.546 V (ff_hot) to 1.736 V (ff_cold) | all five | met |
| Idle power at 1.1 V, pump off (`idle`) | at most 400 nW | 336 nW latch set, 203 nW reset | tt | met, stretch 200 nW missed |
| LDU1 on-level (`ldu1_levels`) | 1.0 to 1.2 V | 1.016 to 1.171 V, none up to 1.25 V at ss_cold | all five | unmet at ss_cold |
| LDU1 on-level, 30 samples | 1.0 to 1.2 V | 0.93 to 1.23 V in 20 samples, 10 above 1.25 V | tt | unmet |
| No enable on ramps to 0.95 V in 1 us and 100 us (`ldu1_startup`) | 0 | 0 | all five | met |
| Enable level rising on from 0.95 V | at most 1.2 V | 1.020 to 1.182 V, none at ss_cold | all five | unmet at ss_cold |
| Burst closing level, -10 dBm (`system`) | 2.75 to 3.25 V | 3.099 V (ff_hot) to 3.181 V (ss_cold) | all five | met |
| Clock stop before the first closure | 0 | 0 | all five | met |
| LDU2 closing level, 30 samples (`ldu2_levels`) | 2.75 to 3.25 V | 2.929 to 3.191 V | tt | met |
| Stop level less closing level, 30 samples | at least 0 | 0.142 to 0.370 V | tt | met |
| No closure on storage ramps to 2.7 V in 1 us and 100 us (`ldu2_startup`) | 0 | 0 | all five | met |
| Closing level rising on from 2.7 V | at most 3.25 V | 3.002 to 3.106 V | all five | met |
| Whole circuit completes a burst (`system.burst_done`) | 1 | 1 | all five | met |
| Time to first closure from the started state, transistors | | 3.10 us | tt | recorded |
| Time to first closure and closing level, model | | | tt | model not built yet |

The project's own rows, from the second review of the plan:

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Largest voltage on a thin-oxide pump device, clock restarting at VRECT 1.75 V (`pump_stress`) | at most 1.95 V | 1.775 to 1.824 V | all five | met |
| Switch closes and clock stops on a quasi-static storage ramp (`ldu2_startup`) | 1 | 1 | all five | met |
| Closing level on that ramp | 2.75 to 3.25 V | 2.934 to 3.080 V | all five | met |

The whole circuit at tt, from the same `system` run, is in `doc/system_tt.png`. The reservoir charges at
-10 dBm, LDU1 enables the pump at 1.74 us, the storage rises from 2.9 V and the switch closes at 3.10 us
into the MCU load, then reopens at 1.69 V while the pump runs on in continuous mode.

![Whole circuit at tt, -10 dBm](doc/system_tt.png)

Open rows and unbuilt parts (the drawn core, the model, the datasheet, the planted faults) are listed with
their reasons in `signoff/pending`.

## Benches

Every RF bench drives RFIN from an 868 MHz source of the stated available power through 50 ohm and the
series inductor, whose Q of 30 is a series resistance. The inductor was tuned once on the core's
schematic at tt, 27 C and -14 dBm with VRECT held at 1.2 V (`make matching`), and every bench reads it from
`benches/matching.inc`. Transistor benches use a 10 pF storage in place of the product's 100 nF, and the
MCU is 300 kohm (10 uA at 3 V) with 1 pF of decoupling.

| Bench | What it runs | Figures |
|---|---|---|
| `system` | whole circuit at -10 dBm from the started state, through the first closure and reopening | v_close, v_open, stops_before_close, burst_done, t_close_us |
| `pce` | rect_core with VRECT held at 1.0 V, -10 dBm | pce_pct, transfer_pct |
| `sensitivity` | `python3 -m harvest.sensitivity`: bisection over the source power, eight probes of 1500 RF cycles | p_min_dbm |
| `clamp` | rect_core and reservoir at -5 dBm, clock stopped | v_rect_max |
| `idle` | VRECT at 1.1 V, EN cut at the VCO, latch reset and then set | p_idle_nw |
| `ldu1_levels` | VRECT ramps slowly, then at 1 V/us up and 0.3 V/us down | v_on, v_off, v_on_fast, v_off_fast |
| `ldu1_startup` | VRECT ramps to 0.95 V in 1 us and in 100 us, holds, then rises to 1.2 V | enables_1us, enables_100us, v_enable |
| `ldu2_levels` | VSTORE ramps slowly, then at +0.3 and -1 V/us, switch loaded | v_close, v_open, v_stop, stop_margin |
| `ldu2_startup` | VSTORE ramps to 2.7 V in 1 us and 100 us, then to 3.25 V, and quasi-statically to 3.4 V | closes_1us, closes_100us, v_close, closes_static |
| `pump_stress` | VCO and pump at VRECT 1.75 V with STOP released | v_stress_max |

The started state of the `system` bench is the field switched on with the reservoir and the whole first
half at 0 V, the storage at 2.9 V, and the pump's stage nodes on the ramp from 1.0 to 2.9 V that a stopped
pump leaves. The run starts from the operating point under those conditions, so LDU2, which the storage
has powered all along, starts settled. The sensitivity probe starts the same way, from the operating point
with the reservoir at 1.2 V, the core's stage nodes on equal steps below it and the storage at 2.9 V, and a
probe counts as rising when the mean of VRECT over its last 100 RF cycles ends above 1.2 V.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`). It runs
every bench of `signoff/gotjoule.toml` at the locked corners, holds each figure to the specification's
limits and compares the locked limits with the project's copy. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that are all on the open-items
list, `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` (the test command that CI runs) |
| `make typ` | the whole circuit at tt (`signoff sim`), its figures and `build/system_tt.png` |
| `make corners` | the whole circuit at every corner |
| `make mc` | the LDU1 and LDU2 level benches with 30 mismatch samples |
| `make matching` | tunes the series inductor and rewrites `benches/matching.inc` |
| `make records` | the longer recorded runs: gate boosts, clamp DC sweep, VCO and pump into 3.0 V |

`.ci/run` installs the Python and Debian packages that the project uses, checks that ngspice, Icarus
Verilog and signoff are present, and runs `make test`.

## Layout

| Folder | Holds |
|---|---|
| `circuits/` | one hand-written subcircuit per block, the LDU groups and the top level `gotjoule.spice` |
| `benches/` | ngspice decks, the RF source and the tuned inductor (`matching.inc`) |
| `harvest/` | the sensitivity search, the inductor tuning and the plot of the whole-circuit run |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures, plots |
