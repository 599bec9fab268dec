ldu2_levels: LDU2 close, open and stop levels, slow and fast ramps

* VSTORE from a source through 1 kohm into a 10 pF storage
* 0 to 2.4 V, settle, hold at 2.6 V for the idle current, slow up to 3.6 V and down to 1.5 V,
* back to 2.6 V, then +0.3 V/us up to 3.5 V and -1 V/us down to 1.5 V. The last step to 0 V
* makes a switch that never opens report a low v_open_fast instead of none.
vsource source 0 pwl(0 0 10u 2.4 30u 2.4 100u 2.6 130u 2.6 330u 3.6 340u 3.6 550u 1.5 560u 1.5
+ 570u 2.6 590u 2.6 593u 3.5 603u 3.5 605u 1.5 610u 1.5 612u 0)
rsource source vstore 1k
cstore vstore 0 10p

xldu2 vstore stop swn 0 ldu2
xswitch vstore swn vout 0 out_switch

* MCU: 10 uA at 3 V as 300 kohm, with 20 pF of decoupling
rmcu vout 0 300k
cmcu vout 0 20p

.tran 20n 614u 0 100n uic

.control
set num_threads=1
save v(source) v(vstore) v(swn) v(stop) v(vout) i(vsource)
run
let gap = v(vstore) - v(swn)

* slow ramps
* Levels are read on the source side, because closing into the 20 pF decoupling sags VSTORE within
* one time step and an interpolated node value would fall inside the sag. An event that never
* happens leaves its level out, except where noted.
meas tran t_close when gap=0.5 rise=1 from=130u to=330u
meas tran v_close find v(source) at=t_close
meas tran stop_slow max v(stop) from=130u to=340u
if stop_slow > 1.65
  meas tran t_stop when v(stop)=1.65 rise=1 from=130u to=340u
  meas tran v_stop find v(source) at=t_stop
  meas tran t_release when v(stop)=1.6 fall=1 from=340u to=550u
  meas tran v_release find v(source) at=t_release
  let stop_hysteresis = v_stop - v_release
  echo "stop_hysteresis = $&stop_hysteresis"
else
* no STOP below 3.6 V: both stop figures fail their rows
  let v_stop = 9.99
  echo "v_stop = $&v_stop"
end
meas tran t_open when gap=0.5 fall=1 from=340u to=560u
meas tran v_open find v(source) at=t_open

* fast ramps
* A closure missed on the fast ramp prints 9.99, far outside any limit. The closure is looked for from
* the end of the 1.5 V hold, so one that comes early, on the way back to 2.6 V, is read as it is.
meas tran gap_fast max gap from=560u to=603u
if gap_fast > 0.5
  meas tran t_close_fast when gap=0.5 rise=1 from=560u to=603u
  meas tran v_close_fast find v(source) at=t_close_fast
  meas tran t_open_fast when gap=0.5 fall=1 from=603u to=614u
  meas tran v_open_fast find v(source) at=t_open_fast
else
  let v_close_fast = 9.99
  echo "v_close_fast = $&v_close_fast"
end

* idle current and switch leakage at 2.6 V, switch open
meas tran i_idle avg i(vsource) from=115u to=130u
meas tran v_out_idle avg v(vout) from=115u to=130u

* switch drop at about 10 uA
meas tran t_drop when v(vstore)=3.25 cross=last from=130u to=330u
meas tran v_store_drop find v(vstore) at=t_drop
meas tran v_out_drop find v(vout) at=t_drop

let stop_margin = v_stop - v_close
if stop_slow < 1.65
  let stop_margin = -9.99
end
let drop_mv = 1000 * (v_store_drop - v_out_drop)
let idle_na = -1e9 * i_idle
let leak_na = 1e9 * v_out_idle / 300k
echo "stop_margin = $&stop_margin"
echo "drop_mv = $&drop_mv"
echo "idle_na = $&idle_na"
echo "leak_na = $&leak_na"
.endc

.include circuits/ldu2.spice
.end
