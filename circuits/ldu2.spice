* ldu2: storage level detector, three levels from one reference and one ladder
.subckt ldu2 VSTORE STOP SWN VSS
xref VSTORE REF BIASN NRDY READY VSS ldu2_ref
xladder VSTORE STOP STOPB TOPEN TCLOSE TSTOP VSS ldu2_ladder

* comparators
* The close and stop comparators run at 40 nA. The open comparator runs at 10 nA until the switch
* closes and at 170 nA while it is closed, and its inverted output resets the latch, because that
* edge comes first on a fast fall.
xclose VSTORE REF TCLOSE BIASN VSS VSTORE READY ABOVE_CLOSE BELOW_CLOSE VSS ldu2_comp
xopen VSTORE REF TOPEN BIASN BOOST VSS READY ABOVE_OPEN BELOW_OPEN VSS ldu2_comp
xstop VSTORE REF TSTOP BIASN VSS VSTORE READY ABOVE_STOP BELOW_STOP VSS ldu2_comp

xlatch VSTORE ABOVE_CLOSE BELOW_OPEN ABOVE_STOP NRDY BIASN SWN BOOST STOP STOPB VSS ldu2_latch
.ends ldu2
