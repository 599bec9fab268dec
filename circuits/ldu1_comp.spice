* LDU1 comparator: NMOS pair, cross-coupled loads for hysteresis, OUT high when INP > INN
.subckt ldu1_comp VDD INP INN PBIAS ARM BOOST KICK OUT VSS

* input pair and tail
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um2, offset against tap loading
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.2 x diode, always on

* local bias diode
* Each comparator makes its own NBIAS from a PBIAS copy, so the boost switch kicks this node and not the core.
* The tail devices are short to keep NBIAS near 30 fF, so it charges within the reference's start-up.
XMBP NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one core unit
XMBN NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rise kick
* KICK follows VDD while EN is low, so on a fast rise this cap drives C dV/dt into the bias diode
* and raises the tail several times. It never couples a fall while EN is high.
XCK KICK NBIAS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF

* armed tail while ARM is high
XMTA TAIL NBIAS TA VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=4.7 ps=4.7 $ 2 x diode more
XMSA TA ARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boosted tail while BOOST is high
XMTB TAIL NBIAS TB VSS sky130_fd_pr__nfet_01v8_lvt w=3.35 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 3.5 x diode more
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
