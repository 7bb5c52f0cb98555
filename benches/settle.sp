* soatune common-mode settling after a supply ramp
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
.param code=0
.param lg={lg_nominal}

* SUPPLY RAMP AND REFERENCE
vdd vddb 0 pwl(0 0 5n 0 25n {vdd})
xiref vddb irefb irefset vddb iref_source
iset irefset 0 pwl(0 0 5n 0 25n 50u)
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* BOARD, NO RF INPUT
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb vddb lna_board lg={lg}
rsp rfp 0 50
rsn rfn 0 50
rload outp outn 100

* The gate chokes would take tens of microseconds to charge the 100 pF DC
* blocks, so the blocks start at the tt gate bias and the ramp reaches the
* bias point within a few nanoseconds.
.ic v(xboard.xdcp.mid1)=0.68 v(xboard.xdcn.mid1)=0.68

.control
set num_threads=1
set wr_singlescale

* The window starts after the sink bias has settled. A 10 ps ceiling puts
* ten steps in each period at 10 GHz.
foreach code 0 31
  alterparam code=$code
  reset
  save v(xboard.xdut.vcas) v(outp) v(outn)
  tran 10p 1.2u 1u 10p
  let common = (v(outp) + v(outn))/2
  wrdata settle_code{$code} v(xboard.xdut.vcas) common
  destroy
end
.endc
.end
