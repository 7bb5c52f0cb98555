# soatune

soatune is a fully differential 433.92 MHz low-noise amplifier on SKY130, for the receiver of a wireless sensor node.
It is a source-degenerated cascode LNA whose input resonance can be trimmed back onto the band after package and board
parasitics have moved it. Between the gate and source of each input transistor sits a fixed 0.57 pF MIM capacitor and
a 5-bit binary-weighted cap_mim_m3_1 bank, switched by nfet_01v8 devices from static trim pins. Higher codes add
capacitance and lower the resonance. A production procedure reads one swept S11 per code and picks the code whose
minimum lies nearest 433.92 MHz. The RF pins leave the die through the kit's analog pad with its ESD diodes, and an
enable pin powers the amplifier down between packets.

Everything is transistor level. The circuits are hand-written SPICE subcircuits on the kit's devices, the core is drawn
in Magic from the kit's device generators, and the benches are plain ngspice decks or short Python commands around
them.

## Getting started

After cloning, build the Python environment with `make venv` (the targets below build it too when it is missing).
Then one command runs the main job and one runs the tests:

```
make run     # draws and extracts both blocks, then runs the rf and function benches at tt
make test    # the tests of the trim procedure, the measurements, the model and the scripts
```

`make run` prints the code that the trim procedure picks at tt and the figures at that code. The whole sign-off is
`make check`, which takes about 20 minutes on 8 cores (CI below).

## Block diagram

One half is shown; the other is its mirror image. Parts left of the pins are board parts used by the benches only.

```
 board                                   |  chip (lna)
 50R -- Cb 100p -- Lg 46.5n -- bond --> inp --+---------- gate M1p     cascode M2p (vcas) -- dp -- RL 175R -- vdd
                                              |  Cfix 0.57p + trim bank p |                  |
                          iref -- Rb 44k -----+  (gate to source)         |                follower M3p -- outp --+
 gnd -- Ls 6.2n -- bond --> srcp ----------------------------------------+ source M1p      sink M4p+M5p       100R diff
                                                                                    (gate AC-coupled to dn)   |
 pfet mirror 50u --> iref pin: MB (gate on the pin) under M2R (gate vcas)      t4..t0 --> bank switches
```

| Block | File | Contents | Drawn |
|---|---|---|---|
| input_pair | ip/input_pair.spice | M1p and M1n (720 um each, two halves for the common centroid), Cfix, cascodes M2 (L = 0.25 um), loads of two res_high_po segments a side | yes, in lna_core |
| trim_bank | ip/trim_bank.spice | 5 bits of 1 to 16 MIM units (5.5 um, about 64 fF) with series switches and held-off hold devices, one per side | yes, in lna_core |
| bias_mirror | ip/bias_mirror.spice | MB with its M2R replica, the vcas diode, decoupling, 44 kohm gate chokes and the sink bias, the enable inverter, the cascode bias header and the pull-downs for power-down | yes, in lna_core |
| precharge | ip/precharge.spice | gate drive from twenty times a copy of the reference, gate tie, comparator of the gate with the iref node, latch, and the gate pull-downs for power-down | yes, in lna_core |
| sf_buffer | ip/sf_buffer.spice | followers M3 with high-threshold pfet headers, cascoded sinks M4 and M5, cross drive of each sink from the opposite drain, output pull-downs | layout/sf_buffer.tcl |
| lna_core | ip/lna_core.spice | the pair, both banks, the mirror and the precharge | layout/lna_core.tcl |
| lna | ip/lna.spice | lna_core and sf_buffer, with the estimated wires between them | no |

