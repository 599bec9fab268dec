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

RESULTS_TABLE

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
