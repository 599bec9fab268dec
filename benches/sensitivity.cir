* Sensitivity probe: the reservoir starts at v_start with the pump held off by cutting EN at the VCO.
* The idle blocks load VRECT as they do in the product. p_dbm and v_start come from the search.
.include benches/rf_source.inc
.include benches/matching.inc
.include circuits/ldu1.spice

xsource RFIN 0 rf_source p_dbm={p_dbm}
xcore RFIN vrect 0 rect_core
xreservoir vrect 0 reservoir

* first-half load, with EN driving a replica of the VCO's enable input
xldu1 vrect EN IBIAS 0 ldu1
xreplica_p EN_B EN vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreplica_n EN_B EN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VCO with its enable tied low, and the stopped pump into an empty storage
xvco vrect 0 0 IBIAS CK CKB 0 vco
xpump vrect CK CKB VSTORE 0 pump
cstore VSTORE 0 10p

.ic v(vrect)={v_start}
.save v(vrect)
