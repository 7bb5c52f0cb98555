.control
set num_threads=1
set wr_singlescale

* EVERY TRIM CODE
* 2 MHz steps from 10 MHz to 3 GHz, the span that link-budget tools read.
let code = 0
while code < 32
  alterparam code = $&code
  reset
  sp lin 1496 10meg 3g
  wrdata wide$&code s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  let code = code + 1
end
.endc
