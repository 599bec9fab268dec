ldu2_levels: LDU2 close, open and stop levels on slow, fast, repeated and late-starting ramps

* storage from a source through 1 kohm into 10 pF, LDU2 fed through a meter
* us     V      segment
* 0      0      rise from empty at 20 mV/us to 3.6 V, burst fall to 1.5 V
* 182    1.5    dip to 1.2 V, back to 2.2 V at 0.3 V/us, settle
* 210    2.2    climb at 0.1 V/us to 3.6 V, burst fall to 1.5 V
* 226    1.5    back to 2.6 V, settle, idle current
* 250    2.6    slow ramp at 5 mV/us to 3.6 V, hold, down at 20 mV/us to 1.5 V
* 565    1.5    back to 2.6 V, then two bursts at +0.3 and -1 V/us: to 3.5 V and 1.6 V, to 3.6 V and 1.5 V
* The second burst rises to 3.6 V, the top of the storage's range, so that a stop anywhere below the
* 3.6 V of its row is read. The first burst keeps its 3.5 V peak, since from 3.6 V the fast opening at
* ff_hot came only after the fall had ended.
vsource source 0 pwl(0 0 180u 3.6 182.1u 1.5 182.4u 1.2 185u 1.2 188.33u 2.2 210u 2.2 224u 3.6
+ 226.1u 1.5 229.77u 2.6 250u 2.6 450u 3.6 460u 3.6 565u 1.5 568.67u 2.6 590u 2.6 593u 3.5
+ 594.9u 1.6 601.57u 3.6 603.67u 1.5 605u 1.5)
rsource source vstore 1k
cstore vstore 0 10p

* time-step guides
* The 100 ns limit reads the slow levels within 2 mV of a 5 ns run, but the fast segments need short
* steps, and ngspice has one limit for the whole run. Pulses on an unconnected node therefore set corners
* every 10 ns through each 1 V/us fall and every 40 ns on the climb and the burst rises. A 10 ns limit
* everywhere reads the same levels within 5 mV at three times the CPU time.
* A pulse with no flat top (period = rise + fall) sets its corners only once in ngspice 45, so each
* guide has a flat top as long as its edges.
vguide1 guide1 0 pulse(0 1 180u 10n 10n 10n 40n 60)
vguide2 guide2 0 pulse(0 1 210u 40n 40n 40n 160n 88)
vguide3 guide3 0 pulse(0 1 224u 10n 10n 10n 40n 58)
vguide4 guide4 0 pulse(0 1 590u 40n 40n 40n 160n 19)
vguide5 guide5 0 pulse(0 1 593u 10n 10n 10n 40n 55)
vguide6 guide6 0 pulse(0 1 595.2u 40n 40n 40n 160n 40)
vguide7 guide7 0 pulse(0 1 601.57u 10n 10n 10n 40n 58)
rguide1 guide1 0 1meg
rguide2 guide2 0 1meg
rguide3 guide3 0 1meg
rguide4 guide4 0 1meg
rguide5 guide5 0 1meg
rguide6 guide6 0 1meg
rguide7 guide7 0 1meg

vmeter vstore vldu2 0
xldu2 vldu2 stop swn 0 ldu2
xswitch vstore swn vout 0 out_switch

* MCU: 10 uA at 3 V as 300 kohm, with 20 pF of decoupling
rmcu vout 0 300k
cmcu vout 0 20p

.tran 20n 605u 0 100n uic

.control
set num_threads=1
save v(source) v(vstore) v(swn) v(stop) v(vout) i(vmeter) v(xldu2.nrdy)
run

* Levels are read on the source side, because closing into the 20 pF decoupling sags VSTORE within
* one time step. A closure, opening or stop that is missing from its segment prints 9.99 V.
let gap = v(vstore) - v(swn)
let over = v(stop) - 0.5*v(vstore)
let none = 9.99

* rise from an empty storage
meas tran gap_start find gap at=1u
meas tran gap_max max gap from=1u to=180u
if (gap_start lt 0.5) and (gap_max gt 0.5)
  let t_close_zero = -1
  meas tran t_close_zero when gap=0.5 rise=1 from=1u to=180u
  if t_close_zero lt 0
    let v_close_zero = none
    echo "v_close_zero = $&v_close_zero"
  else
    meas tran v_close_zero find v(source) at=t_close_zero
  end
else
  let v_close_zero = none
  echo "v_close_zero = $&v_close_zero"
end
meas tran over_max max over from=1u to=180u
if over_max gt 0
  let t_stop_zero = -1
  meas tran t_stop_zero when over=0 rise=1 from=1u to=180u
  if t_stop_zero lt 0
    let v_stop_zero = none
    echo "v_stop_zero = $&v_stop_zero"
  else
    meas tran v_stop_zero find v(source) at=t_stop_zero
  end
else
  let v_stop_zero = none
  echo "v_stop_zero = $&v_stop_zero"
end
meas tran gap_end find gap at=182.1u
if (gap_max gt 0.5) and (gap_end lt 0.5)
  let t_open_zero = -1
  meas tran t_open_zero when gap=0.5 fall=1 from=180u to=182.1u
  if t_open_zero lt 0
    let v_open_zero = 0
    echo "v_open_zero = $&v_open_zero"
  else
    meas tran v_open_zero find v(source) at=t_open_zero
  end