The reference pin sits one gate-source voltage above vss: MB's gate is the pin, and M2R holds MB's drain at vcas less
one Vgs, exactly as M2 holds M1's drain. Each follower sink is a cascoded copy of MB and M2R, so it carries 34 times
iref whatever the output level. Its gate is AC-coupled to the opposite cascode drain, so the two followers drive the
load push-pull. doc/failures.rst gives the reasons. Kit transistors and capacitors with several fingers or units take
m together with mult, which scales the kit's mismatch to the whole device. No subcircuit of ours takes m.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | RF inputs at the gate bias (0.68 V at tt), from the board's DC blocks and gate coils |
| srcp, srcn | inout | sources of M1, to the board's source coils |
| outp, outn | output | follower outputs (0.80 V at tt) into 100 ohm differential |
| t4 .. t0 | input | static trim code, 1.8 V CMOS, t4 is the MSB |
| iref | input | 50 uA reference current into the pin, at 0.68 V at tt and 0.76 V at ss_cold. Off while en is low, on within 1 us of en rising |
| en | input | 1.8 V CMOS. High amplifies. Low powers the amplifier down, with the gates, outputs and bias lines at vss. Keep it low for at least 100 ns |
| vdd, vss | supply | 1.71 to 1.89 V; vss is also the ground that the source coils return to |

## Results

Every figure below is at the code that the product's own trim procedure picked in the same run, and comes from
`signoff run signoff/soatune.toml`, which CI runs whole. In that run both drawn blocks, the core (pair, banks, bias
and precharge) and the follower, are their layouts extracted with their capacitances, and only the wires between the
two blocks are estimated (ip/lna.spice), until the top level is drawn. The board carries the kit's analog pad with its
ESD diodes on inp, inn, srcp and srcn, and en is high. The extracted netlists are Magic's, with each transistor's
fingers and each bank's units joined back into one instance (scripts/merge_fingers.py). The
corner ss_hot_lowres (ss, 85 C, 1.71 V, res and cap low) is the project's own, and the detuned rows run with gate coils
of 40.45 and 53.96 nH, which move the untrimmed resonance by +30 and -30 MHz.

The figures are from the CI run (`bash .ci/run` on a clean clone) of commit 06c5156 (2026-12-25). Every figure but
the input P1dB is the same as in the earlier run of `make check` at commit cd3c270. The board's zero-volt meters on
the die pins, new in 06c5156, moved the transient time steps, and with them the input P1dB by up to 0.05 dB against
the CI run of d9e8862 (-9.23 dBm at tt there).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowres | Detuned board, worst | tt, mismatch, worst |
|---|---|---|---|---|---|---|---|---|
| Picked code | | 10 | 7 | 8 | 14 | 12 | 2 to 21 | 9 to 10 |
| Noise figure at 433.92 MHz (dB) | at most 3.5 | 2.04 | 2.49 | 1.50 | 1.49 | 2.73 | 3.07 (ss_hot_lowres, 40.45 nH) | 2.06 |
| S11, 433.05 to 434.79 MHz (dB) | at most -10 | -26.6 | -22.4 | -37.7 | -36.7 | -22.9 | -20.6 (ss_hot, 40.45 nH) | -24.2 |
| S21 at 433.92 MHz (dB) | at least 10 | 16.31 | 16.41 | 18.00 | 16.33 | 14.26 | 13.46 (ss_hot_lowres, 40.45 nH) | 15.98 |
| S11 minimum at code 0 (MHz) | at least 470 | 495.5 | 482.5 | 490.5 | 515.0 | 499.6 | | 493.4 |
| S11 minimum at code 31 (MHz) | at most 400 | 351.6 | 335.0 | 337.7 | 372.4 | 366.0 | | 352.0 |
| Input P1dB (dBm) | at least -25 | -9.26 | -11.35 | -12.86 | -7.90 | -8.47 | -13.72 (ss_cold, 53.96 nH) | -9.51 |
| Least Rollett K, 10 MHz to 3 GHz, every code | above 1 | 790 | 667 | 637 | 545 | 681 | | 775 |
| Largest delta, 10 MHz to 3 GHz, every code | below 1 | 0.35 | 0.37 | 0.37 | 0.34 | 0.36 | | 0.35 |
| Least common-mode K (own figure) | | 1.28 | 1.30 | 1.21 | 1.31 | 1.30 | | 1.26 |
| Power, no input (mW) | at most 12, at tt | 10.52 | | | | | | |
| Power at -25 dBm of input (mW, own row) | at most 12, at tt | 11.34 | | | | | | |
| Output common-mode shift at -25 dBm (mV, own row) | at most 50 | 16.4 | 17.6 | 24.4 | 15.0 | 12.2 | | |
| Gain through the board, transient at -40 dBm (dB) | at least 10 | 16.26 | 16.36 | 17.96 | 16.29 | 14.21 | | |
| Supply minus iref pin voltage (V, own row) | at least 0.45 | 1.12 | 1.03 | 0.95 | 1.22 | 1.04 | | |
| Ripple on vcas after a supply ramp (mV, own row) | at most 1 | 0.006 | 0.011 | 0.007 | 0.003 | 0.004 | | |
| Ripple on the output common mode (mV, own row) | at most 1 | 0.044 | 0.064 | 0.055 | 0.024 | 0.019 | | |
| Supply and reference current with en low (nA, own rows) | at most 1000 at tt, 10000 at every corner | 1.2 | 3.2 | 0.5 | 0.8 | 3.2 | | |
| Wake-up from power-down (us, own row) | at most 5 | withdrawn, see Wake-up | withdrawn | withdrawn | withdrawn | withdrawn | | |
| Wake-up after 100 ns or 1 us of power-down, worse (us, own row) | at most 5 | withdrawn, see Wake-up | withdrawn | withdrawn | withdrawn | withdrawn | | |
| Noise figure at tt, stretch (dB) | at most 2.5 | 2.04 | | | | | | |
| Gain imbalance p minus n, stretch (dB) | mean + 3 sigma of 30 samples at most 0.3 | | | | | | | 0.118 |
| Gain imbalance n minus p, stretch (dB) | mean + 3 sigma of 30 samples at most 0.3 | | | | | | | 0.151 |
| Model S11 minimum against the transistors, worst code (%) | at most 2 | 0.21 | 0.13 | 0.25 | 0.29 | 0.24 | | |
| Noise figure, trimmed at 27 C, worst of -40 and 85 C (dB, own row) | at most 3.5 | 2.60 | 2.49 | 2.49 | 2.71 | 2.73 | 3.07 (ss_hot_lowres, 40.45 nH, 85 C) | |
| S11 band, trimmed at 27 C, worst of -40 and 85 C (dB, own row) | at most -10 | -20.2 | -22.4 | -22.4 | -19.6 | -22.9 | -17.9 (ff_cold, 40.45 nH, 85 C) | |
| S21, trimmed at 27 C, worst of -40 and 85 C (dB, own row) | at least 10 | 15.28 | 16.41 | 16.41 | 13.97 | 14.26 | 13.18 (ff_cold, 40.45 nH, 85 C) | |

