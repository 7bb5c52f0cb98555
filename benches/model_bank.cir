.control
set num_threads=1
set wr_singlescale

* EVERY BIT OFF, THEN ON
foreach state 0 1
  alterparam state = $state
  alterparam drive_gate = 1
  alterparam drive_source = 0
  reset
  ac lin 1 433.92meg 433.92meg
  wrdata bank_gate$state i(vgate0) i(vsource0) i(vgate1) i(vsource1) i(vgate2) i(vsource2) i(vgate3) i(vsource3) i(vgate4) i(vsource4) i(vgatefix) i(vsourcefix)
  alterparam drive_gate = 0
  alterparam drive_source = 1
  reset
  ac lin 1 433.92meg 433.92meg
  wrdata bank_source$state i(vgate0) i(vsource0) i(vgate1) i(vsource1) i(vgate2) i(vsource2) i(vgate3) i(vsource3) i(vgate4) i(vsource4) i(vgatefix) i(vsourcefix)
end
.endc
