// Reads a few entries of the generated parameter include
module characterise_reader;
  `include "gotjoule_params.svh"

  initial begin
    #1;
    $display("core_current[1][0] = %e", core_current[1][0]);
    $display("pump_output[1][2] = %e", pump_output[1][2]);
    $display("switch_resistance = %e", switch_resistance);
    $display("sizes = %0d %0d %0d %0d %0d", CORE_POWERS, CORE_POINTS, IDLE_POINTS, PUMP_RECT_POINTS,
             PUMP_STORE_POINTS);
    $finish;
  end
endmodule
