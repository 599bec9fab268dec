* rect_core: three-stage I-VTC Greinacher rectifier, gate stage and shunt clamp
.subckt rect_core RFIN VRECT VSS

* Every rectifying gate is taken from the same-phase node one stage up (Reinisch thesis, section 2.4.4.2),
* so each device sees one stage step of boost. Stage widths rise towards VRECT because the upper stages
* carry more body effect, and a weak top stage lets its own step and boost collapse together.

* stage 1
* 1 pF coupling, over ten times the stage node parasitics
XC1 A1 RFIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* gate from D1
XV1 VSS D1 A1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gate from A2
XH1 A1 A2 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stage 2
XC2 A2 RFIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XV2 D1 D2 A2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH2 A2 A3 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The DC capacitors are stacked, stage on stage, so a fast move of VRECT divides into equal steps.
XS2 D2 D1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stage 3
XC3 A3 RFIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 8 um against the body effect at 0.8 to 1.2 V source bias
XV3 D2 VRECT A3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH3 A3 A4 VRECT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3 VRECT D2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate stage, A4 and D4 feed gates only
* 0.45 pF, half of a main stage, for a full swing on A4
XC4 A4 RFIN sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XV4 VRECT D4 A4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A4's peak detector is an lvt pfet diode in D4's n-well, free of body effect. An nfet here sat
* 1.3 V above its body, so after a fast sag of VRECT it left A4 high, A4 over-boosted XH3 into
* reverse conduction, and the core stalled for microseconds.
XH4 D4 D4 A4 D4 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, A4 follows a 1 V/us sag at ss_cold
* D4 rides on VRECT, so the step is kept while VRECT moves
XS4 D4 VRECT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Step load: an lvt pfet diode in the same n-well, so the gate stage step stops near one threshold
* and follows the corner. Unloaded, D4 creeps up for microseconds and over-boosts XH3. At L 1 um
* it let the pfet peak detector hold D4 too high, which cost 4 to 7 points of PCE. Wider, it lets
* the stage steps run apart at ff_hot.
XL4 VRECT VRECT D4 D4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
* A diode from VRECT holds A4 up while D4 is still low, because XV4 alone can't bootstrap at high
* source bias. Its width is input capacitance that we need anyway.
XT4 VRECT VRECT A4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input capacitance
* 0.22 pF brings the input to about 350 fF with the devices and the drawn wiring, so the match
* stays near 97 nH (make matching on the extracted core at tt)
XCIN RFIN VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* clamp sense chain, two junctions
* long pfet for a high, well-controlled drop at a few nA
XP1 S S VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNM S S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current comparator
* ten times the chain current against the pull-up, short L so S stays fast
XND X S VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
* weakest pull-up the kit allows, sets the trip current
XPU X VSS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* At a few nA the chain alone would let S lag VRECT by about 150 ns. This capacitor and the gates on S
* divide a fast move of VRECT about as the two junctions do at DC, so S follows it at once.
XCS S VRECT sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* shunt driver and 1:20 mirror
* X is a high-gain node that integrates the comparator's current error. XPI's source on VRECT adds a
* proportional path beside it, so the loop settles where a rail-to-rail inverter made it a relaxation
* oscillator. A capacitor from X to VRECT would cancel that path, so there is none.
* No shunt current flows until VRECT is above a pfet and an nfet threshold, so the clamp can't latch
* at start-up.
XPI G X VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI G G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS VRECT G VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 ad=2.44 as=2.44 pd=17.38 ps=17.38

.ends rect_core
