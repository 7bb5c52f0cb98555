* board

* OFF-CHIP COIL
* Series loss sized for Q = 30 at 433.92 MHz.
.subckt coil a b inductance=10n
lcoil a mid {inductance}
rloss mid b {2.72640e9*inductance/30}
.ends coil

* BOND WIRE AND PAD
.param lbond_nominal=1.2n
.subckt bond chip board substrate
cpad chip substrate 0.3p
lbond chip mid {lbond_nominal}
rbond mid board 0.15
.ends bond

* RF PAD AND BOND WIRE
* The kit's analog pad (sky130_ef_io__analog_minesd_pad) with one ESD diode
* to each rail. Its metal, from Magic's extraction of the kit's pad layout
* with the diodes left out, is 198 fF to the supply busses and 212 fF to the
* ground busses.
* The kit's netlist writes the diodes as area=5e+13 pj=1.02e+08, which under
* the kit's scale draws 12.7 mA at tt. The same diodes at 50 um2 and 102 um
* (the written values read in pm) stand in: 79.5 fF for the pair at 0.68 V,
* 84 fF at 0 V, 0.4 pA of leakage. rs_int=0 drops the diodes' series
* resistance and its inner node. The kit's 0.6 nohm leaves that node
* unconditioned: the operating point at ss_hot settled with 7 mA through a
* reverse-biased diode after gmin stepping, and at 0.03 ohm the transient
* at tt stopped on a timestep too small.
* ngspice-45 steps a kit diode's sidewall charge by about 2 fC where the
* diode is forward biased by fcs*php (0.145 V for the vss diode at 27 C),
* although its capacitance is continuous there. Above that point the model
* continues the sidewall charge with the bottom junction's constants. srcp
* and srcn swing that far below vss near compression, and a transient that
* meets the step stops on a timestep too small. Each kit diode therefore
* has a sidewall-only pair beside it: one whose bottom constants are the
* sidewall's, and one at m=-1 whose bottom constants are the kit's bottom
* junction's. Their capacitances and currents cancel and their charges
* differ by exactly the step, so the pad keeps the kit's C(V) and I(V).
* tests/test_pad_charge.py shows the charge continuous with the pair and
* stepped without it, in case a later ngspice mends the model.
.subckt pad_diode_vss chip vss
xkit vss chip sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102 rs_int=0
dsidewall vss chip nd_sidewall area=50 pj=102
dstep vss chip nd_sidewall_stepped area=50 pj=102 m=-1
.model nd_sidewall d level=3 tlevc=1 area=1e12 cj=0 mj=0.037586 pb=0.29067 tpb=0.00099005
+ cjsw={8.5204e-011*1e-6*sw_func_nsd_pw_cj} mjsw=0.037586 php=0.29067 ctp=0.0002493 tphp=0.00099005
+ js=1e-30 jsw=0 n=1.0773 eg=0.92 xti=0.76 tref=30
.model nd_sidewall_stepped d level=3 tlevc=1 area=1e12 cj=0 mj=0.295 pb=0.72468 tpb=0.001344
+ cjsw={8.5204e-011*1e-6*sw_func_nsd_pw_cj} mjsw=0.037586 php=0.29067 ctp=0.0002493 tphp=0.00099005
+ js=1e-30 jsw=0 n=1.0773 eg=0.92 xti=0.76 tref=30
.ends pad_diode_vss

* The diode to vdd steps at 0.5 V forward, with the chip node above vdd.
.subckt pad_diode_vdd chip vdd
xkit chip vdd sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102 rs_int=0
dsidewall chip vdd pd_sidewall area=50 pj=102
dstep chip vdd pd_sidewall_stepped area=50 pj=102 m=-1
.model pd_sidewall d level=3 tlevc=1 area=1e12 cj=0 mj=0.24676 pb=1 tpb=0
+ cjsw={9.8717e-011*1e-6*sw_func_psd_nw_cj} mjsw=0.24676 php=1 ctp=3e-005 tphp=0
+ js=1e-30 jsw=0 n=1.3632 eg=1.05 xti=10 tref=30
.model pd_sidewall_stepped d level=3 tlevc=1 area=1e12 cj=0 mj=0.33956 pb=0.6587 tpb=0.001671
+ cjsw={9.8717e-011*1e-6*sw_func_psd_nw_cj} mjsw=0.24676 php=1 ctp=3e-005 tphp=0
+ js=1e-30 jsw=0 n=1.3632 eg=1.05 xti=10 tref=30
.ends pad_diode_vdd

