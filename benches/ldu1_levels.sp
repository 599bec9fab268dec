LDU1 on and off levels, slow and fast ramps
.include benches/en_replica.inc
.include circuits/ldu1.spice

* VRECT through 10 kohm
* first rise from 0 at 1 V/us, then slow up and down (40 us each), then 0.3 V/us down to a dip at
* 0.7 V, held 1 us, and 1 V/us up. The fast ramps run on to 1.45 V, so a late enable reads high.
vsrc src 0 pwl(0 0 1.45u 1.45 3u 1.45 9u 0.8 10u 0.8 50u 1.25 90u 0.8 90.65u 1.45 92u 1.45 94.5u 0.7 95.5u 0.7 96.25u 1.45 97u 1.45)
rsrc src VRECT 10k
xldu1 VRECT EN IBIAS 0 ldu1

* replica of the VCO enable input and IBIAS diode
xreplica VRECT EN 0 en_replica
XMIB IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(VRECT) v(EN) v(xldu1.taph) v(xldu1.tapl)

* 1 in a mismatch sample of the sign-off header, 0 at a corner
.csparam mismatch_sample = {MC_MM_SWITCH}
.control
set num_threads=1

* levels; an edge that never comes leaves 9.9 V, which fails every row
let v_on_first = 9.9
let v_on = 9.9
let v_off = 9.9
let v_on_fast = 9.9
let v_off_fast = 9.9

* A mismatch sample is judged on the slow on-level alone, so its run ends once EN has set on the slow
* rise: after the first enable, its release on the fall to 0.8 V, and the next enable
if mismatch_sample > 0.5
  stop when v(EN) > 0.9
  tran 2n 50u
  delete all
  stop when v(EN) < 0.1
  resume
  delete all
  stop when v(EN) > 0.9
  resume
  meas tran v_on_first find v(VRECT) when v(EN)=0.5 rise=1 from=0 to=3u
  meas tran v_on find v(VRECT) when v(EN)=0.5 rise=1 from=10u to=50u
else
  tran 2n 97u
  meas tran v_on_first find v(VRECT) when v(EN)=0.5 rise=1 from=0 to=3u
  meas tran v_on find v(VRECT) when v(EN)=0.5 rise=1 from=10u to=50u
  meas tran v_off find v(VRECT) when v(EN)=0.5 fall=1 from=50u to=90u
  meas tran v_off_fast find v(VRECT) when v(EN)=0.5 fall=1 from=92u to=95.5u
  meas tran v_on_fast find v(VRECT) when v(EN)=0.5 rise=1 from=95.5u to=97u
  let first_on_error = abs(v_on_first - v_on)
  let on_fast_error = abs(v_on_fast - v_on)
  let off_fast_error = abs(v_off_fast - v_off)
  echo first_on_error = $&first_on_error
  echo on_fast_error = $&on_fast_error
  echo off_fast_error = $&off_fast_error

  * tap error at 1 V/us, less its static part just before the ramp
  let err_h = v(xldu1.taph) - 6/11*v(VRECT)
  let err_l = v(xldu1.tapl) - 5/11*v(VRECT)
  meas tran err_h0 find err_h at=89.9u
  meas tran err_l0 find err_l at=89.9u
  meas tran err_h_max max err_h from=90u to=90.6u
  meas tran err_h_min min err_h from=90u to=90.6u
  meas tran err_l_max max err_l from=90u to=90.6u
  meas tran err_l_min min err_l from=90u to=90.6u
  let lag = 1000*max(max(abs(err_h_max-err_h0), abs(err_h_min-err_h0)), max(abs(err_l_max-err_l0), abs(err_l_min-err_l0)))
  echo tap_lag_mv = $&lag
end
.endc
.end
