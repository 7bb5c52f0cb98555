* SUPPLY, REFERENCE AND TRIM
* As on the board, less the bond wires: vss is the ground, and the sources
* return to it through 1 H so that the operating point is the board's.
vdd vdd 0 {vdd}
xiref vdd iref irefset vdd iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}
rt4 b4 t4 1k
rt3 b3 t3 1k
rt2 b2 t2 1k
rt1 b1 t1 1k
rt0 b0 t0 1k

* AMPLIFIER
xdut inp inn srcp srcn outp outn t4 t3 t2 t1 t0 iref vdd vdd 0 lna
lreturnp srcp msp 1
lreturnn srcn msn 1
vmsp msp 0 0
vmsn msn 0 0
rload outp outn 100

* DIFFERENTIAL TEST CURRENTS
igatep 0 inp dc 0 ac {drive_gate}
igaten 0 inn dc 0 ac {drive_gate} 180
isourcep 0 srcp dc 0 ac {drive_source}
isourcen 0 srcn dc 0 ac {drive_source} 180

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
op
wrdata core_op v(inp) v(srcp) v(xdut.vcas) v(xdut.dp) v(vdd) i(vmsp) v(outp)

* GATE AND SOURCE DRIVE AT EACH BIT ALONE
foreach bits 0 1 2 4 8 16
  alterparam code = $bits
  alterparam drive_gate = 1
  alterparam drive_source = 0
  reset
  ac lin 1 433.92meg 433.92meg
  wrdata core_gate$bits v(inp) v(inn) v(srcp) v(srcn) v(xdut.dp) v(xdut.dn) v(outp) v(outn)
  alterparam drive_gate = 0
  alterparam drive_source = 1
  reset
  ac lin 1 433.92meg 433.92meg
  wrdata core_source$bits v(inp) v(inn) v(srcp) v(srcn) v(xdut.dp) v(xdut.dn) v(outp) v(outn)
end
.endc
