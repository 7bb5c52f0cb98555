* sf_buffer
.subckt sf_buffer dp dn outp outn vsink vdd vss

* FOLLOWERS
* 400 um gives about 30 mS at 1.7 mA, so the follower loses near 5 dB into
* 50 ohm a side and its output rests near 0.8 V.
xm3p vdd dp outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=80 m=80
xm3n vdd dn outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=80 m=80

* SINKS
* 170 fingers, 1.7 mA at the drain voltage that the follower sets. Class A compresses near 60% of this, which
* sets the input P1dB.
xm4p outp vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=170 m=170
xm4n outn vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=170 m=170

* WIRE LOADS (estimates)
cwoutp outp vss 30f
cwoutn outn vss 30f
.ends sf_buffer
