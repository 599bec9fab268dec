* LDU1: reference, compensated divider, on and off comparators, latch
.subckt ldu1 VRECT EN IBIAS VSS
xref VRECT VREF PBIAS IBIAS NRDY VSS ldu1_ref
xdiv VRECT TAPH TAPL VSS ldu1_div

* on at 5/11 tap above VREF, off at 6/11 tap below VREF
* Both run armed while EN is low. The off comparator is boosted while EN is high, when the pump's
* discharge sets the pace, and the on comparator idles at its 1 x tail then.
xon VRECT TAPL VREF PBIAS ENB VSS ENB SET VSS ldu1_comp
xoff VRECT VREF TAPH PBIAS ENB EN VSS RESET VSS ldu1_comp

xlatch VRECT SET RESET NRDY EN ENB VSS ldu1_latch
.ends ldu1
