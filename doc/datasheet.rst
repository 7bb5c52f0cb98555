soatune datasheet
=================

soatune is a fully differential low-noise amplifier for 433.92 MHz on SKY130. It is a source-degenerated cascode
whose input resonance is trimmed back onto the band after the package and the board have moved it. Between the
gate and source of each input transistor sit a fixed 0.73 pF MIM capacitor (Cfix) and a 5-bit binary-weighted
cap_mim_m3_1 bank, switched by nfet_01v8 devices from static trim pins. Higher codes add capacitance and lower the
resonance. A differential source follower drives the 100 ohm load of the next stage. The RF pins leave the die
through the kit's analog pad with its ESD diode pair, and an enable pin powers the amplifier down between packets and
wakes it in about 1 us.

The core (input pair, both banks, the bias mirror and the precharge) and the follower are drawn in Magic and
simulated extracted. Every figure below names the run that made it:

- CI run: ``signoff run signoff/soatune.toml``, on the extracted core, at the code that the product's own trim
  procedure picked in the same run. The mismatch column is the worst of seeds 1 to 10 (30 for the imbalance).
- Monte Carlo: ``make montecarlo``, 100 seeds at tt (doc/montecarlo.rst).
- Model: ``make datasheet``, which runs the model bench at every corner (``signoff sim signoff/soatune.toml model``).
- Trimmed at 27 C: ``make datasheet``, which also runs the drift bench at every corner at -40, 27 and 85 C on the
  nominal and both detuned boards (``signoff sim signoff/soatune.toml drift --at temp=-40,27,85``). The CI run holds
  the -40 and 85 C runs in the rows nf, s11_band and s21_trimmed_at_27c (and _detuned), and gives the same figures.
- Core alone: ``signoff run signoff/lna_core.toml``.

Block diagram
-------------

One half is shown; the other is its mirror image. Parts left of the pins are the application board.

::

   board                                   |  chip (lna)
   50R -- Cb 100p -- Lg 46.5n -- bond --> inp --+---------- gate M1p     cascode M2p (vcas) -- dp -- RL 175R -- vdd
                                                |  Cfix 0.73p + trim bank p |                  |
                            iref -- Rb 44k -----+  (gate to source)         |                follower M3p -- outp --+
   gnd -- Ls 6.2n -- bond --> srcp ----------------------------------------+ source M1p      sink M4p+M5p       100R diff
                                                                                      (gate AC-coupled to dn)   |
   pfet mirror 50u --> iref pin: MB (gate on the pin) under M2R (gate vcas)      t4..t0 --> bank switches

The reference pin is MB's gate, and M2R holds MB's drain at the Vds of M1, so M1 carries 24 times iref at every
corner. Each follower sink is a cascoded copy of MB and M2R whose gate is AC-coupled to the opposite drain, so the two
followers drive the load push-pull.

Pins
----

======  =========  ==================================================================================
Pin     Direction  Function
======  =========  ==================================================================================
inp     input      RF input of the p half, at the gate bias (0.68 V at tt), from the DC block and gate coil
inn     input      RF input of the n half
srcp    inout      source of M1p, to the source coil
srcn    inout      source of M1n
outp    output     follower output (0.80 V at tt) into 100 ohm differential
outn    output     follower output of the n half
t4..t0  input      static trim code, 1.8 V CMOS, t4 is the MSB
iref    input      50 uA reference current into the pin, at 0.68 V (tt) to 0.76 V (ss_cold), off while en is low
en      input      1.8 V CMOS. High amplifies, low powers the amplifier down. Keep it low for at least 100 ns
vdd     supply     1.71 to 1.89 V
vss     supply     ground, also the return of the source coils
======  =========  ==================================================================================

Operating conditions
--------------------

=====================  ==============================================================
Condition              Range
=====================  ==============================================================
Supply                 1.71 to 1.89 V
Temperature            -40 to 85 C
Reference current      50 uA, sourced from vdd by a pfet mirror with at least 0.45 V
Load                   100 ohm differential on outp and outn, DC-coupled
Source                 100 ohm differential, through the application board below
=====================  ==============================================================

The corners of the sign-off are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, res and cap high), ss_cold (1.71 V, -40 C,
res and cap high), ff_cold (1.89 V, -40 C, res and cap low) and ss_hot_lowres (1.71 V, 85 C, res and cap low), the
last added because it holds the lowest gain.

Electrical characteristics
--------------------------

