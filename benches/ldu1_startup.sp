LDU1 start-up: no enable on ramps to 0.95 V in 1 us and 100 us, enable on the way to 1.2 V
.include benches/en_replica.inc
.include circuits/ldu1.spice

* two copies, one for each ramp, each through 10 kohm, going on to 1.2 V at 25 mV/us.
* The 10 us ramp has a deck of its own (ldu1_ramp10), so this run does not carry a third copy to 116 us.
vfast srcf 0 pwl(0 0 1u 0.95 6u 0.95 16u 1.2 116u 1.2)
rfast srcf VRF 10k
xfast VRF ENF IBF 0 ldu1
vslow srcs 0 pwl(0 0 100u 0.95 105u 0.95 115u 1.2 116u 1.2)
rslow srcs VRS 10k
xslow VRS ENS IBS 0 ldu1

* replicas of the VCO enable input and IBIAS diode
xreplica_fast VRF ENF 0 en_replica
XMFB IBF IBF 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreplica_slow VRS ENS 0 en_replica
XMSB IBS IBS 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(VRF) v(ENF) v(VRS) v(ENS) v(xfast.vref) v(xfast.nrdy) v(xslow.vref) v(xslow.nrdy)
.control
set num_threads=1
tran 5n 116u

* EN counts as asserted above half of VRECT, and only once VRECT can drive the VCO (0.4 V)
let dfast = v(ENF) - 0.5*v(VRF) - 0.2
let dslow = v(ENS) - 0.5*v(VRS) - 0.2
meas tran v_enable_fast find v(VRF) when dfast=0 rise=1 from=6u
meas tran v_enable find v(VRS) when dslow=0 rise=1 from=105u

* reference ready: NRDY low for good and VREF within 10 mV of its settled value, from VRECT at 0.8 V.
* On the 100 us ramp VREF is compared with itself 4 us later, which takes out its supply slope.
let t_ready_fast = 99
let t_ready_slow = 99
let t_vref_fast = 99
let ready_us = 99
meas tran t_cross_fast when v(VRF)=0.8 rise=1
meas tran t_cross_slow when v(VRS)=0.8 rise=1
meas tran vref_end_fast find v(xfast.vref) at=5.9u
let settle_fast = abs(v(xfast.vref) - vref_end_fast) - 0.01
meas tran t_vref_fast when settle_fast=0 fall=last from=0 to=6u
let nrdy_fast = v(xfast.nrdy) - 0.5*v(VRF)
let nrdy_slow = v(xslow.nrdy) - 0.5*v(VRS)
meas tran t_ready_fast when nrdy_fast=0 fall=last from=0 to=6u
meas tran t_ready_slow when nrdy_slow=0 fall=last from=0 to=105u
let t_slow_1 = t_cross_slow + 1u
let t_slow_5 = t_cross_slow + 5u
meas tran vref_slow_1 find v(xslow.vref) at=$&t_slow_1
meas tran vref_slow_5 find v(xslow.vref) at=$&t_slow_5
let ready_fast_us = 1e6*(max(t_ready_fast, t_vref_fast) - t_cross_fast)
let ready_slow_us = max(0, 1e6*(t_ready_slow - t_cross_slow))
if abs(vref_slow_5 - vref_slow_1) > 0.01
  let ready_slow_us = 99
end
let ready_us = max(ready_fast_us, ready_slow_us)
echo ready_fast_us = $&ready_fast_us
echo ready_slow_us = $&ready_slow_us
echo ready_us = $&ready_us

* rising crossings before the final rise, on a 10 ns grid
linearize dfast dslow
let nf = 0
let ns = 0
let i = 1
let n = length(time)
while i < n
  if time[i] < 6u
    if dfast[i] > 0
      if dfast[i-1] <= 0
        let nf = nf + 1
      end
    end
  end
  if time[i] < 105u
    if dslow[i] > 0
      if dslow[i-1] <= 0
        let ns = ns + 1
      end
    end
  end
  let i = i + 1
end
echo enables_1us = $&nf
echo enables_100us = $&ns
.endc
.end
