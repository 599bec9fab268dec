system: whole circuit at -10 dBm from the started state, through the first burst
.include benches/rf_source.inc
.include benches/matching.inc
.include circuits/ldu1.spice
.include circuits/ldu2.spice
.include circuits/gotjoule.spice

xsource RFIN 0 rf_source p_dbm=-10
xchip RFIN VRECT VSTORE VOUT 0 gotjoule

* bench storage, started at 2.9 V
cstore VSTORE 0 10p

* MCU: 10 uA at 3 V, with its decoupling
rmcu VOUT 0 300k
cmcu VOUT 0 1p

* started state
.param v_store0=2.9
.include benches/started_state.inc

.control
set num_threads=1
save VRECT VSTORE VOUT xchip.EN xchip.SWN xchip.STOP

* The run pauses at the first closure (SWN pulled low) and ends at the reopening (SWN back up with the
* storage), so it stops soon after the burst at every corner. Without a closure it runs to 10 us.
stop when v(xchip.SWN) < 1.0

* KLU takes a third less time than the default solver on this netlist, with the same figures.
* The step is 32 points per RF period. At tt, 40 points gave the same closing and opening levels within
* 0.3 mV and the same closing time within 0.2 %, for a quarter more run time.
option klu
* The operating point goes straight to gmin stepping. The first direct iteration overflowed in the
* body term of LDU2's open lead resistor at ff_cold, which gmin stepping then recovered to the same point.
option noopiter
tran 36p 10u 0 36p
delete all
stop when v(xchip.SWN) > 1.3
if vecmax(time) < 9.99e-6
  resume
end
delete all

* state flags, one sample each
let enabled = (v(xchip.EN) gt 0.5*v(VRECT)) and (v(VRECT) gt 0.5)
let closed = (v(VSTORE) - v(xchip.SWN)) gt 0.5*v(VSTORE)
let stopped = v(xchip.STOP) gt 0.5*v(VSTORE)
let never = 1

* first enable, first closure, first reopening after it (never when absent)
let t_enable = vecmin(time + never*(1 - enabled))
let t_close = vecmin(time + never*(1 - closed))
let t_open = vecmin(time + never*(closed or (time lt t_close)))
let ran_enable = t_enable lt never
let ran_close = (t_close lt never) and (t_close gt t_enable)
let ran_open = t_open lt never

* storage at the two switching instants
let v_close = vecmax(v(VSTORE)*(time eq t_close)) + 99*(1 - ran_close)
let v_open = vecmax(v(VSTORE)*(time eq t_open)) + 99*(1 - ran_open)

* clock stop before the closure, and VOUT reaching VSTORE while closed
let stops_before_close = vecmax(stopped and (time lt t_close))
let reached = vecmax(closed and ((v(VSTORE) - v(VOUT)) lt 0.1))

* a run that did not start from the started state fails every row
let started = (abs(v(VSTORE)[0] - 2.9) lt 0.01) and (v(xchip.SWN)[0] gt 2.8)
let ran_close = ran_close and started
let v_close = v_close + 99*(1 - started)

let burst_done = started and ran_enable and ran_close and reached and ran_open and (v_open ge 1.6) and (v_open le 1.8)
let t_close_us = t_close*1e6 - 1e6*99*(1 - ran_close)
let t_enable_us = t_enable*1e6 + 99*(1 - ran_enable)
let v_enable = vecmax(v(VRECT)*(time eq t_enable)) + 99*(1 - ran_enable)
let v_rect_max = vecmax(v(VRECT))
print v_close v_open stops_before_close burst_done t_close_us t_enable_us v_enable v_rect_max
wrdata system.txt v(VRECT) v(xchip.EN) v(VSTORE) v(VOUT)
.endc
.end