All figures are differential, on the extracted core at the picked code, from the CI run unless the source says
otherwise. The detuned board has gate coils of 40.45 and 53.96 nH, which move the untrimmed resonance by +30 and
-30 MHz.

=============================================  ===============  =======  =======  =======  =======  =============  ===============  =========================
Figure                                         Limit            tt       ss_hot   ss_cold  ff_cold  ss_hot_lowres  Detuned, worst   Mismatch, worst (10 seeds)
=============================================  ===============  =======  =======  =======  =======  =============  ===============  =========================
Picked code                                                     10       7        9        15       13             2 to 23
Noise figure at 433.92 MHz (dB)                at most 3.5      2.00     2.45     1.48     1.48     2.71           3.01             2.04
S11, 433.05 to 434.79 MHz (dB)                 at most -10      -34.9    -31.2    -22.4    -23.5    -34.2          -19.8            -29.3
S21 at 433.92 MHz (dB)                         at least 10      16.44    16.56    18.33    16.40    14.31          13.60            16.17
S11 minimum at code 0 (MHz)                    at least 470     497.6    482.9    493.8    520.0    505.5                           496.5
S11 minimum at code 31 (MHz)                   at most 400      357.4    340.3    343.7    378.9    373.2                           358.4
Input P1dB, available power (dBm)              at least -25     -9.3     -11.5    -13.2    -7.6     -8.5           -14.0            -9.8
Least Rollett K, 10 MHz to 3 GHz, every code   above 1          1001     950      920      875      778                             983
Largest delta, 10 MHz to 3 GHz, every code     below 1          0.31     0.32     0.36     0.38     0.31                            0.32
Power, including iref (mW)                     at most 12 (tt)  10.53
Gain through the board at -40 dBm (dB)         at least 10      16.43    16.55    18.32    16.39    14.30
Supply minus iref pin (V)                      at least 0.45    1.12     1.03     0.95     1.22     1.04
Noise figure at tt, stretch (dB)               at most 2.5      2.00
Gain imbalance, stretch (dB)                   at most 0.3                                                                          0.128 (3 sigma of 30)
Model S11 minimum against transistors (%)      at most 2        0.19     0.20     0.28     0.30     0.24
=============================================  ===============  =======  =======  =======  =======  =============  ===============  =========================

The worst detuned S21 and NF are at ss_hot_lowres with 40.45 nH, the worst detuned S11 and P1dB at ss_cold with
53.96 nH. The model row comes from ``make datasheet`` and from the CI run, which give the same figures. The settling
rows (ripple on vcas and on the output common mode after a supply ramp, at most 1 mV) hold 0.013 and 0.076 mV at
their worst corner.

Over 100 seeds at tt (``make montecarlo``) every binding figure held in every sample. Mean and sigma: NF 2.01 and
0.039 dB, S21 16.41 and 0.27 dB, S11 in band -34.6 and 3.6 dB, code 0 at 497.8 and 1.6 MHz, code 31 at 357.4 and
0.5 MHz, P1dB -9.3 and 0.3 dBm, K at least 977, delta at most 0.33. The imbalance is 0.127 dB (p minus n) and 0.140 dB
(n minus p) at mean + 3 sigma.

Over temperature after a trim at 27 C
--------------------------------------

The rows above trim each corner at its own temperature. In production the part is trimmed once, at 27 C (Trim
procedure below), and then runs from -40 to 85 C with that code. The drift bench picks the code at 27 C with the
corner's process, supply, res/cap and board, and runs the amplifier at -40 and 85 C with it. The resonance then lies
4.4 to 6.2 MHz higher at -40 C and 2.5 to 3.1 MHz lower at 85 C, about one code step (4 to 5 MHz), and every band
figure stays within its limit. ss_hot and ss_cold share process, supply and res/cap, so they give the same part here.

=============================  ============  =====  =============  ============  =============  =======================
Corner (process and supply)    Code at 27 C  Temp   Code there     NF (dB)       S11 band (dB)  S21 (dB)
=============================  ============  =====  =============  ============  =============  =======================
tt                             10            -40    11             1.42          -22.0          17.55
tt                             10            85     10             2.54          -27.8          15.46
ss_hot, ss_cold                8             -40    9              1.43          -22.0          18.47
ss_hot, ss_cold                8             85     7              2.53          -26.8          16.39
ff_cold                        14            -40    15             1.45          -22.3          16.50
ff_cold                        14            85     13             2.68          -24.6          14.14
ss_hot_lowres                  14            -40    15             1.57          -20.7          16.20
ss_hot_lowres                  14            85     13             2.77          -29.9          14.19
Detuned boards, worst                        both                  3.07          -18.6          13.44
Limit                                                              at most 3.5   at most -10    at least 10
=============================  ============  =====  =============  ============  =============  =======================

