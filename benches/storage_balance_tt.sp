storage_balance: whole circuit at -14 dBm, storage held 20 mV under the closing level at tt
.param v_hold=2.967
.include benches/storage_balance.inc
.end
