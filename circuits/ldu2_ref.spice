* ldu2_ref: self-biased reference for LDU2 (about 1.2 V) with DC start-up and not-ready flag
.subckt ldu2_ref VSTORE REF BIASN NRDY READY VSS

* core loop, 10 nA a branch
* Every pfet of the mirror has 0.2 V of poly degeneration. Without it, a 2 mV threshold mismatch
* moves the weak-inversion mirror ratio by about 4 % and REF by about 2 %.
XD1 VSTORE S1 VSTORE sky130_fd_pr__res_xhigh_po_0p35 l=2712 $ 20 Mohm
XP1 BIASN PG S1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ small gate load, the degeneration does the matching
XD2 VSTORE S2 VSTORE sky130_fd_pr__res_xhigh_po_0p35 l=2712 $ 20 Mohm
XP2 PG PG S2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ matches XP1
XCP VSTORE PG sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XN1 BIASN BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 32 um2, its offset sets most of the PTAT error
XN2 PG BIASN SOURCE VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=2.4 as=2.4 pd=8 ps=8 $ K = 8, L where REF moves least from ss to ff, folded to keep PG light
XR1 SOURCE VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1585 $ 11.7 Mohm, 117 mV at 10 nA

* output branch at four times the core current
* R2 sets the PTAT share that cancels the Vgs slope. The branch runs at 40 nA because the settling
* time of the R2 node goes with the square of R2. XCR holds REF against the charge that the
* comparator tails kick into it when the boost switches. XCS gives S3 about half the time constant
* of the 20 Mohm source nodes, which balances the REF error of rising and falling VSTORE ramps.
XD3_1 VSTORE S3_1 VSTORE sky130_fd_pr__res_xhigh_po_0p35 l=2712 $ 20 Mohm, as XD1
XP3_1 REF PG S3_1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ as XP1
XD3_2 VSTORE S3_2 VSTORE sky130_fd_pr__res_xhigh_po_0p35 l=2712
XP3_2 REF PG S3_2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2
XD3_3 VSTORE S3_3 VSTORE sky130_fd_pr__res_xhigh_po_0p35 l=2712
XP3_3 REF PG S3_3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2
XD3_4 VSTORE S3_4 VSTORE sky130_fd_pr__res_xhigh_po_0p35 l=2712
XP3_4 REF PG S3_4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2
XR2 REF DROP VSS sky130_fd_pr__res_xhigh_po_0p35 l=2600 $ 1.64 x R1 at 4 x current
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, four times the REF node
XN3_1 DROP DROP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 4 x XN1, same Vgs
XN3_2 DROP DROP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2
XN3_3 DROP DROP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2
XN3_4 DROP DROP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2

* start-up and ready
* Two checks must both pass before ready. KICK is charged by a copy of the nfet current and held low
* at DC by a leaking nfet, so it catches the zero-current state. RUNB compares the pfet current with
* twice the nfet current, so it stays high while the kick is still forcing the pfet side and the loop
* has not caught up. Until ready, XS5 pulls the mirror gate down and XS4 holds REF up, so the loop
* starts from its DC state and REF settles from above.
XS6 COPY BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ half of XN1, small gate
XS7 COPY COPY VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ diode
XS8_1 KICK COPY VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ about 10 nA into KICK, a fast edge
XS8_2 KICK COPY VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
XS3 KICK VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ leakage pull-down, holds KICK low at DC
XCK KICK VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF swamps the gate coupling of XS8
XD4 VSTORE S4 VSTORE sky130_fd_pr__res_xhigh_po_0p35 l=2712 $ 20 Mohm
XS2 RUNB PG S4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ copy of the pfet current
XS9 RUNB BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ twice the nfet current
XS5 PG NRDY SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ switch, XRK sets the current
XRK SINK VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2712 $ 20 Mohm, about 100 nA out of the PG capacitance
XS4 REF READY VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2 ps=2 $ R2 limits it to about 100 nA

* not-ready flag
* KICK and RUNB move slowly through mid-rail, so the gates that read them have their pull-downs
* starved to about 10 nA by BIASN. With BIASN at zero they cannot pull down at all, which keeps
* NRDY high in the zero-current state. Ready is latched. It sets once KICK and RUN agree and resets only when KICK falls, so a fast
* VSTORE edge that upsets the RUNB comparison for a microsecond cannot drop ready and open the switch.
XI1 RUN RUNB VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ long L limits crossover current
XI2 RUN RUNB STARVE1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XT1 STARVE1 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ XN1 ratio, 10 nA
XI3 SETB KICK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ long L limits crossover current
XI4 SETB RUN VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ long L limits crossover current
XI5 SETB KICK STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ long L limits crossover current
XI6 STACK RUN STARVE2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XT2 STARVE2 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ XN1 ratio, 10 nA
XI7 SET SETB VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XI8 SET SETB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XI9 RESET KICK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ long L limits crossover current
XI10 RESET KICK STARVE3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2 $ minimum width
XT3 STARVE3 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ XN1 ratio, 10 nA
XL1 LA SETB VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XL2 READY NRDY LA VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XL3 READY SETB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum
XL4 READY NRDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum
XL5 LB SET VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XL6 NRDY READY LB VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XL7 NRDY SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum
XL8 NRDY READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum

* wire loads (estimate)
CW1 REF VSS 5f
CW2 BIASN VSS 5f
XCB BIASN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, BIASN holds its level while drains around it slew with VSTORE
CW3 NRDY VSS 5f

.ends ldu2_ref
