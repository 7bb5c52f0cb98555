* soatune bank switch on-resistance and unit Q at 433.92 MHz
.param vdd=1.8

* SWITCH ALONE AND ONE UNIT
* The gate sits at the trim level and the source at the M1 source, near 0 V.
vgate gate 0 {vdd}
vswitch drain 0 dc 0 ac 1
xswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit top 0 dc 0 ac 1
xcap top plate sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunit plate gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
ac lin 1 433.92meg 433.92meg
let zswitch = -1/i(vswitch)
let zunit = -1/i(vunit)
let ron_ohm = real(zswitch)
let unit_pf = -1e12/(2*pi*433.92e6*imag(zunit))
let unit_q = -imag(zunit)/real(zunit)
print ron_ohm
print unit_pf
print unit_q
.endc
.end
