* LDU1 comparator: NMOS pair, cross-coupled loads for hysteresis, OUT high when INP > INN
.subckt ldu1_comp VDD INP INN PBIAS BOOST OUT VSS

* input pair and tail
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um2, offset against tap loading
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=2 ad=0.49 as=0.49 pd=4.26 ps=4.26 $ 4 x reference, about 20 nA for a short delay

* local bias diode
* Each comparator makes its own NBIAS from a PBIAS copy, so the boost switch kicks this node and not the core.
XMBP NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 x reference, small gate on PBIAS
XMBN NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boosted tail while BOOST is high
XMTB TAIL NBIAS TB VSS sky130_fd_pr__nfet_01v8_lvt w=5.88 l=2 nf=2 ad=0.85 as=1.71 pd=6.5 ps=13 $ 14 x reference more
XMSW TB BOOST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads, cross-coupled pair 1.1 x the diodes for a few mV of hysteresis
* Small loads keep A and B near 30 fF, so the boosted off path resolves in about 0.1 us.
XM3 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM4 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM5 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 $ 1.1 x diode
XM6 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=1 ad=0.19 as=0.19 pd=1.9 ps=1.9

* output stage
XM7 C B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM8 C C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9 OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM10 OUT C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
CWO OUT VSS 1f
.ends ldu1_comp
