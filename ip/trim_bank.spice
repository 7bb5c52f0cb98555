* trim_bank
.subckt trim_bank gate source t4 t3 t2 t1 t0 vss

* BINARY MIM UNITS
* A 5.5 um unit is about 64 fF. With the pads in, code 0 sits near 485 MHz
* at ss_hot and code 31 near 383 MHz at ff_cold without the plate couplings,
* their worst cases. Bottom plates face the switches.
xc0 gate n0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1 gate n1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 mult=2 m=2
xc2 gate n2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 mult=4 m=4
xc3 gate n3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 mult=8 m=8
xc4 gate n4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 mult=16 m=16

* SWITCHES
* A 4 um switch measures 190 ohm on at tt and 255 ohm at ss_hot, with the
* gate at the supply and the source at 0 V, so one unit has a Q of 30 at tt
* and 20 at ss_hot at 433.92 MHz (switch bench). Off, each unit adds a few fF
* of drain junction in series with its capacitor, which sets code 0.
xs0 n0 t0 source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 n1 t1 source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xs2 n2 t2 source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xs3 n3 t3 source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xs4 n4 t4 source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16

* HOLD DEVICES
* Each floating node is held at the source by a minimum device that stays off,
* so nothing resistive sits across an off switch (R8).
xh0 n0 vss source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1 n1 vss source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2 n2 vss source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh3 n3 vss source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh4 n4 vss source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_bank
