* ldu2_ladder: one 100 Mohm res_xhigh_po ladder from VSTORE with MIM compensation
.subckt ldu2_ladder VSTORE STOP STOPB TOPEN TCLOSE TSTOP VSS

* segments, 7.4 kohm/um at 0.35 um
* The close tap holds the static closing level at about 2.95 V at the lowest corner (ff_hot), so a
* storage settled at the 2.9 V started state does not close the switch. The stop tap keeps the stop about
* 0.15 V above the close on the slow ramp. The open tap sits where the whole circuit at -10 dBm opens,
* with the storage falling at about 0.4 V/us.
XR1 RISE VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=5168 $ 0.3811 of the ladder, stop tap
XR2 FALL RISE VSS sky130_fd_pr__res_xhigh_po_0p35 l=24 $ to 0.3829, stop release tap
XR3 TCLOSE FALL VSS sky130_fd_pr__res_xhigh_po_0p35 l=200 $ to 0.3977, close tap
XR4 TOPEN TCLOSE VSS sky130_fd_pr__res_xhigh_po_0p35 l=3425 $ to 0.6502, open tap
XR5 VSTORE TOPEN VSS sky130_fd_pr__res_xhigh_po_0p35 l=4743 $ 30 nA at 3.0 V

* compensation
* Each tap gets a capacitive divider in its own ratio, with the poly parasitic (0.106 fF/um2, half at
* each end of a segment) and about 8 fF of comparator gate counted in its lower leg. The taps then
* follow fast VSTORE edges without the microsecond lag of the bare ladder.
* The close tap is the exception. Its divider is 0.10 above its resistive ratio, so on a rising store
* the tap leads by a tenth of the rise and makes up for the close comparator's delay of about 0.7 us at
* 40 nA. The lead decays with the ladder's time constant, so the static level is not moved.
XC1 VSTORE RISE sky130_fd_pr__cap_mim_m3_1 w=10.63 l=10.63 $ 226 fF
XC2 RISE VSS sky130_fd_pr__cap_mim_m3_1 w=12.12 l=12.12 $ 294 fF, 78 fF of poly counted
XC3 VSTORE FALL sky130_fd_pr__cap_mim_m3_1 w=10.65 l=10.65 $ 227 fF
XC4 FALL VSS sky130_fd_pr__cap_mim_m3_1 w=13.48 l=13.48 $ 364 fF
XC5 VSTORE TCLOSE sky130_fd_pr__cap_mim_m3_1 w=13.46 l=13.46 $ 362 fF, a ratio of 0.50 against 0.40 resistive
XC6 TCLOSE VSS sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23 $ 299 fF, 52 fF of poly counted
XC7 VSTORE TOPEN sky130_fd_pr__cap_mim_m3_1 w=18.82 l=18.82 $ 708 fF
XC8 TOPEN VSS sky130_fd_pr__cap_mim_m3_1 w=11.15 l=11.15 $ 249 fF, 127 fF of poly counted

* stop hysteresis
* STOP moves the stop comparator up to the release tap, 0.5 % higher, which with the comparator's
* own hysteresis releases about 0.1 V below the stop level.
XS1 RISE STOPB TSTOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum, passes only a gate
XS2 FALL STOP TSTOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum, passes only a gate

* wire loads (estimate)
CW1 TOPEN VSS 3f
CW2 TCLOSE VSS 3f
CW3 TSTOP VSS 2f

.ends ldu2_ladder
