* bias_mirror
.subckt bias_mirror iref inp inn vcas vsink en enb vdd vss

* REFERENCE LEG
* MB is one 24th of M1 in the same 5 um fingers, so 50 uA sets 1.2 mA a side.
* Its gate sits on the pin and M2R, a replica of M2 at the same ratio, holds
* its drain at vcas less one Vgs, exactly as M2 holds M1's drain. The pin
* then sits one Vgs above vss, and the ratio does not follow vdd.
xmb x iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=6 m=6
xm2r iref vcas x vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=3 m=3

* CASCODE BIAS
* A narrow diode fed from vdd through about 41 kohm sets vcas about 0.35 V
* above the gate-source voltage of M2R, which keeps MB and M2R both
* saturated at every corner.
xrc top vcas vss sky130_fd_pr__res_high_po w=0.35 l=40
xmc vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DECOUPLING
xcbias iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GATE CHOKES
* About 44 kohm each, so the chokes cost under 0.02 in F at the gate node.
xrbp iref inp vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbn iref inn vss sky130_fd_pr__res_high_po w=0.35 l=43

* SINK BIAS
* The follower sinks are cascoded copies of MB and M2R. The choke and
* capacitor keep the cross drive on the sink gates off the pin.
xrsink iref vsink vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xcsink vsink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ENABLE INVERTER
* Drives the pull-down gates, the header and the precharge latch reset, about
* 15 fF in all.
xmei enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE BIAS HEADER
* 4 um drops about 14 mV at the leg's 16 uA, which lowers vcas by about 4 mV.
xmhc top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-DOWNS
* With en low the board's reference is off as well, so these only discharge
* the decoupling MIMs (under 2 pF each) in a few ns and hold the nodes at vss.
* The gates of M1 follow iref through the chokes. Each adds under 1 fF to a
* node that already carries a decoupling MIM.
xmdi iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmds vsink enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_mirror
