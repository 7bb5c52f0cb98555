* PAD ON EACH RF PIN
* Each pin sits at its own bias and is driven with the rails at AC ground and
* the board side open, so the source current is the pad's shunt admittance,
* metal and ESD diodes together.
vsupply padvdd 0 {vdd}
vgatepin gatepin 0 dc {gate_pin_v} ac 1
vsourcepin sourcepin 0 dc {source_pin_v} ac 1
xgatepad gatepin gateboard padvdd 0 rf_bond
xsourcepad sourcepin sourceboard padvdd 0 rf_bond

.control
set num_threads=1
set wr_singlescale
ac lin 1 433.92meg 433.92meg
wrdata pad_admittance i(vgatepin) i(vsourcepin)
.endc
