* ldu2_ladder: one 100 Mohm res_xhigh_po ladder from VSTORE with MIM compensation
.subckt ldu2_ladder VSTORE STOP STOPB TOPEN TCLOSE TSTOP VSS

* segments, 7.4 kohm/um at 0.35 um
* The close tap holds the static closing level at about 2.95 V at the lowest corner (ff_hot), so a
* storage settled at the 2.9 V started state does not close the switch. The stop tap puts the slow stop
* at about 3.3 V, and the release tap keeps its 0.47 % step above it. The open tap sits where the whole
* circuit at -10 dBm opens, with the storage falling at about 0.4 V/us.
XR1 RISE VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=4940 $ 0.3643 of the ladder, stop tap
XR2 FALL RISE VSS sky130_fd_pr__res_xhigh_po_0p35 l=23 $ to 0.3660, stop release tap
XR3 TCLOSE FALL VSS sky130_fd_pr__res_xhigh_po_0p35 l=429 $ to 0.3977, close tap
XR4 OTAP TCLOSE VSS sky130_fd_pr__res_xhigh_po_0p35 l=3425 $ to 0.6502, open tap
XR5 VSTORE OTAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=4743 $ 30 nA at 3.0 V

* compensation
* Each tap gets a capacitive divider, with the poly parasitic (0.106 fF/um2, half at each end of a
* segment) and about 10 fF of comparator gate and wire counted in its lower leg. The taps then follow
* fast VSTORE edges without the microsecond lag of the bare ladder.
* The close tap's divider is 0.10 above its resistive ratio, so on a rising store the tap leads by a
* tenth of the rise and makes up for the close comparator's delay of about 0.7 us at 40 nA. The lead
* decays with the close tap's own time constant, about 2 us against the stiff release tap below it, so
* the static level is not moved. XC5 and XC6 keep their size although XR3 is now twice as long, because
* halving them moved the openings on the 1 V/us falls through TOPEN.
XC1 VSTORE RISE sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05 $ 202 fF, 22 fF short of the ratio, takes up the stop lead's current
XC2 RISE VSS sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23 $ 299 fF, 77 fF of poly and half of XRL counted
XC3 VSTORE FALL sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05 $ 202 fF, with XC4 in the release tap's ratio
XC4 FALL VSS sky130_fd_pr__cap_mim_m3_1 w=13.28 l=13.28 $ 353 fF, 7 fF of poly counted
XC5 VSTORE TCLOSE sky130_fd_pr__cap_mim_m3_1 w=13.46 l=13.46 $ 362 fF, a ratio of 0.50 against 0.40 resistive
XC6 TCLOSE VSS sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15 $ 295 fF, 60 fF of poly counted
XC7 VSTORE OTAP sky130_fd_pr__cap_mim_m3_1 w=18.82 l=18.82 $ 708 fF
XC8 OTAP VSS sky130_fd_pr__cap_mim_m3_1 w=11.15 l=11.15 $ 249 fF, 127 fF of poly counted

* stop hysteresis
* STOP moves the stop comparator up to the release tap, 0.5 % higher, which with the comparator's
* own hysteresis releases about 0.1 V below the stop level.
XS1 RISE STOPB PICK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum, passes only a gate
XS2 FALL STOP TSTOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum, passes only a gate

* stop lead
* The stop comparator gets its own lead, about 0.9 us of ramp, through 15 Mohm from the stop tap. A lead
* on the tap itself needed small caps there, so the release tap under the close tap was no longer stiff
* and the slow close and open levels moved by 14 and 20 mV. Here the time constant is about 1.5 us, so
* the lead follows the slope rather than the whole rise. XC1 draws the branch's current back out of
* RISE, and the ladder takes no net charge on a steady ramp.
* The release tap drives TSTOP directly and gets no lead. With the lead on both taps the opening after
* the 0.1 V/us climb was lost at ss_cold.
XRL TSTOP PICK VSS sky130_fd_pr__res_xhigh_po_0p35 l=2027 $ 15 Mohm, 32 fF of poly at each end
XCL VSTORE TSTOP sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 $ 55 fF, a ratio of 0.58 against 0.365 with the poly and gate

* open lead
* The open comparator needs 0.3 to 0.45 us from the crossing to the latch, so on a 1 V/us burst fall
* the switch opened 0.3 to 0.45 V late. Its gate now sits behind 3 Mohm from the open tap with 175 fF
* from VSTORE, which leads a fall by about 0.2 us of ramp. The branch's current also reaches the ladder, so
* the opening on the 20 mV/us fall comes 30 to 46 mV higher than with the bare tap.
XRO TOPEN OTAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=405 $ 3 Mohm
XCO VSTORE TOPEN sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 $ 175 fF

* wire loads (estimate)
CW1 TOPEN VSS 3f
CW2 TCLOSE VSS 3f
CW3 TSTOP VSS 2f

.ends ldu2_ladder