else
  let v_open_zero = 0
  echo "v_open_zero = $&v_open_zero"
end

let stop_margin_zero = v_stop_zero - v_close_zero
if v_stop_zero gt 9
  let stop_margin_zero = -none
end
echo "stop_margin_zero = $&stop_margin_zero"

* dip below the working range and back to 2.2 V, no closure
meas tran gap_dip max gap from=182.2u to=210u
let dip_closes = gap_dip gt 0.5
echo "dip_closes = $&dip_closes"

* back from 1.5 V to the 2.6 V hold before the bursts, no closure
meas tran gap_back max gap from=565.1u to=590u
let back_closes = gap_back gt 0.5
echo "back_closes = $&back_closes"

* climb from 2.2 V at 0.1 V/us
meas tran gap_start find gap at=210u
meas tran gap_max max gap from=210u to=224u
if (gap_start lt 0.5) and (gap_max gt 0.5)
  let t_close_climb = -1
  meas tran t_close_climb when gap=0.5 rise=1 from=210u to=224u
  if t_close_climb lt 0
    let v_close_climb = none
    echo "v_close_climb = $&v_close_climb"
  else
    meas tran v_close_climb find v(source) at=t_close_climb
  end
else
  let v_close_climb = none
  echo "v_close_climb = $&v_close_climb"
end
meas tran over_max max over from=210u to=224u
if over_max gt 0
  let t_stop_climb = -1
  meas tran t_stop_climb when over=0 rise=1 from=210u to=224u
  if t_stop_climb lt 0
    let v_stop_climb = none
    echo "v_stop_climb = $&v_stop_climb"
  else
    meas tran v_stop_climb find v(source) at=t_stop_climb
  end
else
  let v_stop_climb = none
  echo "v_stop_climb = $&v_stop_climb"
end
meas tran gap_end find gap at=226.1u
if (gap_max gt 0.5) and (gap_end lt 0.5)
  let t_open_climb = -1
  meas tran t_open_climb when gap=0.5 fall=1 from=224u to=226.1u
  if t_open_climb lt 0
    let v_open_climb = 0
    echo "v_open_climb = $&v_open_climb"
  else
    meas tran v_open_climb find v(source) at=t_open_climb
  end
else
  let v_open_climb = 0
  echo "v_open_climb = $&v_open_climb"
end

let stop_margin_climb = v_stop_climb - v_close_climb
if v_stop_climb gt 9
  let stop_margin_climb = -none
end
echo "stop_margin_climb = $&stop_margin_climb"

* ready and idle current at 2.6 V, switch open
meas tran nrdy_idle max v(xldu2.nrdy) from=235u to=250u
let ready = nrdy_idle lt 1.3
echo "ready = $&ready"
meas tran i_idle avg i(vmeter) from=235u to=250u
let idle_na = 1e9 * i_idle
echo "idle_na = $&idle_na"

* switch leakage on the rise from empty, 2.0 to 2.8 V, before any closure
meas tran v_out_idle avg v(vout) from=100u to=140u
let leak_na = 1e9 * v_out_idle / 300k
echo "leak_na = $&leak_na"

* slow ramp
meas tran gap_start find gap at=250u
meas tran gap_max max gap from=250u to=450u
if (gap_start lt 0.5) and (gap_max gt 0.5)
  let t_close = -1
  meas tran t_close when gap=0.5 rise=1 from=250u to=450u
  if t_close lt 0
    let t_close = 450u
    let v_close = none
    echo "v_close = $&v_close"
  else
    meas tran v_close find v(source) at=t_close
  end
else
  let t_close = 450u
  let v_close = none
  echo "v_close = $&v_close"
end
meas tran over_max max over from=250u to=460u
meas tran over_end find over at=565u
if (over_max gt 0) and (over_end lt 0)
  let t_stop = -1
  meas tran t_stop when over=0 rise=1 from=250u to=460u
  if t_stop lt 0
    let t_stop = 460u
    let v_stop = none
    echo "v_stop = $&v_stop"
  else
    meas tran v_stop find v(source) at=t_stop
  end
  let t_release = -1
  meas tran t_release when over=0 fall=1 from=$&t_stop to=565u
  if t_release lt 0
    let t_release = 460u
    let v_release = 0
    echo "v_release = $&v_release"
  else
    meas tran v_release find v(source) at=t_release
  end
  let stop_hysteresis = v_stop - v_release
  echo "stop_hysteresis = $&stop_hysteresis"
  let stop_margin = v_stop - v_close
  if v_stop gt 9
    let stop_margin = -none
  end
else
  let t_stop = 460u
  let t_release = 460u
  let v_stop = none
  let stop_margin = -none
  echo "v_stop = $&v_stop"
