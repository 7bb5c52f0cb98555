* lna
.subckt lna inp inn srcp srcn outp outn t4 t3 t2 t1 t0 iref en vdd vss
xcore inp inn srcp srcn dp dn vsink vcas t4 t3 t2 t1 t0 iref en vdd vss lna_core
xbuffer dp dn outp outn vsink vcas en vdd vss sf_buffer

* WIRE LOADS (estimates)
* Core to follower
cwdp dp vss 20f
cwdn dn vss 20f
cwvsink vsink vss 20f
.ends lna
