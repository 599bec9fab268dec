rect_boost: gate boosts of the six rectifying devices at -14 dBm and -5 dBm
.include benches/rf_source.inc
.include benches/matching.inc

* sensitivity point, VRECT held at 1.2 V
* The slow ramp lets the gate stage bootstrap while its source bias is still low, as in a real start.
xsrc1 RF1 0 rf_source p_dbm=-14
xcore1 RF1 VR1 0 rect_core
vhold VR1 0 pwl(0 0 1.5u 1.2)

* strongest input, clamped into the reservoir and the LDU1 idle load (150 nA at 1.1 V)
xsrc2 RF2 0 rf_source p_dbm=-5
xcore2 RF2 VR2 0 rect_core
xres VR2 0 reservoir
rldu VR2 0 7.3Meg

.control
set num_threads=1
save xcore1.a1 xcore1.a2 xcore1.a3 xcore1.a4 xcore1.d1 xcore1.d2 VR1 xcore2.a1 xcore2.a2 xcore2.a3 xcore2.a4 xcore2.d1 xcore2.d2 VR2 @m.xcore1.xv1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcore1.xh1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcore1.xv2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcore1.xh2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcore1.xv3.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcore1.xh3.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 28p 3.5u 0 28p

* boost is the gate less the diode-connected gate, over the last 400 RF periods
let t_start = 3.5e-6 - 400/868e6
let b_v1_m14 = v(xcore1.d1)
meas tran boost_v1_m14 avg b_v1_m14 from=$&t_start to=3.5e-6
let b_h1_m14 = v(xcore1.a2)-v(xcore1.a1)
meas tran boost_h1_m14 avg b_h1_m14 from=$&t_start to=3.5e-6
let b_v2_m14 = v(xcore1.d2)-v(xcore1.d1)
meas tran boost_v2_m14 avg b_v2_m14 from=$&t_start to=3.5e-6
let b_h2_m14 = v(xcore1.a3)-v(xcore1.a2)
meas tran boost_h2_m14 avg b_h2_m14 from=$&t_start to=3.5e-6
let b_v3_m14 = v(VR1)-v(xcore1.d2)
meas tran boost_v3_m14 avg b_v3_m14 from=$&t_start to=3.5e-6
let b_h3_m14 = v(xcore1.a4)-v(xcore1.a3)
meas tran boost_h3_m14 avg b_h3_m14 from=$&t_start to=3.5e-6
let b_v1_m5 = v(xcore2.d1)
meas tran boost_v1_m5 avg b_v1_m5 from=$&t_start to=3.5e-6
let b_h1_m5 = v(xcore2.a2)-v(xcore2.a1)
meas tran boost_h1_m5 avg b_h1_m5 from=$&t_start to=3.5e-6
let b_v2_m5 = v(xcore2.d2)-v(xcore2.d1)
meas tran boost_v2_m5 avg b_v2_m5 from=$&t_start to=3.5e-6
let b_h2_m5 = v(xcore2.a3)-v(xcore2.a2)
meas tran boost_h2_m5 avg b_h2_m5 from=$&t_start to=3.5e-6
let b_v3_m5 = v(VR2)-v(xcore2.d2)
meas tran boost_v3_m5 avg b_v3_m5 from=$&t_start to=3.5e-6
let b_h3_m5 = v(xcore2.a4)-v(xcore2.a3)
meas tran boost_h3_m5 avg b_h3_m5 from=$&t_start to=3.5e-6

* threshold margin at -14 dBm, from each device's own vth at its body bias
let vth_v1 = @m.xcore1.xv1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vth_v1_m14 avg vth_v1 from=$&t_start to=3.5e-6
let margin_v1_m14 = vth_v1_m14 - boost_v1_m14
let vth_h1 = @m.xcore1.xh1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vth_h1_m14 avg vth_h1 from=$&t_start to=3.5e-6
let margin_h1_m14 = vth_h1_m14 - boost_h1_m14
let vth_v2 = @m.xcore1.xv2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vth_v2_m14 avg vth_v2 from=$&t_start to=3.5e-6
let margin_v2_m14 = vth_v2_m14 - boost_v2_m14
let vth_h2 = @m.xcore1.xh2.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vth_h2_m14 avg vth_h2 from=$&t_start to=3.5e-6
let margin_h2_m14 = vth_h2_m14 - boost_h2_m14
let vth_v3 = @m.xcore1.xv3.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vth_v3_m14 avg vth_v3 from=$&t_start to=3.5e-6
let margin_v3_m14 = vth_v3_m14 - boost_v3_m14
let vth_h3 = @m.xcore1.xh3.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vth_h3_m14 avg vth_h3 from=$&t_start to=3.5e-6
let margin_h3_m14 = vth_h3_m14 - boost_h3_m14
print margin_v1_m14 margin_h1_m14 margin_v2_m14 margin_h2_m14 margin_v3_m14 margin_h3_m14
.endc
.end
