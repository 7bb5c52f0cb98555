# soatune

soatune is a fully differential 433.92 MHz low-noise amplifier on SKY130, for the receiver of a wireless sensor node.
It is a source-degenerated cascode LNA whose input resonance can be trimmed back onto the band after package and board
parasitics have moved it. Between the gate and source of each input transistor sits a fixed 0.8 pF MIM capacitor and
a 5-bit binary-weighted cap_mim_m3_1 bank, switched by nfet_01v8 devices from static trim pins. Higher codes add
capacitance and lower the resonance. A production procedure reads one swept S11 per code and picks the code whose
minimum lies nearest 433.92 MHz.

Everything is transistor level: the circuits are hand-written SPICE subcircuits on the kit's devices, and the benches
are plain ngspice decks or short Python commands around them.

## Block diagram

One half is shown; the other is its mirror image. Parts left of the pins are board parts used by the benches only.

```
 board                                   |  chip (lna)
 50R -- Cb 100p -- Lg 46.5n -- bond --> inp --+---------- gate M1p     cascode M2p (vcas) -- dp -- RL 165R -- vdd
                                              |  Cfix 0.8p + trim bank p  |                  |
                         vbias -- Rb 40k -----+  (gate to source)         |                follower M3p -- outp --+
 gnd -- Ls 6.2n -- bond --> srcp ----------------------------------------+ source M1p      sink M4p           100R diff
                                                                                                              |
 iref 50u --> reference stack MB (diode) + M2R (replica of M2) --> vbias, vcas           t4..t0 --> bank switches
```

| Block | File | Contents |
|---|---|---|
| input_pair | ip/input_pair.spice | M1p and M1n (720 um each, two halves for the common centroid), Cfix, cascodes M2, res_high_po loads |
| trim_bank | ip/trim_bank.spice | 5 bits of 1 to 16 MIM units (5.3 um, about 59 fF) with series switches and held-off hold devices, one per side |
| bias_mirror | ip/bias_mirror.spice | MB with its M2R replica, decoupled vbias and vcas, 40 kohm gate chokes, the sink bias |
| sf_buffer | ip/sf_buffer.spice | followers M3 and their mirrored sinks M4 |
| lna_core | ip/lna_core.spice | the pair, both banks and the mirror |
| lna | ip/lna.spice | lna_core and sf_buffer |

Kit transistors and capacitors with several fingers or units take m, together with mult, which scales the kit's
mismatch to the whole device. No subcircuit of ours takes m. Every MOS instance gives its junction areas and
perimeters, and each block carries its estimated wire loads as marked capacitors.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | RF inputs at the gate bias (0.66 V at tt), from the board's DC blocks and gate coils |
| srcp, srcn | inout | sources of M1, to the board's source coils |
| outp, outn | output | follower outputs (0.81 V at tt) into 100 ohm differential |
| t4 .. t0 | input | static trim code, 1.8 V CMOS, t4 is the MSB |
| iref | input | 50 uA reference current into the pin |
| vdd, vss | supply | 1.71 to 1.89 V; vss is also the ground that the source coils return to |

## Results

