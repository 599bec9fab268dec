* ldu2_comp: level comparator, OUT high and OUTB low while TAP is above REF, held low until READY
.subckt ldu2_comp VSTORE REF TAP BIASN BOOST EXTRA READY OUT OUTB VSS

* input pair, diode loads
* FIRST sits on a diode, so it swings a few hundred mV instead of the full VSTORE. A mirror load let
* it swing to the rail and delayed the opening by about 150 mV on a 1 V/us fall.
XM1 LOAD REF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 4 um2 for a few mV offset
XM2 FIRST TAP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matches XM1
XM3_1 LOAD LOAD VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ balances XM4
XM3_2 LOAD LOAD VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XM4_1 FIRST FIRST VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ unit device of the second stage
XM4_2 FIRST FIRST VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* bleed, an eighth of the tail in every mode
* FIRST never carries less than the bleed, so its diode stays within about 100 mV of the balance
* point and the comparator turns in tens of ns.
XK1 FIRST BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ XT1 / 8
XK2 FIRST BIASN ADDED VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=4 ad=0.45 as=0.45 pd=2.7 ps=2.7 $ XT4 / 8
XK3_1 FIRST BIASN BOOSTED VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ XT2 / 8
XK3_2 FIRST BIASN BOOSTED VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* tail, 10 nA idle, 40 nA with EXTRA high, 330 nA boosted
XT1 TAIL BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ ratio of the reference diode, small gate
XT4 TAIL BIASN ADDED VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2 $ 30 nA
XT5 ADDED EXTRA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ switch
XT2_1 TAIL BIASN BOOSTED VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ 32 x XT1
XT2_2 TAIL BIASN BOOSTED VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XT3 BOOSTED BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ switch

* second stage
* XM5 carries twice the FIRST current against a sink that copies the tail in every mode, so it trips
* near the balance of the pair. SECOND falls on the full sink current, which makes a falling
* crossing the fast one.
* With EXTRA high the sink also carries twice the bleed. A sink of only the tail tripped with TAP 18 mV
* (tt) to 29 mV (ss_hot) below REF, an offset that grew with temperature and pulled the hot close level down.
XM5_1 SECOND FIRST VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ 2 x XM4
XM5_2 SECOND FIRST VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XM5_3 SECOND FIRST VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XM5_4 SECOND FIRST VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XM6 SECOND BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ as XT1
XM10 SECOND EXTRA ADDSINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ switch on top, keeps SECOND light
XM9 ADDSINK BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ XT4 plus twice the bleed, 40 nA
XM8 SECOND LATE SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ switch on top

* late boost of the sink
* The sink follows BOOST about 0.1 us after the tail. A sink that switched first pulled SECOND down in
* the sag of the storage at closure and reopened the switch at once.
XRD BOOST LATE VSS sky130_fd_pr__res_xhigh_po_0p35 l=675 $ 5 Mohm
XCD LATE VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
XM7_1 SINK BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ as XT2
XM7_2 SINK BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* hysteresis
* Once OUT is high, a few nA more are taken from FIRST. Without it the comparator can sit at its
* threshold while the crossover current of the buffer holds a weakly driven VSTORE there.
XH1 FIRST OUT HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ switch
XH2 HOLD BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ a quarter of XT1

* output buffer
* The pull-downs are starved to about 40 nA. A buffer left at mid-rail on a slowly rising store can
* otherwise draw tens of microamps, sag a weakly driven VSTORE and hold the comparator at its threshold.
XB1 OUTB SECOND VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XB2 OUTB SECOND LIMIT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XB5 LIMIT1 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 4 x XT1, 40 nA
XB3 OUT OUTB VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum
XB4 OUT OUTB LIMIT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum
XB6 LIMIT2 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 4 x XT1, 40 nA

* fast path while boosted
* LOAD carries the REF side of the pair, so its mirror lifts OUTB as soon as the tap falls through REF,
* without waiting for SECOND to swing a threshold below VSTORE.
XQ1_1 QUICK LOAD VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ as XM3
XQ1_2 QUICK LOAD VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XQ2 OUTB BOOST QUICK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ switch
XQ3 OUTB LATE QSINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ switch
XQ4 QSINK BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ half the boosted tail, so the path trips where the pair balances

* output low until the reference is ready
* The inputs sit at the rail while REF is held up, and the outputs would float at mid-rail into the
* latch. The hold only fights a starved pull-down.
XF1 OUTB READY VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum

* wire loads (estimate)
CW1 FIRST VSS 2f
CW2 SECOND VSS 2f
CW3 OUT VSS 3f

.ends ldu2_comp
