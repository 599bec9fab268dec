Real-number model
=================

``model/gotjoule.sv`` is a real-number SystemVerilog model of gotjoule for the MCU's chip simulations.
It takes the available RF power and gives the reservoir voltage, the storage voltage, the MCU supply and
the states of the output switch and the clock. Every current, level and latency in it comes from tables
that the block simulations produce at one corner, so the same source serves every corner. It runs in
Icarus Verilog 13.

The model follows the two halves of the circuit. The core's mean current charges the 20 pF reservoir
(VRECT) against the load of the first half. LDU1 enables the VCO and pump when VRECT reaches its on-level
and releases them at its off-level. While the clock runs, the pump moves charge into the storage (VSTORE).
LDU2 closes the output switch at its closing level, opens it at its opening level and stops the clock at
its stop level.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - ``rf_power_dbm``
     - input real
     - available power at the source, dBm. A value that is not a number counts as -200 dBm, which is no
       field, and so does an input left unconnected.
   * - ``vrect``
     - output real
     - reservoir voltage, V
   * - ``vstore``
     - output real
     - storage voltage, V
   * - ``vout``
     - output real
     - MCU supply, V
   * - ``switch_closed``
     - output logic
     - high while the output switch is closed
   * - ``clock_on``
     - output logic
     - high while the pump's clock runs

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``STORE_CAPACITANCE``
     - 100e-9
     - storage capacitor, F (the transistor benches use 10 pF)
   * - ``STORE_START``
     - 0.0
     - storage voltage at time zero, V
   * - ``LOAD_RESISTANCE``
     - 300e3
     - MCU load, ohm (10 uA at 3 V)
   * - ``LOAD_CAPACITANCE``
     - 1e-12
     - MCU decoupling, F

EN and STOP are internal signals named ``enable`` and ``stop``, which a testbench can read by
hierarchical reference. At time zero the field is off, the reservoir and VOUT are at 0 V and the storage
is at ``STORE_START``. LDU2 starts settled for that storage, with the switch open and STOP low, and no
output is ever unknown.

Equations
---------

The reservoir integrates the core's current against the first half's load:

.. code-block:: text

   C_r dVRECT/dt = i_core(P, VRECT) - i_first_half(VRECT, VSTORE)

``i_core`` is interpolated bilinearly in dBm and VRECT over the core table, and held at the table's edge
values outside its VRECT range and above its highest power. Below the lowest tabulated power it scales
with the power in watts and reaches zero at -200 dBm. It goes negative where the clamp draws more than the
stages give. ``i_first_half`` is the idle table while EN is low, the pump's input table while the clock
runs, and the stopped table while EN is high with the clock stopped. The stopped table also covers the
VCO's start after EN, because the pump does not switch before its first clock edge. Whenever the clock
is at rest, the pump's rest current is added to the idle or stopped table, so the charge that the storage
feeds back through the pump goes into the reservoir.

The storage and the MCU supply are:

.. code-block:: text

   C_s dVSTORE/dt = i_pump(VRECT, VSTORE) - i_ldu2 - i_switch
   C_L dVOUT/dt   = i_switch - VOUT / R_L
   i_switch       = (VSTORE - VOUT) / R_switch    while the switch is closed, else 0

``i_pump`` is the pump's output table while the clock runs and the rest table otherwise. ``i_ldu2`` is
LDU2's current in the switch state it is in, as measured at 2.9 V open and 3.0 V closed.

A load cannot draw from an empty node, so every current that the reservoir or the storage supplies fades
out linearly over its last 50 mV. Without that, an empty node would be driven below 0 V.

Latencies
---------

Each latency runs from the crossing that starts it, and the edge happens only if the level still holds
when the latency ends. A new crossing restarts it.

.. list-table::
   :header-rows: 1

   * - Edge
     - Starts when
     - Latency
   * - reference ready
     - VRECT passes ``ldu1_v_ready`` (a fall below it resets the reference at once)
     - ``ldu1_ready_time``
   * - EN rises
     - VRECT is above ``ldu1_v_on`` with the reference ready, whichever came later
     - ``ldu1_on_delay``
   * - EN falls
     - VRECT falls below ``ldu1_v_off``
     - ``ldu1_off_delay``
   * - clock runs
     - EN rises, while STOP is low
     - ``vco_start_time``
   * - switch closes
     - VSTORE passes ``ldu2_v_close``
     - ``ldu2_close_delay``
   * - switch opens
     - VSTORE falls below ``ldu2_v_open``
     - ``ldu2_open_delay``
   * - STOP rises
     - VSTORE passes ``ldu2_v_stop``
     - ``ldu2_stop_delay``
   * - STOP releases
     - VSTORE falls below ``ldu2_v_restart``
     - none

