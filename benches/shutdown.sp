* soatune supply and reference current with en low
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
.param code=31

* SUPPLY, REFERENCE AND TRIM
* The board's reference follows en, as the receiver's bias block does.
vdd vddb 0 {vdd}
ven en 0 0
xiref vddb irefb irefset en iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* BOARD AND TERMINATIONS
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb en lna_board
rsp rfp 0 50
rsn rfn 0 50
rload outp outn 100

.control
set num_threads=1

* The run starts from the powered-down operating point, and the two halves
* of the last microsecond must agree, which shows that nothing is still
* moving. All trim switches are on, so every bank node is driven.
save v.xboard.vmvdd#branch v.xboard.vmiref#branch v(outp) v(outn) v(xboard.inp) v(xboard.xdut.vcas)
tran 10n 2u
let supply = v.xboard.vmvdd#branch + v.xboard.vmiref#branch
linearize supply
let first = (time ge 1u) and (time lt 1.5u)
let second = time ge 1.5u
let current_first = mean(supply*first)/mean(first)
let current_second = mean(supply*second)/mean(second)
if abs(current_second - current_first) > 1e-9 + 0.01*abs(current_second)
  echo "Error: shutdown current still drifts after 1 us"
else
  let current_ua = 1e6*current_second
  print current_ua
end
.endc
.end
