Recorded runs
=============

These runs are too long or too wide for CI. Each was run once with the command and commit named, and
its figures are copied here as printed, failures too. Unless a run says otherwise, rect_core is simulated
from its extracted layout and every other block from its schematic.

Crossings of the specification's ranges
---------------------------------------

``make crossings`` (``signoff sim benches/crossings.toml pce vco_pump ldu1_levels ldu1_startup
ldu1_ramp10 ldu2_levels ldu2_startup -j 2``). The ``pce`` figures are from commit 79f8b69, the LDU1
and LDU2 figures from commit 91871b0, which has LDU1's lvt EN driver, LDU2's open lead and the levels
bench's converged step, and the ``vco_pump`` figures from commit 1e3e842, which has the pump's 0.5 um
well pairs. The rectifier did not change between them.
It runs each block's shortest bench at four crossings that the locked corners do not reach:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Temperature
     - VRECT, VSTORE (``vco_pump``)
   * - ss_cold
     - ss
     - high
     - 0 C
     - 1.0 V, 3.0 V
   * - ff_hot_low
     - ff
     - low
     - 70 C
     - 0.9 V, 1.6 V
   * - ss_cold_rc_low
     - ss
     - low
     - 0 C
     - 1.0 V, 3.0 V
   * - ff_hot_rc_high
     - ff
     - high
     - 70 C
     - 1.0 V, 3.0 V

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``pce.pce_pct`` (pce, at least 15)
     - 18.46
     - 18.20
     - 20.24
     - 18.97
   * - ``vco_pump.f_vco_mhz``
     - 2.43
     - 5.92
     - 2.45
     - 5.04
   * - ``vco_pump.eff_pct``
     - 29.7
     - 15.5
     - 26.6
     - 25.2
   * - ``vco_pump.i_stop_ua``, VCO current with the clock stopped
     - 0.67
     - 6.36
     - 0.67
     - 6.45
   * - ``ldu1_levels.v_on`` (ldu1_on, 1.0 to 1.2 V)
     - 1.121
     - 1.125
     - 1.121
     - 1.137
   * - ``ldu1_levels.on_fast_error`` (ldu1_on_fast, at most 0.1 V)
     - **0.181**
     - **0.172**
     - **0.240**
     - **0.133**
   * - ``ldu1_levels.off_fast_error`` (ldu1_off_fast, at most 0.1 V)
     - **0.141**
     - 0.084
     - **0.158**
     - 0.054
   * - ``ldu1_levels.first_on_error`` (ldu1_first_enable, at most 0.1 V)
     - **0.323**
     - **0.310**
     - **0.320**
     - **0.303**
   * - ``ldu1_startup.enables_1us`` (startup_ramp_1us, 0)
     - 0
     - 0
     - **1**
     - 0
   * - ``ldu1_ramp10.enables_10us`` (startup_ramp_10us, 0)
     - 0
     - 0
     - 0
     - 0
   * - ``ldu1_startup.enables_100us`` (startup_ramp_100us, 0)
     - 0
     - 0
     - 0
     - 0
   * - ``ldu1_startup.v_enable`` (startup_enable, at most 1.2 V)
     - 1.130
     - 1.127
     - 1.130
     - 1.138
   * - ``ldu1_startup.ready_us`` (ldu1_ready, at most 1 us)
     - **1.20**
     - 0.93
     - **3.28**
     - **1.47**
   * - ``ldu2_startup.v_close_static`` (ldu2_static_close_level, 2.75 to 3.25 V)
     - 3.023
     - 2.948
     - 3.062
     - 2.899
   * - ``ldu2_levels.v_close`` (2.75 to 3.25 V)
     - 3.020
     - 2.950
     - 3.067
     - 2.892
   * - ``ldu2_levels.v_close_fast`` (ldu2_fast_close, 2.75 to 3.25 V)
     - **3.281**
     - 3.047
     - **3.263**
     - 3.047
   * - ``ldu2_levels.v_close_zero`` (ldu2_zero_close, 2.75 to 3.25 V)
     - **3.415**
     - 2.947
     - 3.131
     - 3.071
   * - ``ldu2_levels.v_stop``
     - 3.332
     - 3.250
     - 3.379
     - 3.192
   * - ``ldu2_levels.v_open`` (ldu2_open, 1.6 to 1.8 V)
     - 1.763
     - 1.740
     - 1.799
     - 1.701
   * - ``ldu2_levels.v_open_fast`` (ldu2_fast_open, 1.6 to 1.8 V)
     - 1.699
     - 1.732
     - 1.701
     - 1.765
   * - ``ldu2_levels.v_open_second`` (ldu2_second_open, 1.6 to 1.8 V)
     - 1.687
     - 1.725
     - 1.690
     - 1.760
   * - ``ldu2_levels.v_open_climb`` (ldu2_climb_open, 1.6 to 1.8 V)
     - 1.679
     - 1.741
     - 1.700
     - 1.742
   * - ``ldu2_levels.v_stop_second`` (ldu2_second_stop, at most 3.6 V)
     - 3.474
     - 3.244
     - 3.520
     - 3.202
   * - ``ldu2_levels.i_open_na`` (ldu2_current_open, at most 150 nA)
     - 149
     - **387**
     - **195**
     - **301**

