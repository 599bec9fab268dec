LDU1 start-up: no enable on a ramp to 0.95 V in 10 us
.include benches/en_replica.inc
.include circuits/ldu1.spice

* VRECT through 10 kohm, then held
vmid srcm 0 pwl(0 0 10u 0.95 30u 0.95)
rmid srcm VRM 10k
xmid VRM ENM IBM 0 ldu1

* replica of the VCO enable input and IBIAS diode
xreplica_mid VRM ENM 0 en_replica
XMMB IBM IBM 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(VRM) v(ENM)
.control
set num_threads=1
tran 5n 30u

* EN counts as asserted above half of VRECT, and only once VRECT can drive the VCO (0.4 V)
let dmid = v(ENM) - 0.5*v(VRM) - 0.2

* rising crossings on a 10 ns grid
linearize dmid
let nm = 0
let i = 1
let n = length(time)
while i < n
  if dmid[i] > 0
    if dmid[i-1] <= 0
      let nm = nm + 1
    end
  end
  let i = i + 1
end
echo enables_10us = $&nm
.endc
.end
