.control
set num_threads=1
set wr_singlescale

* EVERY TRIM CODE
* 300 to 600 MHz holds the minimum of every code at every corner.
let code = 0
while code < 32
  alterparam code = $&code
  reset
  sp lin 301 300meg 600meg
  wrdata sweep$&code s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  let code = code + 1
end
.endc