Bold figures miss their rows. The rectifier, the VCO and pump, LDU1's slow levels and every LDU2
opening hold at every crossing, and the 10 us start-up ramp no longer sets EN at any of them. LDU1's
fast levels, first enable and ready time miss as they do at the locked corners, and at ss_cold_rc_low
the 1 us ramp sets EN, with the reference ready only after 3.3 us. LDU2 misses in its fast closing at
the slow crossings (3.281 and 3.263 V), its closing from an empty storage at ss_cold (3.415 V) and its
open-state current. The VCO draws 6.3 to 6.4 uA from VRECT with its clock stopped at fast and hot,
which is leakage of its lvt drivers. These misses stand in the open items.

Gate boosts, clamp current, VCO and pump
----------------------------------------

``make records``. The gate boosts come from the rectifier's schematic (``rect_boost`` at commit 9ae5a1a,
``--schematic``, because it reads each device's threshold by its schematic name), the rest from the
extracted core or from blocks that have no layout (``clamp_dc`` at commit 43eba01, ``vco_pump`` at commit
1e3e842).

Each compensating gate's boost is kept below its device's threshold, so that no stage conducts
backwards. The smallest margin (threshold less boost, at -14 dBm with VRECT held at 1.2 V) is 0.224 V
at ss_cold (third stage) and 0.039 V at ff_hot (first stage, XV1). Every margin is positive.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core current at 1.1 V, RFIN grounded
     - at 1.2 V
     - VRECT at 50 uA
     - VCO
     - Pump into 3.0 V, VRECT 1.0 V
     - Efficiency
     - VCO current, clock stopped
   * - tt
     - 13.7 nA
     - 35.6 nA
     - 1.615 V
     - 5.70 MHz
     - 1.39 uA
     - 29.4%
     - 1.47 uA
   * - ss_cold
     - 2.3 nA
     - 7.2 nA
     - 1.655 V
     - 2.43 MHz
     - 0.50 uA
     - 29.7%
     - 0.67 uA
   * - ss_hot
     - 30.0 nA
     - 72.4 nA
     - 1.474 V
     - 5.48 MHz
     - 1.39 uA
     - 29.4%
     - 1.58 uA
   * - ff_cold
     - 12.9 nA
     - 33.8 nA
     - 1.724 V
     - 5.86 MHz
     - 1.48 uA
     - 29.0%
     - 1.67 uA
   * - ff_hot
     - 139 nA
     - 292 nA
     - 1.535 V
     - 6.43 MHz
     - 1.81 uA
     - 23.7%
     - 6.81 uA

The core current with RFIN grounded is the clamp and the rectifier's reverse leakage together, since the
clamp's branches can't be told apart on the extracted core. At ff_hot it reaches 292 nA at 1.2 V, close
to the whole of LDU1's budget, and the VCO draws 1.5 to 6.8 uA from VRECT with its clock stopped, which
is leakage of its lvt drivers. Both load the reservoir while the storage is full.

Discontinuous mode at -14 dBm
-----------------------------

