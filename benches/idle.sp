Idle power on VRECT at 1.1 V, latch reset and then set, EN cut at the VCO
.include benches/rf_source.inc
.include benches/matching.inc
.include benches/first_half_load.inc

* VRECT through 100 ohm: up to 1.1 V from below (reset), then over the on-level and back (set)
vrect src 0 pwl(0 0 10u 1.05 15u 1.1 45u 1.1 48u 1.3 52u 1.3 55u 1.1 95u 1.1)
rrect src VRECT 100

xcore RFIN VRECT 0 rect_core
xsrc RFIN 0 rf_source p_dbm=-200
xres VRECT 0 reservoir

* first half with its pump output held at 2.9 V through 10 kohm
xload VRECT VSTORE 0 first_half_load
vstore sto 0 2.9
rsto sto VSTORE 10k

.save i(vrect) v(xload.EN)
.control
set num_threads=1
tran 10n 95u
meas tran en_reset max v(xload.EN) from=30u to=45u
meas tran en_set min v(xload.EN) from=75u to=95u
meas tran i_reset avg i(vrect) from=30u to=45u
meas tran i_set avg i(vrect) from=75u to=95u

* a state that did not take gives an obviously failing figure
let p_reset = -1.1*i_reset*1e9
let p_set = -1.1*i_set*1e9
if en_reset > 0.3
  let p_reset = 1e6
end
if en_set < 0.8
  let p_set = 1e6
end
let p_worst = max(p_reset, p_set)
echo p_idle_reset_nw = $&p_reset
echo p_idle_set_nw = $&p_set
echo p_idle_nw = $&p_worst
.endc
.end
