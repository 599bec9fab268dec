clamp_dc: rect_core current against VRECT with RFIN grounded, DC sweep
xcore 0 VRECT 0 rect_core
vrect VRECT 0 0

.control
set num_threads=1
save i(vrect)
dc vrect 0 1.9 2m

* The clamp's branches can't be told apart on the extracted core, so this is the whole core's current:
* the clamp plus the rectifier's reverse leakage.
let i_core = -i(vrect)
meas dc i_1v1 find i_core at=1.1
meas dc i_1v2 find i_core at=1.2
meas dc v_50u when i_core=50u rise=1
let i_core_1v1_na = i_1v1*1e9
let i_core_1v2_na = i_1v2*1e9
let v_clamp_50ua = v_50u
print i_core_1v1_na i_core_1v2_na v_clamp_50ua
.endc
.end
