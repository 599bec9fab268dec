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

The figures below come from one run of `.ci/run` in a fresh clone of commit 1b4183e with an empty HOME
(the fresh-clone CI run), which ran `signoff run` on both configurations. The rectifier core and its
clamp are simulated from the extracted layout in every bench that holds them, and every other block from
its schematic. The model's figures come from the model bench of the same run. The verdicts were
SIGNOFF PASS for rect_core and SIGNOFF OPEN for gotjoule, whose failures are all listed in
`signoff/pending`. The datasheet, `doc/datasheet.md`, gives every row with its view and the main curves.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Sensitivity (`sensitivity`) | at most -14 dBm | -18.0 dBm (ss_cold), -18.25 dBm (ss_hot) | ss_cold, ss_hot | met, stretch -18 dBm met |
| Power conversion efficiency, -10 dBm, 1.0 V (`pce`) | at least 15% | 18.16% (ss_hot) to 21.04% | all five | met |
| Highest rectifier output at -5 dBm (`clamp`) | at most 1.8 V | 1.481 to 1.761 V (ff_cold) | all five | met |
| Idle power at 1.1 V, pump off (`idle`) | at most 400 nW | 353.0 nW | tt | met, stretch 200 nW missed |
| LDU1 on-level (`ldu1_levels`) | 1.0 to 1.2 V | 1.114 to 1.130 V | all five | met |
| LDU1 on-level, 30 samples | 1.0 to 1.2 V | 15 of 30 samples give no enable by 1.25 V | tt | out of reach, three recorded attempts |
| No enable on ramps to 0.95 V in 1 us and 100 us (`ldu1_startup`) | 0 | 0 | all five | met |
| Enable level rising on from 0.95 V | at most 1.2 V | 1.115 to 1.134 V | all five | met |
| Burst closing level, -10 dBm (`system`) | 2.75 to 3.25 V | 3.001 V (ff_hot) to 3.157 V (ss_cold) | all five | met |
| Clock stop before the first closure | 0 | 0 | all five | met |
| Whole circuit completes a burst, tt (`system.burst_done`) | 1 | 1 | tt | met |
| Whole circuit completes a burst | 1 | 1, reopening at 1.717 to 1.771 V | all five | met |
| LDU2 closing level, 30 samples (`ldu2_levels`) | 2.75 to 3.25 V | 2.876 V to none, 4 of 30 outside | tt | out of reach, three recorded attempts |
| Stop level less closing level, 30 samples | at least 0 | -9.99 (no stop) to 0.444 V, 10 of 30 outside | tt | out of reach, three recorded attempts |
| No closure on storage ramps to 2.7 V in 1 us and 100 us (`ldu2_startup`) | 0 | 0 | all five | met |
| Closing level rising on at 5 mV/us after 40 us at 2.7 V | at most 3.25 V | 2.921 to 3.044 V | all five | met |
| Time to first closure from the started state, transistors | recorded | 2.845 us | tt | recorded |
| Time to first closure from the started state, model (`model`) | recorded | 3.127 us | tt | recorded |
| Model against transistors (goal) | within 15% | 9.9% | tt | met |
| Closing level in the model | 2.75 to 3.25 V | 3.115 V | tt | met |

The project's own rows, which the design review and the corner work added, are all in
`signoff/gotjoule.toml`. Met at all five corners: the thin-oxide pump stress (1.777 to 1.836 V against
1.95 V), the clamp loop's overshoot after a 10 uA load step (7.7 to 21.4 mV against 100 mV) and its
ripple (4.0 to 5.9 mV against 20 mV), no enable on a 10 us first rise, LDU2's quasi-static closing
(2.948 to 3.023 V) and stop, LDU2's clock-stop level (3.250 to 3.332 V, at most 3.6 V) and its margin over
the closing level (0.300 to 0.312 V), the opening level (1.740 to 1.763 V), readiness, no closure after a
dip or a return, the openings on 1 V/us falls (first and second burst, after the climb and after the
rise from empty, 1.670 to 1.778 V), the second burst's closing (3.004 to 3.245 V) and stop, and the
climb's closing and stop. Unmet after three recorded attempts each: LDU1's fast levels (0.17 to 0.18 V
on and 0.08 to 0.14 V off from the slow levels, against 0.1 V), its first enable (0.31 to 0.33 V late),
its ready time (0.93 to 1.81 us against 1 us), LDU2's currents (149 to 387 nA open, 462 to 1185 nA
closed, peaks up to 7.3 uA), its fast closing at ss_cold (3.281 V), its closing from an empty storage at
ss_cold and ss_hot (3.415 and 3.267 V), and its mismatch rows. The enable level in the whole circuit
(1.408 to 1.506 V) is 0.28 to 0.39 V above the slow on-level at the same corner, against a goal of
0.1 V.