"Code there" is the code that a trim at the run's own temperature would pick. On the detuned boards the worst NF is at
ss_hot_lowres with 40.45 nH at 85 C, the worst S11 at ss_hot_lowres with 53.96 nH at -40 C and the worst S21 at
ff_cold with 40.45 nH at 85 C.

Model
-----

soatune/model.py gives the S11 minimum against code, the noise figure against temperature and the gain from the
equations of the source-degenerated stage. The board (DC block, coils, bond wires and pads) is a scikit-rf network.
Each corner's parameters come from four block simulations in the model bench, on the same netlist as the rows, so
the core is read extracted:

- the core, biased from the board's pfet reference, with differential test currents into the gate and source pins
  at codes 0, 1, 2, 4, 8 and 16, which gives the whole gate-source admittance, the transconductance seen at the
  pins, the body effect, the shunt on each pin, the drain load and the follower's gain;
- M1 and its cascode, lifted from the netlist and biased at the core's voltages, which gives M1's gm, gds, Cgs,
  Cgd and drain noise;
- each bank bit and Cfix, lifted from the netlist with the parasitics on their nodes, off and on;
- the RF pad of a gate pin and of a source pin at their own bias, metal and ESD diodes together (489 and 494 fF at
  tt on the schematic).

The bank bits in the model come from the bank block. The core's own response to each bit agrees with them within
0.8% (tt) to 2.0% (ss_hot_lowres).

=====================================  ========  ========  ========  ========  =============
Model figure                           tt        ss_hot    ss_cold   ff_cold   ss_hot_lowres
=====================================  ========  ========  ========  ========  =============
S11 minimum error, worst code (%)      0.19      0.20      0.28      0.30      0.24
Model S11 minimum, code 0 (MHz)        497.9     483.1     494.8     520.9     505.8
Model S11 minimum, code 31 (MHz)       357.9     340.7     344.3     379.7     373.8
Model NF at the picked code (dB)       2.09      2.53      1.60      1.58      2.67
Transistor NF (dB)                     2.00      2.45      1.48      1.48      2.71
Model gain (dB)                        16.40     16.52     18.30     16.35     14.28
Transistor S21 (dB)                    16.44     16.56     18.33     16.40     14.31
M1 gm (mS)                             23.1      20.3      27.8      28.3      20.2
M1 Cgs, with gate to bulk (fF)         657       652       682       657       650
M1 Cgd (fF)                            177       170       171       183       170
M1 drain noise over 4kT gm             1.43      1.50      1.49      1.34      1.48
Cfix (fF)                              733       826       826       646       646
Bit 4 on (fF)                          1013      1159      1159      879       879
Bit 4 series resistance (ohm)          13.1      17.4      12.2      8.8       17.9
Drain load (ohm)                       189       228       210       154       166
Follower gain (dB)                     -2.43     -2.71     -1.79     -1.94     -3.05
=====================================  ========  ========  ========  ========  =============

The model's noise figure counts the loop's series loss, M1's drain noise less the part cancelled through the source
coil, the gate shunt and the drain load, and it leaves out the cascode and the follower, which the transistors' figure
holds. Against temperature, the model bench runs its three block simulations again at -40, -10, 27, 55 and 85 C with
the corner's process and supply, picks the code at 27 C from the model's own S11 curves through the product's trim
procedure, and gives the noise figure of that code at each temperature from that temperature's parameters. It lies
from 0.05 dB below to 0.15 dB above the transistors' trimmed at 27 C, at -40, 27 and 85 C and every corner. At tt the model picks
code 11 where the transistors pick code 10: code 10's minimum lies 1.6 MHz above 433.92 MHz and the model's 0.8 MHz
higher still, so the two codes lie nearly as close.

=====================================  ========  ========  ========  ========  =============
NF of a part trimmed at 27 C (dB)      tt        ss_hot    ss_cold   ff_cold   ss_hot_lowres
=====================================  ========  ========  ========  ========  =============
Model code at 27 C                     11        8         8         14        14
Model at -40 C                         1.57      1.55      1.55      1.55      1.62
Transistors at -40 C                   1.42      1.43      1.43      1.45      1.57
Model at 27 C                          2.14      2.11      2.11      2.15      2.20
Transistors at 27 C                    2.00      2.00      2.00      2.07      2.19
Model at 85 C                          2.65      2.61      2.61      2.71      2.72
Transistors at 85 C                    2.54      2.53      2.53      2.68      2.77
=====================================  ========  ========  ========  ========  =============

