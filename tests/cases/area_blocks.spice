* two leaves and a group for the area estimate
.subckt leaf_a A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 $ 2 x 1.5 um2
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
CW1 A VSS 5f
.ends leaf_a

.subckt leaf_b A VSS
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends leaf_b

.subckt group A B VSS
x1 A B VSS leaf_a
x2 B A VSS leaf_a
x3 A VSS leaf_b
.ends group
