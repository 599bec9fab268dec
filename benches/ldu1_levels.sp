LDU1 on and off levels, slow and fast ramps
.include benches/en_replica.inc
.include circuits/ldu1.spice

* VRECT through 10 kohm: rise to 0.8 V, slow up and down (40 us each), then 1 V/us up and 0.3 V/us down to 0.7 V
vsrc src 0 pwl(0 0 2u 0.8 10u 0.8 50u 1.25 90u 0.8 93u 0.8 93.45u 1.25 95u 1.25 96.83u 0.7 99u 0.7)
rsrc src VRECT 10k
xldu1 VRECT EN IBIAS 0 ldu1

* replica of the VCO enable input and IBIAS diode
xreplica VRECT EN 0 en_replica
XMIB IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(VRECT) v(EN) v(xldu1.taph) v(xldu1.tapl)
.control
set num_threads=1
tran 2n 99u
meas tran v_on find v(VRECT) when v(EN)=0.5 rise=1 from=10u to=50u
meas tran v_off find v(VRECT) when v(EN)=0.5 fall=1 from=50u to=93u
meas tran v_on_fast find v(VRECT) when v(EN)=0.5 rise=1 from=93u to=95u
meas tran v_off_fast find v(VRECT) when v(EN)=0.5 fall=1 from=95u to=99u

* tap error at 1 V/us, less its static part just before the ramp
let err_h = v(xldu1.taph) - 6/11*v(VRECT)
let err_l = v(xldu1.tapl) - 5/11*v(VRECT)
meas tran err_h0 find err_h at=92.9u
meas tran err_l0 find err_l at=92.9u
meas tran err_h_max max err_h from=93u to=93.6u
meas tran err_h_min min err_h from=93u to=93.6u
meas tran err_l_max max err_l from=93u to=93.6u
meas tran err_l_min min err_l from=93u to=93.6u
let lag = 1000*max(max(abs(err_h_max-err_h0), abs(err_h_min-err_h0)), max(abs(err_l_max-err_l0), abs(err_l_min-err_l0)))
echo tap_lag_mv = $&lag
.endc
.end