The whole circuit at tt, from the `system` run of the fresh-clone CI run: the reservoir charges at
-10 dBm, LDU1 enables the pump at 1.67 us and 1.50 V, the storage rises from 2.9 V and the switch closes
at 2.85 us and 3.08 V into the MCU load, then reopens at 1.747 V.

![Whole circuit at tt, -10 dBm](doc/datasheet/burst_tt.png)

At -14 dBm, with the storage held by a source 20 mV under each corner's quasi-static closing level, the
storage gains 392 to 618 nA at tt, ss_cold, ss_hot and ff_cold and 50.6 nA at ff_hot, where LDU1
cycles EN and the resting pump carries current back from the storage (`make balance` at commit 1e3e842,
extracted core, every other block from its schematic). The net must stay above zero up to the closing
level, or a 100 nF storage stops short of it.

The runs too long for CI (the crossings of the specification's ranges, discontinuous mode at -14 dBm,
the storage balance at -14 dBm, the first burst from an empty storage, the gate boosts, the core's
leakage, the VCO and pump at each corner, the PCE sweep and the time steps of the RF benches) are in
`doc/records.rst`, each with its command and commit. Design failures and their fixes are in `doc/failures.rst`, and the design review
table in `doc/design_review.rst`.

## Model

`model/gotjoule.sv` is a real-number SystemVerilog model for the MCU team's chip simulations, described
in `doc/model.rst`. It integrates the reservoir, the storage and VOUT from tables of the blocks and
carries their latencies (the LDU1 reference's ready time, the comparator delays, the VCO's start and
LDU2's delays). The `model` bench (`python3 -m harvest.characterise -j 4`) builds every table at the
corner from block simulations with the extracted core, writes them as `gotjoule_params.svh` into its run
folder, compiles the model and `model/tb_gotjoule.sv` with Icarus, runs the self-checks and then the
started state of `system`. In the fresh-clone CI run at tt it closed the switch at 3.127 us and 3.115 V,
against 2.845 us and 3.081 V for the transistors (9.9%). Its simulations took 315 CPU seconds and
172 s of wall time at four decks at once, against 976 s of wall time for the one-thread `system` run at
tt, so about a third. The planted ladder fault (the close comparator on the stop tap) moved the model's
closing level to 3.327 V in a copy of commit ea105bd and was caught by model_close in the CI run.

`make model` runs that bench at tt, ss_cold, ss_hot and ff_hot and then the long model runs with the
product's 100 nF storage: the time from an empty storage to the first burst and the burst period
against power, and a -14 dBm run from 2.9 V. While the clock rests, the model's storage feeds the
reservoir through the pump, by the rest current that the bench reads from DC sweeps of the stopped VCO
and pump (156 nA from 2.9 V into VRECT at 0.8 V at ff_hot). At commit b66a3f9 every corner ran, and the
storage rose from 2.9 V at -14 dBm at all four, to 2.930 V at tt and 2.905 V at ff_hot after 5 ms. The
first burst from an empty storage came after 350 ms at tt and 538 ms at ss_hot at -14 dBm. In the model
at ff_hot the storage reached 2.80 V after 1 s at -14 dBm, so the first burst within 1 s came only from
-13 dBm (549 ms), and in the model at ss_cold only from -11 dBm (250 ms). No transistor run shows the
circuit failing to burst at those powers, and the storage balance record has the storage still gaining
charge just under the closing level at -14 dBm at every corner. The results are in `doc/datasheet.md`
and the design records.

## Drawn core

`make layout` draws rect_core, the three rectifier stages with the gate stage and the clamp, in Magic
Tcl from the kit's device generators (`layout/rect_core.tcl`), and writes `build/layout/rect_core.gds`.
`signoff/rect_core.toml` holds it to zero DRC errors and an LVS match, and simulates the extracted core
for PCE. Its area is 9265 um2. In the fresh-clone CI run DRC was clean, LVS matched and the extracted
PCE was 18.16 to 21.04%. Both planted faults were caught: one stage's compensating gate tied to its own
node (by pce) and a missing contact (by LVS). The series inductor was retuned on the extracted core at
tt, 27 C and -14 dBm with `make matching`, to 96.59 nH.

![rect_core layout](doc/rect_core_layout.png)

## Benches

Every RF bench drives RFIN from an 868 MHz source of the stated available power through 50 ohm and the
series inductor, whose Q of 30 is a series resistance, read from `benches/matching.inc`. Transistor
benches use a 10 pF storage in place of the product's 100 nF, and the MCU is 300 kohm (10 uA at 3 V)
with 1 pF of decoupling. The run time is each run's wall time inside the fresh-clone CI run, one thread
an ngspice run, where eight runs share eight cores.

| Bench | What it runs | Main figures | Run time at tt |
|---|---|---|---|
| `system` | whole circuit at -10 dBm from the started state, through the first closure and reopening, 32 points per RF period | v_close, v_open, v_enable, stops_before_close, burst_done, t_close_us | 16.3 min (19.5 min at ss_cold) |
| `sensitivity` | `python3 -m harvest.sensitivity`: bisection over the source power from -22 to -14 dBm to 0.25 dB, seven probes of 1500 RF cycles | p_min_dbm | 22.1 min at ss_hot |
| `pce` | rect_core with VRECT held at 1.0 V, -10 dBm | pce_pct, transfer_pct | 33 s |
| `clamp` | rect_core, reservoir and the first half's load at -5 dBm, with a 10 uA load step, 32 points per RF period | v_rect_max, overshoot_mv, ripple_mv | 6.9 min (7.2 min at ss_cold) |
| `idle` | VRECT at 1.1 V, EN cut at the VCO, latch reset and then set | p_idle_nw | 67 s |
| `ldu1_levels` | VRECT ramps slowly, then 1 V/us up after a dip and 0.3 V/us down; a mismatch sample ends once EN sets on the slow rise | v_on, v_off, fast and first-enable errors | 129 s |
| `ldu1_startup` | VRECT ramps to 0.95 V in 1 and 100 us, holds, then rises to 1.2 V | enables_1us, enables_100us, v_enable, ready_us | 82 s |
| `ldu1_ramp10` | VRECT ramps to 0.95 V in 10 us and holds | enables_10us | 9 s |
| `ldu2_levels` | VSTORE from 0 V, a dip, a climb from 2.2 V, slow ramps and two bursts at +0.3 and -1 V/us, with 10 ns steps through each fast fall | closing, opening and stop levels of each, currents, ready | 35 s |
| `ldu2_startup` | VSTORE ramps to 2.7 V in 1 us and 100 us, then to 3.25 V, and quasi-statically to 3.4 V | closes_1us, closes_100us, v_close, v_close_static | 93 s |
| `pump_stress` | VCO and pump at VRECT 1.75 V with STOP released | v_stress_max | 9 s |
| `model` | `python3 -m harvest.characterise -j 4`: block tables at the corner, then the model in Icarus | t_close_us, v_close, the levels and latencies | 2.9 min (315 CPU s) |

The fresh-clone CI run took 35.1 minutes of wall time on 8 cores (2105 s), against the 30 minutes it
aims at, because `make model` and the PCE sweep of the design records ran beside it for its first 20
minutes and took up to seven cores between them. Its run times above are therefore longer than those
of a run alone: the fresh-clone run of commit bee15ed, which ran alone, took 25.2 minutes (1513 s),
with `sensitivity` at 15.9 minutes, `system` at 14.7, `clamp` at 5.2 and `model` at 2.0. A last
fresh-clone run, of commit 38c2047 (documents only after 1b4183e), ran alone and took 30.7 minutes
(1839 s), 39 s over the aim, with the same figures and verdicts. The sign-off tool starts the rows in
the locked file's order, so the whole-circuit runs started 9 to 10 minutes in, and the slowest of them
(ss_cold) took 18.2 minutes. Its benches ran about a fifth slower than those of the run of commit
bee15ed: `sensitivity` 19.1 minutes, `system` 14.9 at tt and 18.2 at ss_cold, `clamp` 5.8 and `model`
2.6 (262 CPU s). Every bench's time-out is at least four times its run time in the slower run of commit
1b4183e (`system` and `sensitivity` 120 minutes, `clamp` 40, the rest 30). The whole-circuit and clamp
benches step at 32 points per RF period, which at tt gave the same figures within 1.3 mV and 0.2% as 40
points (design records), the sensitivity search starts from a bracket whose top is the specification's
-14 dBm, and a mismatch sample of `ldu1_levels` ends once its slow on-level is read.

The started state of `system` (and of the discontinuous runs from 2.9 V) is in
`benches/started_state.inc`: the field switched on with the reservoir and the whole first half at 0 V,
the storage at 2.9 V, the pump's stage nodes on the ramp from 1.0 to 2.9 V that a stopped pump leaves,
and LDU2's latch open with its close comparator below its level. The run starts from the operating
point under those conditions, so LDU2, which the storage has powered all along, starts settled. The
sensitivity probe starts from the operating point with the reservoir at 1.2 V, the core's stage nodes on
equal steps below it and the storage at 2.9 V, and a probe counts as rising when the mean of VRECT over
its last 100 RF cycles ends above 1.2 V.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`). It runs
every bench of `signoff/gotjoule.toml` and `signoff/rect_core.toml` at the locked corners, holds each
figure to the specification's limits and compares the locked limits with the project's copy. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that are
all on the open-items list, `signoff/pending`, which CI prints.

## Planted faults

Each is a patch in `tests/faults/` that `signoff run` applies to a copy, and each was caught in the
fresh-clone CI run.

| Fault | Slip | Caught by |
|---|---|---|
| `fault_rectifier` | one stage's compensating gate tied to its own node | pce of rect_core, on the extracted core |
| `fault_layout` | a missing contact in the drawn core | LVS of rect_core |
| `fault_ladder` | LDU2's close comparator wired to the stop tap | model_close, through the model bench |
| `stop_tied_low` | LDU2's stop input to the latch tied low | ldu2_stop |

## Use

| Command | What it does |
|---|---|
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/` at once, then prints `signoff/pending` (the test command that CI runs) |
| `make layout` | draws rect_core in Magic and writes its GDS |
| `make typ` | the whole circuit at tt (`signoff sim`), its figures and `build/system_tt.png` |
| `make corners` | the whole circuit at every corner |
| `make mc` | the LDU1 and LDU2 level benches with 30 mismatch samples, and the whole circuit with three seeds at tt |
| `make matching` | tunes the series inductor on the extracted core and rewrites `benches/matching.inc` |
| `make records` | gate boosts, the core's current against VRECT, VCO and pump at each corner, and PCE against power at tt, ss_cold and ff_hot |
| `make model` | the model's unit tests, then the model bench and the long model runs at tt, ss_cold, ss_hot and ff_hot, into `build/model/` |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `make test` (or `make signoff`), the PCE sweep and the model runs, making any that is missing first |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make discontinuous` | the whole circuit at -14 dBm from an empty and a full storage |
| `make balance` | the whole circuit at -14 dBm with the storage held just under each corner's closing level |
| `make first_burst` | the whole circuit at -10 dBm from an empty storage to its first burst |

`.ci/run` installs the Python and Debian packages that the project uses, checks that ngspice, Icarus
Verilog 13 or later, Magic and signoff are present, and runs `make test`. The model's parameter tables
are arrays of reals with initialisers, which Icarus 12 does not compile, so Icarus 13 must come first on
PATH.

## Files

| Folder | Holds |
|---|---|
| `circuits/` | one hand-written subcircuit per block, the LDU groups and the top level `gotjoule.spice` |
| `layout/` | the Magic Tcl script of the drawn core and the renderer of its PNG |
| `benches/` | ngspice decks, the RF source, the tuned inductor, the started state and the configurations of the recorded runs |
| `harvest/` | the sensitivity search, the inductor tuning, the model's characterisation and its measurements, the model records, the datasheet and area estimate, and the plot of a whole-circuit run |
| `model/` | the real-number model, its self-checking testbench and the testbench of the long model runs |
| `signoff/` | the configurations, the locked limits and the open items |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, model page, design review, design failures, recorded runs, plots |
