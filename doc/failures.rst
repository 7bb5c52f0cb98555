Design failures
===============

Each entry is a design failure met while the circuit was sized, with its cause and the fix that went in.
Figures come from scratch sweeps of the whole amplifier on the board model (4-port .sp, Sdd11 minimum per code).

Trim range too wide and too low
-------------------------------

The first cut used a 1.1 pF Cfix, a 69 fF bank unit and a 56 nH gate coil. At tt the S11 minimum sat at
426 MHz for code 0 and 312 MHz for code 31, so the band fell outside the range and the capacitance ratio
(1.86) was larger than the 500 to 380 MHz window needs.

- Cause: the loop capacitance was set too high for the coils, and the bank was sized from the raw ratio
  before the fixed terms (pad, Cgd, off switches) were known.
- Fix: Cfix down to 0.8 pF, unit down to about 50 fF, total series inductance down to about 53 nH.
  Code 0 then sat at 514 MHz and code 31 at 386 MHz, and a longer gate coil (46.5 nH) brought code 0
  to 504 MHz.

Code 31 too close to 400 MHz at ff_cold
---------------------------------------

With a 5.1 um unit (about 55 fF), code 31 sat at 371 MHz at tt but reached 396 MHz at ff_cold (cap low),
4 MHz inside the 400 MHz limit before any mismatch. The MIM area and edge terms both shrink at cap low, about 14% on a 5 um unit.

- Cause: the bank was sized for typical only.
- Fix: the unit grows to 5.3 um (about 59 fF). Code 31 now lands at 390 MHz at ff_cold and 363 MHz at tt,
  while code 0 stays at 504 MHz at tt and 487 MHz at ss_hot.

Follower sinks above their ratio
--------------------------------

The sinks were first drawn as 204 fingers of MB for 1.7 mA, and ran at 2.0 mA. The supply then drew
6.4 mA (11.6 mW), close to the 12 mW limit.

- Cause: the sinks sit at the follower's output, about 0.83 V, while MB sits at 0.66 V, so the short
  channel gives about 17% more current than the finger ratio.
- Fix: 170 fingers. The sinks now carry about 1.7 mA and the supply draws 5.7 mA at tt.

Input P1dB short at ss_cold
---------------------------

With 165 ohm loads the input P1dB came to -25.5 dBm at ss_cold, against -25 dBm, while tt gave -22.2 dBm.
A transient at code 9 showed no compression at the cascode drains (the gain to dp-dn moved by +0.06 dB at
-25 dBm) and 1.1 dB at the follower outputs.

- Cause: ss_cold has the highest gain (14.9 dB, cold gm with high res) and the weakest followers. The sinks
  sit at 0.64 V there while MB sits near 0.78 V, so each sink carries about 1.3 mA instead of 1.7 mA.
- Fix: the loads go down to 140 ohm, which takes the gain at tt from 13.4 to 12.3 dB, still 2 dB above the
  10 dB limit at ss_hot. The input P1dB is then -24.1 dBm at ss_cold and -21.0 dBm at tt.
- Left open: the sink current still follows the follower's output level across corners. If the corners
  need more P1dB margin, the architecture's fallback of cross-coupled AC-coupled sinks gives push-pull
  drive at the same current.

Reference pin out of compliance at ss_cold
------------------------------------------

The first cut stacked a diode-connected M2R on the diode MB, so the iref pin sat at two gate-source voltages: 1.61 V
at ss_cold on a 1.71 V supply. Fed from a pfet_01v8 mirror in place of the ideal bench source, the reference fell to
32 uA and S21 to 11.1 dB.

- Cause: the cascode bias was taken from the top of the reference stack, which put both Vgs drops in the pin's path.
- Fix: MB's gate is the pin, and M2R (gated by vcas) holds MB's drain one Vgs below vcas, exactly as M2 holds M1's
  drain. vcas comes from a narrow diode (w=0.5 l=1) fed through about 41 kohm from vdd. The pin now sits at 0.68 V at
  tt and 0.76 V at ss_cold, and every bench feeds it from a pfet mirror on the board.

Mirror ratio off after the reference change
-------------------------------------------

