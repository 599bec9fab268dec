clamp: rect_core and reservoir at -5 dBm, clock stopped, with a load step
.include benches/rf_source.inc
.include benches/matching.inc
.include benches/first_half_load.inc

xsrc RFIN 0 rf_source p_dbm=-5
xcore RFIN VRECT 0 rect_core
xres VRECT 0 reservoir

* first half with the pump held off, into the storage at 2.9 V
xload VRECT VSTORE 0 first_half_load
cstore VSTORE 0 10p
.ic v(VSTORE)=2.9

* Load step, as the pump starting and stopping: 10 uA from 1.5 us to 2.0 us, with 10 ns edges
iload VRECT 0 pwl(0 0 1.5u 0 1.51u 10u 2.0u 10u 2.01u 0)

.control
set num_threads=1
save VRECT
option klu
* 32 points per RF period, as the whole-circuit bench
tran 36p 3u 0 36p
meas tran v_rect_max max v(VRECT) from=0 to=3u
meas tran v_settled avg v(VRECT) from=1.2u to=1.5u
meas tran v_after max v(VRECT) from=2.0u to=3u
meas tran v_end_max max v(VRECT) from=2.5u to=3u
meas tran v_end_min min v(VRECT) from=2.5u to=3u
meas tran v_end avg v(VRECT) from=2.5u to=3u

* overshoot after the load is released, against the level settled before the step
let overshoot_mv = 1000*(v_after - v_settled)
let ripple_mv = 1000*(v_end_max - v_end_min)
echo overshoot_mv = $&overshoot_mv
echo ripple_mv = $&ripple_mv
wrdata clamp.txt v(VRECT)
.endc
.end
