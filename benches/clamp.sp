clamp: rect_core and reservoir at -5 dBm, clock stopped
.include benches/rf_source.inc
.include benches/matching.inc

xsrc RFIN 0 rf_source p_dbm=-5
xcore RFIN VRECT 0 rect_core
xres VRECT 0 reservoir
* LDU1 idle with the clock stopped, 150 nA at 1.1 V
rldu VRECT 0 7.3Meg

.control
set num_threads=1
save VRECT
tran 28p 2u 0 28p
meas tran v_rect_max max v(VRECT) from=0 to=2u
meas tran v_rect_end avg v(VRECT) from=1.8u to=2u
.endc
.end