The rows trimmed at 27 C run each corner's process, supply and res/cap at -40 and 85 C with the code that the trim
procedure picked at 27 C, as production trims the part once (benches/drift.py, R26 in doc/design_review.rst); the
columns are therefore process and supply, not temperature, and ss_hot and ss_cold give the same part.

The mismatch column is the worst of seeds 1 to 10 of the kit's mismatch models, and the imbalance rows use seeds 1 to
30. The power bench prints M1's current from the board's source-coil meter, 1197 uA against 1191 uA for 24 times the
iref that the board's pfet mirror delivers. The pair bench (`signoff sim signoff/soatune.toml pair --corner tt
--schematic`, device probes on the schematic, in the same make check) gives M1 a gm of 22.94 mS, a Cgs of 0.49 pF and
a Cgd of 0.18 pF a side.

Power-down, from the same run: with en low the supply and reference together draw 1.2 nA at tt and at most 3.2 nA
(ss_hot). After en rises the precharge drives both gates from twenty times a copy of the reference and ends when the
gate reaches its bias, 0.41 us (ff_cold) to 0.64 us (ss_cold) after en, with the gate 9.5 mV (ss_cold) to 17.9 mV
(ff_cold) from its bias.

Wake-up: the gain first reaches its settled value soon after the precharge ends. It then rises more than 0.5 dB above
that value, and comes back within 0.5 dB only as the gates' remaining offset drains through the 44 kohm chokes into
the 100 pF DC blocks, several microseconds after en and close to 5 us at ss_hot. The wakeup bench takes its settled
value from the gain 5.5 us after en, which has not settled, so the rows wakeup and wakeup_again do not give the
wake-up time, and their figures are withdrawn.

The crossings of the specification's ranges are in doc/crossings.rst (on the release-1 schematic, with the runs
without the MIM plate couplings and the board variants of this release), the review table in doc/design_review.rst
and the design failures in doc/failures.rst. The rf, pretrim, p1db and stability benches of `make montecarlo`
(doc/montecarlo.rst) were last run on release 1, before the pads and power-down: over 100 mismatch seeds at tt every
binding figure then held in every sample.

## Model and datasheet

soatune/model.py gives the S11 minimum against code, the noise figure against temperature and the gain from the
equations of the source-degenerated stage, with the board as a scikit-rf network. The model bench
(benches/model.py) takes the parameters from block simulations on the same netlist as the rows, so the core is read
extracted: the core's gate and source admittances at codes 0, 1, 2, 4, 8 and 16, M1 and its cascode lifted from the
netlist, and each bank bit and Cfix lifted with the parasitics on their nodes. It then compares the model's minimum
with the whole amplifier's for all 32 codes. In the CI runs of commits d9e8862 and 06c5156 the worst error is 0.29% (ff_cold,
code 10), against the specification's 2%, and at the picked code the model's NF lies 0.02 to 0.15 dB above the
transistors' and its gain 0.02 to 0.05 dB below, over the five corners. For the NF against temperature the bench
runs its block simulations again at -40, -10, 27, 55 and 85 C and picks the code at 27 C from the model's own S11
curves. The result lies 0.06 to 0.24 dB above the transistors trimmed at 27 C (`make datasheet` at commit cd3c270,
doc/datasheet.rst). M1's
body effect (about a quarter of its gm) had to be carried, because the source swings while the bulk sits on vss.

doc/datasheet.rst is the datasheet: pins, operating conditions, every figure with its source and run, the model's
parameters, the production trim procedure, the area and the application circuit. Its plots are made by
`make datasheet` (scripts/datasheet_plots.py and scripts/layout_png.py).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Each sink's cross-drive capacitor on its own side's drain, in schematic and layout alike | tests/faults/cross_drive_same_side.patch | spec:s21 in signoff/soatune.toml, after the follower is drawn and extracted again |
| The cascode bias header's gate on en instead of enb, in schematic and layout alike | tests/faults/header_on_en.patch | spec:shutdown_current in signoff/soatune.toml, after the core is drawn and extracted again |
| The bank unit entered and drawn at 3.5 um a side, not 5.5 um, in schematic and layout alike | tests/faults/unit_wrong_digit.patch | spec:fmin_code31 in signoff/soatune.toml, after the core is drawn and extracted again |
| M1pb's drain via left out of the layout | tests/faults/m1pb_drain_open.patch | LVS in signoff/lna_core.toml |
| The n header's drain vias left out of the follower's layout | tests/faults/m6n_drain_open.patch | LVS in signoff/sf_buffer.toml |

Each patch begins by saying that it is a deliberate test bug. signoff applies it to a copy of the project, builds what
the configuration names, and checks that the named row or check fails; the runs are part of each configuration's
signoff run in CI. The cross-drive patch, applied by hand to a copy with the follower drawn and extracted again,
gave an S21 of 9.48 dB at tt and 7.82 dB at ss_hot_lowres (`signoff sim signoff/soatune.toml rf --corner
tt,ss_hot_lowres --samples 0`).

## Layout

The core is drawn by layout/lna_core.tcl (`make layout`) and checked by `signoff run signoff/lna_core.toml`, which runs
KLayout's and Magic's DRC, netgen LVS, extraction and the locked row on the extracted core alone (code 0's S11 minimum
at least 470 MHz, 482.4 MHz at ss_hot). It is 185.7 um by 113.7 um, 0.0211 mm2 (lna_core.area_um2 = 21105 from that
run).

![lna_core](doc/lna_core_layout.png)

- The four M1 halves and MB form one row, M1pa, M1na, MB, M1nb, M1pb, with dummy fingers at both ends. The cascodes
  sit above it, each drawn as two halves over its own M1 halves, with M2R over MB.
- Each bank is arrayed below its own side in one orientation, with the top plates on the gate and the bottom plates
  rising to the switches. Cfix sits outboard of each bank.
- The loads are six res_high_po segments in one row (dummy, n, p, p, n, dummy), centred on the axis.
- doc/lna_core_layout.png is made by `make layout-png` (scripts/layout_png.py).

The follower is drawn by layout/sf_buffer.tcl and checked by `signoff run signoff/sf_buffer.toml`, which runs both
DRC decks, LVS, extraction, the planted open drain of the n header and the locked row, the input P1dB of the whole amplifier with
the follower drawn and extracted. It is 185.6 um by 54.6 um, 0.0101 mm2 (sf_buffer.area_um2 = 10139, the GDS
bounding box).

![sf_buffer](doc/sf_buffer_layout.png)

- Each half is a column of rows on one centre: header M6, follower M3, cascode M5 and the sink M4 in two rows of
  102 fingers. The n half is the mirror image of the p half about the axis.
- Rows that share a net face each other across a metal2 sheet (hp, out, sp and vss), and metal3 straps join the
  sink rows.
- The cross-drive MIMs sit between the columns with their bottom plates (the sink gates) toward their own column.
  The chokes lie between them, the damping resistors above, and the enable inverter on the axis. Each pull-down
  sits at the outer end of its output track.
- doc/sf_buffer_layout.png is made by `make layout-png`.

The locked row of signoff/sf_buffer.toml, at the code that the trim procedure picked:

| Corner | Picked code | Small-signal gain (dB) | Input P1dB (dBm), at least -25 |
|---|---|---|---|
| tt | 10 | 16.27 | -9.26 |
| ss_hot | 7 | 16.36 | -11.35 |
| ss_cold | 8 | 17.96 | -12.86 |
| ff_cold | 14 | 16.29 | -7.90 |

These are from `signoff run signoff/sf_buffer.toml` in the CI run of commit 06c5156, which gave SIGNOFF PASS.

## Use

```
make run          # trims and measures the LNA at typical, and prints the code and its figures
make check        # the tests, the layout and its extraction, then signoff run on each configuration in signoff/
make datasheet    # model, drift, touchstone, pins, enable and power benches, the datasheet's plots and tables
make montecarlo   # the binding rows and the imbalance over 100 seeds at tt, the wake-up over 10, into doc/montecarlo.rst
make touchstone   # Sdd of every code at every corner, 10 MHz to 3 GHz, into build/touchstone/
make layout-png   # the layout pictures of both blocks, with KLayout's Python
make uncoupled    # pretrim and rf at every corner without the MIM plate couplings (doc/crossings.rst)
make variants     # rf on the source coil and bond wire variants of the board (doc/crossings.rst)
make drive-sweep  # supply current and output common mode against input power at tt, into doc/datasheet_drive.png
```

CI runs make check and make layout-png. The other targets are recorded runs, not part of CI. On release 1,
make datasheet took 4 minutes and make montecarlo 38 minutes on 3 cores; the benches added since (touchstone, pins,
enable and power in make datasheet, and wakeup, 24 minutes for 10 seeds, in make montecarlo) were run one at a time
and the targets were not timed whole again.

`bash .ci/run` installs a Python venv under build/ (numpy, scipy, scikit-rf, matplotlib, pytest, and setuptools to
install soatune-trim) through `make venv`,
calls `make check` and `make layout-png`, and prints its wall time and the CPU time of everything it ran (bash's
`times`). On a clean clone of commit 06c5156 with an empty HOME it took 1409 s on 8 cores and 8509 CPU-s in all
(1197 s and 7147 CPU-s for d9e8862, before the pin meters; alone on an idle machine the p1db run at tt took 152 s
with the meters and 145 s without).
CI is budgeted at about 12,000 CPU-s, so that it stays under 30 minutes on 8 cores and under 120 minutes on 2. To
keep it there:

- the wakeup bench, the longest run (about 350 s of one core a corner), and the detuned p1db runs come first among
  the project's rows, because signoff starts its runs in the order of the rows;
- the wake-up over mismatch seeds (about 3,900 CPU-s for 10 seeds) runs in `make montecarlo`, not in CI;
- the wakeup bench keeps its step of period/64. At period/32 it took 190 s in place of 350 s at tt with the same
  figures, but read 1.959 us against 1.936 us at ff_cold, one 23 ns window later, so the shorter run was not taken.

A new heavy bench must be shortened without easing its row, or its mismatch spread moved to a recorded make target.

The project needs the `signoff` command, with ngspice, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`.
signoff is the sign-off of this project: it runs the benches of signoff/soatune.toml at every corner and over the
mismatch samples, checks and extracts the drawn core and follower through signoff/lna_core.toml and signoff/sf_buffer.toml, and holds each figure to the locked
limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stay in signoff/pending, the
verdict is SIGNOFF OPEN. signoff/pending now holds the seven rows of the gain-control logic (logic_failures,
logic_unknown_outputs, flow_route_violations and the four slack rows) and the release-2 parts still to come, under
keys with no colon (gain_step, detector and gain_control_logic). CI prints the list. In the CI run of commit 06c5156,
lna_core and sf_buffer gave SIGNOFF PASS and soatune SIGNOFF OPEN, with every row met but the seven logic rows.

