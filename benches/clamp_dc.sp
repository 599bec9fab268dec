clamp_dc: clamp current against VRECT, DC sweep
xcore 0 VRECT 0 rect_core
vrect VRECT 0 0

.control
set num_threads=1
save i(vrect) @m.xcore.xp1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xpi.msky130_fd_pr__pfet_01v8[id] @m.xcore.xns.msky130_fd_pr__nfet_01v8[id]
dc vrect 0 1.9 2m

* clamp branches: sense chain, comparator load, inverter and shunt
let i_clamp = @m.xcore.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xpi.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xns.msky130_fd_pr__nfet_01v8[id]
let i_core = -i(vrect)
meas dc i_1v1 find i_clamp at=1.1
meas dc i_1v2 find i_clamp at=1.2
meas dc i_core_1v2 find i_core at=1.2
meas dc v_50u when i_clamp=50u rise=1
let i_clamp_1v1_na = i_1v1*1e9
let i_clamp_1v2_na = i_1v2*1e9
let i_core_1v2_na = i_core_1v2*1e9
let v_clamp_50ua = v_50u
print i_clamp_1v1_na i_clamp_1v2_na i_core_1v2_na v_clamp_50ua
.endc
.end
