* LDU1: reference, compensated divider, on and off comparators, latch
.subckt ldu1 VRECT EN IBIAS VSS
xref VRECT VREF PBIAS IBIAS NRDY VSS ldu1_ref
xdiv VRECT TAPH TAPL VSS ldu1_div

* on at 5/11 tap above VREF, off at 6/11 tap below VREF
xon VRECT TAPL VREF PBIAS VSS SET VSS ldu1_comp
xoff VRECT VREF TAPH PBIAS EN RESET VSS ldu1_comp

xlatch VRECT SET RESET NRDY EN VSS ldu1_latch
.ends ldu1
