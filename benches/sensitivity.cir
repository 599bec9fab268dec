* Sensitivity probe: the reservoir starts at v_start with the pump held off by cutting EN at the VCO.
* The idle blocks load VRECT as they do in the product. p_dbm and v_start come from the search.
.include benches/rf_source.inc
.include benches/matching.inc
.include benches/first_half_load.inc

xsource RFIN 0 rf_source p_dbm={p_dbm}
xcore RFIN vrect 0 rect_core
xreservoir vrect 0 reservoir

* first half with the pump held off, into the storage at 2.9 V
xload vrect VSTORE 0 first_half_load
cstore VSTORE 0 10p

* The run starts from the operating point with these nodes held. The core's stage nodes sit on their
* equal steps under the reservoir, because from 0 V with the reservoir already held up the boosted stages
* can settle in a collapsed state that a natural start never meets.
.ic v(vrect)={v_start} v(VSTORE)=2.9
.ic v(xcore.D1)={v_start/3} v(xcore.D2)={2*v_start/3} v(xcore.D4)={4*v_start/3}
.ic v(xcore.A1)={v_start/6} v(xcore.A2)={v_start/2} v(xcore.A3)={5*v_start/6} v(xcore.A4)={7*v_start/6}
.save v(vrect)
