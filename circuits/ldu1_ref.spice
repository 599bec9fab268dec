* LDU1 nanoamp reference: beta multiplier, 0.5 V fractional bandgap, start-up feed, not-ready flag
.subckt ldu1_ref VRECT VREF PBIAS IBIAS NRDY VSS

* Settling is gate charge over bias current, so the PBIAS gates are small units of one size and the
* core runs at about 11 nA. Every copy of the core current is a whole number of units, which holds the
* ratios over process where a wider device drifted by 10%.

* beta multiplier core
* The resistor is poly. A weak-inversion MOS resistor in this loop moved the current by 7 x between
* sizes that differ by one bin, and its settling took tens of us.
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode
XMN2 PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4 ad=0.58 as=1.16 pd=5.16 ps=10.3 $ 8 x unit, 70 mV PTAT across R
XRS1 SRC RS1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 $ 2.5 units in all, 6.25 Mohm for 11 nA
XRS2 RS1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=510 $ 1.5 units
XMP1 NBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror, 1.9 um2 gate for a 0.3 us core
XMP2 PBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror diode

* fall compensation
* PBIAS lags a falling VRECT through its few fF to ground, which cuts the core current and drops VREF
* during the pump's 0.3 V/us discharge. This cap pulls SRC down at the same slew and holds the current.
* At 8 fF it also held the core low through a 1 us start-up ramp, and VREF came from below at ff_hot.
XCC VRECT SRC sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 4 fF, half the measured lag

* start-up, idle once running
* KICK rises with VRECT through the MIM coupling and pulls PBIAS down until VREF comes up and clears it.
* A clear device mirrored from the core left KICK near 0.2 V for tens of us, and the core current drifted with it.
* A clear gated by NBIAS held the kick on longer and made the overshoot worse.
XCKICK VRECT KICK sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
XMKICK PBIAS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ svt, no leakage into the core once KICK is low
XMCLR KICK VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gated by VREF, so KICK is held at 0 firmly once the reference is up

* start-up feed into NBIAS
* On a rise of about 0.1 V/us the kick above fired while NBIAS was still near 0.2 V, and VREF fell to
* about 0.26 V after it cleared. This feed starts charging NBIAS once VRECT passes 0.4 to 0.6 V, so the
* core is near its operating point when the kick fires and VREF settles from above. Both switches open
* as soon as the core's P side carries current.
XCFEED FEED_OFF VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF, above the two switch gates, so FEED_OFF stays low on a rise
XMFEEDCLR FEED_OFF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about one core unit of current on a fifth of its gate, because gate load on PBIAS slowed the settling
XMFEEDLEAK FEED_OFF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ leakage pull-down, holds FEED_OFF low at DC
XRFEED1 VRECT FEED1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 $ six 2.5 Mohm units, at most about 40 nA into NBIAS
XRFEED2 FEED1 FEED2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRFEED3 FEED2 FEED3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRFEED4 FEED3 FEED4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRFEED5 FEED4 FEED5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
XRFEED6 FEED5 FEED_TOP VSS sky130_fd_pr__res_xhigh_po_0p35 l=340
* The resistors sit on the VRECT side, since their parasitics on NBIAS slowed the core after a fast kick.
* A single lvt switch leaked enough at ff_hot to raise VREF by about 20 mV. With two in series and their
* middle node grounded while the feed is off, the lower one is reverse-biased.
XMFEEDA FEED_MID FEED_OFF FEED_TOP VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt and twice minimum width, so the feed is strong enough at ss_cold
XMFEEDSINK FEED_MID FEED_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries only the upper switch's leakage
XMFEEDB NBIAS FEED_OFF FEED_MID VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the upper switch

* reference voltage
* VREF = VBE Rb/(Ra+Rb) + I3 (Ra || Rb). The PNP's VBE falls 2.3 mV/K and moves little with process,
* and the PTAT part is the core's n kT/q ln 8 times a resistor ratio, so the slopes cancel at 0.40.
XMP3A VREF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ I3, six core units
XMP3B VREF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3C VREF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3D VREF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3E VREF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3F VREF PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP8A VBE PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ PNP feed, two core units
XMP8B VBE PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.24 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ1 VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XRA1 VBE RA1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=338 $ Ra, 9.9 Mohm in four
XRA2 RA1 RA2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=338
XRA3 RA2 RA3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=338
XRA4 RA3 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=338
XRB1 VREF RB1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=225 $ Rb, 6.6 Mohm in four
XRB2 RB1 RB2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=225
XRB3 RB2 RB3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=225
XRB4 RB3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=225

* bias out to the VCO
XMP4 IBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 4 nA, as before

* ready flag
* RDY can only rise once VRECT exceeds the diode drop plus the inverter threshold, about 0.8 V.
* The flag compares two mirror ratios, so leakage alone set RDY with the core off. MN7 also needs VREF up.
XMP5 RTOP PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 x, charges RDY fast
XMP5D RDY RDY RTOP VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
XMN5 RDY NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.1 x sink, 1.7 nA
XMN6 NRDY RDY NRG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 0.4 V against the pull-up
XMN7 NRG VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, off at VREF 0.1 V, on at 0.4 V
XMP6 NRDY RDY VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds NRDY high while the core is off
XMP7 NRDY PBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3.4 nA pull-up sets the trip point, on half the gate of l=6 to lighten PBIAS
.ends ldu1_ref
