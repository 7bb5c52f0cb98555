* bias_mirror
.subckt bias_mirror iref inp inn vcas vsink vdd vss

* REFERENCE STACK
* MB is one 24th of M1 in the same 5 um fingers, so 50 uA sets 1.2 mA a side.
* M2R replicates M2 at the same ratio and its top drives vcas, so M1 runs at
* the drain voltage of MB and the ratio holds at every supply (R4).
xmb vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=6 m=6
xm2r iref iref vbias vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=3 m=3

* DECOUPLING
* The cascode gates take no current, so a series resistor from the top of
* the stack damps the vcas capacitor against the pin's bond wire and pad.
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrcas iref vcas vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GATE CHOKES
* 40 kohm each, so the chokes cost under 0.02 in F at the gate node.
xrbp vbias inp vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbn vbias inn vss sky130_fd_pr__res_high_po w=0.35 l=43

* SINK BIAS
* The follower sinks mirror MB directly. The choke and capacitor keep the
* output swing of the sinks off vbias.
xrsink vbias vsink vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xcsink vsink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS (estimates)
cwvbias vbias vss 20f
cwvcas vcas vss 20f
.ends bias_mirror
