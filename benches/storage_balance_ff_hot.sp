storage_balance: whole circuit at -14 dBm, storage held 20 mV under the closing level at ff_hot
.param v_hold=2.928
.include benches/storage_balance.inc
.end
