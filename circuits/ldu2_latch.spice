* ldu2_latch: reset-dominant close/open latch, switch driver and STOP gate
.subckt ldu2_latch VSTORE CLOSE LOW OVER NRDY BIASN SWN BOOST STOP STOPB VSS

* set and reset, reset wins
* Q is a NOR of the reset terms (below the open level, not ready) and QB, QB a NOR of CLOSE and Q.
XR1 RA LOW VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XR2 RB NRDY RA VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XR3 Q QB RB VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XR4 Q LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XR5 Q NRDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XR6 Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XS1 SA CLOSE VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XS2 QB Q SA VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XS3 QB CLOSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XS4 QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum

* switch gate and comparator boost
XD1P SWN Q VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ opens the switch within a few ns
XD1N SWN Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ sinks the pull-up in out_switch
XD2P BOOST SWN VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XD2N BOOST SWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum

* clock stop, held low while not ready
XO1P UNDER OVER VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XO1N UNDER OVER LIMIT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XO1S LIMIT BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 40 nA, as the comparator buffers
XO2P OA UNDER VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XO3P STOP NRDY OA VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ series pfet, wider to match the nfet
XO2N STOP UNDER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XO3N STOP NRDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XO4P STOPB STOP VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XO4N STOPB STOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum

* wire loads (estimate)
CW1 SWN VSS 5f
CW2 BOOST VSS 5f
CW3 STOP VSS 5f

.ends ldu2_latch