Release 1 was tried with `signoff run --release`, which allows nothing open, on both configurations at cf0926f, and
both gave SIGNOFF PASS. Release 2 is not complete, so --release would fail on the rows and parts in signoff/pending and
was not run for it.

## Trim procedure

`make venv` installs the procedure as the command `soatune-trim` in build/venv/bin, which runs from any folder:

```
build/venv/bin/soatune-trim [--bisect] FILE...
```

It reads one Touchstone file per code, either a one-port S11 file (.s1p) or the differential two-port file that
`make touchstone` writes (.s2p, whose S11 is used), with the code as the number at the end of the file name, and prints
the picked code. Each curve's minimum comes from a parabola through the lowest sample and its two neighbours in
|S11|^2 / (1 - |S11|^2), the ratio of reflected to delivered power, which is exactly quadratic in the reactance of a
series RLC input. The code whose minimum lies nearest 433.92 MHz is picked. A minimum at the edge of the sweep is a
one-sided result, since the end codes normally lie well outside the band. When the target lies beyond an end code,
that code is picked if its own S11 meets -10 dB from 433.05 to 434.79 MHz, and the procedure fails and names the code
otherwise.

Before a code is accepted, a bank test compares each bit's step in 1/f^2 of the minimum with its weight times the
median unit step. Each bit is read between the lowest code with that bit clear whose minimum lies inside the sweep and
the code one weight above it, which are codes 0, 1, 2, 4, 8 and 16 when code 0 lies inside the sweep. A bit more than
35% off (a stuck, open or swapped bit reads 0, 0.5 or 2 times its weight), or one with no such pair of codes, fails
the part with a line naming the bit. The procedure also stops with one line naming the file or code for a missing,
empty, truncated, garbled, non-finite or duplicated sweep, for a picked code or neighbour that is edge-limited, and
for minima that do not fall as the code rises. Files may list their frequencies in either order.

