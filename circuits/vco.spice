* VCO: five-stage current-starved ring, non-overlapping pump clocks on a limited rail
.subckt vco VRECT EN STOP IBIAS CK CKB VSS

* enable
XMENP ENB EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* starving bias, IBIAS plus a part rising with VRECT
* BP runs at 4 x bias and its mirrors are small, because 0.25 pF on BP at 1 x delayed the start by 2 us.
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode for IBIAS and the VRECT part
XRV VRECT VX VSS sky130_fd_pr__res_xhigh_po_0p35 l=1360 $ 10 Mohm, bias grows about 2 x from 1.0 to 1.75 V
XMVS VX EN IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fully on with the diode at 0.4 V
XMBOFF IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the bias off while EN is low
XMBN BP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=2 ad=0.49 as=0.49 pd=4.26 ps=4.26 $ 4 x bias, so BP settles within 0.3 us
XMBP BP BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet diode at 4 x bias

* ring
* Stage 1 is a starved NAND with EN, so the ring stops with every node static.
* The switching devices are lvt, so the starving mirrors and not the slow corner set the delay.
XMS1P SP1 BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1.2 x bias
XMS1N SN1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=2 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 3 x bias
XMI1P R1 R5 SP1 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1Q R1 EN SP1 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1N R1 R5 SM1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1M SM1 EN SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2P SP2 BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2N SN2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=2 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMI2P R2 R1 SP2 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2N R2 R1 SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3P SP3 BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3N SN3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=2 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMI3P R3 R2 SP3 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3N R3 R2 SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4P SP4 BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4N SN4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=2 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMI4P R4 R3 SP4 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4N R4 R3 SN4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS5P SP5 BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS5N SN5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=2 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMI5P R5 R4 SP5 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI5N R5 R4 SN5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* squaring, starved first so its slow input draws little crossover
XMQ1S SQ BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x bias
XMQ1P X1 R5 SQ VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ1N X1 R5 SQN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ1M SQN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=2 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 8 x bias
XMQ2P X X1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ2N X X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ3P XB X VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ3N XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clock stop
* STOP reaches VSTORE, so RUN comes from a thick-oxide inverter. A ratioed pull-up against XMSTOP drew
* 0.4 uA from VRECT for as long as the clock rested.
XMRUN RUN STOP VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 45 nA even at ss_cold and VRECT 0.9 V
XMSTOP RUN STOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick gate for the VSTORE swing
XMG1P GATE EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2P GATE RUN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1N GATE EN GM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2N GM RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* non-overlap, each phase waits for the other to fall through two inverters
XMNAP1 NA1 X VRECT VRECT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNAP2 NA2 KBD NA1 VRECT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNAP3 PA GATE NA2 VRECT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNAN1 PA X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNAN2 PA KBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNAN3 PA GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDA1P PA1 PA VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDA1N PA1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDA2P KD PA1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDA2N KD PA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBP1 NB1 XB VRECT VRECT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNBP2 NB2 KD NB1 VRECT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNBP3 PB GATE NB2 VRECT sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNBN1 PB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBN2 PB KD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBN3 PB GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDB1P PB1 PB VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDB1N PB1 PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDB2P KBD PB1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDB2N KBD PB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* drive rail limited to about 1.3 V
* The native follower keeps the clock swing near 1.3 V at any VRECT, so a reversed pump diode sees
* about 2 x 1.3 V - 0.8 V instead of 2 x VRECT - 0.4 V. Below the clamp VG follows VRECT.
XMGS VG BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=2 ps=2 $ 2 x bias holds VG at the clamp
XMGC1 VG VG GC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two thresholds, about 0.85 V; the native adds 0.1 to 0.3 V
XMGC2 GC GC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCG VG VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds VG against the follower's Cgs, yet charges in 0.3 us
XCK EN VG sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF kicks VG up with EN, so the first edge does not wait for the feed
XMF VRECT VG VDRV VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8 $ native, passes VRECT below the clamp
XCD VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF supplies the driver edges
XMBL VDRV IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ bleed of 10 x bias keeps VDRV from creeping up

* drivers
XMPRAP PAD PA VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRAN PAD PA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRBP PBD PB VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRBN PBD PB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCKP CK PAD VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.48 as=4.35 pd=27.3 ps=33.6 $ lvt, 2.4 pF of pump caps in 10 ns from a 0.9 V rail
XMCKN CK PAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.2 ps=13.8
XMCBP CKB PBD VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.48 as=4.35 pd=27.3 ps=33.6
XMCBN CKB PBD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.2 ps=13.8

* estimated wire loads
CWR1 R1 VSS 1f
CWR2 R2 VSS 1f
CWR3 R3 VSS 1f
CWR4 R4 VSS 1f
CWR5 R5 VSS 1f
CWCK CK VSS 20f
CWCKB CKB VSS 20f
.ends vco
