* ldu2: storage level detector, three levels from one reference and one ladder
.subckt ldu2 VSTORE STOP SWN VSS
xref VSTORE REF BIASN NRDY VSS ldu2_ref
xladder VSTORE STOP STOPB TOPEN TCLOSE TSTOP VSS ldu2_ladder

* the close comparator runs at 40 nA, the other two at 10 nA until the switch closes
xclose VSTORE REF TCLOSE BIASN VSS VSS ABOVE_CLOSE VSS ldu2_comp
xopen VSTORE REF TOPEN BIASN BOOST BIASN ABOVE_OPEN VSS ldu2_comp
xstop VSTORE REF TSTOP BIASN BOOST BIASN ABOVE_STOP VSS ldu2_comp

xlatch VSTORE ABOVE_CLOSE ABOVE_OPEN ABOVE_STOP NRDY SWN BOOST STOP STOPB VSS ldu2_latch
.ends ldu2