end
echo "stop_margin = $&stop_margin"
meas tran gap_top find gap at=460u
meas tran gap_end find gap at=565u
if (gap_top gt 0.5) and (gap_end lt 0.5)
  let t_open = -1
  meas tran t_open when gap=0.5 fall=1 from=460u to=565u
  if t_open lt 0
    let v_open = 0
    echo "v_open = $&v_open"
  else
    meas tran v_open find v(source) at=t_open
  end
else
  let v_open = 0
  echo "v_open = $&v_open"
end

* LDU2 current in each state of the slow ramp, 1 us clear of every edge
let t_edge = t_close - 1u
meas tran i_open avg i(vmeter) from=251u to=$&t_edge
let i_open_na = 1e9 * i_open
echo "i_open_na = $&i_open_na"
if (t_close lt 450u) and (t_stop lt 460u) and (t_stop gt t_close)
  let t_from = t_close + 1u
  let t_to = t_stop - 1u
  meas tran i_closed avg i(vmeter) from=$&t_from to=$&t_to
  let t_from = t_stop + 1u
  let t_to = t_release - 1u
  meas tran i_stop avg i(vmeter) from=$&t_from to=$&t_to
  let i_closed_na = 1e9 * i_closed
  let i_stop_na = 1e9 * i_stop
else
  let i_closed_na = 1e9 * none
  let i_stop_na = 1e9 * none
end
echo "i_closed_na = $&i_closed_na"
echo "i_stop_na = $&i_stop_na"

* highest 1 us mean on the slow ramp, so the short charge of the switch gate does not count
* linearize works on the 20 ns print step, so 1 us is 50 points
linearize i(vmeter)
let charge = integ(i(vmeter))
let last = length(charge) - 1
let first = last - 50
let mean_1us = (charge[50,$&last] - charge[0,$&first]) / 1u
let window = time[0,$&first]
let on_ramp = (window ge 250u) and (window le 564u)
let i_peak_ua = 1e6 * vecmax(mean_1us * on_ramp)
echo "i_peak_ua = $&i_peak_ua"
setplot tran1

* switch drop at about 10 uA
meas tran t_drop when v(vstore)=3.25 cross=last from=250u to=450u
meas tran v_store_drop find v(vstore) at=t_drop
meas tran v_out_drop find v(vout) at=t_drop
let drop_mv = 1000 * (v_store_drop - v_out_drop)
echo "drop_mv = $&drop_mv"

* first burst, +0.3 V/us then -1 V/us
meas tran gap_start find gap at=590u
meas tran gap_max max gap from=590u to=593u
if (gap_start lt 0.5) and (gap_max gt 0.5)
  let t_close_fast = -1
  meas tran t_close_fast when gap=0.5 rise=1 from=590u to=593u
  if t_close_fast lt 0
    let v_close_fast = none
    echo "v_close_fast = $&v_close_fast"
  else
    meas tran v_close_fast find v(source) at=t_close_fast
  end
else
  let v_close_fast = none
  echo "v_close_fast = $&v_close_fast"
end
meas tran gap_end find gap at=594.9u
if (gap_max gt 0.5) and (gap_end lt 0.5)
  let t_open_fast = -1
  meas tran t_open_fast when gap=0.5 fall=1 from=593u to=594.9u
  if t_open_fast lt 0
    let v_open_fast = 0
    echo "v_open_fast = $&v_open_fast"
  else
    meas tran v_open_fast find v(source) at=t_open_fast
  end
else
  let v_open_fast = 0
  echo "v_open_fast = $&v_open_fast"
end

* second burst, rising again from 1.6 V
meas tran gap_start find gap at=594.9u
meas tran gap_max max gap from=594.9u to=601.57u
if (gap_start lt 0.5) and (gap_max gt 0.5)
  let t_close_second = -1
  meas tran t_close_second when gap=0.5 rise=1 from=594.9u to=601.57u
  if t_close_second lt 0
    let v_close_second = none
    echo "v_close_second = $&v_close_second"
  else
    meas tran v_close_second find v(source) at=t_close_second
  end
else
  let v_close_second = none
  echo "v_close_second = $&v_close_second"
end
meas tran over_max max over from=594.9u to=601.57u
if over_max gt 0
  let t_stop_second = -1
  meas tran t_stop_second when over=0 rise=1 from=594.9u to=601.57u
  if t_stop_second lt 0
    let v_stop_second = none
    echo "v_stop_second = $&v_stop_second"
  else
    meas tran v_stop_second find v(source) at=t_stop_second
  end
else
  let v_stop_second = none
  echo "v_stop_second = $&v_stop_second"
end
let stop_margin_second = v_stop_second - v_close_second
if v_stop_second gt 9
  let stop_margin_second = -none
end
echo "stop_margin_second = $&stop_margin_second"
meas tran gap_end find gap at=603.67u
if (gap_max gt 0.5) and (gap_end lt 0.5)
  let t_open_second = -1
  meas tran t_open_second when gap=0.5 fall=1 from=601.57u to=603.67u
  if t_open_second lt 0
    let v_open_second = 0
    echo "v_open_second = $&v_open_second"
  else
    meas tran v_open_second find v(source) at=t_open_second
  end
else
  let v_open_second = 0
  echo "v_open_second = $&v_open_second"
end
.endc

.include circuits/ldu2.spice
.end
