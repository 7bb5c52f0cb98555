* input_pair
.subckt input_pair inp inn srcp srcn dp dn vcas vdd vss

* INPUT DEVICES
* 720 um at L = 0.15 um gives about 23 mS at 1.2 mA with 0.48 pF of Cgs and
* 0.18 pF of Cgd. A wider M1 would add Cgd, which the cascode turns into an
* untrimmed gate load, so Cfix and the bank carry the rest of the loop (R3).
* Each side is two halves of 72 fingers for the common-centroid array.
xm1pa dsp inp srcp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=72 m=72
xm1pb dsp inp srcp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=72 m=72
xm1na dsn inn srcn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=72 m=72
xm1nb dsn inn srcn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=72 m=72

* FIXED GATE-SOURCE CAPACITORS
* About 0.57 pF each, top plate on the gate, bottom plate on the quiet
* source side. Cut from 19 um when the pads came in, so that code 0 at ss_hot
* and code 31 at ff_cold keep their margins both with and without Magic's
* plate couplings under the MIMs (R27, R29).
xcfixp inp srcp sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
xcfixn inn srcn sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8

* CASCODES
* Half the width of M1 keeps the capacitance on dsp low. L = 0.25 um cuts
* the drain-induced shift against M2R, whose drain sits near 0.7 V, so M1
* holds its mirror ratio within 2% at every corner.
xm2p dp vcas dsp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=72 m=72
xm2n dn vcas dsn vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=72 m=72

* LOADS
* About 175 ohm a side. The push-pull follower no longer sets the
* compression, so the load is sized for noise and for gain at the slow, hot,
* low-resistor crossing, while the follower still rests near 0.6 V at
* ss_cold. Two 350 ohm segments in parallel halve the contact head's share
* of the value, which sets most of the resistor's mismatch.
xrlpa vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xrlpb vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xrlna vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xrlnb vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=4.89
.ends input_pair
