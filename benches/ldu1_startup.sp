LDU1 start-up: no enable on ramps to 0.95 V in 1 us and 100 us, enable on the way to 1.2 V
.include benches/en_replica.inc
.include circuits/ldu1.spice

* two copies, one for each ramp, each through 10 kohm; both go on to 1.2 V at 25 mV/us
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

.save v(VRF) v(ENF) v(VRS) v(ENS)
.control
set num_threads=1
tran 5n 116u

* EN counts as asserted above half of VRECT, and only once VRECT can drive the VCO (0.4 V)
let dfast = v(ENF) - 0.5*v(VRF) - 0.2
let dslow = v(ENS) - 0.5*v(VRS) - 0.2
meas tran v_enable_fast find v(VRF) when dfast=0 rise=1 from=6u
meas tran v_enable find v(VRS) when dslow=0 rise=1 from=105u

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
