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
.csparam window={window}
.csparam longest={longest}
.csparam settle_db={settle_db}

.control
set num_threads=1
set wr_singlescale
option noinit

* Gear integration came in while the steps stopped in the pad diodes, whose
* cause was their charge step (board/board.spice). With the pad fixed, plain
* trapezoidal steps also run through compression at tt and read 0.03 dB more
* gain and a P1dB 0.03 dB lower, so Gear stays.
option method=gear

* TIMING
* One transient runs every step, so each step starts from the state that the
* one before left. A step runs at least PERIODS, then on in windows of
* WINDOW periods until the output swing over the last window moves less
* than SETTLE_DB against the window before. The node that settles is each
* sink gate behind its 22 kohm choke, with a time constant near 80 periods,
* and a fixed 120 periods from the operating point read the gain 0.2 to
* 0.3 dB short near compression (R30).
let period = 1/433.92e6
let tstep = period/64
let tmax = steps*longest*period

* POWER STEPS
* Available power from the 100 ohm differential source, so each side's EMF
* has a peak of sqrt(8*100*P)/2. The steps stop once the output swing has
* fallen 3 dB against the first step, well past the 1 dB point: the swing
* is read peak to peak, which falls faster than the fundamental that the
* bench reads (2 dB peak to peak was 0.91 dB of the fundamental at ff_cold).
* Each step's end is echoed to the log, where the bench reads it.
*
* The loop vectors are made here, in the constants plot, so that they
* outlive every new plot.
let step = 0
let reference = 0
let ratio = 0
let tend = 0
let running = 0
while step < steps
  let power = first_dbm + step*step_db
  let amplitude = sqrt(800*1e-3*10^(power/10))/2
  let negative = -amplitude
  alter @vdrivep[sin] = [ 0 $&amplitude 433.92meg ]
  alter @vdriven[sin] = [ 0 $&negative 433.92meg ]
  let tend = tend + periods*period
  let run = periods
  let moved = 1
  while moved > settle_db
    if run > longest
      echo "Error: step $&step still moves $&moved dB after $&longest periods"
      quit 1
    end
    * delete all clears the save list as well, so it is given after
    delete all
    stop when time > $&tend
    if running = 0
      save vddb v(outp) v(outn) v.xboard.vmvdd#branch v.xboard.vmiref#branch
      tran $&tstep $&tmax 0 $&tstep
      let running = 1
    else
      resume
    end
    * The stop time reaches ngspice as a printed number, so the last point
    * may lie a little before tend; an eighth of a period allows for that.
    let reached = time[length(time) - 1]
    if reached < tend - period/8
      echo "Error: the transient stopped at $&reached s in step $&step"
      quit 1
    end
    let vout = v(outp) - v(outn)
    let late_from = tend - window*period
    let early_from = tend - 2*window*period
    meas tran late pp vout from=$&late_from to=$&tend
    meas tran early pp vout from=$&early_from to=$&late_from
    let moved = abs(20*log10(late/early))
    if moved > settle_db
      let tend = tend + window*period
      let run = run + window
    end
  end
  echo "step_end $&step $&tend"
  let ratio = late/amplitude
  if step = 0
    let reference = ratio
  end
  let step = step + 1
  if ratio < reference/sqrt(2)
    break
  end
end

let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let supply = v.xboard.vmvdd#branch + v.xboard.vmiref#branch
wrdata large vout vcm supply vddb
.endc
