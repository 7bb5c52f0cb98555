Design review
=============

The architecture was reviewed before any circuit was sized, by reviewers who had only the requirement and the plan.
Eleven faults came back and the plan was fixed for each. The table keeps, for each one, the failing case, its severity,
the fix and the test or run that covers it in this project. Where coverage is still to come, the row says so and names
the step that brings it.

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
       out_dc_shift_mv) and exits non-zero beyond 10 mV. At tt, rf.s21_db is 12.28 dB and function.gain_db 12.26 dB, within the 0.5 dB asked (signoff sim of rf and function at tt).
   * - R2
     - A bank sized for the raw ratio ignores the DC block, the pad, Cgd through the cascode, the off switches and the
       MIM edge term, so code 31 lands above 400 MHz at ff_cold.
     - costs rows (fmin_code31)
     - The bank is sized from the whole loop for about 500 and 380 MHz at tt (503 and 364 MHz as built).
     - The fmin_code0 and fmin_code31 rows at every corner and over mismatch (pretrim bench). The crossing ff with res
       and cap high: not yet, it runs with the other crossings before the corners close (plan step 2).
   * - R3
     - With no fixed gate-source capacitor M1 must be 3 to 4 mm wide, and its Cgd, doubled by the cascode, lifts NF to
       3.3 to 3.7 dB at tt.
     - blocks the design (nf)
     - A 0.8 pF cap_mim_m3_1 Cfix from gate to source. M1 is 720 um, sized for gm and noise.
     - The nf rows, and the pair bench, which prints M1's gm, Cgs and Cgd. At tt one side gives 22.9 mS, 0.48 pF and 0.18 pF (signoff sim of pair at tt).
   * - R4
     - A diode MB at Vds near 0.5 V mirrors into M1 near 1 V with the cascode gates on vdd, so the pair runs 25 to 40%
       above its ratio and follows vdd.
     - costs margin, probably the power row
     - A replica of M2 stacked on MB drives vcas through a damped MIM, so M1 runs at the drain voltage of MB.
     - The power row, and the power bench printing M1's drain current beside iref times 24. At tt M1 carries 1194 uA against 1200 uA, and the supply draws 10.38 mW (signoff sim of power at tt).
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
     - The nf rows, and the rf bench, which prints the hold devices' share of the output noise (hold_noise_share_pct, about 2e-6 % at tt).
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
     - Not yet: the model and its bench come in plan step 3. The model_fmin row stands in signoff/pending.
   * - R11
     - 32 ngspice runs per sweep would add hours of CPU to CI.
     - costs the CI time aim
     - Each 32-code sweep is one ngspice run with an alterparam loop.
     - .ci/run prints its wall time at the end.