``make discontinuous``: the whole circuit at -14 dBm for 12 us, from an empty reservoir, with the
storage from 0 V (empty) and from 2.9 V (full), at tt, ss_cold, ss_hot and ff_hot, one ``signoff sim``
for each run. The empty runs have the circuits of commit e4792ba, with LDU1's lvt EN driver, and the
full runs those of commit 4743a51, which also has LDU2's open lead. From an empty storage LDU2 never reaches its
working range in these runs, so the lead does not enter them. Each run took about 35 to 45 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - EN rises, falls
     - First EN
     - Lowest VRECT with EN high
     - Smallest stage step at the end
     - Storage at the end
   * - empty, tt
     - 4, 3
     - 3.29 us
     - **0.812 V**
     - 0.89
     - 0.829 V
   * - empty, ss_cold
     - 1, 0
     - 4.42 us
     - 0.888 V
     - 0.16
     - 0.569 V
   * - empty, ss_hot
     - 3, 2
     - 4.48 us
     - **0.796 V**
     - **-0.02**
     - 0.628 V
   * - empty, ff_hot
     - 4, 3
     - 3.40 us
     - **0.736 V**
     - 0.70
     - 0.964 V
   * - full, tt
     - 1, 0
     - 3.27 us
     - 0.877 V
     - 0.41
     - 2.109 V
   * - full, ss_cold
     - 1, 0
     - 4.42 us
     - 0.975 V
     - **0.04**
     - 1.893 V
   * - full, ss_hot
     - 2, 2
     - 4.44 us
     - **0.834 V**
     - 0.45
     - 2.001 V
   * - full, ff_hot
     - 4, 3
     - 3.06 us
     - **0.783 V**
     - 0.95
     - 2.842 V

The stage step is each stage's share of VRECT against a third of it, so 1 is an even split and a value
near or below 0 is a collapsed stage. Bold figures miss what the run is for: VRECT stays at or above
0.85 V while EN is high, and no stage collapses. LDU1 cycles EN at tt, ss_hot and ff_hot and stays
enabled at ss_cold, where the reservoir holds near 0.89 to 0.98 V with the pump running. Where it
cycles, VRECT falls to 0.74 to 0.83 V before the off comparator releases, because the fast off-level
lies 0.08 to 0.14 V below the slow one (``ldu1_off_fast``). At ss_hot from an empty storage the first
stage's share is about nil by the end of the run. From 2.9 V the storage fell to 1.89 to 2.11 V at tt,
ss_cold and ss_hot and to 2.84 V at ff_hot within the 12 us. At ff_hot that fall is the deficit that the
storage balance below measures. At the other corners LDU2's static closing level lies above 2.9 V at
this commit, and the runs save neither the switch nor VOUT, so the cause of the fall was not found.
These misses stay in the open items.

Storage balance at -14 dBm
--------------------------

``make balance``: the whole circuit at -14 dBm from the started state for 24 us, one ``signoff sim``
run of ``benches/storage_balance_CORNER.sp`` at each corner. A source holds the storage 20 mV under that
corner's quasi-static closing level (``ldu2_startup`` in the fresh-clone CI run of commit cf37ebf),
since the product's 100 nF would move only microvolts in the run. The source's current is the net
current into the storage, averaged over the whole EN cycles after 10 us, or over 10 to 24 us where EN
stays high. The rows ``storage_net_CORNER`` of ``benches/records.toml`` hold it to at least 0 nA. A
storage that gains nothing just under the closing level stops short of it, and the MCU gets no burst.
Each run took about 78 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Storage held at
     - Net current, commit cb0c67f
     - Net current, commit 1e3e842
     - EN
   * - tt
     - 2.967 V
     - +622.5 nA
     - +617.8 nA
     - high from 10 us
   * - ss_cold
     - 3.003 V
     - +476.6 nA
     - +473.4 nA
     - high from 10 us
   * - ss_hot
     - 2.966 V
     - +467.2 nA
     - +467.3 nA
     - high from 10 us
   * - ff_cold
     - 2.958 V
     - +380.8 nA
     - +392.3 nA
     - high from 10 us
   * - ff_hot
     - 2.928 V
     - **-5.4 nA**
     - +50.6 nA
     - four cycles, high 48 to 49% of the time

