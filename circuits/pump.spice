* Dickson pump: eight pfet_01v8_lvt diodes, each in its own n-well switched to the higher node
.subckt pump VRECT CK CKB VSTORE VSS

* The well pairs are 0.5 um long. At 0.35 um a 0.42 um lvt device leaks about 64 nA at ff_hot, and each
* pair added that to the diode's reverse current while the clock rested.

* stage 1
XMD1 N1 N1 VRECT W1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, L 0.35 for low drop at 1 uA
XMWA1 W1 N1 VRECT W1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well follows the higher of its two nodes
XMWB1 W1 VRECT N1 W1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1 N1 CK sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, 0.33 V loss a stage at 1 uA and 5 MHz

* stage 2
XMD2 N2 N2 N1 W2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA2 W2 N2 N1 W2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB2 W2 N1 N2 W2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2 N2 CKB sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* stage 3
XMD3 N3 N3 N2 W3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA3 W3 N3 N2 W3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB3 W3 N2 N3 W3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3 N3 CK sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* stage 4
XMD4 N4 N4 N3 W4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA4 W4 N4 N3 W4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB4 W4 N3 N4 W4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC4 N4 CKB sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* stage 5
XMD5 N5 N5 N4 W5 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA5 W5 N5 N4 W5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB5 W5 N4 N5 W5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC5 N5 CK sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* stage 6
XMD6 N6 N6 N5 W6 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA6 W6 N6 N5 W6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB6 W6 N5 N6 W6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC6 N6 CKB sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* stage 7
XMD7 N7 N7 N6 W7 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA7 W7 N7 N6 W7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB7 W7 N6 N7 W7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC7 N7 CK sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* stage 8
XMD8 VSTORE VSTORE N7 W8 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA8 W8 VSTORE N7 W8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB8 W8 N7 VSTORE W8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire and well loads
CWW1 W1 VSS 5f
CWW2 W2 VSS 5f
CWW3 W3 VSS 5f
CWW4 W4 VSS 5f
CWW5 W5 VSS 5f
CWW6 W6 VSS 5f
CWW7 W7 VSS 5f
CWW8 W8 VSS 5f
CWN1 N1 VSS 3f
CWN2 N2 VSS 3f
CWN3 N3 VSS 3f
CWN4 N4 VSS 3f
CWN5 N5 VSS 3f
CWN6 N6 VSS 3f
CWN7 N7 VSS 3f
.ends pump
