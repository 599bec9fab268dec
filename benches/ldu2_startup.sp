ldu2_startup: LDU2 from an empty storage, fast, slow and quasi-static supply ramps

* three copies, each with its own storage source through 1 kohm into 10 pF and the loaded switch
* fast: 0 to 2.7 V in 1 us, hold 40 us, on to 3.25 V at 5 mV/us
* slow: 0 to 2.7 V in 100 us, hold 40 us, on to 3.25 V at 5 mV/us
* static: 0 to 3.4 V in 100 ms, in a second run
vfast sfast 0 pwl(0 0 1u 2.7 41u 2.7 151u 3.25 160u 3.25)
rfast sfast vfast 1k
cfast vfast 0 10p
xfast vfast stopfast swnfast 0 ldu2
xswfast vfast swnfast outfast 0 out_switch
rmcufast outfast 0 300k
cmcufast outfast 0 20p

vslow sslow 0 pwl(0 0 100u 2.7 140u 2.7 250u 3.25 260u 3.25)
rslow sslow vslow 1k
cslow vslow 0 10p
xslow vslow stopslow swnslow 0 ldu2
xswslow vslow swnslow outslow 0 out_switch
rmcuslow outslow 0 300k
cmcuslow outslow 0 20p

vstatic sstatic 0 pwl(0 0 100m 3.4)
rstatic sstatic vstatic 1k
cstatic vstatic 0 10p
xstatic vstatic stopstatic swnstatic 0 ldu2
xswstatic vstatic swnstatic outstatic 0 out_switch
rmcustatic outstatic 0 300k
cmcustatic outstatic 0 20p

.tran 20n 260u 0 200n uic

.control
set num_threads=1
save v(sfast) v(vfast) v(swnfast) v(sslow) v(vslow) v(swnslow) v(sstatic) v(vstatic) v(swnstatic) v(stopstatic)
run

* closures before the rise past 2.7 V (SWN more than 1 V below VSTORE)
let gap_fast = v(vfast) - v(swnfast)
let gap_slow = v(vslow) - v(swnslow)
meas tran low_fast max gap_fast from=0 to=41u
meas tran low_slow max gap_slow from=0 to=140u
let closes_1us = low_fast gt 1
let closes_100us = low_slow gt 1
echo "closes_1us = $&closes_1us"
echo "closes_100us = $&closes_100us"

* closing level on the way to 3.25 V, read on the source side because the closure sags VSTORE
meas tran t_close when gap_fast=1 rise=1 from=41u to=160u
meas tran v_close find v(sfast) at=t_close
meas tran t_close_slow when gap_slow=1 rise=1 from=140u to=260u
meas tran v_close_slow find v(sslow) at=t_close_slow

* quasi-static ramp, second run
* At 34 V/s no capacitor can carry a start-up, so the reference must start from its DC state. The
* run starts from all nodes at 0 V (uic) and ends on the ramp, because res_xhigh_po can jump to a
* false solution of thousands of volts at an operating point or at a sharp corner of the source.
tran 10u 100m 0 20u uic
let gap_static = v(vstatic) - v(swnstatic)
meas tran gap_end find gap_static at=99.9m
meas tran stop_end find v(stopstatic) at=99.9m
let closes_static = gap_end gt 1
let stops_static = stop_end gt 1.7
echo "closes_static = $&closes_static"
echo "stops_static = $&stops_static"
meas tran t_close_static when gap_static=1 rise=1 from=80m
meas tran v_close_static find v(sstatic) at=t_close_static
.endc

.include circuits/ldu2.spice
.end