The switch stayed open in every run. The bold figure misses the row. LDU1 keeps EN high at four corners,
where the storage gains 381 to 622 nA at commit cb0c67f and 392 to 618 nA at commit 1e3e842. At ff_hot
LDU1 cycles EN four times after 10 us, high for about half of each cycle, and the pump's mean output
only just exceeds LDU2's current. While the clock rests, the pump carries current back from the storage
into the reservoir. At commit cb0c67f that current included the leakage of the pump's well pairs, and
the storage lost 5.4 nA. Commit 1e3e842 lengthens the well pairs (see the design failures, resting
pump), which gives the storage +50.6 nA at ff_hot.

First burst from an empty storage
---------------------------------

``make first_burst`` with the circuits of commit 4743a51 (LDU1's lvt EN driver and LDU2's open lead):
the whole circuit at -10 dBm for 30 us with the 10 pF storage empty, at tt, ss_cold and ff_hot, on the
extracted core, at 32 points per RF period. Each run took about 80 to 90 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN
     - Storage at 10 us
     - at 20 us
     - at 30 us
     - Highest storage
     - Closure
   * - tt
     - 1.72 us
     - 1.558 V
     - 2.703 V
     - 3.272 V
     - 3.273 V
     - none
   * - ss_cold
     - 2.15 us
     - 1.245 V
     - 2.536 V
     - 3.115 V
     - 3.115 V
     - none
   * - ff_hot
     - 1.53 us
     - 1.486 V
     - 2.403 V
     - 2.942 V
     - 3.104 V
     - none

No corner delivered a burst: VOUT stayed below 3 mV throughout. At tt the storage passed LDU2's closing
level with the switch open and ended 20 mV under the stop level, and at ff_hot it peaked at 3.10 V and
then fell with the switch open. At every corner the storage paused near 2.7 V for several microseconds
before rising on, which was not looked into. This is LDU2's late closing when the storage rises from 0 V,
which ``ldu2_levels`` holds as its ``ldu2_zero_close`` row; the storage here rises at about 0.1 V/us,
faster than that row's 20 mV/us. The bench's closure flag read a closure at 1.00 V at ss_cold, 8.22 us
into the run, where SWN lags the storage before LDU2 is ready and VOUT never rose, so its ``v_close``
figure there is not a burst. The run at tt is plotted in ``doc/first_burst_tt.png``.

.. image:: first_burst_tt.png

Time step of the whole-circuit bench
------------------------------------

The ``system`` deck of the fresh-clone CI run at commit c246df0 (40 points per RF period, a 28 ps step)
was copied with its netlist and rerun by hand in ngspice at tt with 32 and 28 points per period (36 ps and
41 ps), with the same initialisation file as the sign-off. rect_core is extracted, the rest schematic.

.. list-table::
   :header-rows: 1

   * - Step
     - v_close (V)
     - v_open (V)
     - t_close_us
     - t_enable_us
     - v_enable (V)
     - CPU (s)
   * - 28 ps (CI run)
     - 3.0798
     - 1.6004
     - 2.8566
     - 1.6756
     - 1.5065
     - 1148 in CI
   * - 36 ps
     - 3.0795
     - 1.6006
     - 2.8598
     - 1.6778
     - 1.5052
     - 768
   * - 41 ps
     - 3.0774
     - 1.6006
     - 2.8623
     - 1.6796
     - 1.5054
     - 702

The two shorter runs shared the machine with other simulations, so their CPU times compare with each
other and not with the CI run. At 36 ps every figure is within 1.3 mV and 0.2 % of the 28 ps run, so
the bench now steps at 36 ps, which takes about a fifth fewer steps. At 41 ps the closing level moves by
2.4 mV, and that step was not taken.

The ``clamp`` bench was run the same way at tt through ``signoff sim signoff/gotjoule.toml clamp`` on a
copy of commit a107443 with the step changed to 36 ps. It gave v_rect_max 1.642342 V against 1.642294 V
at 28 ps in the same CI run, an overshoot of 8.215 mV against 8.226 mV and a ripple of 4.765 mV against
4.787 mV, in 182 s of CPU. That bench steps at 36 ps too. The sensitivity search, ``pce`` and the
recorded rectifier runs keep 40 points per period, since no run has compared them.

PCE against available power
---------------------------

``make records`` (``signoff sim benches/records.toml pce_sweep --corner tt,ss_cold,ff_hot``) at commit
ed5e2a7, on the extracted core. Five cores in one deck, each with its own source at -14, -12, -10, -8
and -5 dBm, deliver into a 1.0 V hold. PCE is the DC power into the hold over the available power,
averaged over the last 300 RF periods.

