* soatune pin capacitance and admittance with en high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/input_pair.spice
.include ../ip/trim_bank.spice
.include ../ip/bias_mirror.spice
.include ../ip/precharge.spice
.include ../ip/sf_buffer.spice
.include ../ip/lna_core.spice
.include ../ip/lna.spice
.include ../board/board.spice
.param vdd=1.8
.param code=10

* SUPPLY, REFERENCE, TRIM AND ENABLE
vdd vddb 0 {vdd}
xiref vddb irefb irefset vddb iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}
ren vddb enb 100

* BOARD
* The board has a zero-volt meter between each pad and its die pin, and the
* AC test voltage is switched into one meter at a time. outp, outn and en
* have no pad, so their meters are here.
rsp rfp 0 50
rsn rfn 0 50
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb en lna_board
vmoutp outpl outp dc 0 ac 0
vmoutn outnl outn dc 0 ac 0
vmen enb en dc 0 ac 0
rload outpl outnl 100

* PADS ALONE
* A copy of the RF pad for a gate pin and one for a source pin, with the
* rails at AC ground and the board side open, so that the source current is
* the pad's own. Each is set to its pin's bias after the operating point.
vgatepad gatepad 0 dc 0 ac 1
vsourcepad sourcepad 0 dc 0 ac 1
xgatepad gatepad gatepadboard vddb 0 rf_bond
xsourcepad sourcepad sourcepadboard vddb 0 rf_bond

.control
set num_threads=1

* BIAS
op
let inp_bias_v = v(xboard.inp)
let srcp_bias_v = v(xboard.srcp)
let outp_bias_v = v(outp)
let iref_bias_v = v(xboard.iref)
print inp_bias_v srcp_bias_v outp_bias_v iref_bias_v
alter vgatepad dc = $&inp_bias_v
alter vsourcepad dc = $&srcp_bias_v

* RF PINS AT 433.92 MHZ
* Each chip admittance is given as a parallel R and C. A negative C is an
* inductive pin.
ac lin 1 433.92meg 433.92meg
let gate_pad_ff = -1e15*imag(i(vgatepad))/(2*pi*433.92e6)
let source_pad_ff = -1e15*imag(i(vsourcepad))/(2*pi*433.92e6)
print gate_pad_ff source_pad_ff

foreach pin inp inn srcp srcn
  alter v.xboard.vm$pin acmag = 1
  ac lin 1 433.92meg 433.92meg
  let chip = i(v.xboard.vm$pin)/v(xboard.$pin)
  let {$pin}_r_ohm = 1/real(chip)
  let {$pin}_c_ff = 1e15*imag(chip)/(2*pi*433.92e6)
  print {$pin}_r_ohm {$pin}_c_ff
  alter v.xboard.vm$pin acmag = 0
end

* OUTPUTS AT 433.92 MHZ
* The follower's output impedance, series R and X, with the load in place
foreach pin outp outn
  alter vm$pin acmag = 1
  ac lin 1 433.92meg 433.92meg
  let impedance = v($pin)/i(vm$pin)
  let {$pin}_z_real_ohm = real(impedance)
  let {$pin}_z_imag_ohm = imag(impedance)
  print {$pin}_z_real_ohm {$pin}_z_imag_ohm
  alter vm$pin acmag = 0
end

* STATIC PINS AT 1 MHZ
* iref sits on the reference diode, so it has a parallel R as well.
alter vmen acmag = 1
ac lin 1 1meg 1meg
let en_c_ff = 1e15*imag(i(vmen)/v(en))/(2*pi*1e6)
print en_c_ff
alter vmen acmag = 0

alter v.xboard.vmirefpin acmag = 1
ac lin 1 1meg 1meg
let chip = i(v.xboard.vmirefpin)/v(xboard.iref)
let iref_r_ohm = 1/real(chip)
let iref_c_ff = 1e15*imag(chip)/(2*pi*1e6)
print iref_r_ohm iref_c_ff
alter v.xboard.vmirefpin acmag = 0

* The trim pins with every bit low and with every bit high
foreach code 0 31
  alterparam code=$code
  reset
  foreach pin t4 t3 t2 t1 t0
    alter v.xboard.vm$pin acmag = 1
    ac lin 1 1meg 1meg
    let {$pin}_code{$code}_c_ff = 1e15*imag(i(v.xboard.vm$pin)/v(xboard.$pin))/(2*pi*1e6)
    print {$pin}_code{$code}_c_ff
    alter v.xboard.vm$pin acmag = 0
  end
end
.endc
.end
