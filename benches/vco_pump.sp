VCO and pump from VRECT 1.0 V into VSTORE held at 3.0 V, then the clock stopped

* VRECT from 1.0 V through 100 ohm onto the reservoir
vrect src 0 1.0
rrect src VRECT 100
xres VRECT 0 reservoir

* enable, stop and bias as LDU1 and LDU2 would give them
ven enin 0 pwl(0 0 0.2u 0 0.21u 1.0)
ren enin EN 1k
* STOP rises with a full storage at 14 us, and the clock rests with EN still high
vstop stopin 0 pwl(0 0 14u 0 14.1u 3.3)
rstop stopin STOP 1k
ibias VRECT IBIAS 5n

xvco VRECT EN STOP IBIAS CK CKB 0 vco
xpump VRECT CK CKB VSTORE 0 pump

* storage held at 3.0 V
vstore sto 0 3.0
rsto sto VSTORE 10

* stage nodes start on the ramp that a stopped pump leaves
.ic v(xpump.N1)=1.24 v(xpump.N2)=1.48 v(xpump.N3)=1.71 v(xpump.N4)=1.95 v(xpump.N5)=2.19 v(xpump.N6)=2.43 v(xpump.N7)=2.66

.save v(CK) i(vrect) i(vstore)
.control
set num_threads=1
tran 1n 18u
meas tran t_ck trig v(CK) val=0.5 rise=5 targ v(CK) val=0.5 rise=15
meas tran i_src avg i(vrect) from=6u to=12u
meas tran i_sto avg i(vstore) from=6u to=12u
meas tran i_stopped avg i(vrect) from=16u to=18u
let i_stop_ua = -i_stopped*1e6
let f_vco_mhz = 10/t_ck/1e6
let i_in_ua = -i_src*1e6
let i_out_ua = i_sto*1e6
let eff_pct = 100*(3.0*i_out_ua)/(1.0*i_in_ua)
echo f_vco_mhz = $&f_vco_mhz
echo i_in_ua = $&i_in_ua
echo i_out_ua = $&i_out_ua
echo eff_pct = $&eff_pct
echo i_stop_ua = $&i_stop_ua
.endc
.end