.. list-table::
   :header-rows: 1

   * - Corner
     - -14 dBm
     - -12 dBm
     - -10 dBm
     - -8 dBm
     - -5 dBm
   * - tt
     - 23.25 %
     - 22.72 %
     - 20.59 %
     - 17.70 %
     - 12.83 %
   * - ss_cold
     - 17.94 %
     - 19.35 %
     - 18.46 %
     - 16.50 %
     - 12.54 %
   * - ff_hot
     - 21.13 %
     - 21.90 %
     - 20.09 %
     - 16.81 %
     - 11.32 %

The -10 dBm figures match those of the ``pce`` bench at the same corners. Above -12 dBm the efficiency at
a 1.0 V output falls with power at every corner. The cause was not looked into.

Model runs with the 100 nF storage
----------------------------------

``make model`` (``python3 -m harvest.model_records``) at commit b66a3f9. At each corner the model bench
(``signoff sim signoff/gotjoule.toml model``) builds the tables from block simulations with the
extracted core, and the model (``model/tb_records.sv``) then runs with the product's 100 nF storage. The
first burst is timed from an empty storage with the field switched on at time zero, and the period is
the time between the first two closings. A run ends after one second of model time, so "none" means no
closing (or no second closing) within a second.

.. list-table::
   :header-rows: 1

   * - Power (dBm)
     - tt first burst (ms)
     - tt period (ms)
     - ss_cold first burst (ms)
     - ss_cold period (ms)
     - ss_hot first burst (ms)
     - ss_hot period (ms)
     - ff_hot first burst (ms)
     - ff_hot period (ms)
   * - -14
     - 350.3
     - 181.9
     - none
     - none
     - 538.2
     - 289.3
     - none
     - none
   * - -13
     - 256.4
     - 140.2
     - none
     - none
     - 367.1
     - 192.9
     - 548.8
     - 304.7
   * - -12
     - 204.8
     - 114.5
     - none
     - none
     - 263.1
     - 151.9
     - 360.5
     - 196.4
   * - -11
     - 168.1
     - 98.34
     - 250.4
     - 175.8
     - 204.1
     - 122.2
     - 285.4
     - 150.3
   * - -10
     - 142.4
     - 87.45
     - 179.2
     - 122.1
     - 169.3
     - 105.1
     - 215.5
     - 103.7
   * - -9
     - 117
     - 76.9
     - 135.8
     - 95.03
     - 135.4
     - 90.28
     - 161.6
     - 91.92
   * - -8
     - 99.76
     - 70.6
     - 113.1
     - 83.31
     - 113.4
     - 81.4
     - 135.5
     - 81.29
   * - -7
     - 87.64
     - 67.14
     - 97.97
     - 77.17
     - 98.88
     - 76.44
     - 118.6
     - 72.91
   * - -6
     - 80.17
     - 65.92
     - 88
     - 74.64
     - 88.64
     - 73.6
     - 104.3
     - 67.74
   * - -5
     - 74.83
     - 65.63
     - 82.37
     - 74.78
     - 81.46
     - 72.39
     - 93.31
     - 63.94

From a storage at 2.9 V at -14 dBm the storage rose at every corner, to 2.930 V at tt, 2.901 V at
ss_cold, 2.920 V at ss_hot and 2.905 V at ff_hot after 5 ms. The model carries the resting pump's current
back from the storage, which at ff_hot is 152 to 160 nA between 2.8 and 3.0 V with VRECT at 0.8 V. At
ss_cold the storage from empty had reached 3.075 V at -12 dBm after one second, still under the model's
3.163 V closing level there, so the three lowest powers give no burst within the run. At ff_hot and
-14 dBm the storage from empty had reached 2.800 V after one second, under the model's 2.922 V closing
level, so that power gives no burst within the run.

The core's table comes from a held VRECT staircase (see the model entries of the design failures). At
-18 dBm the core's stage nodes were still settling after 8 us in a trial, so the model's figures near
its sensitivity are less certain than those at -14 dBm and above. The model bench's started state gave
3.127 us and 3.115 V at tt, 4.628 us at ss_cold, 4.294 us at ss_hot and 2.791 us at ff_hot.
