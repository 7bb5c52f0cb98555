* lna_core
.subckt lna_core inp inn srcp srcn dp dn vsink vcas t4 t3 t2 t1 t0 iref en vdd vss
xpair inp inn srcp srcn dp dn vcas vdd vss input_pair
xbankp inp srcp t4 t3 t2 t1 t0 vss trim_bank
xbankn inn srcn t4 t3 t2 t1 t0 vss trim_bank
xbias iref inp inn vcas vsink en enb vdd vss bias_mirror
xprecharge inp inn iref enb vdd vss precharge
.ends lna_core
