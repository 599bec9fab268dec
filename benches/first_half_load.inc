* First-half load on VRECT with the pump held off: LDU1, the EN replica, the VCO with its enable tied
* low, and the stopped pump into the bench's storage. LDU1 drives the replica instead of the VCO, so a
* latch that sets cannot push current into the enable.
.include benches/en_replica.inc
.include circuits/ldu1.spice

.subckt first_half_load VRECT VSTORE VSS
xldu1 VRECT EN IBIAS VSS ldu1
xreplica VRECT EN VSS en_replica
xvco VRECT VSS VSS IBIAS CK CKB VSS vco
xpump PUMP_VRECT CK CKB VSTORE VSS pump

* meter for the stopped pump's share of VRECT's current
vpump_meter VRECT PUMP_VRECT 0

* wire loads as in the top level
cwire_en EN VSS 5f
cwire_ibias IBIAS VSS 5f
cwire_ck CK VSS 20f
cwire_ckb CKB VSS 20f
.ends first_half_load
