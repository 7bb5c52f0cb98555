* soatune stability over every trim code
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

* No save list here, because ngspice drops the S vectors whenever one is
* given. The sweep starts just under 10 MHz so that the log grid lands on 3 GHz.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  sp dec 40 9.4868330e6 3e9
  wrdata s4_code{$code}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  destroy
end
.endc
.end
