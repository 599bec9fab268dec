* LDU1 nanoamp reference: beta multiplier, 0.5 V reference, not-ready flag
.subckt ldu1_ref VRECT VREF PBIAS IBIAS NRDY VSS

* beta multiplier core
* The resistor is poly. A weak-inversion MOS resistor in this loop moved the current by 7 x between
* sizes that differ by one bin, and its settling took tens of us.
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode
XMN2 PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4 ad=0.58 as=1.16 pd=5.16 ps=10.3 $ 8 x unit, 75 mV PTAT across R
XRS1 SRC RS1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 $ six 2.5 Mohm units, 5 nA
XRS2 RS1 RS2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRS3 RS2 RS3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRS4 RS3 RS4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRS5 RS4 RS5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRS6 RS5 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XMP1 NBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long L against VRECT swing
XMP2 PBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode

* start-up, idle once running
* KICK rises with VRECT through the MIM coupling and pulls PBIAS down until VREF comes up and clears it.
* A clear device mirrored from the core left KICK near 0.2 V for tens of us, and the core current drifted with it.
XCKICK VRECT KICK sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF against about 5 fF of gates
XMKICK PBIAS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ svt, no leakage into the core once KICK is low
XMCLR KICK VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gated by VREF, so KICK is held at 0 firmly once the reference is up

* reference voltage
XMP3 VREF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 x core current
XMREF VREF VREF VPT VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=2 nf=2 ad=1.89 as=3.77 pd=14.4 ps=28.8 $ CTAT part, about 0.22 V in weak inversion
* PTAT part, 3 x core current through 9 units is 4.5 x the 75 mV core drop
XRP1 VPT RP1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP2 RP1 RP2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP3 RP2 RP3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP4 RP3 RP4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP5 RP4 RP5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP6 RP5 RP6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP7 RP6 RP7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP8 RP7 RP8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRP9 RP8 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=340

* bias out to the VCO
XMP4 IBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 x core current

* ready flag
* RDY can only rise once VRECT exceeds the diode drop plus the inverter threshold, about 0.8 V.
XMP5 RTOP PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 x, charges RDY fast
XMP5D RDY RDY RTOP VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
XMN5 RDY NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 x sink
XMN6 NRDY RDY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 0.4 V against 1 x current
XMP6 NRDY RDY VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds NRDY high while the core is off
XMP7 NRDY PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 x pull-up sets the trip point
.ends ldu1_ref
