`timescale 1ns/1ps

// Testbench of the gotjoule model: the started state, the self-checks and the figures of a run
module tb_gotjoule;

  `include "gotjoule_params.svh"

  localparam real NS = 1e9;
  localparam real FLOOR_DBM = -200.0;
  localparam real STARTED_LIMIT = 1e6;
  localparam real FIGURES_LIMIT = 20e6;
  localparam real CHECK_LIMIT = 20e6;
  localparam real SLOW_STEP_DB = 0.1;
  localparam real SLOW_RISE_DB = 0.5;
  localparam real SLOW_HOLD = 200e3;
  localparam real BELOW_RUN = 20e6;
  localparam real SAMPLE_PERIOD = 1e3;
  localparam real REST_CURRENT = -0.1e-6;
  localparam real REST_CAPACITANCE = 100e-12;
  localparam real REST_TOLERANCE = 0.01;

  // Instances
  // started: the transistor bench's started state
  // slow: a slow rise through the on-level, then no field
  // unloaded: no MCU, so the storage climbs to the stop level
  // below: below the sensitivity from an empty 100 nF storage
  // gap: no number, no field and a return of the field
  // resting: no field, and a storage that feeds VRECT through the resting pump
  real started_power = FLOOR_DBM, slow_power = FLOOR_DBM, unloaded_power = FLOOR_DBM;
  real below_power = FLOOR_DBM, gap_power = $bitstoreal(64'h7ff8000000000000), resting_power = FLOOR_DBM;
  real started_vrect, started_vstore, started_vout;
  real slow_vrect, slow_vstore, slow_vout;
  real unloaded_vrect, unloaded_vstore, unloaded_vout;
  real below_vrect, below_vstore, below_vout;
  real gap_vrect, gap_vstore, gap_vout;
  real resting_vrect, resting_vstore, resting_vout;
  logic started_switch, started_clock, slow_switch, slow_clock, unloaded_switch, unloaded_clock;
  logic below_switch, below_clock, gap_switch, gap_clock, resting_switch, resting_clock;

  gotjoule #(.STORE_CAPACITANCE(10e-12), .STORE_START(2.9)) started (
    .rf_power_dbm(started_power), .vrect(started_vrect), .vstore(started_vstore), .vout(started_vout),
    .switch_closed(started_switch), .clock_on(started_clock));

  gotjoule #(.STORE_CAPACITANCE(10e-12), .STORE_START(2.9)) slow (
    .rf_power_dbm(slow_power), .vrect(slow_vrect), .vstore(slow_vstore), .vout(slow_vout),
    .switch_closed(slow_switch), .clock_on(slow_clock));

  gotjoule #(.STORE_CAPACITANCE(10e-12), .STORE_START(2.9), .LOAD_RESISTANCE(1e12)) unloaded (
    .rf_power_dbm(unloaded_power), .vrect(unloaded_vrect), .vstore(unloaded_vstore), .vout(unloaded_vout),
    .switch_closed(unloaded_switch), .clock_on(unloaded_clock));

  gotjoule below (
    .rf_power_dbm(below_power), .vrect(below_vrect), .vstore(below_vstore), .vout(below_vout),
    .switch_closed(below_switch), .clock_on(below_clock));

  gotjoule #(.STORE_CAPACITANCE(10e-12), .STORE_START(2.9)) gap (
    .rf_power_dbm(gap_power), .vrect(gap_vrect), .vstore(gap_vstore), .vout(gap_vout),
    .switch_closed(gap_switch), .clock_on(gap_clock));

  gotjoule #(.STORE_CAPACITANCE(REST_CAPACITANCE), .STORE_START(2.9)) resting (
    .rf_power_dbm(resting_power), .vrect(resting_vrect), .vstore(resting_vstore), .vout(resting_vout),
    .switch_closed(resting_switch), .clock_on(resting_clock));

  // Waveform records
  trace started_rect (.value(started_vrect));
  trace started_store (.value(started_vstore));
  trace slow_rect (.value(slow_vrect));
  trace unloaded_store (.value(unloaded_vstore));
  trace resting_store (.value(resting_vstore));

  // Tolerances follow from the model's step. VSTORE moves at most STEP_VOLTAGE in a step, VRECT's
  // steps end on the LDU1 levels, and a latency ends on its due time to within the shortest step.
  real level_tolerance, time_tolerance;
  initial begin
    level_tolerance = started.STEP_VOLTAGE;
    time_tolerance = started.STEP_MIN * NS;
  end

  task fail(input string message);
    $display("tb_gotjoule: FAIL %s", message);
    $fatal(0);
  endtask

  function real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function bit finite(input real x);
    return x == x && x < 1e300 && x > -1e300;
  endfunction

  // Defined outputs
  task require_defined(input string name, input real vrect, input real vstore, input real vout,
                       input logic switch_closed, input logic clock_on);
    if (!finite(vrect) || !finite(vstore) || !finite(vout) || $isunknown(switch_closed) || $isunknown(clock_on))
      fail($sformatf("%s has an unknown output at %.4f us: vrect %f, vstore %f, vout %f, switch %b, clock %b",
                     name, $realtime / 1e3, vrect, vstore, vout, switch_closed, clock_on));
  endtask

  task require_all_defined();
    require_defined("started", started_vrect, started_vstore, started_vout, started_switch, started_clock);
    require_defined("slow", slow_vrect, slow_vstore, slow_vout, slow_switch, slow_clock);
    require_defined("unloaded", unloaded_vrect, unloaded_vstore, unloaded_vout, unloaded_switch, unloaded_clock);
    require_defined("below", below_vrect, below_vstore, below_vout, below_switch, below_clock);
    require_defined("gap", gap_vrect, gap_vstore, gap_vout, gap_switch, gap_clock);
    require_defined("resting", resting_vrect, resting_vstore, resting_vout, resting_switch, resting_clock);
  endtask

  initial begin
    require_all_defined();
    forever #(SAMPLE_PERIOD) require_all_defined();
  end

  always @(gap_vrect, gap_vstore, gap_vout, gap_switch, gap_clock)
    require_defined("gap", gap_vrect, gap_vstore, gap_vout, gap_switch, gap_clock);

  // Sensitivity from the tables: core current and idle current at the on-level
  function real core_on_level(input int row);
    int j;
    real along;
    j = 0;
    while (j < CORE_POINTS - 2 && ldu1_v_on >= core_vrect[j + 1]) j++;
    along = (ldu1_v_on - core_vrect[j]) / (core_vrect[j + 1] - core_vrect[j]);
    if (along < 0.0) along = 0.0;
    if (along > 1.0) along = 1.0;
    return (1.0 - along) * core_current[row][j] + along * core_current[row][j + 1];
  endfunction

  function real idle_on_level();
    int j;
    real along;
    j = 0;
    while (j < IDLE_POINTS - 2 && ldu1_v_on >= idle_vrect[j + 1]) j++;
    along = (ldu1_v_on - idle_vrect[j]) / (idle_vrect[j + 1] - idle_vrect[j]);
    if (along < 0.0) along = 0.0;
    if (along > 1.0) along = 1.0;
    return (1.0 - along) * idle_current[j] + along * idle_current[j + 1];
  endfunction

  function real watts(input real dbm);
    return 1e-3 * 10.0 ** (dbm / 10.0);
  endfunction

  // least tabulated power that lifts VRECT past the on-level, or a number above the table if none does
  function int least_lifting_row();
    for (int row = 0; row < CORE_POWERS; row++)
      if (core_on_level(row) > idle_on_level()) return row;
    return CORE_POWERS;
  endfunction

  // The least tabulated power is refined by the model's own interpolation: linear in dBm from the row
  // below, or linear in watts down to the floor below the table. On a coarse grid the tabulated power
  // less 1 dB can still lift VRECT, so we take 1 dB below the refined power.
  function real refined_sensitivity(input int row);
    real lower, upper, w;
    if (row == 0) begin
      w = watts(FLOOR_DBM) + (watts(core_power_dbm[0]) - watts(FLOOR_DBM)) * idle_on_level() / core_on_level(0);
      if (w <= watts(FLOOR_DBM)) return FLOOR_DBM;
      return 10.0 * $log10(w / 1e-3);
    end
    lower = core_on_level(row - 1);
    upper = core_on_level(row);
    return core_power_dbm[row - 1]
           + (core_power_dbm[row] - core_power_dbm[row - 1]) * (idle_on_level() - lower) / (upper - lower);
  endfunction

  // EN rises ldu1_on_delay after VRECT crossed the on-level, or after the reference became ready if
  // that came later. Returns whether the level decided the edge.
  task check_enable_rise(input string name, input real t_edge, input real v_then, input real ready_crossed,
                         output bit level_path);
    real ready_at, t_then;
    ready_at = ready_crossed + ldu1_ready_time * NS;
    t_then = t_edge - ldu1_on_delay * NS;
    if (!finite(v_then) || !finite(ready_crossed))
      fail($sformatf("%s: VRECT before its EN edge at %.4f us is not on record", name, t_edge / 1e3));
    level_path = t_then > ready_at + time_tolerance;
    if (level_path) begin
      if (magnitude(v_then - ldu1_v_on) > level_tolerance)
        fail($sformatf("%s: EN rose with VRECT at %.4f V one delay earlier, against the on-level %.4f V",
                       name, v_then, ldu1_v_on));
    end else begin
      if (magnitude(t_then - ready_at) > time_tolerance || v_then < ldu1_v_on - level_tolerance)
        fail($sformatf("%s: EN rose at %.4f us, the reference ready at %.4f us and VRECT at %.4f V",
                       name, t_edge / 1e3, ready_at / 1e3, v_then));
    end
  endtask

  task check_level(input string name, input string what, input real v_then, input real level);
    if (!finite(v_then) || magnitude(v_then - level) > level_tolerance)
      fail($sformatf("%s: %s at %.4f V one delay earlier, against %.4f V", name, what, v_then, level));
  endtask

  // Started state
  task run_started();
    started_power = -10.0;
    fork
      @(posedge started_switch);
      #(STARTED_LIMIT);
    join_any
    disable fork;
    if (started_switch !== 1'b1) begin
      $display("t_close_us = -1");
      $display("v_close = 99");
      $fatal(0);
    end
    $display("t_close_us = %.4f", $realtime / 1e3);
    $display("v_close = %.4f", started_vstore);
    $finish(0);
  endtask

  // Figures of one run from the started state, at +power_dbm (dBm, -10 unless given)
  task run_figures();
    real power, t_on, t_enable, v_enable, t_clock, t_close, v_close, t_open, v_open;
    string text, rest;
    power = -10.0;
    if ($value$plusargs("power_dbm=%s", text) && $sscanf(text, "%f%s", power, rest) != 1)
      fail($sformatf("+power_dbm=%s is not a number", text));
    started_power = power;
    t_on = -1.0; t_enable = -1.0; t_clock = -1.0; t_close = -1.0; t_open = -1.0;
    v_enable = 99.0; v_close = 99.0; v_open = 99.0;
    fork
      begin
        @(posedge started.enable);
        t_enable = $realtime;
        v_enable = started_vrect;
        t_on = started_rect.crossed(ldu1_v_on, 1'b1, t_enable);
      end
      begin
        @(posedge started_clock);
        t_clock = $realtime;
      end
      begin
        @(posedge started_switch);
        t_close = $realtime;
        v_close = started_vstore;
        @(negedge started_switch);
        t_open = $realtime;
        v_open = started_vstore;
      end
    join_none
    fork
      wait (t_open >= 0.0);
      #(FIGURES_LIMIT);
    join_any
    disable fork;
    $display("t_on_us = %.5f", finite(t_on) && t_on >= 0.0 ? t_on / 1e3 : -1.0);
    $display("t_enable_us = %.5f", t_enable >= 0.0 ? t_enable / 1e3 : -1.0);
    $display("v_enable = %.5f", v_enable);
    $display("t_clock_us = %.5f", t_clock >= 0.0 ? t_clock / 1e3 : -1.0);
    $display("t_close_us = %.5f", t_close >= 0.0 ? t_close / 1e3 : -1.0);
    $display("v_close = %.5f", v_close);
    $display("t_open_us = %.5f", t_open >= 0.0 ? t_open / 1e3 : -1.0);
    $display("v_open = %.5f", v_open);
    $finish(0);
  endtask

  // Started state: EN, the closure before any stop, then the opening and EN's release without a field
  task check_started();
    bit level_path, stopped;
    real t_edge;
    started_power = -10.0;
    fork
      @(posedge started.enable);
      #(CHECK_LIMIT);
    join_any
    disable fork;
    if (started.enable !== 1'b1) fail("started: EN never rose");
    t_edge = $realtime;
    check_enable_rise("started", t_edge, started_rect.at(t_edge - ldu1_on_delay * NS),
                      started_rect.crossed(ldu1_v_ready, 1'b1, t_edge), level_path);

    stopped = 1'b0;
    fork
      @(posedge started_switch);
      @(posedge started.stop) stopped = 1'b1;
      #(CHECK_LIMIT);
    join_any
    disable fork;
    if (stopped) fail("started: the clock stopped before the switch closed");
    if (started_switch !== 1'b1) fail("started: the switch never closed");
    t_edge = $realtime;
    check_level("started", "the switch closed with VSTORE", started_store.at(t_edge - ldu2_close_delay * NS),
                ldu2_v_close);

    started_power = FLOOR_DBM;
    fork
      begin
        fork
          @(negedge started_switch);
          #(CHECK_LIMIT);
        join_any
        disable fork;
        if (started_switch !== 1'b0) fail("started: the switch never opened");
        t_edge = $realtime;
        check_level("started", "the switch opened with VSTORE", started_store.at(t_edge - ldu2_open_delay * NS),
                    ldu2_v_open);
      end
      begin
        real t_fall;
        fork
          @(negedge started.enable);
          #(CHECK_LIMIT);
        join_any
        disable fork;
        if (started.enable !== 1'b0) fail("started: EN never fell without a field");
        t_fall = $realtime;
        check_level("started", "EN fell with VRECT", started_rect.at(t_fall - ldu1_off_delay * NS), ldu1_v_off);
      end
    join
  endtask

  // Slow rise: EN at the on-level with the reference long ready, then at the off-level without a field.
  // The field first holds VRECT under the on-level, then rises to just above the sensitivity where that
  // lies inside the table. Where the core's current is flat in VRECT, the power just under the
  // sensitivity leaves VRECT well below the on-level, and a step to the lifting row would cross it
  // before a late reference is ready.
  task check_slow(input real sensitivity, input real lifting);
    bit level_path;
    real t_edge, power;
    power = lifting;
    if (sensitivity + SLOW_RISE_DB >= core_power_dbm[0] && sensitivity + SLOW_RISE_DB < lifting)
      power = sensitivity + SLOW_RISE_DB;
    slow_power = sensitivity - SLOW_STEP_DB;
    #(SLOW_HOLD);
    if (slow.enable !== 1'b0) fail($sformatf("slow: EN rose below the sensitivity, at %.2f dBm", slow_power));
    slow_power = power;
    fork
      @(posedge slow.enable);
      #(CHECK_LIMIT);
    join_any
    disable fork;
    if (slow.enable !== 1'b1) fail($sformatf("slow: EN never rose at %.2f dBm", power));
    t_edge = $realtime;
    check_enable_rise("slow", t_edge, slow_rect.at(t_edge - ldu1_on_delay * NS),
                      slow_rect.crossed(ldu1_v_ready, 1'b1, t_edge), level_path);
    if (!level_path)
      fail($sformatf("slow: the reference was not ready when VRECT crossed the on-level at %.2f dBm", power));

    slow_power = FLOOR_DBM;
    fork
      @(negedge slow.enable);
      #(CHECK_LIMIT);
    join_any
    disable fork;
    if (slow.enable !== 1'b0) fail("slow: EN never fell without a field");
    t_edge = $realtime;
    check_level("slow", "EN fell with VRECT", slow_rect.at(t_edge - ldu1_off_delay * NS), ldu1_v_off);
  endtask

  // Unloaded storage: the clock stops at the stop level
  task check_unloaded(input real power);
    real t_edge;
    unloaded_power = power;
    fork
      @(posedge unloaded.stop);
      #(CHECK_LIMIT);
    join_any
    disable fork;
    if (unloaded.stop !== 1'b1) fail($sformatf("unloaded: the clock never stopped at %.2f dBm", power));
    t_edge = $realtime;
    check_level("unloaded", "STOP rose with VSTORE", unloaded_store.at(t_edge - ldu2_stop_delay * NS), ldu2_v_stop);
    #0;
    if (unloaded_clock !== 1'b0) fail("unloaded: the clock runs with STOP high");
    unloaded_power = FLOOR_DBM;
  endtask

  // Below the sensitivity: no on-level and no burst within a long run
  real below_peak = 0.0;
  bit below_burst = 1'b0;
  always @(below_vrect) if (below_vrect > below_peak) below_peak = below_vrect;
  always @(posedge below.enable or posedge below_switch or posedge below_clock) below_burst = 1'b1;

  task check_below(input real power);
    below_power = power;
    #(BELOW_RUN);
    if (below_peak >= ldu1_v_on)
      fail($sformatf("below: VRECT reached %.4f V at %.2f dBm, at or above the on-level", below_peak, power));
    if (below_burst) fail($sformatf("below: a burst came at %.2f dBm", power));
  endtask

  // Largest current that the storage can feed back into VRECT through the resting pump
  function real rest_feed();
    real feed;
    feed = 0.0;
    for (int i = 0; i < REST_RECT_POINTS; i++)
      for (int j = 0; j < REST_STORE_POINTS; j++)
        if (-rest_current[i][j] > feed) feed = -rest_current[i][j];
    return feed;
  endfunction

  // No number, then the field, no field and the field again. Without a field only the storage lifts
  // VRECT, through the resting pump.
  task check_gap();
    #(10e3);
    if (!(gap_vrect >= 0.0 && gap_vrect <= rest_feed() * 10e3 / NS / reservoir_capacitance))
      fail($sformatf("gap: VRECT rose to %f V with a power that is not a number", gap_vrect));
    gap_power = FLOOR_DBM;
    #(10e3);
    gap_power = -10.0;
    #(30e3);
    gap_power = FLOOR_DBM;
    #(100e3);
    gap_power = -10.0;
    fork
      @(posedge gap.enable);
      #(CHECK_LIMIT);
    join_any
    disable fork;
    if (gap.enable !== 1'b1) fail("gap: EN never rose after the field returned");
    gap_power = FLOOR_DBM;
  endtask

  // Resting pump: with its whole rest table at REST_CURRENT, the storage moves at exactly that current
  // less LDU2's over its capacitance. The table is written at time zero, so the window starts after the
  // longest step that the model could have taken on the old one, and it is read a longest step after its
  // end, once the storage's trace holds a sample beyond it.
  task check_resting();
    real t_from, t_to, current;
    for (int i = 0; i < REST_RECT_POINTS; i++)
      for (int j = 0; j < REST_STORE_POINTS; j++)
        resting.rest_current[i][j] = REST_CURRENT;
    t_from = 2.0 * resting.STEP_MAX * NS;
    t_to = 2.0 * t_from;
    #(t_to + t_from);
    if (resting.enable !== 1'b0 || resting_clock !== 1'b0 || resting_switch !== 1'b0)
      fail("resting: EN, the clock or the switch rose without a field");
    current = REST_CAPACITANCE * (resting_store.at(t_to) - resting_store.at(t_from)) / ((t_to - t_from) / NS)
              + ldu2_current_open;
    if (!finite(current) || magnitude(current - REST_CURRENT) > REST_TOLERANCE * magnitude(REST_CURRENT))
      fail($sformatf("resting: the storage moved at %.4g A besides LDU2's current, against a rest current of %.4g A",
                     current, REST_CURRENT));
  endtask

  task run_checks();
    int row;
    real lifting, sensitivity;
    row = least_lifting_row();
    if (row >= CORE_POWERS) fail("no tabulated power lifts VRECT past the on-level");
    lifting = core_power_dbm[row];
    sensitivity = refined_sensitivity(row);
    fork
      check_started();
      check_slow(sensitivity, lifting);
      check_unloaded(core_power_dbm[CORE_POWERS - 1]);
      check_below(sensitivity - 1.0);
      check_gap();
      check_resting();
    join
    require_all_defined();
    $display("tb_gotjoule: all checks passed");
    $finish(0);
  endtask

  initial begin
    string scenario;
    if (!$value$plusargs("scenario=%s", scenario)) fail("no +scenario given");
    if (scenario == "started") run_started();
    else if (scenario == "checks") run_checks();
    else if (scenario == "figures") run_figures();
    else fail($sformatf("unknown scenario %s", scenario));
  end

endmodule

// Recent samples of a real signal, for the value at a past instant and the latest crossing of a level
module trace (input real value);

  localparam int DEPTH = 1 << 16;
  real NOT_A_NUMBER = $bitstoreal(64'h7ff8000000000000);

  real times [0:DEPTH-1];
  real values [0:DEPTH-1];
  int count = 0;

  task record();
    times[count % DEPTH] = $realtime;
    values[count % DEPTH] = value;
    count++;
  endtask

  initial record();
  always @(value) record();

  // value at time t (ns), linear between samples, or not a number if t is older than the record
  function real at(input real t);
    int k, newer;
    for (k = count - 1; k >= 0 && k > count - DEPTH; k--)
      if (times[k % DEPTH] <= t) begin
        if (k == count - 1) return values[k % DEPTH];
        newer = (k + 1) % DEPTH;
        if (times[newer] == times[k % DEPTH]) return values[newer];
        return values[k % DEPTH] + (values[newer] - values[k % DEPTH]) * (t - times[k % DEPTH])
               / (times[newer] - times[k % DEPTH]);
      end
    return NOT_A_NUMBER;
  endfunction

  // latest time before t (ns) at which the signal crossed level in the given direction, or not a number
  function real crossed(input real level, input bit rising, input real limit);
    int k;
    real v0, v1;
    for (k = count - 1; k >= 1 && k > count - DEPTH; k--) begin
      v0 = values[(k - 1) % DEPTH];
      v1 = values[k % DEPTH];
      if (times[k % DEPTH] <= limit && (rising ? (v0 <= level && v1 > level) : (v0 >= level && v1 < level)))
        return times[(k - 1) % DEPTH] + (times[k % DEPTH] - times[(k - 1) % DEPTH]) * (level - v0) / (v1 - v0);
    end
    return NOT_A_NUMBER;
  endfunction

endmodule