.subckt rf_bond chip board vdd vss
cpadvdd chip vdd 198f
cpadvss chip vss 212f
xdvss chip vss pad_diode_vss
xdvdd chip vdd pad_diode_vdd
lbond chip mid {lbond_nominal}
rbond mid board 0.15
.ends rf_bond

* DC BLOCK
* 100 pF C0G with its ESR and ESL.
.subckt dcblock a b
cblock a mid1 100p
resr mid1 mid2 0.2
lesl mid2 b 0.4n
.ends dcblock

* LNA ON THE BOARD
* rfp and rfn face the DC blocks. The trim lines are driven through 1 kohm and
* vss leaves the die on two bond wires. Board ground is node 0.
.param lg_nominal=46.5n
.param ls_nominal=6.2n
.subckt lna_board rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb en lg={lg_nominal} ls={ls_nominal}
xdcp rfp gcp dcblock
xdcn rfn gcn dcblock
xlgp gcp gbp coil inductance={lg}
xlgn gcn gbn coil inductance={lg}
xbgp inppad gbp vdd vss rf_bond
xbgn innpad gbn vdd vss rf_bond
xbsp srcppad sbp vdd vss rf_bond
xbsn srcnpad sbn vdd vss rf_bond
xlsp sbp msp coil inductance={ls}
xlsn sbn msn coil inductance={ls}
vmsp msp 0 0
vmsn msn 0 0

* Zero-volt meters on the board side give the supply, reference and M1
* currents on the schematic and on the drawn core alike.
vmvdd vddb vddm 0
vmiref irefb irefm 0
xbvdd vdd vddm vss bond
xbvss1 vss 0 vss bond
xbvss2 vss 0 vss bond
xbiref irefpad irefm vss bond

rt4 b4 t4b 1k
rt3 b3 t3b 1k
rt2 b2 t2b 1k
rt1 b1 t1b 1k
rt0 b0 t0b 1k
xbt4 t4pad t4b vss bond
xbt3 t3pad t3b vss bond
xbt2 t2pad t2b vss bond
xbt1 t1pad t1b vss bond
xbt0 t0pad t0b vss bond

* A zero-volt meter between each pad and its pin, where the pins bench puts
* its AC test voltage. outp, outn and en have no pad and are metered by the
* bench itself.
vminp inppad inp 0
vminn innpad inn 0
vmsrcp srcppad srcp 0
vmsrcn srcnpad srcn 0
vmirefpin irefpad iref 0
vmt4 t4pad t4 0
vmt3 t3pad t3 0
vmt2 t2pad t2 0
vmt1 t1pad t1 0
vmt0 t0pad t0 0

xdut inp inn srcp srcn outp outn t4 t3 t2 t1 t0 iref en vdd vss lna
.ends lna_board

* TRIM LINES
* Static code from the bench, one 1.8 V CMOS level a bit.
.subckt trim_drive b4 b3 b2 b1 b0 code=0 level=1.8
vb4 b4 0 {level*floor(code/16)}
vb3 b3 0 {level*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {level*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {level*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {level*(code-2*floor(code/2))}
.ends trim_drive

* REFERENCE CURRENT
* A pfet_01v8 mirror (W/L 10/1) sources iref into the pin, as the receiver's
* own bias block will. The bench sinks the set current from node set. An nfet
* in the output follows en, as the receiver switches its reference with the
* amplifier. The pin sits near 0.7 V, so 4 um drops under 30 mV at 1.71 V.
.subckt iref_source vddb irefb set en
xmset set set vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmout drain set vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmenable irefb en drain 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends iref_source
