Design review
=============

The plan was reviewed before any circuit existed, against the specification alone, by working concrete cases
through it by hand. Each finding is a fault with a failing case. A second review of the same plan added two
cases (S1 and S2). The table keeps each finding, the fix that went into the plan or
the circuit, and the bench or run that covers it. Each status names the run that made its figures, a
``signoff sim`` run of the bench at the commit named, or a recorded run of the design records. In those
runs rect_core is simulated from its extracted layout, except in ``rect_boost``, and every other block
from its schematic.
Rows R6, R7, S1 and S2 keep the status of the schematic runs at commit 55d51cf.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A divider of diode-connected devices settles in milliseconds, so at 1 V/us the on tap lags, EN comes
       late and the off tap misses a 1 us dip.
     - high
     - Compensated divider: res_xhigh_po ladder at about 40 nA, MIM capacitors across the sections in the
       tap ratios (``ldu1_div``).
     - ``ldu1_levels`` fast ramps (1 V/us up, 0.3 V/us down) and ``tap_lag_mv``. The taps follow within
       about 7 mV, but the fast on-level lies 0.17 to 0.18 V and the fast off-level 0.08 to 0.14 V from the
       slow ones at the five corners (schematic, commit e4792ba), against 0.1 V. Open after three
       recorded attempts.
   * - R2
     - At -14 dBm with EN high the pump pulls the reservoir down at up to 0.4 V/us, and a slow off path lets
       VRECT sag below what the pump needs.
     - high
     - The off comparator's tail is boosted while EN is high (``ldu1_comp`` BOOST).
     - ``make discontinuous`` at tt, ss_cold, ss_hot and ff_hot (design records, circuits of e4792ba and
       4743a51): VRECT falls to 0.74 to 0.83 V before EN releases at tt, ss_hot and ff_hot, and a stage
       collapsed at ss_hot from an empty storage. Open.
   * - R3
     - A stack of three thin-oxide diodes and a shunt gate moves about 0.6 V over the corners, more than the
       window between leakage at 1.2 V (ff_hot) and full current at 1.75 V (ss_cold).
     - high
     - Two junctions of higher drop (a long pfet and an nfet diode) ahead of a current comparator and a
       shunt nfet (``rect_core``).
     - ``clamp`` at every corner on the extracted core (fresh-clone CI, see the README). ``clamp_dc`` in the
       design records: the whole core draws 2.3 to 139 nA at 1.1 V and 7.2 to 292 nA at 1.2 V (ff_hot) with
       RFIN grounded. Met on the clamp row, with the ff_hot leakage open.
   * - R4
     - LDU2's ladder lags 1 to 2 us at the bench storage's slew, so the switch closes past 3.25 V and reopens
       only by brown-out. STOP can assert before the reference is ready.
     - high
     - MIM compensation of the ladder, boosted open comparator while the switch is closed, STOP and the
       latch held safe until the reference is ready.
     - ``ldu2_levels`` at +0.3 and -1 V/us, and v_open in ``system``. After the closing level was raised
       (commit ee0e211) the fast closing level is 3.04 to 3.28 V at the five corners, over 3.25 V at
       ss_cold. With the open lead (commit 4743a51) every fast opening lies within 1.670 to 1.778 V, and
       the fast closing is 3.047 to 3.281 V. Open at ss_cold.
   * - R5
     - The model's time to closure integrates static tables and misses the latencies, an error of 50% or
       more.
     - high
     - One started state for the model and the transistors. The model carries each latency.
     - The model's agreement goal. In the fresh-clone CI run of commit 1b4183e the model closed at
       3.127 us against 2.845 us for the transistors at tt (9.9%, goal 15%). Met.
   * - R6
     - At the PCE point the core's input resistance falls to 1.6 to 3.7 kohm, far from the match, and only
       a third of the power reaches the core.
     - high
     - About 370 fF of core input capacitance.
     - ``pce`` prints ``transfer_pct`` at every corner: 64.6 to 70.1%. PCE 18.9 to 21.7%. Met.
   * - R7
     - Idle and sensitivity hold VRECT above the on-level while a source holds EN low, so a set latch drives
       tens of microamps into the source.
     - medium
     - EN is cut at the VCO input, which is tied low, and LDU1 drives a replica of that input
       (``benches/en_replica.inc``).
     - ``idle`` in both latch states (203 nW reset, 336 nW set at tt) and the sensitivity probe. Met.
   * - R8
     - The third stage's gates come from an unloaded stage whose step is too large, and the boosts approach
       the threshold at ff_hot.
     - medium
     - The gate stage is loaded by an lvt pfet diode in its own n-well. The boosts are kept below the
       threshold.
     - ``rect_boost`` (``make records``, commit 9ae5a1a, schematic): every margin is positive, the
       smallest 0.039 V (XV1 at ff_hot, -14 dBm). Met.
   * - R9
     - At -14 dBm an eight-stage pump takes nine times its output from VRECT, so LDU2's quiescent current
       decides whether the storage rises at all.
     - medium
     - LDU2 at 150 nA with the switch open, boost only while closed.
     - ``ldu2_levels`` open-state current 149 to 387 nA at the five corners (commit 4743a51), against
       150 nA. In the -14 dBm model runs from 2.9 V with 100 nF (``make model``, commit 91871b0) the
       storage rises at tt, ss_cold, ss_hot and ff_hot. Open on the current row.
   * - S1
     - At -5 dBm the clock restarts after STOP with a 1.75 V swing, so a reversed thin-oxide pump device
       sees about 3.1 V.
     - high
     - The clock drivers run from a native-follower rail, so CK and CKB swing about 1.3 V at any VRECT.
     - ``pump_stress`` with STOP released at VRECT 1.75 V, the clamp level at -5 dBm, own row
       ``pump_thin_oxide_stress`` (at most 1.95 V): 1.775 to 1.824 V at every corner. The whole circuit
       was not run at -5 dBm. Met.
   * - S2
     - A capacitor-coupled start-up works at the benches' 27,000 V/s but not at the product's 6 V/s, so LDU2
       can stay off with the switch open and STOP low while the pump runs on.
     - high
     - LDU2's reference starts at DC, with a ready check that compares the pfet current with twice the nfet
       current.
     - Quasi-static ramp (0 to 3.4 V in 100 ms) in ``ldu2_startup``, own rows ``ldu2_static_close``,
       ``ldu2_static_stop`` and ``ldu2_static_close_level``: closes and stops at all five corners, closing
       at 2.934 to 3.080 V. Met.
   * - V1
     - On a machine 3.5 times slower per core every ``system`` run passed its 30-minute time-out and
       printed nothing, so the whole-circuit rows had no value.
     - high
     - ``system`` pauses at the first closure and ends at the reopening, and uses KLU. Every bench's
       time-out is at least four times its run time inside a full CI run.
     - ``system`` ends at the reopening, with the started state in ``benches/started_state.inc``. At tt
       (commit d6112fe) it took 17.6 CPU minutes on a loaded machine. CI's wall time and each bench's CPU
       time are in the README.
   * - V2
     - ``ldu2_levels`` set the stop level to 3.6 V when STOP never asserted, so a missing clock stop
       passed ``ldu2_order_mismatch``.
     - high
     - A missing stop prints a failing figure. Rows of our own bound the stop level at 3.6 V.
     - A level that is never crossed prints 9.99 V (closing, stop) or 0 V (opening), and a missing stop a
       margin of -9.99 V. The 30 tt samples now print a figure each (commit e7788bf and later), and the
       planted fault stop_tied_low fails ``ldu2_stop``. Met as a bench, the mismatch rows stay open.
   * - V3
     - The VCO's run pull-up fought XMSTOP with about 0.4 uA at VRECT 1.0 V whenever EN and STOP were both
       high.
     - medium
     - RUN comes from a thick-oxide inverter of STOP, so nothing fights.
     - ``vco_pump`` prints ``i_stop_ua``: 0.67 to 1.67 uA at four corners and 6.8 uA at ff_hot (design
       records, commit 43eba01). XMRUN no longer fights, the rest is lvt driver leakage. Open.
   * - V4
     - LDU1's reference was ready 3.3 us after VRECT passed 0.8 V, so at -10 dBm EN rose at 1.6 V.
     - medium
     - Reference ready within 1 us. ``system`` prints the enable level.
     - ``ldu1_startup`` ready time 0.93 to 1.81 us (commit a851560), and ``system`` enables at 1.50 V at tt,
       about 0.38 V above the slow on-level (goal ``enable_error_tt_v``). Open.
   * - V5
     - LDU1's on-level was about 15% high at ss_cold and had a sigma of about 80 mV over 30 samples.
     - high
     - New reference (see L1 to L6).
     - ``ldu1_on`` 1.113 to 1.130 V at the five corners (commit a851560), met. The 30-sample row is out
       of reach after three recorded attempts (design failures, LDU1).
   * - V6
     - The clamp row loaded VRECT with 7.3 Mohm in place of the first half.
     - low
     - ``benches/first_half_load.inc`` loads VRECT in ``idle``, ``sensitivity`` and ``clamp``.
     - ``idle``, ``clamp`` and the sensitivity probe include ``benches/first_half_load.inc``. Met.
   * - V7
     - LDU2 drew 2.0 uA closed and 3.5 uA stopped at ff_hot, with 50 uA peaks as the storage crept through
       a level, because the latch's input inverters were not starved.
     - medium
     - Starved latch inputs, and a closed-state boost near the plan's.
     - ``ldu2_levels`` prints each state's current and the peak. Closed 462 to 1185 nA at the five
       corners (commit 4743a51), against 500 nA. Open.
   * - V8
     - The second burst closed at 2.90 V and reopened at 1.67 V at tt, because the ladder and the reference
       still carried the first burst's fall.
     - high
     - Levels that settle within a burst period.
     - ``ldu2_levels`` second burst (commit 4743a51): it closes at 3.004 to 3.245 V and stops 0.218 to
       0.242 V above at the five corners. Met at the corners. The mismatch rows are open.
   * - V9
     - After a dip of VRECT to about 0.8 V, EN rose at 1.40 V.
     - medium
     - Fast on path that does not collapse in the dip.
     - ``ldu1_levels`` ``on_fast_error`` 0.17 to 0.18 V (commit a851560). Open.
   * - V10
     - With LDU2 settled at 2.2 V and the storage rising at 0.1 V/us, the switch closed at 3.38 V with no
       clock stop.
     - high
     - Levels independent of the storage's start and slew.
     - ``ldu2_levels`` climb from 2.2 V: closing 2.99 to 3.12 V at the five corners, met. From 0 V at
       20 mV/us the closing level is 3.267 V at ss_hot and 3.415 V at ss_cold (commit 4743a51). Open.
   * - V11
     - From an empty storage the storage rose to 2.38 V, then fell to 2.0 V with the switch open.
     - high
     - The block that drew it is mended.
     - ``make first_burst`` at tt, ss_cold and ff_hot (design records). See the open items.
   * - L1
     - Changed LDU1 plan: the res_xhigh_po in each degenerated mirror's source carries extra current through
       its substrate capacitance whenever VRECT slews (about 17 nA at 1 V/us on a 10 Mohm section), which
       disturbs VREF while the fast levels are read and lifts IBIAS in discontinuous mode.
     - high
     - See the LDU1 entries of the design failures.
     - ldu1_levels and ldu1_startup at five corners (schematic); see the open items.
   * - L2
     - Changed LDU1 plan: a 16 Mohm degenerated PBIAS with seven copies settles in about 8 us, against the
       1 us ready budget.
     - high
     - See the LDU1 entries of the design failures.
     - ldu1_levels and ldu1_startup at five corners (schematic); see the open items.
   * - L3
     - Changed LDU1 plan: if NRDY clears before VREF is above the on tap (0.432 V at 0.95 V), the latch
       sets on the 1 us ramp while VRECT holds at 0.95 V.
     - high
     - See the LDU1 entries of the design failures.
     - ``ldu1_startup`` with a 10 us ramp as well (row ``startup_ramp_10us``): before the start-up feed
       EN set near 0.85 V at every corner, after it no ramp of 1, 3, 6, 10, 20 or 100 us sets EN at the
       five corners (commit a851560). The 1 us ramp at the ss_cold_rc_low crossing still sets EN (design
       records, commit 91871b0). Met at the corners, open at that crossing.
   * - L4
     - Changed LDU1 plan: 150 nA cannot carry an on comparator boosted while EN is low and fast enough
       for 1 V/us. About 220 nA is needed, inside the specification's 400 nW but over the plan's budget.
     - medium
     - See the LDU1 entries of the design failures.
     - ldu1_levels and ldu1_startup at five corners (schematic); see the open items.
   * - L5
     - Changed LDU1 plan: a capacitive kick from VRECT into PBIAS makes PBIAS follow VRECT, so the mirrors
       stay off and only leakage starts the core.
     - low
     - See the LDU1 entries of the design failures.
     - ldu1_levels and ldu1_startup at five corners (schematic); see the open items.
   * - L6
     - Changed LDU1 plan: the core's PBIAS diode, its degeneration and the nfet need 0.75 to 0.81 V at
       ss_cold, so the core leaves saturation near VRECT 0.8 V.
     - low
     - See the LDU1 entries of the design failures.
     - ldu1_levels and ldu1_startup at five corners (schematic); see the open items.
   * - B1
     - At ff_hot and -14 dBm the storage gained -5.4 nA under the closing level, so 100 nF stops short.
     - high
     - Pump well pairs 0.5 um long, back current 213 to 157 nA.
     - ``storage_balance_ff_hot``, +50.6 nA (commit 1e3e842).
   * - D1
     - The model's ss_cold figures below -11 dBm read as a part that never bursts there.
     - low
     - Datasheet and README call them the model's alone, and the closing row from 2.7 V names its conditions.
     - The datasheet's generator and the records.