Every figure below is on the schematic (first-cut transistors with estimated wire loads and junction areas), at the
code that the product's own trim procedure picked in the same run. No layout is drawn yet, so nothing is extracted.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | tt, 10 mismatch samples (worst) |
|---|---|---|---|---|---|---|
| Picked code | | 12 | 8 | 9 | 18 | 11 to 12 |
| Noise figure at 433.92 MHz (dB) | at most 3.5 | 2.07 | 2.57 | 1.46 | 1.45 | 2.10 |
| S11, 433.05 to 434.79 MHz (dB) | at most -10 | -31.5 | -32.4 | -21.0 | -19.3 | -26.4 |
| S21 at 433.92 MHz (dB) | at least 10 | 12.28 | 11.98 | 13.77 | 13.30 | 12.00 |
| S11 minimum at code 0 (MHz) | at least 470 | 503.2 | 486.2 | 497.9 | 535.7 | 501.6 |
| S11 minimum at code 31 (MHz) | at most 400 | 363.6 | 345.3 | 348.8 | 389.5 | 364.6 |
| Input P1dB (dBm) | at least -25 | -21.0 | -21.7 | -24.1 | -20.0 | -21.2 |
| Least Rollett K, 10 MHz to 3 GHz, every code | above 1 | 310 | 405 | 315 | 346 | 292 |
| Largest delta, 10 MHz to 3 GHz, every code | below 1 | 0.28 | 0.27 | 0.26 | 0.46 | 0.30 |
| Least common-mode K (own figure) | | 2.23 | 2.03 | 1.89 | 2.13 | 2.15 |
| Power (mW) | at most 12, at tt | 10.38 | | | | |
| Gain through the board, transient at -40 dBm (dB) | at least 10 | 12.26 | 11.95 | 13.75 | 13.29 | |
| Noise figure at tt, stretch (dB) | at most 2.5 | 2.07 | | | | |
| Gain imbalance p minus n, stretch (dB) | mean + 3 sigma of 30 samples at most 0.3 | | | | | 0.38 (missed) |
| Gain imbalance n minus p, stretch (dB) | mean + 3 sigma of 30 samples at most 0.3 | | | | | 0.43 (missed) |
| Model S11 minimum against the transistors (%) | at most 2 | not built yet | | | | |

The figures were made by `signoff sim signoff/soatune.toml BENCH --corner CORNER`, one bench at one corner, on the
committed circuits, and `signoff run signoff/soatune.toml` in CI repeats them all. The benches are rf (noise figure,
S11, S21, imbalance), pretrim (S11 minima before trim), p1db, stability, power and function (gain through the board).
The mismatch column is the worst of seeds 1 to 10 of the kit's mismatch models, and the imbalance rows use seeds 1 to 30.
At tt, rf gives an S21 of 12.28 dB and function a transient gain of 12.26 dB.

Operating point at tt from the pair and power benches: M1 carries 1.19 mA against 1.20 mA for iref times 24, with a
gm of 22.9 mS, a Cgs of 0.48 pF and a Cgd of 0.18 pF, and the outputs rest at 0.83 V.

The binding rows that are not met or not yet built stand in signoff/pending. The two imbalance rows are stretch rows
and gate nothing. Their mismatch contributors have not been separated yet.

## Use

```
make run      # trims and measures the LNA at typical, and prints the code and its figures
make check    # the tests, then signoff run on each configuration in signoff/, then signoff/pending
```

`bash .ci/run` installs a Python venv under build/ (numpy, scipy, scikit-rf, matplotlib, pytest) through `make venv` and calls `make check`.

The project needs the `signoff` command, with ngspice and the SKY130 kit under `$PDK_ROOT`. signoff is the sign-off
of this project: it runs the benches of signoff/soatune.toml at every corner and over the mismatch samples, and holds
each figure to the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stay
in signoff/pending, the verdict is SIGNOFF OPEN.

## Trim procedure

`python -m soatune.trim FILE...` reads one Touchstone S11 file per code (the code is the number at the end of the file
name) and prints the picked code. Each curve's minimum comes from a parabola through the lowest sample and its two
neighbours, in dB, and the code whose minimum lies nearest 433.92 MHz is picked. A minimum at the edge of the sweep is
a one-sided result, since the end codes lie 40 MHz or more outside the band by design. The procedure stops with one
line naming the file or code for a missing, empty, truncated, garbled, non-finite or duplicated sweep, for a picked code
or neighbour that is edge-limited, and for minima that do not fall as the code rises. `--bisect` reaches the same code
with at most 6 sweeps.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the circuits, one block a file |
| board/ | coils, bond wires, DC blocks and the board wrapper used by the benches |
| benches/ | ngspice decks and bench commands |
| soatune/ | the trim procedure and the measurements |
| tests/ | tests of the trim procedure and measurements; tests/cases/ holds inputs generated by tests/cases/make_cases.py |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |
