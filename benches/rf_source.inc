* 868 MHz source, 50 ohm, series matching inductor with its Q of 30 as a loss resistance
* p_dbm is the available power. The inductor value comes from matching.inc.
.subckt rf_source RFIN VSS p_dbm=-10
vrf src VSS sin(0 {2*sqrt(2*50*1e-3*pwr(10, p_dbm/10))} 868e6)
rsrc src lin 50
lmatch lin lq {l_match}
rq lq RFIN {2*3.14159265*868e6*l_match/30}
.ends rf_source
