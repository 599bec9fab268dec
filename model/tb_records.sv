`timescale 1ns/1ps

// Long runs of the model for the recorded system curves. At one available power it reports the time to
// the first switch closure and the period to the second, and it can write VRECT and VSTORE to a file at
// a fixed interval. An event that never comes within the run's limit is reported as -1.
module tb_records #(
  parameter real STORE_CAPACITANCE = 100e-9,
  parameter real STORE_START = 0.0
);

  real power = -200.0;
  real vrect, vstore, vout;
  logic switch_closed, clock_on;

  gotjoule #(
    .STORE_CAPACITANCE(STORE_CAPACITANCE),
    .STORE_START(STORE_START)
  ) dut (
    .rf_power_dbm(power),
    .vrect(vrect),
    .vstore(vstore),
    .vout(vout),
    .switch_closed(switch_closed),
    .clock_on(clock_on)
  );

  real limit_s;
  real interval_s = 0.0;
  real first_s = -1.0;
  real second_s = -1.0;
  string trace_name;
  integer trace = 0;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("tb_records: FAIL no +%s", name);
      $fatal(1);
    end
    return value;
  endfunction

  // closings
  initial begin
    @(posedge switch_closed) first_s = $realtime * 1e-9;
    @(posedge switch_closed) second_s = $realtime * 1e-9;
  end

  // trace
  initial begin
    #0;
    if (trace != 0)
      forever begin
        $fdisplay(trace, "%.9e,%.6f,%.6f", $realtime * 1e-9, vrect, vstore);
        #(interval_s * 1e9);
      end
  end

  initial begin
    power = required("power_dbm");
    limit_s = required("limit_s");
    if ($value$plusargs("trace=%s", trace_name)) begin
      interval_s = required("interval_s");
      trace = $fopen(trace_name, "w");
      if (trace == 0) begin
        $display("tb_records: FAIL cannot write %s", trace_name);
        $fatal(1);
      end
      $fdisplay(trace, "time_s,vrect,vstore");
    end

    fork
      wait (second_s >= 0.0);
      #(limit_s * 1e9);
    join_any

    $display("power_dbm = %.2f", power);
    $display("t_first_burst_s = %.6e", first_s);
    $display("burst_period_s = %.6e", second_s >= 0.0 ? second_s - first_s : -1.0);
    $display("vstore_end = %.4f", vstore);
    if (trace != 0) begin
      $fdisplay(trace, "%.9e,%.6f,%.6f", $realtime * 1e-9, vrect, vstore);
      $fclose(trace);
    end
    $finish;
  end

endmodule
