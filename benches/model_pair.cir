* M1 AND ITS CASCODE AT THE CORE'S VOLTAGES
vgate gate 0 {gate_v}
vcascode cascode 0 {cascode_v}
vdrain top 0 {drain_v}

* M1 ALONE, DRAIN HELD AT THE CASCODE NODE
* The drain current is read across a noiseless 1 ohm meter.
vgate1 gate1 0 dc {gate_v} ac {drive_gate}
vdrain1 meter1 0 dc {middle_v} ac {drive_drain}
rmeter1 meter1 drain1 1 noisy=0

.control
set num_threads=1
set wr_singlescale

* CASCODE NODE
op
let middle = v(middle)
wrdata pair_stack v(middle) i(vdrain)
alterparam middle_v = $&middle
reset

* OPERATING POINT AND ADMITTANCES OF M1
op
wrdata pair_op i(vdrain1) v(middle)
alterparam drive_gate = 1
alterparam drive_drain = 0
reset
ac lin 1 433.92meg 433.92meg
wrdata pair_gate i(vgate1) i(vdrain1)
alterparam drive_gate = 0
alterparam drive_drain = 1
reset
ac lin 1 433.92meg 433.92meg
wrdata pair_drain i(vgate1) i(vdrain1)

* DRAIN NOISE
alterparam drive_gate = 1
alterparam drive_drain = 0
reset
noise v(drain1) vgate1 lin 1 433.92meg 433.92meg
let drain_noise = onoise_spectrum^2
wrdata pair_noise drain_noise
.endc
