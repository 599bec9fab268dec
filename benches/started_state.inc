* Reservoir and first half at 0 V, storage at v_store0, and the stopped pump's stage nodes on the ramp
* from 1.0 V to the storage. The operating point under these conditions gives LDU2 its settled state.
.ic v(VRECT)=0 v(VSTORE)={v_store0}
.ic v(xchip.xpump.N1)={1+(v_store0-1)/8} v(xchip.xpump.N2)={1+2*(v_store0-1)/8}
.ic v(xchip.xpump.N3)={1+3*(v_store0-1)/8} v(xchip.xpump.N4)={1+4*(v_store0-1)/8}
.ic v(xchip.xpump.N5)={1+5*(v_store0-1)/8} v(xchip.xpump.N6)={1+6*(v_store0-1)/8}
.ic v(xchip.xpump.N7)={1+7*(v_store0-1)/8}

* LDU2's latch starts open and its close comparator below its level, as a storage that rose to v_store0
* leaves them. Without this the operating point can pick the other side of either hysteresis, or fail to
* converge and fall back to a pseudo-transient that loses the storage.
.ic v(xchip.xldu2.xlatch.Q)=0 v(xchip.xldu2.xlatch.QB)={v_store0}
.ic v(xchip.xldu2.ABOVE_CLOSE)=0 v(xchip.xldu2.BELOW_CLOSE)={v_store0}