With the pin one Vgs above vss, M2R's drain sits near 0.7 V while M2's drain sits near 1.6 V. At L = 0.15 um the
cascodes' drain-induced barrier lowering then raised M1's drain by 40 to 70 mV above MB's, and M1 carried 1.25 mA at
tt and 1.33 mA at ff, 4 to 11% over the ratio.

- Cause: a replica at a very different drain voltage is no longer a replica at minimum length.
- Fix: M2, M2R and the sink cascodes M5 go to L = 0.25 um. M1 now carries 1.195 to 1.22 mA at every corner and
  crossing, within 2% of 24 x 50 uA.

Gain spread against input P1dB with a class-A follower
------------------------------------------------------

Once the sinks carried a fixed 1.7 mA, the follower's output 1 dB point sat near -8.5 dBm at every corner, so the input
P1dB moved exactly with the gain. The gain itself spread over 5.6 dB: 9.6 dB at ss_hot_lowres with the gate coil at
40.45 nH (slow, hot transistors against low-corner loads, and the trim adding capacitance) and 15.2 dB at ss_cold with
the coil at 53.96 nH. With 140 ohm loads S21 missed 10 dB at the first, and NF there was 3.57 dB against 3.5 dB. A
175 ohm load gave S21 11.4 dB and NF 3.20 dB but left the input P1dB at -24.65 dBm at ss_cold (0.35 dB of margin).

- Cause: the gain's spread is set by gm against temperature, the resistor corner (2.3 dB alone) and the trim, and none
  of them can be removed while the reference current is fixed from outside. With a class-A follower the input P1dB
  spread is the same 5.6 dB, which leaves about 5.3 dB for both limits with 1 dB of margin on each.
- Fix: the sinks are cross-driven from the opposite drain through 0.8 pF, so the follower drives the load push-pull.
  The follower's gain rose by about 2 dB and its compression moved well past the rows (input P1dB -13.9 dBm at
  ss_cold with the coil at 53.96 nH). The load then went to 175 ohm for noise. The worst figures over every corner and
  detuned board are now S21 13.6 dB and NF 3.00 dB (ss_hot_lowres, 40.45 nH), at the same 10.5 mW.

Code 0 close to its limit on the drawn core
-------------------------------------------

The first drawing of the core put code 0's S11 minimum at 474.1 MHz at ss_hot, against 470 MHz, where the schematic
gave 487.3 MHz. The extraction adds about 57 fF from gate to source a side, most of it metal4 over metal3 counted
through the MIM area that the kit's model already holds, plus gate-to-drain and gate-to-vss wiring.

- Cause: Cfix was sized on the schematic, with no allowance for the extracted loop capacitance.
- Fix: Cfix goes from 19.85 um to 19 um (0.80 to 0.73 pF). Code 0 is now at 482.9 MHz at ss_hot and code 31 at
  378.9 MHz at ff_cold, both on the extracted core.

Transient benches on the drawn core too slow for CI
---------------------------------------------------

Magic extracts every finger as its own instance, 591 devices in all, and the input P1dB bench took over 8 minutes a
run on that netlist against about a minute on the schematic.

- Cause: ngspice evaluates each finger separately, and the transient benches take tens of thousands of steps.
- Fix: scripts/merge_fingers.py joins the fingers of each transistor and the units of each bank back into one
  instance with mult=N m=N, as the schematic writes them, and CI simulates that copy. AC figures are the same as on
  Magic's own netlist to the last digit printed (code 0 at 489.02 MHz at tt both ways).

Loads doubled by the finger merge
---------------------------------

The first merge also joined the two parallel segments of each load into one res_high_po_5p73 with m=2. ngspice
ignores m on the kit's resistor subcircuits, so each load read 350 ohm. A whole run then gave S21 18.5 to 21.9 dB and NF
2.0 dB low at ss_hot_lowres, and the planted cross-drive fault was no longer caught.

- Cause: m was assumed to work on every kit subcircuit, and it works only where the subcircuit handles it.
- Fix: only transistors and MIM capacitors are joined, and tests/test_merge_fingers.py checks on the kit that m
  multiplies those two and that resistors stay apart.

Model gain high without the body effect
---------------------------------------

