* First half with the pump held off, VRECT forced through 100 ohm, storage held at 2.9 V
.include benches/first_half_load.inc

rrect rect_force sense 100
vmeter sense VRECT 0
xload VRECT VSTORE 0 first_half_load
vstore store 0 2.9
rstore store VSTORE 10k
