* soatune supply power from a supply ramp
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

* SUPPLY AND REFERENCE
* The reference rises with the supply, so the pin never takes 50 uA at 0 V.
vdd vddb 0 pwl(0 0 1u {vdd})
xiref vddb irefb irefset vddb iref_source
iset irefset 0 pwl(0 0 1u 50u)

* TRIM CODE
.param code=0
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* BOARD AND TERMINATIONS
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb vddb lna_board
rsp rfp 0 50
rsn rfn 0 50
rload outp outn 100

.control
set num_threads=1

* RAMP AND SETTLE
* The gate chokes charge the 100 pF DC blocks, so the bias takes up to 60 us
* to settle within 0.01% at ss_cold. Every code runs 100 us and the last
* 20 us are averaged.
foreach code 0 31
  alterparam code=$code
  reset

  * reset clears the save list, so it is given again for every code
  save vddb v.xboard.vmvdd#branch v.xboard.vmiref#branch v.xboard.vmsp#branch v.xboard.vmsn#branch
  tran 10n 100u

  let supply = v.xboard.vmvdd#branch + v.xboard.vmiref#branch
  let m1 = v.xboard.vmsp#branch
  let m1n = v.xboard.vmsn#branch
  let reference = v.xboard.vmiref#branch
  let supply_voltage = v(vddb)
  linearize supply m1 m1n reference supply_voltage
  let before = (time ge 60u) and (time lt 80u)
  let after = time ge 80u
  let supply_before = mean(supply*before)/mean(before)
  let supply_after = mean(supply*after)/mean(after)

  * SETTLING CHECK
  if abs(supply_after/supply_before - 1) > 1e-3
    echo "Error: supply current at code $code still drifts after 80 us"
  else
    let power = 1e3*mean(supply_voltage*after)*supply_after/mean(after)
    set power_code$code = "$&power"
    let m1_ua = 1e6*mean(m1*after)/mean(after)
    set m1_code$code = "$&m1_ua"
    let m1n_ua = 1e6*mean(m1n*after)/mean(after)
    set m1n_code$code = "$&m1n_ua"
    let target_ua = 24e6*mean(reference*after)/mean(after)
    set target_code$code = "$&target_ua"
  end
end

* FIGURES
let power_mw = $power_code0
if $power_code31 > power_mw
  let power_mw = $power_code31
end
let m1_id_ua = $m1_code0
let m1n_id_ua = $m1n_code0
let mirror_target_ua = $target_code0
print power_mw
print m1_id_ua
print m1n_id_ua
print mirror_target_ua
.endc
.end