| Exit status | Meaning | Output |
|---|---|---|
| 0 | the part trims | the code |
| 1 | the part is rejected | one line naming the fault, on standard error |
| 2 | usage error | the usage |
| 3 | `--bisect` needs one more sweep | `next code N` |

`--bisect` takes the sweeps made so far (none at the start) and asks for one code at a time, until it exits 0 or 1.
It reaches the same code as the full sweep from at most 14 sweeps on a part whose code 0 lies inside the sweep: 6 for
the search, the picked code's two neighbours, and the bank test's codes not yet swept. Each code whose minimum lies
above the sweep costs about one more. `--no-bank-test` leaves the bank test out, and is not for production.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the circuits, one block a file |
| layout/ | the Magic scripts that draw lna_core and sf_buffer |
| board/ | coils, bond wires, DC blocks, the pfet reference and the board wrapper used by the benches |
| benches/ | ngspice decks and bench commands |
| soatune/ | the trim procedure, the measurements and the model |
| scripts/ | the finger merge of the extraction, the layout picture, the datasheet plots, the Monte Carlo summary, the S-parameter table of the datasheet and the imbalance contributor study |
| tests/ | tests of the trim procedure, the measurements, the model, the Monte Carlo summary and the finger merge; tests/cases/ holds inputs generated by tests/cases/make_cases.py; tests/faults/ holds the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the Monte Carlo record, the design review table, the design failures, the crossings and the layout picture |