The first model took the drain current as gm vgs, with the load from the drain's response to the gate alone. Its
gain came to 17.25 dB at tt against the transistors' 16.44 dB, and its NF to 2.15 dB against 2.00 dB, while every S11
minimum was within 0.3%. The core block showed the drain answering the source pin 1.28 times as strongly as the gate
(model bench, tt, extracted core).

- Cause: M1's bulk is on vss and its source swings with the source coil, so the body effect adds gmb vs (gmb about
  5.5 mS against gm of 21.6 mS). The input match was right because the measured source shunt already holds it.
- Fix: the core block gives gmb from the drain's response to gate and source drive, and the model's gain and
  drain-noise cancellation carry it. The model's gain is now within 0.05 dB of S21 at every corner.

Bank faults that the layout script cannot draw
----------------------------------------------

The second circuit fault was first meant to be the bank's MSB built with 8 units, then the switches drawn at 1.5 um.
Both were applied to schematic and layout alike on a copy, and both failed LVS in `make extract`: with 8 units the
switch sources of bit 4 were left off srcp, and with 1.5 um switches srcp was shorted to the substrate.

- Cause: layout/lna_core.tcl places the bank's columns and straps for the weights 1, 2, 4, 8, 16 and the 0.15 um
  switch, so other values break its wiring (R25).
- Fix: none to the script yet. The planted fault uses Cfix, a 9 um slip for 19 um, which the script follows and
  which moves the resonance against code just as a bank slip would.

Kit pad diodes drawing milliamps
--------------------------------

The kit's netlist of sky130_ef_io__analog_minesd_pad writes its two ESD diodes as area=5e+13 pj=1.02e+08. Included as
written in the board model, the pair drew 12.7 mA at tt.

- Cause: the values are in the pad layout's units, and the kit's scale turns them into diodes many orders of
  magnitude too large.
- Fix: the same diode models at 50 um2 and 102 um of perimeter stand in, read from the written values in pm. The pair
  is then 79.5 fF at 0.68 V with 0.4 pA of leakage. The stand-in is written beside rf_bond in board/board.spice.

Transient stalled on the pad diodes
-----------------------------------

With the stand-in diodes in place, the operating point at ss_hot settled after gmin stepping with 7 mA through a
reverse-biased diode, and with the series resistance raised to 0.03 ohm the transient at tt stopped on a timestep
too small.

- Cause: the kit's 0.6 nohm series resistance leaves the diodes' inner node badly conditioned.
- Fix: rs_int=0 drops the series resistance and its inner node. Both runs then complete, and the diodes carry
  picoamps.

Cfix fault no longer seen with the pads
---------------------------------------

The planted trim fault was a 9 um slip for the Cfix side. Once Cfix and the bank unit were centred again with the pads
(16.8 um and 5.5 um), a small Cfix no longer moved code 31 past its limit: at 6.8 um code 31 still read 399.1 MHz at
ff_cold, under the 400 MHz row.

- Cause: with the pads' capacitance in the loop the bank sets most of the capacitance at code 31, and Cfix matters
  little there.
- Fix: the planted fault moved to the bank unit (tests/faults/unit_wrong_digit.patch), which code 31 does see.

Precharge comparator offset larger than the drive's aim
-------------------------------------------------------

The first precharge comparator compared the gate with the bias on a 2 um by 0.15 um nfet pair, directly on the gate.
Its offset came to about 19 mV (sigma), while the drive aims only 14 to 30 mV above the bias, so a part could end the
precharge early or never trip.

- Cause: a minimum-length pair, sized for speed and not for matching.
- Fix: an 8 um by 1 um pair, about 2.3 mV (sigma). Its 70 fF gate reaches the RF gate only through a sample switch
  that opens when the precharge ends, so the gate carries under 1 fF of it.

Comparator output not held low
------------------------------

The comparator's second-stage load first shared the pair's switched tail. With the tail switch off, trip lost its path
to vss, so the latch could see a stale level when en rose.

- Cause: the load's source on the tail node instead of vss.
- Fix: the load's source on vss, so trip is held low whether or not the tail conducts, and a preset device holds it
  low while the drive is stopped.

Wake-up bench lost its settled amplitude
----------------------------------------

After the power steps became one transient (R30), the wake-up bench failed at every corner: it read the settled output
amplitude from a waveform file that the large-signal rig no longer writes.

