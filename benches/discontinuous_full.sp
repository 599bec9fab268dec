discontinuous: whole circuit at -14 dBm, storage from 2.9 V
.param v_store0=2.9
.include benches/discontinuous.inc
.end
