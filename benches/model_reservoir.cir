* Reservoir alone, forced through 1 kohm
rforce force sense 1k
vmeter sense VRECT 0
xreservoir VRECT 0 reservoir
