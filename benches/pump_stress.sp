Pump device stress at VRECT 1.75 V, clock stopped and restarted

vrect src 0 1.75
rrect src VRECT 100
xres VRECT 0 reservoir

ven enin 0 1.75
ren enin EN 1k
ibias VRECT IBIAS 5n
* STOP at the storage level until 2 us, then released
vstop stopin 0 pwl(0 3.3 2u 3.3 2.05u 0)
rstop stopin STOP 10k

xvco VRECT EN STOP IBIAS CK CKB 0 vco
xpump VRECT CK CKB VSTORE 0 pump

* 10 pF storage from 3.3 V with a 1 uA bleed
cstore VSTORE 0 10p
rbleed VSTORE 0 3.3meg
.ic v(VSTORE)=3.3 v(xpump.N1)=2.0 v(xpump.N2)=2.2 v(xpump.N3)=2.4 v(xpump.N4)=2.6 v(xpump.N5)=2.8 v(xpump.N6)=3.0 v(xpump.N7)=3.2

.save v(VRECT) v(VSTORE) v(CK) v(xpump.N1) v(xpump.N2) v(xpump.N3) v(xpump.N4) v(xpump.N5) v(xpump.N6) v(xpump.N7)
+ v(xpump.W1) v(xpump.W2) v(xpump.W3) v(xpump.W4) v(xpump.W5) v(xpump.W6) v(xpump.W7) v(xpump.W8)
.control
set num_threads=1
tran 1n 5u

* largest terminal-to-terminal voltage of each stage's diode and well switch
let worst = 0
let lo = v(VRECT)
let k = 1
while k < 9
  if k < 8
    let hi = v(xpump.N{$&k})
  else
    let hi = v(VSTORE)
  end
  let w = v(xpump.W{$&k})
  let s1 = vecmax(abs(hi - lo))
  let s2 = vecmax(abs(w - lo))
  let s3 = vecmax(abs(w - hi))
  let worst = max(worst, max(s1, max(s2, s3)))
  let lo = hi
  let k = k + 1
end
echo v_stress_max = $&worst

meas tran t_ck trig v(CK) val=0.5 rise=2 targ v(CK) val=0.5 rise=12
let f_vco_mhz = 10/t_ck/1e6
echo f_vco_mhz = $&f_vco_mhz
meas tran vck_max max v(CK) from=2u to=5u
meas tran vsto_end find v(VSTORE) at=5u
.endc
.end
