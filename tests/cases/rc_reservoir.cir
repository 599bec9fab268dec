* Known-answer probe circuit: a 20 pF reservoir charged through 1 Mohm from an RF-rate source whose mean
* is 1.2 V at exactly p_star_dbm, so the reservoir rises from 1.2 V only above that power.
.param p_star_dbm=-15.3
.param v_peak={2.4*sqrt(pwr(10, (p_dbm - p_star_dbm)/10))}
vsrc src 0 dc 0 sin({v_peak/2} {v_peak/2} 868e6)
rfeed src vrect 1meg
creservoir vrect 0 20p
.ic v(vrect)={v_start}
