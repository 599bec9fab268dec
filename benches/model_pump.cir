* First half with EN high: LDU1 sets EN into the VCO, which clocks the pump into a held storage
.include circuits/ldu1.spice

* VRECT through 100 ohm onto the reservoir, then a meter for the rest of the first half
rrect rect_force RESERVOIR 100
xreservoir RESERVOIR 0 reservoir
vrect_meter RESERVOIR VRECT 0

xldu1 VRECT EN IBIAS 0 ldu1
xvco VRECT EN STOP IBIAS CK CKB 0 vco
xpump PUMP_VRECT CK CKB VSTORE 0 pump

* meter for the pump's own share of VRECT's current
vpump_meter VRECT PUMP_VRECT 0

* STOP through 10 kohm, as from LDU2's output stage
rstop stop_force STOP 10k

* storage held through 10 ohm, with the bench's 10 pF, and a meter for the pump's output
rstore store_force STORE_HELD 10
cstore STORE_HELD 0 10p
vstore_meter VSTORE STORE_HELD 0

* wire loads as in the top level
cwire_en EN 0 5f
cwire_ibias IBIAS 0 5f
cwire_ck CK 0 20f
cwire_ckb CKB 0 20f
cwire_stop STOP 0 10f
