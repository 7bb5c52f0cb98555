* SUPPLY, REFERENCE AND TRIM
vdd vddb 0 {vdd}
xiref vddb irefb irefset vddb iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* AMPLIFIER ON THE BOARD
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb vddb lna_board lg={lg}

* SOURCE AND LOAD
vdrivep drivep 0 dc 0 sin(0 1m 433.92meg)
vdriven driven 0 dc 0 sin(0 -1m 433.92meg)
rsourcep drivep rfp 50
rsourcen driven rfn 50
rload outp outn 100

.csparam first_dbm={first_dbm}
.csparam step_db={step_db}
.csparam steps={steps}
.csparam periods={periods}
.csparam kept={kept}

.control
set num_threads=1
set wr_singlescale
option noinit

* TIMING
* Each transient starts from its operating point. Only the last periods are
* stored, from half a period early so that the kept window is fully covered.
let period = 1/433.92e6
let tstep = period/64
let tstop = periods*period
let tstart = (periods - kept - 0.5)*period

* POWER STEPS
* Available power from the 100 ohm differential source, so each side's EMF
* has a peak of sqrt(8*100*P)/2. The steps stop once the output swing has
* fallen 3 dB against the first step, well past the 1 dB point. The loop
* vectors are made here, in the constants plot, to survive each destroy.
let step = 0
let reference = 0
let ratio = 0
while step < steps
  let power = first_dbm + step*step_db
  let amplitude = sqrt(800*1e-3*10^(power/10))/2
  let negative = -amplitude
  alter @vdrivep[sin] = [ 0 $&amplitude 433.92meg ]
  alter @vdriven[sin] = [ 0 $&negative 433.92meg ]
  tran $&tstep $&tstop $&tstart $&tstep
  let vout = v(outp) - v(outn)
  wrdata large$&step vout
  meas tran swing pp vout
  let ratio = swing/amplitude
  if step = 0
    let reference = ratio
  end
  destroy
  let step = step + 1
  if ratio < reference/sqrt(2)
    break
  end
end
.endc
