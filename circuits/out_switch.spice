* out_switch: VSTORE to VOUT pass device, open unless SWN is driven low
.subckt out_switch VSTORE SWN VOUT VSS

XM1 VOUT SWN VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2 $ about 2 kohm at 3 V gate drive

* weak pull-up
* The gate sits on VOUT, so the pull-up is off once the switch has closed and costs no static current,
* while an unpowered LDU2 with VOUT low leaves SWN at VSTORE.
XM2 SWN VOUT VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2 ps=2 $ weak, loses to the LDU2 driver

* wire loads (estimate)
CW1 SWN VSS 10f
CW2 VOUT VSS 20f

.ends out_switch
