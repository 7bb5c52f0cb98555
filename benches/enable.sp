* soatune enable input levels and power-down time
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
.param code=16
.param rise=100n
.param fall=6.1u

* SUPPLY, REFERENCE AND TRIM
* In the transient the reference follows en, as the receiver's bias block
* does. Its DC value keeps it on, so the DC sweep of en shows the amplifier's
* own switching point and not that of the board's reference switch.
vdd vddb 0 {vdd}
vrefen refen 0 dc {vdd} pwl(0 0 {rise} 0 {rise+1n} {vdd} {fall} {vdd} {fall+1n} 0)
xiref vddb irefb irefset refen iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* ENABLE DRIVER
* A CMOS output of about 100 ohm with 1 ns edges, and the pin's bond wire
ven endrive 0 dc 0 pwl(0 0 {rise} 0 {rise+1n} {vdd} {fall} {vdd} {fall+1n} 0)
rdrive endrive enboard 100
xbonden en enboard 0 bond

* BOARD AND TERMINATIONS
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb en lna_board
rsp rfp 0 50
rsn rfn 0 50
rload outp outn 100

.control
set num_threads=1
let supply_level = @vdd[dc]

* INPUT LEVELS
* en swept up and then down, with the reference on throughout. The supply
* current alone is judged, since the reference flows into the iref pull-down
* while en is low.
dc ven 0 $&supply_level 2m
let current = v.xboard.vmvdd#branch
let full = current[length(current) - 1]
let half = full/2
let deviation = abs(current - full)/full
meas dc en_off_v when current=1e-6 rise=1
meas dc en_half_up_v when current=$&half rise=1
meas dc en_on_v when deviation=0.01 fall=last
let on_current_ma = 1e3*full
let off_current_na = 1e9*current[0]
print on_current_ma
print off_current_na
dc ven $&supply_level 0 -2m
let current = v.xboard.vmvdd#branch
let half_down = current[0]/2
meas dc en_half_down_v when current=$&half_down fall=1

* POWER-DOWN
* en rises, the amplifier wakes and runs for 6 us, then en falls. The
* power-down ends when the supply plus reference current stays under 1 uA
* and both outputs stay within 10 mV of the die's vss, on either side,
* because the outputs undershoot vss as the pull-downs take them.
save v(en) v(outp) v(outn) v(xboard.vss) v.xboard.vmvdd#branch v.xboard.vmiref#branch
tran 1n 8.1u 0 2n
let supply = abs(v.xboard.vmvdd#branch + v.xboard.vmiref#branch)
let output = abs(v(outp) - v(xboard.vss))
let output_n = abs(v(outn) - v(xboard.vss))
let en_half = supply_level/2
meas tran en_falls when v(en)=$&en_half fall=1
meas tran current_done when supply=1e-6 fall=last
meas tran outp_done when output=10e-3 fall=last
meas tran outn_done when output_n=10e-3 fall=last
let last = length(supply) - 1
if supply[last] > 1e-6 or output[last] > 10e-3 or output_n[last] > 10e-3
  echo "Error: not powered down 2 us after en fell"
else
  let powerdown_current_ns = 1e9*(current_done - en_falls)
  let outputs_done = outp_done
  if outn_done > outp_done
    let outputs_done = outn_done
  end
  let powerdown_outputs_ns = 1e9*(outputs_done - en_falls)
  let powerdown_ns = powerdown_current_ns
  if powerdown_outputs_ns > powerdown_ns
    let powerdown_ns = powerdown_outputs_ns
  end
  print powerdown_current_ns
  print powerdown_outputs_ns
  print powerdown_ns
end
.endc
.end
