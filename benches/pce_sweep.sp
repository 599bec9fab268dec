pce_sweep: rect_core into a 1.0 V hold at five available powers, one core each
.include benches/rf_source.inc
.include benches/matching.inc

* -14, -12, -10, -8 and -5 dBm, each core with its own source, meter and hold
xsrc14 SRC14 0 rf_source p_dbm=-14
vsense14 SRC14 RFIN14 0
xcore14 RFIN14 VRECT14 0 rect_core
vhold14 VRECT14 0 pwl(0 0 500n 1.0)

xsrc12 SRC12 0 rf_source p_dbm=-12
vsense12 SRC12 RFIN12 0
xcore12 RFIN12 VRECT12 0 rect_core
vhold12 VRECT12 0 pwl(0 0 500n 1.0)

xsrc10 SRC10 0 rf_source p_dbm=-10
vsense10 SRC10 RFIN10 0
xcore10 RFIN10 VRECT10 0 rect_core
vhold10 VRECT10 0 pwl(0 0 500n 1.0)

xsrc8 SRC8 0 rf_source p_dbm=-8
vsense8 SRC8 RFIN8 0
xcore8 RFIN8 VRECT8 0 rect_core
vhold8 VRECT8 0 pwl(0 0 500n 1.0)

xsrc5 SRC5 0 rf_source p_dbm=-5
vsense5 SRC5 RFIN5 0
xcore5 RFIN5 VRECT5 0 rect_core
vhold5 VRECT5 0 pwl(0 0 500n 1.0)

.control
set num_threads=1
save i(vhold14) i(vhold12) i(vhold10) i(vhold8) i(vhold5)
tran 28p 2.5u 0 28p

* last 300 whole RF periods, DC power out over available power
let t_stop = 2.5e-6
let t_start = t_stop - 300/868e6
meas tran i14 avg i(vhold14) from=$&t_start to=$&t_stop
meas tran i12 avg i(vhold12) from=$&t_start to=$&t_stop
meas tran i10 avg i(vhold10) from=$&t_start to=$&t_stop
meas tran i8 avg i(vhold8) from=$&t_start to=$&t_stop
meas tran i5 avg i(vhold5) from=$&t_start to=$&t_stop
let pce_m14_pct = 100*1.0*i14/(1e-3*10^(-1.4))
let pce_m12_pct = 100*1.0*i12/(1e-3*10^(-1.2))
let pce_m10_pct = 100*1.0*i10/(1e-3*10^(-1.0))
let pce_m8_pct = 100*1.0*i8/(1e-3*10^(-0.8))
let pce_m5_pct = 100*1.0*i5/(1e-3*10^(-0.5))
print pce_m14_pct pce_m12_pct pce_m10_pct pce_m8_pct pce_m5_pct
.endc
.end
