* sf_buffer
.subckt sf_buffer dp dn outp outn vsink vcas en vdd vss

* FOLLOWERS
* 400 um gives about 30 mS at 1.7 mA, and the output rests near 0.8 V.
xm3p hp dp outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=80 m=80
xm3n hn dn outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=80 m=80

* HEADERS
* With en low dp and dn rest at vdd through the loads, so M3 is fully on and
* only a cut drain keeps it from fighting the pull-downs. 200 um drops about
* 25 mV at 1.7 mA and stays under 0.3 V at the peak current near P1dB. High
* threshold, because standard pfets leak 5.2 uA each at ff, 85 C and 1.89 V.
xm6p hp enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=40 m=40
xm6n hn enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=40 m=40

* PULL-DOWNS
* Minimum devices hold the outputs at vss with en low. Off, each adds about
* 1 fF to its output.
xm7p outp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n outn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENABLE INVERTER
* Sized to switch the two header gates (about 0.8 pF) in a few ns.
xm8 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINKS
* M4 runs at the finger current of MB and M5 at that of M2R, on the
* reference's own gate voltages, so M4's drain sits at the drain voltage of
* MB and each sink carries 34 times iref whatever the output level.
xm4p sp gp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=204 m=204
xm4n sn gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=204 m=204
xm5p outp cgp sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=102 m=102
xm5n outn cgn sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=102 m=102

* CASCODE GATE DAMPING
* The supply bond wires and the output nodes form a common-mode resonance
* near 5 to 11 GHz, and vcas is decoupled to the die vss, which bounces with
* it. About 140 ohm in each cascode gate damps that mode.
xrcp vcas cgp vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xrcn vcas cgn vss sky130_fd_pr__res_high_po w=5.73 l=1.2

* CROSS DRIVE
* Each sink's gate is AC-coupled to the opposite drain, so a sink pulls
* harder as its own output falls and the pair drives the load push-pull.
* A class-A sink would compress at its bias current. 0.8 pF against about
* 1.2 pF of M4 gate passes 40% of the drain swing. The bias
* resistors (about 22 kohm) put the coupling corner near 4 MHz.
xccp dn gp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccn dp gn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrgp vsink gp vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgn vsink gn vss sky130_fd_pr__res_high_po w=0.35 l=21.5
.ends sf_buffer