At -10 dBm from the started state, the reference's ready time rather than the on-level decides when EN
rises. In the ``system`` run at tt of the fresh-clone CI run of commit 1b4183e (extracted core, other
blocks schematic), VRECT passes the 1.12 V on-level well before the reference is ready, and EN rises at
1.67 us with VRECT at 1.50 V.

Integration
-----------

Between table points every current is linear in VRECT, so VRECT is stepped exactly along its exponential
from one table point or LDU1 level to the next. VSTORE and VOUT are solved together with a linearly
implicit Euler step, since the closed switch couples them far more tightly than any step. Such a step
moves neither node by more than about 1 mV, unless it is already the shortest, and while the switch is
closed the pair is limited as one node, because each node's own conductance says nothing about how far
the two move together. Steps lie between 0.5 ns
and 10 us, except that a step never crosses the end of a pending latency, so every edge lands on its due
time. A change of the input power ends the step in progress.

With hand-made trial parameters at tt, the started scenario took 0.1 s of CPU. A 300 ms run of a 100 nF
storage from 0 V at -5 dBm, where the pump runs continuously, took 2.3 s and gave four bursts. At -14
and -10 dBm those parameters make LDU1 cycle every 1.8 and 1.2 us while the storage is low, and 20 ms
took 16 and 21 s. A run that cycles costs about twenty steps a cycle, so its CPU time follows the number
of cycles. With the tables of the model bench, one second of model time at -14 dBm from an empty 100 nF
storage took 10 to 15 minutes of CPU at ff_hot in the model runs of the design records.

Limits
------

The model carries mean currents only. It leaves out:

* the RF cycle, the clock and the pump's ripple, and the charge held on the pump's stage nodes;
* any dependence on temperature or process other than through the tables of its corner, and mismatch;
* LDU2's own start-up and ready time, its behaviour below 1.6 V, and any release latency of STOP;
* the leakage of the open switch, and any MCU load other than a resistor and a capacitor;
* LDU2's current away from the levels it was measured at, which is taken as constant;
* a latency's dependence on the slew rate, since each is one number measured at one slew.

Currents outside a table's range are held at its edge values, so the tables must cover the voltages of
the run.

Compiling and running
---------------------

The model pulls in ``gotjoule_params.svh`` from the include path. With the parameters of a corner in
``params/``:

.. code-block:: text

   iverilog -g2012 -I params -o tb_gotjoule.vvp model/tb_gotjoule.sv model/gotjoule.sv
   vvp tb_gotjoule.vvp +scenario=started
   vvp tb_gotjoule.vvp +scenario=checks

An MCU testbench compiles ``model/gotjoule.sv`` the same way, with its own top level instead of
``model/tb_gotjoule.sv``. The include must hold every table of the model's interface, with at least two
points on each axis and every axis ascending. A missing or garbled include does not compile, and an
axis that does not ascend stops the run at time zero.

Parameters at a corner
----------------------

The include holds the following tables and numbers, in SI units with powers in dBm. Every axis
ascends.

.. list-table::
   :header-rows: 1

   * - Name
     - Holds
   * - ``core_current``
     - the core's mean current into VRECT (clamp included) against ``core_power_dbm`` and ``core_vrect``
   * - ``reservoir_capacitance``
     - the reservoir
   * - ``idle_current``
     - the first half's own current with the pump off, the resting pump excluded, against ``idle_vrect``
   * - ``pump_input``, ``pump_output``
     - the first half's current from VRECT and the pump's current into VSTORE with the clock running,
       against ``pump_vrect`` and ``pump_vstore``
   * - ``stopped_current``
     - the first half's own current with EN high and the clock stopped, the resting pump excluded,
       against ``pump_vrect``
   * - ``rest_current``
     - the resting pump's current into VSTORE against ``rest_vrect`` and ``rest_vstore``, negative where
       the storage feeds VRECT
   * - ``ldu1_v_*``, ``ldu2_v_*``
     - the levels of the latencies table
   * - ``ldu1_ready_time``, ``ldu1_on_delay``, ``ldu1_off_delay``, ``vco_start_time``, ``ldu2_*_delay``
     - the latencies
   * - ``ldu2_current_open``, ``ldu2_current_closed``
     - LDU2's current at 2.9 V open and 3.0 V closed, the MCU excluded
   * - ``switch_resistance``
     - the closed switch at 3.0 V and 10 uA

The parameters are produced by the ``model`` bench of the sign-off configuration, which simulates the
blocks at the corner and writes ``gotjoule_params.svh``. Its first line names the command and the corner
that produced it, and the file must not be edited. A measurement that fails stops the characterisation,
so no include holds a default in place of a measured value. The same bench runs the started scenario,
and its time to the first closure must lie within 15% of the transistors' at tt, as the specification
requires.

