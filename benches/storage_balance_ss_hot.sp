storage_balance: whole circuit at -14 dBm, storage held 20 mV under the closing level at ss_hot
.param v_hold=2.966
.include benches/storage_balance.inc
.end
