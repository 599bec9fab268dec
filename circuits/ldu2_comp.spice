* ldu2_comp: level comparator, OUT high while TAP is above REF
.subckt ldu2_comp VSTORE REF TAP BIASN BOOST EXTRA OUT VSS

* input pair and load
XM1 LOAD REF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 4 um2 for a few mV offset
XM2 FIRST TAP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matches XM1
XM3 LOAD LOAD VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ wide, keeps headroom at 1.6 V with boost
XM4 FIRST LOAD VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matches XM3

* tail, 10 nA idle and about 0.2 uA boosted
XT1 TAIL BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ copy of the reference diode
XT2 TAIL BIASN BOOSTED VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ about 20 x XT1, light on BIASN
XT4_1 TAIL BIASN EXTRA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 30 nA more with EXTRA at VSS, none with EXTRA at BIASN
XT4_2 TAIL BIASN EXTRA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XT4_3 TAIL BIASN EXTRA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XT3 BOOSTED BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ switch

* second stage, draws its sink current only while TAP is above REF
XM5 SECOND FIRST VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ fast pull-up on the rising crossing
XM6 SECOND BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 10 nA sink
XM7 SECOND BIASN SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ boosted sink
XM8 SINK BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ switch

* hysteresis
* Once OUT is high, a few nA more are taken from FIRST. Without it the comparator can sit at its
* threshold while the crossover current of the buffer holds a weakly driven VSTORE there.
XH1 FIRST OUT HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ switch
XH2 HOLD BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ a quarter of XT1, about 10 mV at the tap

* output buffer
* The pull-downs are starved to about 40 nA. A buffer left at mid-rail on a slowly rising store can
* otherwise draw tens of microamps, sag a weakly driven VSTORE and hold the comparator at its threshold.
XB1 INVERTED SECOND VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XB2 INVERTED SECOND LIMIT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XB5_1 LIMIT1 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 4 x XT1, 40 nA
XB5_2 LIMIT1 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XB5_3 LIMIT1 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XB5_4 LIMIT1 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XB3 OUT INVERTED VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum
XB4 OUT INVERTED LIMIT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum
XB6_1 LIMIT2 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 4 x XT1, 40 nA
XB6_2 LIMIT2 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XB6_3 LIMIT2 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XB6_4 LIMIT2 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2

* wire loads (estimate)
CW1 FIRST VSS 2f
CW2 SECOND VSS 2f
CW3 OUT VSS 3f

.ends ldu2_comp
