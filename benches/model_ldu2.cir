* LDU2 and the output switch on a storage forced through 100 ohm, the MCU as the switch's load
.include circuits/ldu2.spice

rsource store_force VSTORE 100
cstore VSTORE 0 10p

* LDU2 is fed through a meter, so its own current is read without the load's
vmeter VSTORE VLDU2 0
xldu2 VLDU2 STOP SWN 0 ldu2
xswitch VSTORE SWN VOUT 0 out_switch

* STOP drives the VCO's thick-oxide inverter, here on a 1.1 V reservoir
cwire_stop STOP 0 10f
vreservoir RESERVOIR 0 1.1
XMRUN RUN STOP RESERVOIR RESERVOIR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTOP RUN STOP 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MCU: 10 uA at 3 V as 300 kohm, with its 1 pF of decoupling
vload VOUT MCU 0
rmcu MCU 0 300k
cmcu VOUT 0 1p
