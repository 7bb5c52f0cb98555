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
ren vddb en 100

* BOARD
* The parts of lna_board, placed at the top so that every die pin has a meter
* between the board side and the chip. The AC test voltage is switched into
* one meter at a time.
rsp rfp 0 50
rsn rfn 0 50
xdcp rfp gcp dcblock
xdcn rfn gcn dcblock
xlgp gcp gbp coil inductance={lg_nominal}
xlgn gcn gbn coil inductance={lg_nominal}
xbgp inp gbp dievdd dievss rf_bond
xbgn inn gbn dievdd dievss rf_bond
xbsp srcp sbp dievdd dievss rf_bond
xbsn srcn sbn dievdd dievss rf_bond
xlsp sbp 0 coil inductance={ls_nominal}
xlsn sbn 0 coil inductance={ls_nominal}

xbvdd dievdd vddb dievss bond
xbvss1 dievss 0 dievss bond
xbvss2 dievss 0 dievss bond
xbiref iref irefb dievss bond

rt4 b4 t4b 1k
rt3 b3 t3b 1k
rt2 b2 t2b 1k
rt1 b1 t1b 1k
rt0 b0 t0b 1k
xbt4 t4 t4b dievss bond
xbt3 t3 t3b dievss bond
xbt2 t2 t2b dievss bond
xbt1 t1 t1b dievss bond
xbt0 t0 t0b dievss bond

rload outp outn 100

* PIN METERS
vminp inp inpc dc 0 ac 0
vminn inn innc dc 0 ac 0
vmsrcp srcp srcpc dc 0 ac 0
vmsrcn srcn srcnc dc 0 ac 0
vmoutp outp outpc dc 0 ac 0
vmoutn outn outnc dc 0 ac 0
vmt4 t4 t4c dc 0 ac 0
vmt3 t3 t3c dc 0 ac 0
vmt2 t2 t2c dc 0 ac 0
vmt1 t1 t1c dc 0 ac 0
vmt0 t0 t0c dc 0 ac 0
vmiref iref irefc dc 0 ac 0
vmen en enc dc 0 ac 0

xdut inpc innc srcpc srcnc outpc outnc t4c t3c t2c t1c t0c irefc enc dievdd dievss lna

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
let inp_bias_v = v(inpc)
let srcp_bias_v = v(srcpc)
let outp_bias_v = v(outpc)
let iref_bias_v = v(irefc)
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
  alter vm$pin acmag = 1
  ac lin 1 433.92meg 433.92meg
  let chip = i(vm$pin)/v({$pin}c)
  let {$pin}_r_ohm = 1/real(chip)
  let {$pin}_c_ff = 1e15*imag(chip)/(2*pi*433.92e6)
  print {$pin}_r_ohm {$pin}_c_ff
  alter vm$pin acmag = 0
end

* OUTPUTS AT 433.92 MHZ
* The follower's output impedance, series R and X, with the load in place
foreach pin outp outn
  alter vm$pin acmag = 1
  ac lin 1 433.92meg 433.92meg
  let impedance = v({$pin}c)/i(vm$pin)
  let {$pin}_z_real_ohm = real(impedance)
  let {$pin}_z_imag_ohm = imag(impedance)
  print {$pin}_z_real_ohm {$pin}_z_imag_ohm
  alter vm$pin acmag = 0
end

* STATIC PINS AT 1 MHZ
* iref sits on the reference diode, so it has a parallel R as well.
alter vmen acmag = 1
ac lin 1 1meg 1meg
let en_c_ff = 1e15*imag(i(vmen)/v(enc))/(2*pi*1e6)
print en_c_ff
alter vmen acmag = 0

alter vmiref acmag = 1
ac lin 1 1meg 1meg
let chip = i(vmiref)/v(irefc)
let iref_r_ohm = 1/real(chip)
let iref_c_ff = 1e15*imag(chip)/(2*pi*1e6)
print iref_r_ohm iref_c_ff
alter vmiref acmag = 0

* The trim pins with every bit low and with every bit high
foreach code 0 31
  alterparam code=$code
  reset
  foreach pin t4 t3 t2 t1 t0
    alter vm$pin acmag = 1
    ac lin 1 1meg 1meg
    let {$pin}_code{$code}_c_ff = 1e15*imag(i(vm$pin)/v({$pin}c))/(2*pi*1e6)
    print {$pin}_code{$code}_c_ff
    alter vm$pin acmag = 0
  end
end
.endc
.end
