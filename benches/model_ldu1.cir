* LDU1 alone, VRECT through 10 kohm, with the VCO's enable input and bias diode as its load
.include benches/en_replica.inc
.include circuits/ldu1.spice

rsrc rect_force VRECT 10k
xldu1 VRECT EN IBIAS 0 ldu1
xreplica VRECT EN 0 en_replica
XMIB IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
