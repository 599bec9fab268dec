* rect_core from the RF source, VRECT forced through 100 ohm up a slow ramp and back down
.include benches/rf_source.inc
.include benches/matching.inc

xsource RFIN 0 rf_source p_dbm={p_dbm}
xcore RFIN VRECT 0 rect_core

* The ramp starts below 0 V and ends above the clamp, so every grid level is passed on both slopes.
vforce force 0 pwl(0 {v_low} {t_rise} {v_low} {t_top} {v_high} {t_fall} {v_high} {t_end} {v_low})
rforce force sense 100
vmeter VRECT sense 0
