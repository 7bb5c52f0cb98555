* soatune input match before trim, codes 0 and 31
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
.include ports.cir

.control
set num_threads=1
set wr_singlescale

* No save list here, because ngspice drops the S vectors whenever one is given.
foreach code 0 31
  alterparam code=$code
  reset
  sp lin 401 300e6 700e6
  wrdata s4_code{$code}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  destroy
end
.endc
.end
