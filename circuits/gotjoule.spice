* gotjoule top level
.subckt gotjoule RFIN VRECT VSTORE VOUT VSS

* first half, on the reservoir
xcore RFIN VRECT VSS rect_core
xreservoir VRECT VSS reservoir
xldu1 VRECT EN IBIAS VSS ldu1

* second half, started by EN
xvco VRECT EN STOP IBIAS CK CKB VSS vco
xpump VRECT CK CKB VSTORE VSS pump

* burst control on the storage
xldu2 VSTORE STOP SWN VSS ldu2
xswitch VSTORE SWN VOUT VSS out_switch

* estimated wire loads of the nets between blocks
cwire_en EN VSS 5f
cwire_ibias IBIAS VSS 5f
cwire_ck CK VSS 20f
cwire_ckb CKB VSS 20f
cwire_stop STOP VSS 10f
cwire_swn SWN VSS 5f
.ends gotjoule
