* Whole circuit at -14 dBm from an empty reservoir, for three or more EN cycles. The deck sets v_store0.
.include benches/rf_source.inc
.include benches/matching.inc
.include circuits/ldu1.spice
.include circuits/ldu2.spice
.include circuits/gotjoule.spice

xsource RFIN 0 rf_source p_dbm=-14
xchip RFIN VRECT VSTORE VOUT 0 gotjoule
cstore VSTORE 0 10p
rmcu VOUT 0 300k
cmcu VOUT 0 1p

.include benches/started_state.inc

.control
set num_threads=1
save VRECT VSTORE xchip.EN xchip.xcore.D1 xchip.xcore.D2
* 32 points per RF period, as in the whole-circuit bench
option klu
* The operating point goes straight to gmin stepping. The first direct iteration overflowed in the
* body term of LDU2's open lead resistor at ff_cold, which gmin stepping then recovered to the same point.
option noopiter
tran 36p 12u 0 36p

* EN cycles: the first four rises and three falls (a missing one is a failed measure in the log),
* and VRECT's lowest value while EN is high
let enabled = (v(xchip.EN) gt 0.5*v(VRECT)) and (v(VRECT) gt 0.5)
meas tran t_on1 when v(xchip.EN)=0.5 rise=1
meas tran t_on2 when v(xchip.EN)=0.5 rise=2
meas tran t_on3 when v(xchip.EN)=0.5 rise=3
meas tran t_on4 when v(xchip.EN)=0.5 rise=4
meas tran t_off1 when v(xchip.EN)=0.5 fall=1
meas tran t_off2 when v(xchip.EN)=0.5 fall=2
meas tran t_off3 when v(xchip.EN)=0.5 fall=3
let v_rect_on_min = vecmin(v(VRECT) + 9*(1 - enabled))
let n = length(time)

* stage steps at the end, each against a third of VRECT (1 is an even split, near 0 a collapsed stage)
let last = n - 1
let third = v(VRECT)[last]/3
let step1 = v(xchip.xcore.D1)[last]/third
let step2 = (v(xchip.xcore.D2)[last] - v(xchip.xcore.D1)[last])/third
let step3 = (v(VRECT)[last] - v(xchip.xcore.D2)[last])/third
let step_min = min(min(step1, step2), step3)
let v_store_end = v(VSTORE)[last]
let v_store_start = v(VSTORE)[0]
print v_rect_on_min step_min v_store_start v_store_end
wrdata discontinuous.txt v(VRECT) v(xchip.EN) v(VSTORE)
.endc
