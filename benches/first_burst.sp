first_burst: whole circuit at -10 dBm from an empty storage to its first burst
.include benches/rf_source.inc
.include benches/matching.inc
.include circuits/ldu1.spice
.include circuits/ldu2.spice
.include circuits/gotjoule.spice

xsource RFIN 0 rf_source p_dbm=-10
xchip RFIN VRECT VSTORE VOUT 0 gotjoule

* bench storage, empty
cstore VSTORE 0 10p

* MCU: 10 uA at 3 V, with its decoupling
rmcu VOUT 0 300k
cmcu VOUT 0 1p

.control
set num_threads=1
save VRECT VSTORE VOUT xchip.EN xchip.SWN xchip.STOP
* The step is 32 points per RF period, as in the whole-circuit bench, and the output is interpolated onto
* a 10 ns grid, which keeps 30 us of the whole circuit to a few thousand points.
option interp
option klu
tran 10n 30u 0 36p uic

* state flags, one sample each
let enabled = (v(xchip.EN) gt 0.5*v(VRECT)) and (v(VRECT) gt 0.5)
let closed = ((v(VSTORE) - v(xchip.SWN)) gt 0.5*v(VSTORE)) and (v(VSTORE) gt 1)
let stopped = (v(xchip.STOP) gt 0.5*v(VSTORE)) and (v(VSTORE) gt 1)
let never = 1

* first enable, first closure, first reopening after it (never when absent)
let t_enable = vecmin(time + never*(1 - enabled))
let t_close = vecmin(time + never*(1 - closed))
let t_open = vecmin(time + never*(closed or (time lt t_close)))
let ran_enable = t_enable lt never
let ran_close = t_close lt never
let ran_open = t_open lt never

* storage at the two switching instants, and its highest value before the closure
let v_close = vecmax(v(VSTORE)*(time eq t_close)) + 99*(1 - ran_close)
let v_open = vecmax(v(VSTORE)*(time eq t_open)) + 99*(1 - ran_open)
let v_store_peak = vecmax(v(VSTORE)*(time le t_close))
let stops_before_close = vecmax(stopped and (time lt t_close))
let burst_done = ran_enable and ran_close and ran_open and (v_open ge 1.6) and (v_open le 1.8)
let t_close_us = t_close*1e6 - 1e6*99*(1 - ran_close)
let t_open_us = t_open*1e6 - 1e6*99*(1 - ran_open)
let t_enable_us = t_enable*1e6
print v_close v_open v_store_peak stops_before_close burst_done t_close_us t_open_us t_enable_us

* waveform for the record
wrdata first_burst.txt VRECT xchip.EN VSTORE VOUT
.endc
.end