The core's table is read on a staircase of VRECT, each level held for 0.45 us at the RF source's power,
and is the mean over the last 24 RF periods of each step. A sweep up and down read the current with the
charging of the core's stage nodes in it, which near the on-level was larger than the current itself
at low power. At -18 dBm the stage nodes settle over many microseconds, so the table's lowest row is
the least certain. The pump's table holds each storage column for 1 us, and for 3 us in its lowest
row, 0.06 V above LDU1's off-level, where the clock runs at about 1 MHz at ss_cold.

The rest table is the current through the pump's eight diodes with the VCO disabled. At ff_hot 156 nA
flows back from a 2.9 V storage into a reservoir at 0.8 V, against 1.9 nA at tt and 15 pA at ss_cold
(``make model`` at commit b66a3f9, schematic). It is read from DC
operating points, one sweep of the storage from 0 to 3.6 V in 0.2 V steps at each of seven VRECT levels,
because the 0.6 pF stage nodes would take far longer to settle on the picoamps of the slow corners than a
transient can run. The idle and pump benches meter the pump's share of VRECT's current and leave it out
of the idle and stopped tables, so the model counts it once.

Testbench
---------

``model/tb_gotjoule.sv`` reads the tables through the same include, so it runs on any corner's
parameters.

``+scenario=started`` runs the transistor bench's started state: 10 pF at 2.9 V and -10 dBm from time
zero. It prints ``t_close_us`` and ``v_close`` at the first closure, or -1 and 99 with a non-zero exit
status if the switch has not closed within 1 ms.

``+scenario=checks`` ends with ``tb_gotjoule: all checks passed``, or prints a line that starts with
``tb_gotjoule: FAIL`` and exits non-zero. It checks the following:

* no output is unknown from time zero, through an input that is not a number, a stretch at -200 dBm and
  the field's return;
* an input that is not a number charges nothing, so VRECT rises by no more than the rest table's largest
  back current can lift the reservoir in 10 us;
* EN rises one on-delay after VRECT crosses the on-level, or after the reference is ready if that comes
  later, and falls one off-delay after VRECT crosses the off-level;
* the switch closes one closing delay after VSTORE crosses the closing level, and the clock has not
  stopped before it;
* the switch opens one opening delay after VSTORE crosses the opening level;
* STOP rises one stop delay after VSTORE crosses the stop level, and the clock stops with it;
* 1 dB below the sensitivity that the tables give, VRECT never reaches the on-level and no burst comes
  in 20 ms with 100 nF;
* with no field and the whole rest table set to -0.1 uA, a 100 pF storage falls at exactly that current
  and LDU2's over its capacitance, to within 1% of the rest current.

A level is held to 1 mV, the most that a step moves VSTORE (VRECT's steps end on the LDU1 levels), and a
time to 0.5 ns, the shortest step. The
sensitivity is the least power at which the core's current at the on-level exceeds the idle current
there, found from the table's rows and refined by the model's own interpolation.

``+scenario=figures`` runs the started state at ``+power_dbm`` (-10 unless given) and prints the times of
the on-level, EN, the clock, the closure and the opening, with VRECT at EN and VSTORE at the closure
and the opening.

Tests
-----

``tests/test_model.py`` compiles the model and its testbench with Icarus on a hand-written set of round
numbers (``tests/cases/model_round.svh``) and compares the printed figures with answers worked by hand in
the test. A constant 1 uA into the 20 pF reservoir reaches the 1.1 V on-level at 22 us, and EN rises
exactly one on-delay later. The pump's 1 uA lifts the 10 pF storage from 2.9 to 3.0 V in 1 us, and the
switch closes at 23.7 us and 3.01 V. The tests also cover the interpolation in dBm, the scaling below the
table, a late reference, LDU2's current and the burst's decay through the switch and the MCU. A pump with
its sign swapped never closes, and five altered copies of the model (a late EN, a switch that closes at
the stop level, and a rest current left out, doubled or with its sign swapped) must fail the checks. With
0.1 uA fed back from the storage through the resting pump, VRECT reaches the on-level at 20 us and the
switch closes at 23.76 us and 3.01 V. Both scenarios pass on the round set. A missing include and a
garbled one must fail to compile, and a descending axis must stop the run. An unconnected power input
must charge nothing, and a power that does not parse must fail the figures scenario. A test that cannot
find ``iverilog`` fails. The tests need Icarus 13, since Icarus 12 cannot initialise the include's
arrays.

Besides the round set, the model runs in every sign-off run on the tables that the model bench has just
made at tt, and in ``make model`` on those of tt, ss_cold, ss_hot and ff_hot.