.. image:: datasheet_fmin.png

.. image:: datasheet_nf.png

Trim procedure
--------------

The part is trimmed once, on the production board, at a test temperature of 27 C (the section Over temperature after
a trim at 27 C gives the figures that follow from -40 to 85 C):

1. Sweep the differential S11 of every code (32 sweeps), or of the codes that bisection asks for (at most 14), from
   300 to 600 MHz with 1 MHz steps, and save each as a one-port Touchstone file (``code07.s1p``) or a two-port file
   of Sdd (``code07.s2p``) whose name ends in the code.
2. Run ``soatune-trim FILE...`` on the 32 files, or ``soatune-trim --bisect FILE...`` on the files that bisection
   needs. The procedure prints the code and exits 0.
3. Write the code to the trim pins (t4 is the MSB).

Each curve's minimum comes from a parabola through the lowest sample and its two neighbours in the ratio of
reflected to delivered power, and the code whose minimum lies nearest 433.92 MHz is picked. The end codes normally
lie well outside the band, so a minimum at a sweep edge is a one-sided result. When 433.92 MHz lies beyond an end
code, that code is taken if its own S11 meets -10 dB from 433.05 to 434.79 MHz. The procedure exits 1 with one line
naming the file or code for a missing, empty, truncated, garbled, non-finite or duplicated sweep, for a picked code
or neighbour whose minimum is edge-limited, for minima that do not fall as the code rises (a bad code mapping or a
broken bank), for a bit that fails the bank test, and for an end code that misses the band. Such a part fails test.

Bisection reads the codes of a binary search for the first minimum at or below 433.92 MHz (6 sweeps), both
neighbours of the code nearest the target, and codes 0, 1, 2, 4, 8 and 16 for the bank test. Each bit's step in
1/f^2 of the minimum must lie within 35% of its weight times the median unit step. On the extracted core at tt the
five bits read 0.95, 0.99, 1.00, 1.01 and 1.01 of their weights (touchstone bench at tt, release-1 core). Bisection
therefore finds a stuck, open or swapped bit, and a swapped pair of files around the picked code. It cannot see
the codes it does not read: a fault that shows only in a combination of bits (a short between two bit nodes, say),
a swap of two files that are both unread, a bit whose capacitance is off by less than 35%, or a difference between
the p and n banks, since the differential S11 averages the two sides. The full sweep of 32 codes checks the order of
every code as well.

.. image:: datasheet_s11.png

Area
----

The drawn core is 185.7 um by 113.7 um, 21105 um2 (lna_core.area_um2, ``signoff run signoff/lna_core.toml``). It is
DRC clean in KLayout and Magic and matches its schematic in netgen (94 devices, 17 ports). The follower is 185.6 um
by 54.6 um, 10139 um2 (sf_buffer.area_um2, ``signoff run signoff/sf_buffer.toml``), DRC clean and matching its
schematic (18 devices, 9 ports). The two blocks together cover 31244 um2.

.. image:: lna_core_layout.png

.. image:: sf_buffer_layout.png

Application circuit
-------------------

Each half of the board, as simulated by every bench (board/board.spice):

=========================  ===============================================================
Part                       Value
=========================  ===============================================================
DC block                   100 pF C0G, 0.2 ohm ESR, 0.4 nH ESL
Gate coil                  46.5 nH, Q = 30 at 433.92 MHz
Source coil                6.2 nH, Q = 30 at 433.92 MHz
Bond wire and pad          1.2 nH, 0.15 ohm, on every pin
RF pads (inp, inn, srcp,   the kit's analog pad (sky130_ef_io__analog_minesd_pad): 198 fF to the supply
srcn)                      and 212 fF to ground, and one ESD diode to each rail (about 80 fF for the pair)
Other pads                 0.3 pF to vss
Trim lines                 1 kohm series from 1.8 V CMOS drivers
Reference                  pfet_01v8 mirror, W/L 10/1, 50 uA, switched off with en by an nfet in its output
vss                        two bond wires to board ground
=========================  ===============================================================

The outputs have no bond wires, because the 100 ohm load stands for the next stage on chip. ``make touchstone``
writes the differential two-port S-parameters of every code at every corner to build/touchstone/ for link budgets.
