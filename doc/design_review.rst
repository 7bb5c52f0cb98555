Design review
=============

The architecture was reviewed before any circuit was sized, by reviewers who had only the requirement and the plan.
Eleven faults came back and the plan was fixed for each (R1 to R11). The first landing was then read as a design and
its benches were run at conditions that CI did not cover, which gave R12 to R19 and the two detuning and common-mode
cases (C1, C2). The revised bias and follower went to one more reviewer, who had only the specification and the
changed plan (R20 to R23). Building the model and the second circuit fault gave R24 and R25, and writing the datasheet's trim procedure gave R26. The table keeps, for each fault, the failing case, its severity, the fix and the test or run
that covers it in this project. Where coverage is still to come, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An ngspice port loads its node through z0 at DC, so a 50 ohm port on outp pulls the follower from 1.7 mA to
       about 13 mA. s21_db then reads about 3 dB high and K and delta are taken at a bias the chip never sees.
     - costs rows silently (s21, rollett)
     - Output ports are AC-coupled through bench DC blocks. The .sp decks carry no separate 100 ohm load.
     - The rf bench prints the output DC level with and without the ports (out_dc_ports_v, out_dc_open_v,
       out_dc_shift_mv) and exits non-zero beyond 10 mV. At tt, rf.s21_db is 16.44 dB and function.gain_db 16.43 dB on the extracted core, within the 0.5 dB asked
       (signoff run signoff/soatune.toml).
   * - R2
     - A bank sized for the raw ratio ignores the DC block, the pad, Cgd through the cascode, the off switches and the
       MIM edge term, so code 31 lands above 400 MHz at ff_cold.
     - costs rows (fmin_code31)
     - The bank is sized from the whole loop for about 500 and 380 MHz at tt (498 and 357 MHz on the extracted
       core).
     - The fmin_code0 and fmin_code31 rows at every corner and over mismatch (pretrim bench), and the crossings in
       doc/crossings.rst, among them ff with res and cap high. Code 31 is at most 378.9 MHz (ff_cold, extracted).
   * - R3
     - With no fixed gate-source capacitor M1 must be 3 to 4 mm wide, and its Cgd, doubled by the cascode, lifts NF to
       3.3 to 3.7 dB at tt.
     - blocks the design (nf)
     - A cap_mim_m3_1 Cfix from gate to source (0.73 pF as built). M1 is 720 um, sized for gm and noise.
     - The nf rows, and the pair bench, which prints M1's gm, Cgs and Cgd. At tt one side gives 22.95 mS, 0.49 pF and
       0.18 pF (signoff sim of pair at tt, on the schematic).
   * - R4
     - A diode MB at Vds near 0.5 V mirrors into M1 near 1 V with the cascode gates on vdd, so the pair runs 25 to 40%
       above its ratio and follows vdd.
     - costs margin, probably the power row
     - A replica of M2 holds M1 at the drain voltage of MB (first as a diode stack, since R14 with M2R gated by vcas).
     - The power row, and the power bench printing M1's current from the board's source-coil meter beside iref times
       24. At tt M1 carries 1198 uA against 1192 uA, and the supply draws 10.53 mW (signoff run signoff/soatune.toml,
       extracted core).
   * - R5
     - End codes lie 40 MHz or more outside the band, so an error on any edge minimum stops the rf bench at every corner
       and rejects parts that can be trimmed.
     - costs every rf row at once
     - An edge minimum is a one-sided result. Missing, empty, non-finite or duplicated sweeps, an edge-limited picked
       code or neighbour and a broken order still raise.
     - tests/test_trim.py: edge minima at codes 0 and 31 pick right, an edge-limited picked code raises, a swapped pair
       of codes raises.
   * - R6
     - An on-chip DC block of 12 to 17 pF a side costs area and compresses the trim, and its bottom plate never reaches
       a bench.
     - costs margin (area, noise, code 31)
     - The DC block is a 100 pF C0G part on the board, with its ESR and ESL (board/board.spice).
     - The pretrim and rf rows, which run through the board model.
   * - R7
     - A noisy 100 ohm bench load adds about 0.06 to F, which belongs to the next stage.
     - costs margin
     - The noise deck has no ports and a noiseless load.
     - tests/test_measure.py: a matched resistive attenuator at 290 K gives NF equal to its loss.
   * - R8
     - A 20 kohm hold resistor across each off switch adds about 0.1 to F with four bits off.
     - costs margin (nf)
     - Each floating node is held by a minimum nfet_01v8 that stays off, so no resistor sits across an off switch.
     - The nf rows, and the pair bench, which prints the hold devices' share of the output noise at code 16
       (hold_noise_share_pct, 2.5e-6 % at tt, on the schematic, since the devices are named there only).
   * - R9
     - The plan named the imbalance figure gain_imbalance_db while the lock reads gain_imbalance_pn_db and
       gain_imbalance_np_db, so both stretch rows would find no figure.
     - costs a row
     - The locked names, with both signs printed.
     - The imbalance_pn and imbalance_np rows, run in CI over 30 samples.
   * - R10
     - The pad alone moves the S11 minimum by 5 to 9%, so classic equations without the board ladder cannot meet the
       2% model row.
     - costs a row (model_fmin)
     - The model carries the board ladder as a scikit-rf network.
     - The model_fmin row at every corner. The worst code is off by 0.19% (tt) to 0.30% (ff_cold) against the
       extracted core (signoff run signoff/soatune.toml). Without the pads the model's code 0 moves up by more than
       1% (tests/test_model.py holds a pad case).
   * - R11
     - 32 ngspice runs per sweep would add hours of CPU to CI.
     - costs the CI time aim
     - Each 32-code sweep is one ngspice run with an alterparam loop.
     - .ci/run prints its wall time at the end.
   * - R12
     - An instance ``temp=16.85`` on a resistor gives the noise of 317 K in ngspice-45, so every printed noise figure
       read 0.15 to 0.2 dB low.
     - misleading figure on every nf row
     - The source resistors take ``dtemp`` of 16.85 C minus the corner's temperature. Every figure was restated.
     - tests/test_noise_temperature.py runs ngspice on one 50 ohm resistor at -40 and 85 C and finds 290 K within
       0.1%.
   * - R13
     - S21 was 9.77 dB at ss, 85 C, 1.71 V with res and cap low, a crossing that no locked corner holds.
     - breaks a row at a crossing
     - The follower drives push-pull, so the load could grow to about 175 ohm without costing compression
       (doc/failures.rst). The crossing is the project corner ss_hot_lowres.
     - Every row runs at ss_hot_lowres in CI. S21 there is 14.31 dB, and 13.60 dB with the gate coil at 40.45 nH
       (extracted core).
   * - R14
     - The iref pin sat at two gate-source voltages, 1.61 V at ss_cold on a 1.71 V supply, so a real pfet source
       collapsed (32 uA, S21 down 2.7 dB).
     - erodes margin sharply
     - MB's gate is the pin and M2R, gated by vcas, holds MB's drain. Every bench feeds iref from a pfet_01v8 mirror
       on the board (iref_source in board/board.spice).
     - The project row iref_compliance (at least 0.45 V below vdd) at every corner. The pin sits at 0.76 V at
       ss_cold, 0.95 V below the supply.
   * - R15
     - The follower sinks followed the output level (1.33 mA at ss_cold, 2 mA at ff_cold), which set the input P1dB
       and 12.48 mW at ff_cold.
     - erodes margin
     - Each sink is a cascoded copy of MB and M2R on the reference's gate voltages. The sinks carry 1.69 to 1.72 mA
       at every corner and crossing, and the cross drive makes the follower push-pull.
     - The ip1db and ip1db_detuned rows at every corner. The worst input P1dB is -14.0 dBm (ss_cold, gate coil at
       53.96 nH, extracted core).
   * - R16
     - A parabola through S11 in dB misplaces the minimum on coarse sweeps, so about one pick in ten was wrong at
       5 MHz steps.
     - costs the production pick
     - The parabola is fitted to the ratio of reflected to delivered power, which is exactly quadratic in the
       reactance of a series RLC.
     - tests/test_trim.py: known-answer series-RLC curves at 1, 5 and 10 MHz and on uneven grids in both orders, and
       code sets where the nearest code must win whenever the two nearest differ by more than 0.5 MHz.
   * - R17
     - An end code whose own minimum lies in the band (code 31 at 434.70 MHz) was refused as out of range.
     - rejects parts that trim
     - An end code is picked when its own S11 meets -10 dB over 433.05 to 434.79 MHz. Otherwise the procedure fails
       and names the code.
     - tests/test_trim.py: both outcomes at codes 0 and 31, through the full sweep, the bisection and the command
       line.
   * - R18
     - The power and pair benches read M1's current through device probes, which an extracted netlist does not
       have.
     - blocks extracted runs
     - The board carries zero-volt meters on the supply, the iref pin and each source coil, and the benches read
       those.
     - The power and rf benches on the drawn core, since signoff/soatune.toml simulates the core's layout.
   * - R19
     - The README gave the load as 165 ohm against 140 ohm in the netlist, and the outputs at 0.81 V against 0.834 V
       printed.
     - misleading figure
     - Every figure in the README comes from a named run.
     - Read against the runs it names.
   * - C1
     - No bench detuned the board, so the trim could move the gain or the noise figure past a limit unseen. On the
       revised design before its load was sized (class-A follower, 140 ohm) the gate coil at 40.45 nH gave S21 9.62 dB
       and NF 3.57 dB at ss_hot_lowres.
     - breaks rows unseen
     - Project rows repeat rf and p1db with the gate coil at 40.45 and 53.96 nH, which move the untrimmed resonance
       by +30 and -30 MHz (462.8 and 402.6 MHz at code 12, tt).
     - nf_detuned, s11_band_detuned, s21_detuned and ip1db_detuned at every corner. The worst figures are NF 3.01 dB
       and S21 13.60 dB (ss_hot_lowres, 40.45 nH, extracted core).
   * - C2
     - The common-mode K was only printed and stopped at 3 GHz, so a common-mode oscillation through the vss bond
       wires would have passed every row. No ringing was found when it was simulated.
     - would hide a fault
     - A settling bench ramps the supply with no RF input and every bond wire in place and takes 10 ps steps.
     - settle_vcas and settle_out_cm (at most 1 mV after a quadratic detrend) at every corner, codes 0 and 31.
   * - R20
     - The sink cascodes' gates sit on vcas, decoupled to the bouncing die vss. A hand model of the supply bond wires
       and output nodes gave a growing common-mode mode at 5 to 11 GHz in most parameter sets.
     - could block the design (hand model only)
     - About 140 ohm (res_high_po) in each cascode gate.
     - The settle rows at every corner. With the resistors the worst residual is 0.076 mV at ss_cold and 0.018 mV at
       ff_cold on the extracted core, so no growing mode is simulated.
   * - R21
     - The gate chokes charge the 100 pF DC blocks with a time constant near 4 us, so the bias needs 30 to 35 us to
       settle.
     - misleading figure if an RF transient starts unsettled
     - Every RF transient starts from the operating point. The power bench averages from 80 us. The settling bench
       starts the DC blocks at the typical gate bias.
     - The power bench's settling check (drift under 0.1% after 80 us).
   * - R22
     - The AC-coupled sink gates rectify, so the supply current rises under drive (estimated 11.9 to 12.8 mW at tt at
       -25 dBm).
     - misleading figure if power were read under drive
     - The power row is the quiescent power that the specification defines, from a supply ramp with no RF input.
     - The power row. The supply current under drive is not printed.
   * - R23
     - The 0.35 um resistors were labelled about 10% low (chokes 40 kohm against about 44 kohm).
     - misleading figure
     - The comments give the kit model's own values at tt.
     - Read against a one-resistor operating point at tt.
   * - R24
     - M1's bulk is vss while its source swings with the source coil, so the drain follows gm vgs - gmb vs with gmb
       about a quarter of gm. The classic equations without it put the model's gain 0.8 dB above the transistors' at
       tt, though the input match (which the measured source shunt already holds) was right.
     - misleading figure (model gain)
     - The core block separates gmb from the drain's response to gate and source drive, and the model carries it in
       the gain and in the drain-noise cancellation.
     - The model bench prints model_gain_db beside s21_db at every corner (within 0.05 dB) and model_nf_db beside
       nf_db (within 0.12 dB). tests/test_model.py checks gmb in the gain against a hand calculation.
   * - R25
     - layout/lna_core.tcl draws the bank and its switches for the weights 1, 2, 4, 8, 16 and the 0.15 um switch
       length only. Bit 4 with 8 units leaves the switch sources of that bit off srcp, and 1.5 um switches short srcp
       to the substrate, so a resized bank cannot be drawn without editing the wiring.
     - costs time on a resize
     - None yet. A planted bank fault uses Cfix, whose size the script does follow.
     - LVS in signoff/lna_core.toml, which fails on both cases (run by hand on copies).
   * - R26
     - The datasheet trims each part once, at the test temperature, but every row picked its code at the corner's own
       temperature. A part trimmed at 27 C and run at -40 C sees its resonance 4.4 to 6.2 MHz higher (about a code
       step), and at 85 C 2.5 to 3.1 MHz lower, which no row held.
     - costs rows silently (nf, s11_band, s21 over temperature)
     - The drift bench picks the code at 27 C with the run's process, supply, res/cap and board, then runs the
       amplifier at -40 and 85 C with that code.
     - Rows nf, s11_band and s21_trimmed_at_27c, on the nominal board and (_detuned) on both detuned boards, at every
       corner at -40 and 85 C, in signoff/soatune.toml.
   * - R27
     - inp, inn, srcp and srcn reached thin-oxide gates and MIM plates with no ESD path, and the pad model was a bare
       0.3 pF. 100 fF of diode pair on each pin moved code 0 at ss_hot from 482.9 to 473.7 MHz.
     - blocks integration
     - The board's RF pads are the kit's analog pad (sky130_ef_io__analog_minesd_pad) with its metal (198 fF to the
       supply, 212 fF to ground) and one ESD diode to each rail, written as a stand-in because the kit's netlist draws
       12.7 mA as written (doc/failures.rst). Cfix (16.8 um) and the bank unit (5.5 um) were centred again, and the
       model bench simulates the pad of each pin for the model's board.
     - Every row of signoff/soatune.toml runs with the pads (board/board.spice), including fmin_code0 and fmin_code31
       at every corner. In the signoff run of make check at commit cd3c270, code 0 lies at 482.5 MHz at its worst corner (ss_hot) and code 31 at 372.4 MHz (ff_cold), 12.5 and 27.6 MHz inside the limits.
   * - R28
     - The cross-driven sinks rectify, so supply power and output common mode follow the input level, while the power
       row was quiescent.
     - misleading figure, receiver budget
     - Own rows at -25 dBm of input at the picked code, and a drive sweep from -40 dBm past P1dB.
     - power_driven (at most 12 mW, tt) and out_cm_shift_driven (at most 50 mV, every corner) from the drive bench
       (same run: 11.34 mW at tt against 10.52 mW with no input, and at most 24.4 mV of shift, at ss_cold). ``make drive-sweep`` writes the sweep at tt that the datasheet gives.
   * - R29
     - Magic counts metal4 over metal3 under each MIM, which the kit's MIM model already holds (up to 173 fF a side),
       so the extracted trim range reads low.
     - hides margin
     - scripts/uncouple_mim.py removes those couplings from a copy of the extraction, and ``make uncoupled`` runs
       pretrim and rf on it at every corner. The design is centred between the two runs.
     - tests/test_uncouple_mim.py, and both runs recorded in doc/crossings.rst. Without the couplings code 0 lies at 487.9 MHz at its worst corner (ss_hot) and code 31 at 381.7 MHz (ff_cold), 17.9 and 18.3 MHz inside the limits.
   * - R30
     - The p1db bench stopped after 120 periods while the sink gates settle with a time constant near 80 periods, so
       the gain read 0.2 to 0.3 dB short.
     - pessimistic figure
     - One transient runs every power step, each from the state the one before left, and a step runs on in windows of
       20 periods until the output swing moves less than 0.05 dB. The comment names the sink gates. The steps run
       with Gear integration, since damped trapezoidal steps read up to 0.8 dB low (doc/failures.rst).
     - The p1db, function and drive rows at every corner. The p1db runs stopped in the pad diodes until the pad got
       the pair that cancels their charge step (R43).
   * - R31
     - trim_bank.spice gave a unit Q near 60, while a 4 um switch measures 190 ohm at tt.
     - misleading comment
     - The switch bench measures the on-resistance and the unit's Q, and the comment and datasheet take them from it.
     - The switch bench in signoff/soatune.toml, which no row holds (``signoff sim signoff/soatune.toml switch --samples 0``): 190 ohm and a unit Q of 30.2 at tt, 255 ohm and 19.5 at ss_hot, 127 ohm and 52.5 at ff_cold.
   * - R32
     - Bisection picks a wrong code silently. Files of codes 9 and 11 swapped gave code 11 where 10 is right, and a
       stuck trim bit passed in 3 of 10 cases (bit 3 stuck at 0 gave code 15), while the datasheet said a broken
       mapping exits 1.
     - ships a broken bank
     - Bisection reads both neighbours of the code nearest the target, so the order check spans them, and a bank test
       reads codes 0, 1, 2, 4, 8 and 16 and fails a bit whose step in 1/f^2 lies more than 35% from its weight times
       the median unit step, naming the bit. Both run by default in the full sweep and in bisection.
     - tests/test_trim.py through the command, in both modes: the files of codes 9 and 11 swapped around a target at
       code 10 (broken order), each of the five bits stuck at 0 and at 1 (the bit named), bits 1 and 2 swapped, a
       good bank, and a sweep too narrow for the bank test.
   * - R33
     - make layout-png and make datasheet called $(PYTHON_EXE), which a clean environment does not set, so both
       recipes failed. The trim command as documented needed the venv and the repository root.
     - breaks the documented use
     - pyproject.toml installs the procedure as soatune-trim into the venv (make venv), and it reads .s1p and the
       .s2p files of make touchstone. The Makefile takes PYTHON_EXE or python3, whichever imports klayout, or stops
       with a message.
     - .ci/run runs make layout-png with the environment CI gives. tests/test_trim.py runs the installed command
       from another folder on .s2p files.
   * - R34
     - NF had the thinnest margin, 0.29 dB at ss_hot_lowres with the gate coil at 40.45 nH and the source coil at
       7.44 nH, and the pads add loss at the gate.
     - erodes margin
     - Recorded on the repaired design with the pads. ``make variants`` runs rf with the source coil 20% off either
       way and the bond wires 50% longer, each with both detuned gate coils, at every corner.
     - doc/crossings.rst, board variants. Every variant meets every rf row. The NF margin is 0.5 dB or more everywhere except at ss_hot_lowres with the 40.45 nH gate coil: 0.30 dB with the source coil at 7.44 nH (3.20 dB) and 0.43 dB with 1.8 nH bond wires (3.07 dB). Not reached, for the reasons in doc/crossings.rst.
   * - R36
     - Power-down could not hold the outputs at vss: with dp at vdd M3 is fully on against any output pull-down.
     - blocks the mode
     - A high-threshold pfet header in each follower drain, off with en low, dp and dn resting at vdd through RL, and
       nfet pull-downs on the outputs.
     - shutdown_current (tt) and shutdown_current_corners at every corner (same run: 1.2 nA at tt, at most 3.2 nA at ss_hot and ss_hot_lowres), and the planted header
       polarity fault, which shutdown_current catches.
   * - R38
     - A precharge from the 50 uA reference needed 2.7 us to slew 2 x 100 pF, and an RC timer spreads by 1.72 over
       corners.
     - costs the wake-up row
     - ip/precharge.spice drives each gate from twenty times a copy of the reference until a comparator of the gate
       with the iref node sets a latch. Both gates are tied while it runs.
     - wakeup at every corner, which prints the precharge time and the gate's distance from its bias when it ends
       (same run: the precharge ends 0.41 to 0.64 us after en with the gate 9.5 to 17.9 mV from its bias, and the gain is within 0.5 dB after 0.76 us at tt and 1.94 us at ff_cold, the worst).