- Cause: the wake-up bench read the rig's output file directly, not its returned record.
- Fix: it takes the output power of the drive record the rig returns, and converts it to an amplitude into the
  100 ohm load.

Model missing the pads
----------------------

Once the kit's pad was in the board model, the model's S11 minimum at code 0 read 541.7 MHz where the transistors gave
517.3 MHz at tt on the schematic, a 4.7% error against the 2% row (``signoff sim signoff/soatune.toml model --corner
tt --schematic``).

- Cause: the model's board still read the bare 0.3 pF pad of the supply and trim pins, while each RF pin carries
  about 490 fF of pad metal and ESD diodes.
- Fix: the model bench simulates the pad of a gate pin and of a source pin at their own bias and gives the board those
  capacitances (489 and 494 fF at tt). The same run then gives 0.09%.

Damped integration reading the gain low
---------------------------------------

To get past the pad diodes' ringing, the large-signal deck first damped the trapezoidal steps with xmu=0.4, and the
p1db bench still stopped at ss_cold on a timestep too small, so xmu went to 0.2. The wake-up bench then missed its
row at tt (6.98 us) because its reference and its transient no longer agreed. At code 16, -40 dBm and tt on the
schematic, the same deck read 16.09 dB with plain trapezoidal steps, 15.81 dB at xmu=0.4, 15.25 dB at 0.2 and 16.06
dB with Gear integration.

- Cause: xmu below 0.5 mixes backward Euler into each step, which damps a 433.92 MHz tone sampled 64 times a period.
- Fix: Gear integration in the large-signal deck and in the wake-up transient. It completes every step at ss_cold
  and reads within 0.04 dB of the plain trapezoidal gain.

Bank too close to the next bit's plate
--------------------------------------

With the 5.5 um bank unit that the pads asked for (5.3 um before), Magic's full DRC found 594 capm.11 errors in the
banks: the next bit's bottom plate lay 1.24 um from a MIM, under the 1.34 um the rule asks for.

- Cause: the gap between bits in layout/lna_core.tcl stayed at 0.8 um.
- Fix: a 0.9 um gap, which gives exactly 1.34 um. The core grew by 0.8 um in width.

Power steps stopping in the pad diodes
--------------------------------------

With both blocks extracted, the p1db bench of signoff/sf_buffer.toml stopped at ss_cold at the step to -10 dBm on a
timestep too small at the gate coil (``signoff sim signoff/sf_buffer.toml p1db --corner ss_cold --samples 0 -j 1``).
The bench then read the half-run step as one that never settles, and reported "step 15 still moves 1 dB after 1000
periods". The gain had already fallen 2.9 dB at -12 dBm, so the 1 dB point (about -14 dBm) was bracketed before the
stop. At ff_cold the same deck stopped 1.78 ns into the step to -10 dBm, at the first negative peak of the new
amplitude, while the gain was still flat.

Tried, on the bench's deck at ff_cold, by hand with signoff's ngspice start-up file, one change at a time:

- more Newton iterations a time point (itl4=100), a shunt on every node (rshunt=1e9), a larger gmin, a looser reltol,
  or 1 or 5 ohm in series with each pad diode: each stopped at the same time point, 4.15001 us;
- half the time step: stopped 8.7 ns into the same step;
- the tone as a behavioural source whose amplitude follows each step over about a period: ran through -8 dBm at
  ff_cold, but then stopped at tt in the step to -10 dBm, where the sin sources had run;
- steps stopped at 2 dB of peak-to-peak compression in place of 3 dB: ss_cold finished, but the peak-to-peak swing
  falls faster than the fundamental (2 dB was 0.91 dB of the fundamental at ff_cold), so the 1 dB point was not always
  reached;
- without the pad diodes the deck runs to -8 dBm, and run by hand without signoff's start-up file it does not stop at
  all. Each diode, with the kit's model and no series resistance, passes 52 mA at 0.8 V forward and 66 A at 1 V
  (a DC sweep of the stand-in), so the peaks of a step sit on a very steep curve.

- At the stop (ff_cold, 4.15001 us, all nodes saved) no node lay far outside the rails: srcp was at -0.16 V, dn 4 mV
  above the supply, the outputs at 0.29 and 0.99 V and the die's vss at 14 mV. The point at which Newton fails is not
  an extreme of any node that was printed.

- Cause, found later: ngspice-45's diode model steps the charge of a diode with a sidewall where the diode is
  forward biased by fcs*php, although its capacitance stays continuous there, because above that point the model
  continues the sidewall charge with the bottom junction's constants. For the pad's vss diode (pw2nd_11v0, 50 um2 and
  102 um) the step is 2.3 fC at 0.1785 V forward at -40 C, 2.2 fC at 0.1453 V at 27 C and 2.1 fC at 0.1166 V at
  85 C (a 10 ns forward ramp across one diode, its charge read as the integral of its current). srcp and srcn swing
  0.15 to 0.18 V below vss near compression, and a node whose swing just reaches that point and turns back has no
  solution for the time step. That is why the stops followed the time grid and no solver option moved them.
- Fix: every kit diode of the pad carries a pair of sidewall-only diodes beside it (board/board.spice). One has the
  sidewall's constants in place of the bottom junction's, and the other, at m=-1, the kit's bottom constants, so the
  two cancel in capacitance and current and their charges differ by exactly the step. The pad keeps the kit's C(V)
  and I(V). tests/test_pad_charge.py, run by make test, shows the charge stepped without the pair and continuous with
  it, for the vss diode at -40, 27 and 85 C and for the vdd diode (whose step lies at 0.5 V above vdd) at -40 and
  85 C, in case a later ngspice mends the model. The large-signal deck no longer
  ends the steps where the transient stops: a stop fails the run again.
- With the fix, ``signoff sim signoff/soatune.toml p1db --corner ff_cold --samples 0`` runs through 3 dB of
  compression on the nominal and both detuned boards in about 110 s a run (-7.89 dBm at ff_cold), where it stopped at
  -10 dBm before. The CI figures of every corner, seed and board are in the README.

Wake-up measured against an unsettled gain
------------------------------------------

The README and the datasheet gave the wake-up as 0.76 us (tt) to 1.94 us (ff_cold) after en, from the rows wakeup and
wakeup_again of the CI run of commit 06c5156, and as 0.76 to 2.42 us over 10 seeds at tt from make montecarlo. The
wakeup bench's deck was then run by hand on the project's board file at code 16 and -40 dBm of available power, with
en rising on a 1 ns edge and the board's reference following it, and each waking run was compared with a run that
starts awake (precharge finished) under the same integration settings. These runs are recorded with the issue
"Wake-up figures: the gain is not within 0.5 dB of its settled value at the documented times". At tt, where
trapezoidal integration at 100 and 50 ps and Gear at 50 ps agree within 0.01 dB, the gain against its steady value
was -0.20 dB at 0.76 us after en, +0.50 dB at 0.9 us, +0.72 dB at 1.0 us, +0.90 dB from 1.3 to 1.5 us and +0.50 dB
again at about 4.7 us. At ss_hot (Gear, 100 ps) it peaked at +0.87 dB 1.6 us after en and came back within 0.5 dB at
4.98 us. A quasi-static estimate at tt puts the wake-up beyond 5 us when the reference comes on 1 us after en, which
the datasheet allows.

- Cause: the precharge leaves the gates 8 to 18 mV above their bias, and that remainder drains only through the
  44 kohm chokes into the 100 pF DC blocks, a time constant of about 4.4 us, while M1 moves the gain by about 0.1 dB
  per mV. The bench takes as its settled value the gain 5.5 us after en, which still lay 0.42 dB (tt) and 0.46 dB
  (ss_hot) above the steady gain. Its three wake-ups all end equally unsettled, so its 0.15 dB check between them
  passed. Measured against that reference, the same ss_hot run gives 0.90 us, the documented figure.
- Fix: the wake-up figures and the Monte Carlo wake-up sentences are withdrawn from the README, the datasheet and
  the Monte Carlo note, and the bench's comments say what its reference is. No simulation was run for this change.
  No bench yet measures the wake-up against the steady gain, so no wake-up time is given. The rows wakeup and
  wakeup_again still run in CI unchanged and still pass, against the bench's own reference.
