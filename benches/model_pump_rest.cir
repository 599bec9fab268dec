* Pump with its clock at rest: the VCO disabled, VRECT and the storage forced by the deck's sources

xvco VRECT 0 0 IBIAS CK CKB 0 vco
xpump VRECT CK CKB VSTORE 0 pump

* meter for the pump's current into the storage
vstore_meter VSTORE store_force 0

* wire loads as in the top level
cwire_ibias IBIAS 0 5f
cwire_ck CK 0 20f
cwire_ckb CKB 0 20f
