.control
set num_threads=1
set wr_singlescale

* OUTPUT LEVEL WITH PORTS
op
wrdata rf_op v(outp) v(outn)

* BAND
* A 0.29 MHz grid puts 433.05, 433.92 and 434.79 MHz on samples.
sp lin 41 428.12meg 439.72meg
wrdata rf_sp s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
