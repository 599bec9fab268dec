discontinuous: whole circuit at -14 dBm, storage from 0 V
.param v_store0=0
.include benches/discontinuous.inc
.end
