* LDU1 reset-dominant RS latch with EN driver on a locally decoupled rail
.subckt ldu1_latch VRECT SET RESET NRDY EN ENB VSS

* local rail
* The latch switches from its own MIM through a 0.2 Mohm feed, so its crossover current does not reach VRECT as a step.
XRF VRECT VL VSS sky130_fd_pr__res_xhigh_po_0p35 l=27 $ 0.2 Mohm feed
XCL VL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, RC 0.1 us

* set input, gated off by reset and not-ready
XMI1P SETB SET VL VL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1N SETB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA1 SA1 SETB VL VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 x for the series stack
XMA2 SA2 RESET SA1 VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA3 SG NRDY SA2 VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA4 SG SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA5 SG RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA6 SG NRDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Q = NOR(RESET, NRDY, QB)
XMB1 QA1 RESET VL VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB2 QA2 NRDY QA1 VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB3 Q QB QA2 VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB4 Q RESET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, leakage holds Q low below the thresholds
XMB5 Q NRDY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6 Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* QB = NOR(SG, Q)
XMC1 QC1 SG VL VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC2 QB Q QC1 VL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC3 QB SG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
XMD1 ENB Q VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so EN still falls with the rail at 0.7 V (ss_cold)
XMD2 ENB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 EN ENB VL VL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the VCO gate and the boost switch
XMD4 EN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2 $ lvt, as XMD1

* estimated wire loads
CWQ Q VSS 1f
CWE EN VSS 3f
.ends ldu1_latch
