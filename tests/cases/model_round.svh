// Round-number parameters of the model for its unit tests, written by hand and not a characterisation

// core: 0.1, 1 and 2 uA up to 1.5 V at -30, -10 and 0 dBm, then a clamp that draws
localparam int CORE_POWERS = 3;
localparam int CORE_POINTS = 4;
real core_power_dbm [0:CORE_POWERS-1] = '{-30.0, -10.0, 0.0};
real core_vrect     [0:CORE_POINTS-1] = '{0.0, 1.5, 1.6, 1.8};
real core_current   [0:CORE_POWERS-1][0:CORE_POINTS-1] = '{
  '{0.1e-6, 0.1e-6, -1e-6, -10e-6},
  '{1.0e-6, 1.0e-6, -1e-6, -10e-6},
  '{2.0e-6, 2.0e-6, -1e-6, -10e-6}};

real reservoir_capacitance = 20e-12;

localparam int IDLE_POINTS = 2;
real idle_vrect   [0:IDLE_POINTS-1] = '{0.0, 1.8};
real idle_current [0:IDLE_POINTS-1] = '{0.0, 0.0};

localparam int PUMP_RECT_POINTS = 2;
localparam int PUMP_STORE_POINTS = 2;
real pump_vrect  [0:PUMP_RECT_POINTS-1] = '{0.5, 1.8};
real pump_vstore [0:PUMP_STORE_POINTS-1] = '{0.0, 3.6};
real pump_input  [0:PUMP_RECT_POINTS-1][0:PUMP_STORE_POINTS-1] = '{'{0.5e-6, 0.5e-6}, '{0.5e-6, 0.5e-6}};
real pump_output [0:PUMP_RECT_POINTS-1][0:PUMP_STORE_POINTS-1] = '{'{1e-6, 1e-6}, '{1e-6, 1e-6}};

real stopped_current [0:PUMP_RECT_POINTS-1] = '{0.25e-6, 0.25e-6};

localparam int REST_RECT_POINTS = 2;
localparam int REST_STORE_POINTS = 2;
real rest_vrect   [0:REST_RECT_POINTS-1] = '{0.0, 1.8};
real rest_vstore  [0:REST_STORE_POINTS-1] = '{0.0, 3.6};
real rest_current [0:REST_RECT_POINTS-1][0:REST_STORE_POINTS-1] = '{'{0.0, 0.0}, '{0.0, 0.0}};

real ldu1_v_on = 1.1;
real ldu1_v_off = 0.9;
real ldu1_v_ready = 0.8;
real ldu1_ready_time = 500e-9;
real ldu1_on_delay = 100e-9;
real ldu1_off_delay = 100e-9;
real vco_start_time = 500e-9;

real ldu2_v_close = 3.0;
real ldu2_v_open = 1.8;
real ldu2_v_stop = 3.3;
real ldu2_v_restart = 3.2;
real ldu2_close_delay = 100e-9;
real ldu2_open_delay = 100e-9;
real ldu2_stop_delay = 100e-9;
real ldu2_current_open = 0.0;
real ldu2_current_closed = 0.0;
real switch_resistance = 1e3;
