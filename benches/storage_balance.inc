* Whole circuit at -14 dBm with the storage held just under LDU2's closing level. The deck sets v_hold.
.include benches/rf_source.inc
.include benches/matching.inc
.include circuits/ldu1.spice
.include circuits/ldu2.spice
.include circuits/gotjoule.spice

xsource RFIN 0 rf_source p_dbm=-14
xchip RFIN VRECT VSTORE VOUT 0 gotjoule

* storage held by a source
* The product's 100 nF moves only microvolts in this run, so the source current is the net charging
* current at that level.
vhold VSTORE 0 {v_hold}

* MCU: 10 uA at 3 V, with its decoupling
rmcu VOUT 0 300k
cmcu VOUT 0 1p

.param v_store0={v_hold}
.include benches/started_state.inc

.control
set num_threads=1
save VRECT xchip.EN xchip.SWN i(vhold)
* 32 points per RF period, as in the whole-circuit bench
option klu
option noopiter
tran 36p 24u 0 36p

* EN rises after the first 10 us, which still carry the charge of the pump's starting state
let t_skip = 10u
let t_end = vecmax(time)
let n = length(time)
let last = n - 1
let on = v(xchip.EN) gt 0.4
let rise = on[1,last]*(1 - on[0,last-1])*(time[1,last] gt t_skip)
let rises = mean(rise)*length(rise)
let t_first = vecmin(time[1,last] + t_end*(1 - rise))
let t_last = vecmax(time[1,last]*rise)

* mean over whole EN cycles, or over everything after t_skip when EN no longer cycles
let cycling = rises ge 2
let t_from = cycling*t_first + (1 - cycling)*t_skip
let t_to = cycling*t_last + (1 - cycling)*t_end
meas tran q_net integ i(vhold) from=$&t_from to=$&t_to
let i_net_na = 1e9*q_net/(t_to - t_from)
let cycles = (rises - cycling)*cycling
let t_window_us = 1e6*(t_to - t_from)

* duty of EN, and the switch held open throughout
let after = time gt t_skip
let duty = mean(on*after)/mean(after)
let switch_open = vecmin(v(xchip.SWN)) gt 1.4
print i_net_na cycles t_window_us duty switch_open
.endc
