* precharge
.subckt precharge inp inn iref enb vdd vss

* REFERENCE COPY
* Two fingers of MB's 5 um at its length carry a third of iref, so every
* current below tracks the reference. The copy and the mirror are cut once the
* latch is set.
xmcopy copy iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=2 m=2
xmgate pbias run copy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrelease pbias run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GATE DRIVE
* Each source gives twenty times the copy. The chokes pull iref down while the
* gates are low, so the slew current is 180 to 290 uA a side over the corners
* and the gate reaches its bias in 0.3 to 0.7 us. The clamp runs at about 5
* times MB's finger current, so the drive aims 38 mV (ff, -40 C, 1.71 V) to
* 99 mV (ff, 85 C, 1.89 V) above the bias and the comparator always trips. At
* half this density the aim fell to 6 mV at ff, -40 C, 1.71 V, and one seed
* in ten never tripped. The switch is the only device of the drive on
* the gate. Its low threshold keeps it on with the gate at 0.75 V and a 1.71 V
* supply at ss and -40 C, where a standard 4 um nfet has 2 kohm.
xmsourcep clampp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10
xmsourcen clampn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10
xmclampp clampp clampp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=8 m=8
xmclampn clampn clampn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=8 m=8
xmswitchp inp run clampp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmswitchn inn run clampn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE PULL-DOWNS
* With en low the gates are emptied through the pins, about 20 ns into the
* DC blocks, so a wake-up after 50 ns or more of power-down starts from vss
* like the first. Without them the gates kept their charge for microseconds
* while iref fell at once, and the comparator ended the next precharge at
* its start.
xmdownp inp enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdownn inn enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE TIE
* Holds both gates together while the drive runs, so one comparator serves
* both sides.
xmtie inp run inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR
* Two common-source nfets, one on the sensed gate and one on the bias, compare
* currents into a pfet mirror. A pfet pair would need about 1.3 V of gate drive
* at ss and -40 C and cannot sit above a 0.75 V input on 1.71 V. At 8 um by
* 1 um the pair's offset is about 2.3 mV (sigma), where 2 um by 0.15 um gave
* 19 mV, more than the drive's aim above the bias. The second stage matches
* the mirror and the bias side, so it switches where the first stage
* balances. The gate side is 2.5% wider, which trips about 1 mV below the bias
* and takes up the delay of the latch.
xmgatein decision sensed foot vss sky130_fd_pr__nfet_01v8 w=8.2 l=1 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98
xmbiasin sense iref foot vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsense sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmirror decision sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstage trip decision vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload trip iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfoot foot run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE SENSE
* The pair's gate (about 70 fF) reaches the gate only through this switch,
* so the gate carries under 1 fF of it once the drive stops. The sensed node
* then rests on the bias, which leaves no voltage across the off switch.
xmsample sensed run inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpark sensed runb iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Held low while the drive is stopped, so the latch never sets from a stale
* level. The decision is pulled high as well: at -40 C it otherwise stayed
* low from the last precharge and set the latch at the next wake-up.
xmrelax decision run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpreset trip runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LATCH
* Cleared while en is low and set once trip rises. Both pfets are long, so
* the reset and the set overpower them.
xmreset done enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmset doneb trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmflipp doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmflipn doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkeepp done doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkeepn done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RUN
* run = NOR(done, enb), and runb its complement
xmrunp1 middle enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunp2 run done middle vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunn1 run done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrunn2 run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrunbp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrunbn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends precharge
