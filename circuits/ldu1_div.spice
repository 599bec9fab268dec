* LDU1 compensated divider, taps at 6/11 and 5/11 of VRECT
.subckt ldu1_div VRECT TAPH TAPL VSS

* ladder, eleven 2.5 Mohm units for about 40 nA at 1.1 V
XR1 VRECT D1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 $ 2.5 Mohm unit
XR2 D1 D2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR3 D2 D3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR4 D3 D4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR5 D4 TAPH VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR6 TAPH TAPL VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR7 TAPL D7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR8 D7 D8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR9 D8 D9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR10 D9 D10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XR11 D10 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=340

* MIM across each section, in the inverse ratio of its resistance
* Only the two taps carry caps. A cap on every unit node lets the poly-to-substrate
* parasitics add up along the ladder, which gave 80 mV of lag at 1 V/us.
XCT VRECT TAPH sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF across 5 units, 12% over the ratio to offset the tap parasitics
XCM TAPH TAPL sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF across 1 unit
XCB TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF across 5 units

* estimated wire loads, taps to the comparator inputs
CWH TAPH VSS 2f
CWL TAPL VSS 2f
.ends ldu1_div
