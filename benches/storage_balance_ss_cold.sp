storage_balance: whole circuit at -14 dBm, storage held 20 mV under the closing level at ss_cold
.param v_hold=3.003
.include benches/storage_balance.inc
.end
