* rect_core from the RF source, VRECT forced through 10 ohm up a staircase by the deck's vforce
.include benches/rf_source.inc
.include benches/matching.inc

xsource RFIN 0 rf_source p_dbm={p_dbm}
xcore RFIN VRECT 0 rect_core

rforce force sense 10
vmeter VRECT sense 0
