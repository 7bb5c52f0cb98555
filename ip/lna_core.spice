* lna_core
.subckt lna_core inp inn srcp srcn dp dn vsink vcas t4 t3 t2 t1 t0 iref vdd vss
xpair inp inn srcp srcn dp dn vcas vdd vss input_pair
xbankp inp srcp t4 t3 t2 t1 t0 vss trim_bank
xbankn inn srcn t4 t3 t2 t1 t0 vss trim_bank
xbias iref inp inn vcas vsink vdd vss bias_mirror

* WIRE LOADS (estimates)
* Bank to pair at gate and source, and the trim lines across both banks
cwbankp inp vss 10f
cwbankn inn vss 10f
cwbanksp srcp vss 10f
cwbanksn srcn vss 10f
cwt4 t4 vss 20f
cwt3 t3 vss 20f
cwt2 t2 vss 20f
cwt1 t1 vss 20f
cwt0 t0 vss 20f
.ends lna_core