Review of the power-down circuits
---------------------------------

The power-down and precharge circuits went to one reviewer, who had only the specification and the changed plan (the
architecture's power-down section, the circuits and benches as built, and the first schematic results). The reviewer
worked the cases in ngspice on copies of the circuits, with stand-ins for the input pair and the bank. We checked each
fix in short ngspice trials on the schematic with the real pair and bank, one corner and one off time a run (scratch
decks, not kept), and then with the benches named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The drive aimed only 6.1 mV above the bias at ff, -40 C, 1.71 V (14 to 30 mV was claimed), and over ten
       mismatch seeds there one precharge never ended, leaving the gates tied with no gain.
     - blocks the mode
     - The clamp was halved to 8 fingers, so it runs at about 5 times MB's finger density. The aim is then 38 mV at
       ff, -40 C, 1.71 V, 73 mV at tt and 99 mV at ff, 85 C, 1.89 V. All ten seeds at ff, -40 C, 1.71 V ended, and the
       gate was within 6 mV of its bias 0.34 to 1.52 us after en rose.
     - wakeup at every corner. The mismatch trials are not a row.
   * - P2
     - After a completed wake-up, a power-down of 0.12 us to several us skipped the next precharge. The gates kept
       their charge on the DC blocks while iref fell at once, so the comparator tripped at the start and the gates
       crept back through the chokes (4.9 us after 100 ns off at tt). At -40 C the comparator's output also stayed low
       from the last precharge and set the latch at once, even after 3 us off.
     - blocks the mode
     - Gate pull-downs (4 um nfets on enb) empty the gates in about 20 ns, and a pfet holds the comparator's output
       high while the drive is stopped. The re-wake then takes 0.21 to 0.62 us after 50 ns, 100 ns and 3 us off at
       tt, ss -40 C 1.71 V, ss 85 C 1.71 V, ff -40 C 1.71 V and ff 85 C 1.89 V.
     - wakeup_again (own row, at most 5 us every corner): en low for 100 ns and for 1 us after a full wake-up
       (same run: 0.74 to 1.91 us after 100 ns off and 0.76 to 1.94 us after 1 us off, ff_cold the worst).
   * - P3
     - Pulses of en low shorter than about 30 ns still end the next precharge early: after 3 and 10 ns off the gate
       is left 12 to 42 mV from its bias at tt, and the gain takes longer than 5 us to return.
     - costs the wake-up row for short pulses
     - Not fixed. The datasheet asks for en to stay low for at least 100 ns, which every trial above meets. A filter
       on en would move the problem to pulses just longer than its delay.
     - Not covered by a row. Written in the datasheet's pin table.
   * - P4
     - The headers leaked 5.2 uA each with en low at ff, 85 C, 1.89 V, 10.6 uA in all against the 10 uA row.
     - costs a row at a crossing
     - High-threshold pfets (pfet_01v8_hvt, same size) for both headers, drawn as such. The supply current with en low
       there is 0.146 uA (``signoff sim signoff/soatune.toml shutdown --corner ff_cold --at temp=85 --schematic``).
     - shutdown_current_corners at every corner. ff at 85 C is not a configured corner.
   * - P5
     - A reference that ramps over 2 us ends the precharge while the iref node is still 12 mV short, and the gate is
       within 6 mV only 4.81 us after en.
     - erodes margin
     - The datasheet asks for iref to be on within 1 us of en rising. Not simulated again after the fixes.
     - Not covered by a row.
   * - P6
     - The comparator's offset at the end of the precharge, with its 2 um by 0.5 um pfet mirror included, is about
       4.5 mV (sigma) at tt, against 2.3 mV for the pair alone. Two seeds in ten ended 8 to 9 mV below the bias.
     - erodes margin
     - Not changed. An end 9 mV low costs about 1.3 us more on the chokes, inside the 5 us row.
     - Not covered by a mismatch row.
   * - P7
     - With the reference left on and en low, the iref pull-down sinks the whole 50 uA.
     - costs a row if the bias block is late
     - The datasheet states that iref must be off with en low. The shutdown row counts the board's reference, which
       follows en.
     - shutdown_current, with the board's switched reference.
   * - P8
     - The wake-up bench took its settled amplitude from another deck and only printed a line when the gain had not
       settled, so it reported about 7 us as a time.
     - misleading figure
     - The bench takes the settled amplitude from the end of its own run, checks it against the end of every wake-up
       within 0.15 dB, and fails naming the wake-up whose gain is still outside 0.5 dB at the end of its 5.5 us.
     - wakeup and wakeup_again at every corner.
   * - P9
     - The shutdown bench starts from the powered-down operating point, so it never passes through en falling.
     - misleading figure
     - Tried: the same bench started powered up with en falling at 1 us. Four microseconds later the nanoampere
       current still moved by 2.4 nA between halves of the last 2 us, because the board's DC blocks and the chip's
       decoupling discharge slowly, so that version cannot decide the row. The bench still starts powered down.
     - Open. The falling edge is exercised by wakeup_again.
   * - P10
     - The wake-up row asks for a wake-up from power-down in low gain as well, and lna has no low_gain pin yet.
     - costs a row (cannot be shown)
     - The gain step comes with its own issue.
     - Open, under gain_step in signoff/pending.

Review after the first release-2 step
-------------------------------------

The landed pads, power-down and drawn follower were read again as a design, and the trim command and documents as a
user would meet them. The CI budget was then costed from measured run times. These are the findings of that review
that this step closes. The supply-good detector, the follower's vss return and the board's reference switch follow
with their own step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R43
     - The p1db transient stopped on a timestep too small at ff_cold (-10 dBm), on 5 of 10 seeds at tt and on 6 of 10
       detuned boards, or crawled past the bench's 30 minutes, so four met rows stood in signoff/pending and CI ran
       near an hour. The cause is ngspice-45's diode model, which steps a pad diode's sidewall charge by about 2 fC
       where the diode is forward biased by fcs*php (0.12 to 0.18 V for the vss diode), while srcp and srcn swing that
       far below vss near compression.
     - blocks four rows, doubles CI
     - Each kit diode of every pad carries a pair of sidewall-only diodes (board/board.spice) that removes exactly the
       step and keeps the kit's C(V) and I(V). The large-signal deck fails a transient that stops again, in place of
       using the steps before it (doc/failures.rst, Power steps stopping in the pad diodes).
     - tests/test_pad_charge.py (make test): the charge steps without the pair and is continuous with it, for the vss
       diode at -40, 27 and 85 C and the vdd diode at -40 and 85 C. ip1db, ip1db_mismatch, ip1db_detuned and
       sf_buffer's ip1db, met in the CI run of commit 06c5156: -7.90 to -12.86 dBm over the corners, -8.88 to
       -9.51 dBm over 10 seeds and -7.19 to -13.72 dBm over 10 detuned boards, every run through 3 dB of compression.
       CI took 1409 s on 8 cores.
   * - R47
     - A .s2p sweep in falling frequency was refused as not a 2-port Touchstone file (scikit-rf reads a falling
       frequency as the start of noise data), while the same sweep as .s1p picked right.
     - rejects a fair sweep
     - The reader puts the data rows of a falling file in rising order before scikit-rf reads it. Noise data after
       the sweep is still refused as a garbled line.
     - tests/test_trim.py: the same .s2p sweep in either order gives the same code, falling files keep every row in
       each data format, and missing, empty, truncated, garbled and noise-carrying files fail in both orders.
   * - R48
     - soatune-trim --bisect asked for its next code with exit 1, the status of a rejected part.
     - misleads a test program
     - Exit 3 with the line "next code N" on standard output. 0 stays a trimmed part (the code printed), 1 a rejected
       part and 2 a usage error.
     - tests/test_trim.py through the installed command, from another folder: a part that trims, one with code 0
       above the sweep, a stuck bit and swapped neighbours, each swept code by code as the command asks.
   * - R49
     - The README had no set-up or quick-test lines and named only make check (about an hour). Cfix was given as
       0.73 pF against about 0.57 pF in the netlist, the bank unit as 5.3 um against 5.5 um, and the model-agreement
       figures named no run. The datasheet lacked S12 and S22, the enable pin's levels and timing, supply current
       against supply, the pins' capacitance and any statement of ESD and maximum ratings.
     - misleads a user
     - A getting-started section in the README (make run, make test, then make check), the figures corrected from
       the netlists and named runs, and the missing datasheet sections.
     - Reading the README and doc/datasheet.rst against ip/input_pair.spice, ip/trim_bank.spice and the runs each
       figure names.
   * - R50
     - The bank test read every bit against code 0, so a part whose code 0 lay above the sweep was refused although a
       code near 31 was in the band and every row held.
     - rejects parts that trim
     - Each bit is read between the lowest code with that bit clear whose minimum lies inside the sweep and the code
       one weight above it (codes 0, 1, 2, 4, 8 and 16 when code 0 is inside the sweep). A bit that has no such pair
       is named.
     - tests/test_trim.py: parts with code 0 above the sweep trim, in the full sweep and in bisection, and each bit
       stuck at 0 or 1 is named with its pair on such a part and on a normal one. The old case of a 400 to 470 MHz
       sweep that the bank test refused now trims and stands as a listed miss (xfail).
   * - R51
     - The wakeup bench failed with "time: not strictly increasing" when ngspice printed two time points alike at an
       en edge (tt, seed 3), so a sound run read as not measured. No run showed the wake-up under mismatch.
     - a sound run fails, a spread unseen
     - The wrdata reader, asked for a transient, keeps the last row of a repeated time and fails a time that goes
       back. The wakeup, large-signal and settle benches read their transients so. The wake-up over 10 seeds at tt
       is a make montecarlo run, not a CI row, to keep CI in its budget.
     - tests/test_measure.py: a waveform with a repeated time point gives its known fundamental, and a time going
       back, a garbled or a missing file fails. ``signoff sim signoff/soatune.toml wakeup --corner tt --samples 10
       -j 3`` (the wakeup part of make montecarlo, doc/montecarlo.rst): 0.76 to 2.42 us, every seed within 5 us.
       Seed 3 did not repeat a time point in that run, so the fix is shown by the tests alone.
   * - R52
     - CI was costed at about 17,600 CPU-s from a run on a loaded machine, too much for 120 minutes on two cores.
       Measured alone, CI with the pad fix took 1106 s on 8 cores and 6,780 CPU-s, and the wakeup bench 350 s a corner.
     - costs the CI aim
     - CI is budgeted at about 12,000 CPU-s. The wakeup rows, then the detuned p1db rows, come first among the
       project's rows, since signoff starts its runs in row order. The wake-up over seeds runs in make montecarlo.
       The wakeup bench keeps period/64, since period/32 (190 s against 350 s at tt) read ff_cold one 23 ns window
       later.
     - .ci/run prints its wall time and the CPU time of everything it ran (bash's times). The CI run of commit
       06c5156 on a clean clone took 1409 s on 8 cores and 8509 CPU-s in all (d9e8862, before the board's pin
       meters: 1197 s and 7147 CPU-s).
   * - R53
     - The wakeup bench's reference, the gain 5.5 us after en, lies about 0.4 dB above the steady gain, so the
       wake-up times were false.
     - misleading figure
     - Wake-up figures withdrawn.
     - Open: no bench reads the steady gain.
