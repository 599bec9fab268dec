Idle power on VRECT at 1.1 V, latch reset and then set, EN cut at the VCO
.include benches/rf_source.inc
.include benches/matching.inc
.include benches/first_half_load.inc

* VRECT through 100 ohm: set at 1.3 V, reset below the off-level, then up to 1.1 V (reset held), then
* over the on-level and back (set held). The reset state is reached from a settled reference, because a
* first rise at about 0.1 V/us can set the latch near 0.85 V (a start-up fault listed on its own).
vrect src 0 pwl(0 0 10u 1.3 14u 1.3 18u 0.75 22u 0.75 27u 1.05 30u 1.1 60u 1.1 63u 1.3 67u 1.3 70u 1.1 110u 1.1)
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
tran 10n 110u
meas tran en_reset max v(xload.EN) from=45u to=60u
meas tran en_set min v(xload.EN) from=90u to=110u
meas tran i_reset avg i(vrect) from=45u to=60u
meas tran i_set avg i(vrect) from=90u to=110u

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
