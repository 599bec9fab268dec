`timescale 1ns/1ps

// Real-number model of the gotjoule harvester for the MCU's chip simulations. The available power sets
// the core's current into the reservoir, LDU1 turns the pump on and off from the reservoir's level, and
// LDU2 closes and opens the output switch and stops the clock from the storage's level. VRECT's
// current is linear in VRECT between table points, so we step VRECT exactly from one table point or
// level to the next. VSTORE and VOUT take linearly implicit steps of at most STEP_VOLTAGE, and each
// latency is an exact delay after the crossing that starts it.
module gotjoule #(
  parameter real STORE_CAPACITANCE = 100e-9,
  parameter real STORE_START = 0.0,
  parameter real LOAD_RESISTANCE = 300e3,
  parameter real LOAD_CAPACITANCE = 1e-12,
  localparam real FLOOR_DBM = -200.0
) (
  input  real  rf_power_dbm = FLOOR_DBM,
  output real  vrect = 0.0,
  output real  vstore = STORE_START,
  output real  vout = 0.0,
  output logic switch_closed = 1'b0,
  output logic clock_on = 1'b0
);

  `include "gotjoule_params.svh"

  // Model constants, with FLOOR_DBM in the header so that an unconnected power input means no field
  localparam real STEP_VOLTAGE = 1e-3;
  localparam real STEP_MIN = 0.5e-9;
  localparam real STEP_MAX = 10e-6;
  localparam real PROBE_VOLTAGE = 1e-3;
  localparam real OVERSHOOT = 10e-6;
  localparam real LINEAR_EXPONENT = 1e-6;
  localparam real TIME_GRAIN = 1e-12;
  localparam real NEVER = 1e30;

  // A load cannot draw from a node at 0 V, so every current that a node supplies fades out linearly
  // over its last TAPER_VOLTAGE. Without it an empty reservoir or storage would be driven negative.
  localparam real TAPER_VOLTAGE = 50e-3;

  // EN and STOP
  logic enable = 1'b0;
  logic stop = 1'b0;
  logic reference_ready = 1'b0;
  logic vco_running = 1'b0;

  // Step's start
  real last = 0.0;
  real power_in_use = FLOOR_DBM;

  // Currents and self-conductances at the step's start, and where VRECT's present segment ends
  real i_core, i_first_half, i_pump, i_ldu2, i_switch, i_load;
  real g_rect, g_store, g_switch, g_load;
  real rect_target;

  // Latest crossing of each level, in its own direction
  real ready_crossed = NEVER;
  real on_crossed = NEVER;
  real off_crossed = NEVER;
  real close_crossed = NEVER;
  real open_crossed = NEVER;
  real stop_crossed = NEVER;
  real enabled_at = NEVER;

  // Table lookup. Each search finds the segment that holds x, the end segments taking whatever lies
  // beyond them, and the position within it is clamped, so a table holds its edge values outside.
  // A search starts from the segment it found last, since the nodes move little between steps.
  int core_i = 0, core_j = 0, idle_j = 0, pump_i = 0, pump_j = 0, rest_i = 0, rest_j = 0;

  function real watts(input real dbm);
    return 1e-3 * 10.0 ** (dbm / 10.0);
  endfunction

  function real taper(input real v);
    if (v <= 0.0) return 0.0;
    if (v >= TAPER_VOLTAGE) return 1.0;
    return v / TAPER_VOLTAGE;
  endfunction

  // Core current into the reservoir, bilinear in dBm and VRECT
  function real core_at(input real power_dbm, input real v);
    int i, j;
    real along_v, along_p, lower, upper;
    if (power_dbm <= FLOOR_DBM) return 0.0;
    j = core_j;
    while (j > 0 && v < core_vrect[j]) j--;
    while (j < CORE_POINTS - 2 && v >= core_vrect[j + 1]) j++;
    core_j = j;
    along_v = (v - core_vrect[j]) / (core_vrect[j + 1] - core_vrect[j]);
    along_v = along_v < 0.0 ? 0.0 : along_v > 1.0 ? 1.0 : along_v;
    i = core_i;
    while (i > 0 && power_dbm < core_power_dbm[i]) i--;
    while (i < CORE_POWERS - 2 && power_dbm >= core_power_dbm[i + 1]) i++;
    core_i = i;
    along_p = (power_dbm - core_power_dbm[i]) / (core_power_dbm[i + 1] - core_power_dbm[i]);
    along_p = along_p < 0.0 ? 0.0 : along_p > 1.0 ? 1.0 : along_p;
    lower = (1.0 - along_v) * core_current[i][j] + along_v * core_current[i][j + 1];
    upper = (1.0 - along_v) * core_current[i + 1][j] + along_v * core_current[i + 1][j + 1];

    // below the table, linear in watts from the lowest power down to nothing at the floor
    if (power_dbm < core_power_dbm[0])
      return lower * (watts(power_dbm) - watts(FLOOR_DBM)) / (watts(core_power_dbm[0]) - watts(FLOOR_DBM));
    return (1.0 - along_p) * lower + along_p * upper;
  endfunction

  // First half with the pump off
  function real idle_at(input real v);
    int j;
    real along_v, current;
    j = idle_j;
    while (j > 0 && v < idle_vrect[j]) j--;
    while (j < IDLE_POINTS - 2 && v >= idle_vrect[j + 1]) j++;
    idle_j = j;
    along_v = (v - idle_vrect[j]) / (idle_vrect[j + 1] - idle_vrect[j]);
    along_v = along_v < 0.0 ? 0.0 : along_v > 1.0 ? 1.0 : along_v;
    current = (1.0 - along_v) * idle_current[j] + along_v * idle_current[j + 1];
    return v < TAPER_VOLTAGE ? current * taper(v) : current;
  endfunction

  // First half with the clock stopped
  function real stopped_at(input real v);
    int j;
    real along_v, current;
    j = pump_i;
    while (j > 0 && v < pump_vrect[j]) j--;
    while (j < PUMP_RECT_POINTS - 2 && v >= pump_vrect[j + 1]) j++;
    pump_i = j;
    along_v = (v - pump_vrect[j]) / (pump_vrect[j + 1] - pump_vrect[j]);
    along_v = along_v < 0.0 ? 0.0 : along_v > 1.0 ? 1.0 : along_v;
    current = (1.0 - along_v) * stopped_current[j] + along_v * stopped_current[j + 1];
    return v < TAPER_VOLTAGE ? current * taper(v) : current;
  endfunction

  // Pump tables, bilinear in VRECT and VSTORE: the output current, or else the input current
  function real pump_at(input logic output_side, input real v_r, input real v_s);
    int i, j;
    real along_r, along_s, lower, upper;
    i = pump_i;
    while (i > 0 && v_r < pump_vrect[i]) i--;
    while (i < PUMP_RECT_POINTS - 2 && v_r >= pump_vrect[i + 1]) i++;
    pump_i = i;
    along_r = (v_r - pump_vrect[i]) / (pump_vrect[i + 1] - pump_vrect[i]);
    along_r = along_r < 0.0 ? 0.0 : along_r > 1.0 ? 1.0 : along_r;
    j = pump_j;
    while (j > 0 && v_s < pump_vstore[j]) j--;
    while (j < PUMP_STORE_POINTS - 2 && v_s >= pump_vstore[j + 1]) j++;
    pump_j = j;
    along_s = (v_s - pump_vstore[j]) / (pump_vstore[j + 1] - pump_vstore[j]);
    along_s = along_s < 0.0 ? 0.0 : along_s > 1.0 ? 1.0 : along_s;
    if (output_side) begin
      lower = (1.0 - along_s) * pump_output[i][j] + along_s * pump_output[i][j + 1];
      upper = (1.0 - along_s) * pump_output[i + 1][j] + along_s * pump_output[i + 1][j + 1];
      return (1.0 - along_r) * lower + along_r * upper;
    end
    lower = (1.0 - along_s) * pump_input[i][j] + along_s * pump_input[i][j + 1];
    upper = (1.0 - along_s) * pump_input[i + 1][j] + along_s * pump_input[i + 1][j + 1];
    return v_r < TAPER_VOLTAGE ? ((1.0 - along_r) * lower + along_r * upper) * taper(v_r)
                               : (1.0 - along_r) * lower + along_r * upper;
  endfunction

  // Pump with its clock at rest, bilinear in VRECT and VSTORE: the current into VSTORE, which is drawn
  // from VRECT when positive and fed back into it from the storage when negative
  function real rest_at(input real v_r, input real v_s);
    int i, j;
    real along_r, along_s, lower, upper, current;
    i = rest_i;
    while (i > 0 && v_r < rest_vrect[i]) i--;
    while (i < REST_RECT_POINTS - 2 && v_r >= rest_vrect[i + 1]) i++;
    rest_i = i;
    along_r = (v_r - rest_vrect[i]) / (rest_vrect[i + 1] - rest_vrect[i]);
    along_r = along_r < 0.0 ? 0.0 : along_r > 1.0 ? 1.0 : along_r;
    j = rest_j;
    while (j > 0 && v_s < rest_vstore[j]) j--;
    while (j < REST_STORE_POINTS - 2 && v_s >= rest_vstore[j + 1]) j++;
    rest_j = j;
    along_s = (v_s - rest_vstore[j]) / (rest_vstore[j + 1] - rest_vstore[j]);
    along_s = along_s < 0.0 ? 0.0 : along_s > 1.0 ? 1.0 : along_s;
    lower = (1.0 - along_s) * rest_current[i][j] + along_s * rest_current[i][j + 1];
    upper = (1.0 - along_s) * rest_current[i + 1][j] + along_s * rest_current[i + 1][j + 1];
    current = (1.0 - along_r) * lower + along_r * upper;
    if (current > 0.0 && v_r < TAPER_VOLTAGE) return current * taper(v_r);
    if (current < 0.0 && v_s < TAPER_VOLTAGE) return current * taper(v_s);
    return current;
  endfunction

  // Current drawn from VRECT by the first half in its present state. Until the first clock edge the
  // pump does not switch, so the first half draws as with its clock stopped. The resting pump's own
  // current is not in the idle and stopped tables and is added here.
  function real first_half_at(input real v_r, input real v_s);
    if (!enable) return idle_at(v_r) + rest_at(v_r, v_s);
    if (!clock_on) return stopped_at(v_r) + rest_at(v_r, v_s);
    return pump_at(1'b0, v_r, v_s);
  endfunction

  // Pump's current into VSTORE, running or at rest
  function real store_side_at(input real v_r, input real v_s);
    return clock_on ? pump_at(1'b1, v_r, v_s) : rest_at(v_r, v_s);
  endfunction

  function real ldu2_at(input real v_s);
    return (switch_closed ? ldu2_current_closed : ldu2_current_open) * (v_s < TAPER_VOLTAGE ? taper(v_s) : 1.0);
  endfunction

  // Currents at the present state
  task evaluate();
    real v_probe;

    // reservoir: C_r dVRECT/dt = i_core - i_first_half
    i_core = core_at(power_in_use, vrect);
    i_first_half = first_half_at(vrect, vstore);
    rect_target = next_point(vrect, i_core >= i_first_half);
    v_probe = vrect + (rect_target - vrect) / 2.0;
    if (v_probe - vrect > PROBE_VOLTAGE) v_probe = vrect + PROBE_VOLTAGE;
    if (vrect - v_probe > PROBE_VOLTAGE) v_probe = vrect - PROBE_VOLTAGE;
    g_rect = ((i_core - i_first_half) - (core_at(power_in_use, v_probe) - first_half_at(v_probe, vstore)))
             / (v_probe - vrect);

    // storage: C_s dVSTORE/dt = i_pump - i_ldu2 - i_switch
    i_pump = store_side_at(vrect, vstore);
    i_ldu2 = ldu2_at(vstore);
    v_probe = vstore + PROBE_VOLTAGE;
    g_store = (i_pump - store_side_at(vrect, v_probe)) / PROBE_VOLTAGE;
    if (vstore < TAPER_VOLTAGE) g_store = g_store + (ldu2_at(v_probe) - i_ldu2) / PROBE_VOLTAGE;

    // switch: i_switch = (VSTORE - VOUT) / R_switch while closed
    g_switch = switch_closed ? 1.0 / switch_resistance : 0.0;
    i_switch = g_switch * (vstore - vout);

    // MCU: C_L dVOUT/dt = i_switch - VOUT / R_L
    g_load = 1.0 / LOAD_RESISTANCE;
    i_load = g_load * vout;

    // A storage whose current rises with its voltage is stepped explicitly.
    if (g_store < 0.0) g_store = 0.0;
  endtask

  // Every VRECT at which a current of the reservoir changes its slope or an LDU1 level lies, in
  // ascending order. A step of VRECT ends at the next of them, slightly overshot so that the next step
  // starts beyond it. Points of the tables not in use only shorten a step.
  localparam int RECT_POINTS = CORE_POINTS + IDLE_POINTS + PUMP_RECT_POINTS + REST_RECT_POINTS + 5;
  real rect_points [0:RECT_POINTS-1];
  int rect_k = 0;

  task sort_rect_points();
    int n;
    real point;
    n = 0;
    for (int i = 0; i < CORE_POINTS; i++) rect_points[n++] = core_vrect[i];
    for (int i = 0; i < IDLE_POINTS; i++) rect_points[n++] = idle_vrect[i];
    for (int i = 0; i < PUMP_RECT_POINTS; i++) rect_points[n++] = pump_vrect[i];
    for (int i = 0; i < REST_RECT_POINTS; i++) rect_points[n++] = rest_vrect[i];
    rect_points[n++] = 0.0;
    rect_points[n++] = TAPER_VOLTAGE;
    rect_points[n++] = ldu1_v_ready;
    rect_points[n++] = ldu1_v_on;
    rect_points[n++] = ldu1_v_off;
    for (int i = 1; i < RECT_POINTS; i++) begin
      point = rect_points[i];
      n = i;
      while (n > 0 && rect_points[n - 1] > point) begin
        rect_points[n] = rect_points[n - 1];
        n--;
      end
      rect_points[n] = point;
    end
  endtask

  function real next_point(input real v, input bit rising);
    int k;
    k = rect_k;
    while (k > 0 && v < rect_points[k]) k--;
    while (k < RECT_POINTS - 1 && v >= rect_points[k + 1]) k++;
    rect_k = k;
    if (rising && v < rect_points[k]) return rect_points[k] + OVERSHOOT;
    if (rising) return k < RECT_POINTS - 1 ? rect_points[k + 1] + OVERSHOOT : NEVER;
    while (k > 0 && rect_points[k] >= v) k--;
    return rect_points[k] < v ? rect_points[k] - OVERSHOOT : -NEVER;
  endfunction

  // Time for a node with a current linear in its voltage (i at v, falling by g a volt) to reach u
  function real reach_time(input real capacitance, input real v, input real i, input real g, input real u);
    real scale, ratio;
    if (u == NEVER || u == -NEVER || i == 0.0) return NEVER;
    scale = g * (u - v) / i;
    if (scale < LINEAR_EXPONENT && scale > -LINEAR_EXPONENT) begin
      if ((u - v) / i <= 0.0) return NEVER;
      return capacitance * (u - v) / i;
    end
    ratio = 1.0 - scale;
    if (ratio <= 0.0) return NEVER;
    return -capacitance / g * $ln(ratio);
  endfunction

  // Longest step that moves a node of current i and self-conductance g by at most STEP_VOLTAGE
  function real node_step(input real capacitance, input real i, input real g);
    real excess;
    excess = (i < 0.0 ? -i : i) - g * STEP_VOLTAGE;
    if (excess <= 0.0) return STEP_MAX;
    return capacitance * STEP_VOLTAGE / excess;
  endfunction

  // time by which a pending edge is due if the node reaches its level at the present slope
  function real approach(input real v, input real slope, input real level, input real delay);
    if (slope > 0.0 && v < level) return (level - v) / slope + delay;
    if (slope < 0.0 && v > level) return (level - v) / slope + delay;
    return NEVER;
  endfunction

  function real later(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function real crossing(input real t0, input real t1, input real v0, input real v1, input real level);
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0);
  endfunction

  // Node update
  task advance(input real now);
    real dt, decay, rect_before, store_before;
    real a11, a12, a22, det, store_current, out_current;
    dt = now - last;
    if (dt <= 0.0) return;
    rect_before = vrect;
    store_before = vstore;

    // reservoir, exact for a current linear in VRECT: C_r dV/dt = i - g (V - V0)
    decay = g_rect * dt / reservoir_capacitance;
    if (decay < LINEAR_EXPONENT && decay > -LINEAR_EXPONENT)
      vrect = vrect + (i_core - i_first_half) * dt / reservoir_capacitance;
    else
      vrect = vrect + (i_core - i_first_half) * (1.0 - $exp(-decay)) / g_rect;

    // storage and VOUT together, since the closed switch ties them more tightly than any step
    store_current = i_pump - i_ldu2 - i_switch;
    out_current = i_switch - i_load;
    a11 = STORE_CAPACITANCE / dt + g_store + g_switch;
    a12 = -g_switch;
    a22 = LOAD_CAPACITANCE / dt + g_switch + g_load;
    det = a11 * a22 - a12 * a12;
    vstore = vstore + (store_current * a22 - a12 * out_current) / det;
    vout = vout + (a11 * out_current - a12 * store_current) / det;

    // level crossings inside the step
    if (rect_before <= ldu1_v_ready && vrect > ldu1_v_ready)
      ready_crossed = crossing(last, now, rect_before, vrect, ldu1_v_ready);
    if (rect_before <= ldu1_v_on && vrect > ldu1_v_on)
      on_crossed = crossing(last, now, rect_before, vrect, ldu1_v_on);
    if (rect_before >= ldu1_v_off && vrect < ldu1_v_off)
      off_crossed = crossing(last, now, rect_before, vrect, ldu1_v_off);
    if (store_before <= ldu2_v_close && vstore > ldu2_v_close)
      close_crossed = crossing(last, now, store_before, vstore, ldu2_v_close);
    if (store_before >= ldu2_v_open && vstore < ldu2_v_open)
      open_crossed = crossing(last, now, store_before, vstore, ldu2_v_open);
    if (store_before <= ldu2_v_stop && vstore > ldu2_v_stop)
      stop_crossed = crossing(last, now, store_before, vstore, ldu2_v_stop);
    last = now;
  endtask

  // Latched states after the step
  task update_states(input real now);
    real due;

    // LDU1 reference, ready a while after VRECT passes its level
    if (vrect <= ldu1_v_ready) reference_ready = 1'b0;
    else if (now >= ready_crossed + ldu1_ready_time - TIME_GRAIN) reference_ready = 1'b1;

    // EN, set and reset by the two comparators after their delays
    if (enable && vrect < ldu1_v_off && now >= off_crossed + ldu1_off_delay - TIME_GRAIN)
      enable = 1'b0;
    due = later(ready_crossed + ldu1_ready_time, on_crossed) + ldu1_on_delay;
    if (!enable && reference_ready && vrect > ldu1_v_on && now >= due - TIME_GRAIN) begin
      enable = 1'b1;
      enabled_at = now;
    end

    // VCO
    if (!enable) vco_running = 1'b0;
    else if (now >= enabled_at + vco_start_time - TIME_GRAIN) vco_running = 1'b1;

    // LDU2 latch
    if (switch_closed && vstore < ldu2_v_open && now >= open_crossed + ldu2_open_delay - TIME_GRAIN)
      switch_closed = 1'b0;
    else if (!switch_closed && vstore > ldu2_v_close && now >= close_crossed + ldu2_close_delay - TIME_GRAIN)
      switch_closed = 1'b1;

    // STOP releases without delay, since no release latency is characterised
    if (stop && vstore < ldu2_v_restart) stop = 1'b0;
    else if (!stop && vstore > ldu2_v_stop && now >= stop_crossed + ldu2_stop_delay - TIME_GRAIN) stop = 1'b1;

    clock_on = vco_running && !stop;
  endtask

  // Next step length
  function real next_step(input real now);
    real dt, store_slope;

    // node movement, VRECT to the end of its segment and by STEP_VOLTAGE at most where a load fades
    dt = reach_time(reservoir_capacitance, vrect, i_core - i_first_half, g_rect, rect_target);
    if (vrect < TAPER_VOLTAGE)
      dt = min_step(dt, node_step(reservoir_capacitance, i_core - i_first_half, g_rect > 0.0 ? g_rect : 0.0));
    dt = min_step(dt, node_step(STORE_CAPACITANCE, i_pump - i_ldu2 - i_switch, g_store + g_switch));
    dt = min_step(dt, node_step(LOAD_CAPACITANCE, i_switch - i_load, g_switch + g_load));

    // A closed switch holds VSTORE and VOUT together, so each node's own limit above says nothing about
    // how far the pair moves. The pair is limited as one node.
    if (switch_closed)
      dt = min_step(dt, node_step(STORE_CAPACITANCE + LOAD_CAPACITANCE, i_pump - i_ldu2 - i_load,
                                  g_store + g_load));
    if (dt > STEP_MAX) dt = STEP_MAX;
    if (!(dt >= STEP_MIN)) dt = STEP_MIN;

    // We stop short of any LDU2 level whose delayed edge could fall inside the step, so that every
    // edge lands on its due time. The slope is the explicit one, which the implicit step never outruns.
    // VRECT needs no such limit, since its steps end on the LDU1 levels.
    store_slope = switch_closed ? (i_pump - i_ldu2 - i_load) / (STORE_CAPACITANCE + LOAD_CAPACITANCE)
                                : (i_pump - i_ldu2) / STORE_CAPACITANCE;
    if (!switch_closed) dt = min_step(dt, approach(vstore, store_slope, ldu2_v_close, ldu2_close_delay));
    if (switch_closed) dt = min_step(dt, approach(vstore, store_slope, ldu2_v_open, ldu2_open_delay));
    if (!stop) dt = min_step(dt, approach(vstore, store_slope, ldu2_v_stop, ldu2_stop_delay));

    // pending edges
    if (!reference_ready && vrect > ldu1_v_ready)
      dt = min_step(dt, ready_crossed + ldu1_ready_time - now);
    if (!enable && vrect > ldu1_v_on)
      dt = min_step(dt, later(ready_crossed + ldu1_ready_time, on_crossed) + ldu1_on_delay - now);
    if (enable && vrect < ldu1_v_off) dt = min_step(dt, off_crossed + ldu1_off_delay - now);
    if (enable && !vco_running) dt = min_step(dt, enabled_at + vco_start_time - now);
    if (!switch_closed && vstore > ldu2_v_close) dt = min_step(dt, close_crossed + ldu2_close_delay - now);
    if (switch_closed && vstore < ldu2_v_open) dt = min_step(dt, open_crossed + ldu2_open_delay - now);
    if (!stop && vstore > ldu2_v_stop) dt = min_step(dt, stop_crossed + ldu2_stop_delay - now);

    if (dt < TIME_GRAIN) dt = TIME_GRAIN;
    return dt;
  endfunction

  // shorter of two steps, ignoring a limit that has already passed
  function real min_step(input real dt, input real limit);
    if (limit > TIME_GRAIN / 2.0 && limit < dt) return limit;
    return dt;
  endfunction

  // Table sanity at time zero
  task check_tables();
    for (int i = 0; i + 1 < CORE_POWERS; i++)
      if (!(core_power_dbm[i + 1] > core_power_dbm[i])) $fatal(1, "gotjoule: core_power_dbm is not ascending");
    for (int i = 0; i + 1 < CORE_POINTS; i++)
      if (!(core_vrect[i + 1] > core_vrect[i])) $fatal(1, "gotjoule: core_vrect is not ascending");
    for (int i = 0; i + 1 < IDLE_POINTS; i++)
      if (!(idle_vrect[i + 1] > idle_vrect[i])) $fatal(1, "gotjoule: idle_vrect is not ascending");
    for (int i = 0; i + 1 < PUMP_RECT_POINTS; i++)
      if (!(pump_vrect[i + 1] > pump_vrect[i])) $fatal(1, "gotjoule: pump_vrect is not ascending");
    for (int i = 0; i + 1 < PUMP_STORE_POINTS; i++)
      if (!(pump_vstore[i + 1] > pump_vstore[i])) $fatal(1, "gotjoule: pump_vstore is not ascending");
    for (int i = 0; i + 1 < REST_RECT_POINTS; i++)
      if (!(rest_vrect[i + 1] > rest_vrect[i])) $fatal(1, "gotjoule: rest_vrect is not ascending");
    for (int i = 0; i + 1 < REST_STORE_POINTS; i++)
      if (!(rest_vstore[i + 1] > rest_vstore[i])) $fatal(1, "gotjoule: rest_vstore is not ascending");
    if (CORE_POWERS < 2 || CORE_POINTS < 2 || IDLE_POINTS < 2 || PUMP_RECT_POINTS < 2 || PUMP_STORE_POINTS < 2
        || REST_RECT_POINTS < 2 || REST_STORE_POINTS < 2)
      $fatal(1, "gotjoule: a table holds fewer than two points on an axis");
    if (!(reservoir_capacitance > 0.0 && switch_resistance > 0.0))
      $fatal(1, "gotjoule: reservoir_capacitance and switch_resistance must be positive");
    if (!(STORE_CAPACITANCE > 0.0 && LOAD_CAPACITANCE > 0.0 && LOAD_RESISTANCE > 0.0))
      $fatal(1, "gotjoule: storage and load must be positive");
  endtask

  // A new input value ends the present step early, so the field takes effect when it changes.
  always @(rf_power_dbm) disable integration.stepping;

  // Integration loop
  initial begin : integration
    real now;
    check_tables();
    sort_rect_points();

    // LDU2 starts settled for its storage, with the switch open and STOP low whatever the storage holds.
    if (vstore > ldu2_v_close) close_crossed = 0.0;
    if (vstore < ldu2_v_open) open_crossed = 0.0;
    if (vstore > ldu2_v_stop) stop_crossed = 0.0;

    forever begin : stepping
      now = $realtime * 1e-9;
      advance(now);
      update_states(now);

      // a power that is not a number counts as no field
      power_in_use = (rf_power_dbm == rf_power_dbm) ? rf_power_dbm : FLOOR_DBM;
      evaluate();
      #(next_step(now) * 1e9);
    end
  end

endmodule
