* reservoir: 20 pF on-chip charge store on VRECT
.subckt reservoir VRECT VSS
* four 50 x 50 um MIM units, 2 fF/um2 plus fringe, about 5 pF each
XC1 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC4 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends reservoir
