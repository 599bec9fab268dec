pce at a crossing: rect_core at -10 dBm into a hold of v_rect
.include benches/rf_source.inc
.include benches/matching.inc

xsrc SRC 0 rf_source p_dbm=-10
vsense SRC RFIN 0
xcore RFIN VRECT 0 rect_core
* The hold ramps up as a charging reservoir would, so the stage steps start even.
vhold VRECT 0 pwl(0 0 500n {v_rect})

.control
set num_threads=1
save RFIN VRECT i(vsense) i(vhold)
tran 28p 2.5u 0 28p

* last 300 whole RF periods
let t_stop = 2.5e-6
let t_start = t_stop - 300/868e6
let p_core = v(RFIN)*i(vsense)
let p_out = v(VRECT)*i(vhold)
meas tran p_core_w avg p_core from=$&t_start to=$&t_stop
meas tran p_out_w avg p_out from=$&t_start to=$&t_stop
let pce_pct = 100*p_out_w/100e-6
let transfer_pct = 100*p_core_w/100e-6
print pce_pct transfer_pct
.endc
.end
