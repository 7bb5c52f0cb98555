soatune datasheet
=================

soatune is a fully differential low-noise amplifier for 433.92 MHz on SKY130. It is a source-degenerated cascode
whose input resonance is trimmed back onto the band after the package and the board have moved it. Between the
gate and source of each input transistor sit a fixed 0.57 pF MIM capacitor (Cfix) and a 5-bit binary-weighted
cap_mim_m3_1 bank, switched by nfet_01v8 devices from static trim pins. Higher codes add capacitance and lower the
resonance. A differential source follower drives the 100 ohm load of the next stage. The RF pins leave the die
through the kit's analog pad with its ESD diode pair, and an enable pin powers the amplifier down between packets.

The core (input pair, both banks, the bias mirror and the precharge) and the follower are drawn in Magic and
simulated extracted. Every figure below names the run that made it:

- CI run: ``signoff run signoff/soatune.toml``, here the run of ``bash .ci/run`` on a clean clone of commit 06c5156
  (every figure other than the input P1dB is the same as in the run of ``make check`` at commit cd3c270), on both blocks
  extracted, with the kit's pads on the RF pins and en high, at the code that the product's own trim procedure picked
  in the same run. The mismatch column is the worst of seeds 1 to 10 (30 for the imbalance).
- Monte Carlo: ``make montecarlo``, 100 seeds at tt (doc/montecarlo.rst), last run on release 1, and 10 seeds of the
  wakeup bench on this release.
- Model: ``make datasheet``, which runs the model bench at every corner (``signoff sim signoff/soatune.toml model``).
- Trimmed at 27 C: ``make datasheet``, which also runs the drift bench at every corner at -40, 27 and 85 C on the
  nominal and both detuned boards (``signoff sim signoff/soatune.toml drift --at temp=-40,27,85``). The CI run holds
  the -40 and 85 C runs in the rows nf, s11_band and s21_trimmed_at_27c (and _detuned), and gives the same figures.
- Core alone and follower: ``signoff run signoff/lna_core.toml`` and ``signoff run signoff/sf_buffer.toml``.
- S-parameters at 433.92 MHz, supply current against supply, enable levels, power-down time and pin capacitance:
  ``signoff sim signoff/soatune.toml`` with the touchstone, power, enable and pins benches, each command given in its
  section, on the tree of commit 1911441 before it was committed (its circuits, board and benches as committed),
  both blocks extracted. ``make datasheet`` runs the same benches again.

Block diagram
-------------

One half is shown; the other is its mirror image. Parts left of the pins are the application board.

::

   board                                   |  chip (lna)
   50R -- Cb 100p -- Lg 46.5n -- bond --> inp --+---------- gate M1p     cascode M2p (vcas) -- dp -- RL 175R -- vdd
                                                |  Cfix 0.57p + trim bank p |                  |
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
en, low                at most 0.5 V
en, high               at least 1.2 V
Load                   100 ohm differential on outp and outn, DC-coupled
Source                 100 ohm differential, through the application board below
=====================  ==============================================================

The corners of the sign-off are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, res and cap high), ss_cold (1.71 V, -40 C,
res and cap high), ff_cold (1.89 V, -40 C, res and cap low) and ss_hot_lowres (1.71 V, 85 C, res and cap low), the
last added because it holds the lowest gain.

Electrical characteristics
--------------------------

All figures are differential, on both blocks extracted at the picked code, from the CI run unless the source says
otherwise. The detuned board has gate coils of 40.45 and 53.96 nH, which move the untrimmed resonance by +30 and
-30 MHz.

=============================================  ================  ======================  =========  =========  =========  =============  ===============  =========================
Figure                                         Limit             tt                      ss_hot     ss_cold    ff_cold    ss_hot_lowres  Detuned, worst   Mismatch, worst (10 seeds)
=============================================  ================  ======================  =========  =========  =========  =============  ===============  =========================
Picked code                                                      10                      7          8          14         12             2 to 21          9 to 10
Noise figure at 433.92 MHz (dB)                at most 3.5       2.04                    2.49       1.50       1.49       2.73           3.07             2.06
S11, 433.05 to 434.79 MHz (dB)                 at most -10       -26.6                   -22.4      -37.7      -36.7      -22.9          -20.6            -24.2
S21 at 433.92 MHz (dB)                         at least 10       16.31                   16.41      18.00      16.33      14.26          13.46            15.98
S11 minimum at code 0 (MHz)                    at least 470      495.5                   482.5      490.5      515.0      499.6                           493.4
S11 minimum at code 31 (MHz)                   at most 400       351.6                   335.0      337.7      372.4      366.0                           352.0
Input P1dB, available power (dBm)              at least -25      -9.26                   -11.35     -12.86     -7.90      -8.47          -13.72           -9.51
Least Rollett K, 10 MHz to 3 GHz, every code   above 1           790                     667        637        545        681                             775
Largest delta, 10 MHz to 3 GHz, every code     below 1           0.35                    0.37       0.37       0.34       0.36                            0.35
Power, including iref (mW)                     at most 12 (tt)   10.52
Power at -25 dBm of input (mW)                 at most 12 (tt)   11.34
Output CM shift at -25 dBm (mV)                at most 50        16.4                    17.6       24.4       15.0       12.2
Gain through the board at -40 dBm (dB)         at least 10       16.26                   16.36      17.96      16.29      14.21
Supply minus iref pin (V)                      at least 0.45     1.12                    1.03       0.95       1.22       1.04
Current with en low (nA)                       1000 (tt), 10000  1.2                     3.2        0.5        0.8        3.2
Wake-up, en to gain within 0.5 dB (us)         at most 5         withdrawn, see Wake-up  withdrawn  withdrawn  withdrawn  withdrawn
Wake-up after 100 ns or 1 us off (us)          at most 5         withdrawn, see Wake-up  withdrawn  withdrawn  withdrawn  withdrawn
Noise figure at tt, stretch (dB)               at most 2.5       2.04
Gain imbalance, stretch (dB)                   at most 0.3                                                                                                0.151 (3 sigma of 30)
Model S11 minimum against transistors (%)      at most 2         0.21                    0.13       0.25       0.29       0.24
=============================================  ================  ======================  =========  =========  =========  =============  ===============  =========================

The worst detuned S21 and NF are at ss_hot_lowres with 40.45 nH, the worst detuned S11 at ss_hot with 40.45 nH and
the worst detuned input P1dB at ss_cold with 53.96 nH. Over the 10 detuned boards the input P1dB lies from -7.19 to
-13.72 dBm, and over the 10 seeds from -8.88 to -9.51 dBm. Each p1db run passes 3 dB of compression, now that the pad
diodes carry the pair that cancels ngspice's charge step (doc/failures.rst, Power steps stopping in the pad diodes).
The settling rows (ripple on vcas and on the output common mode after a supply ramp, at most 1 mV) hold 0.011 and
0.064 mV at their worst corner (ss_hot). Every figure in the table is from the CI run of commit 06c5156.

The rf, pretrim, p1db and stability benches of ``make montecarlo`` were last run on release 1 (the core extracted,
the follower its schematic, no pads and no power-down) and not again for this release. Over 100 seeds at tt every
binding figure then held in every sample. Its wakeup bench, over 10 seeds at tt, was run for this release on both
blocks extracted with the pads; over the seeds the precharge ends with the gate 8 to 21 mV from its bias.

Supply current
--------------

The power bench ramps the supply with no input and averages the last 20 us of a 100 us run at codes 0 and 31, and
gives the larger. The current counts the supply and the 50 uA reference. At tt over the supply range:

===============================  =====  =====  =====
Supply (V)                       1.71   1.80   1.89
===============================  =====  =====  =====
Supply and reference (mA)        5.82   5.85   5.87
Power (mW)                       9.95   10.52  11.10
===============================  =====  =====  =====

The run is ``signoff sim signoff/soatune.toml power --corner tt --at vdd=1.71,1.8,1.89 --samples 0 -j 3 --out
build/helpers/docs/power_supply``. ``--at vdd`` replaces the corner's supply: signoff writes ``.param vdd`` after the
deck's own default, the last definition wins, and each run's deck and log name its supply. The current is the power
divided by the supply. The 1.8 V figure matches the CI run's 10.52 mW.

S-parameters at 433.92 MHz
--------------------------

The differential two-port at each corner's picked code, at 100 ohm on both ports, with the application board at the
input and the output ports behind 10 nF bench DC blocks:

=============  ====  ========  ========  ========  ========
Corner         Code  S11 (dB)  S21 (dB)  S12 (dB)  S22 (dB)
=============  ====  ========  ========  ========  ========
tt             10    -27.0     16.31     -84.1     -13.6
ss_hot         7     -22.5     16.41     -83.1     -17.6
ss_cold        8     -41.6     18.00     -83.9     -12.6
ff_cold        14    -37.9     16.33     -82.3     -10.6
ss_hot_lowres  12    -23.0     14.26     -85.0     -16.1
=============  ====  ========  ========  ========  ========

The touchstone bench writes Sdd of all 32 codes from 10 MHz to 3 GHz in 2 MHz steps. scripts/touchstone_table.py
picks the code from the S11 curves with the product's trim procedure and interpolates each term at 433.92 MHz on its
complex value. The codes are those of the CI run, and S21 agrees with its row within 0.01 dB. The output match is
worst at ff_cold, where the follower's output impedance lies furthest below 50 ohm a side (Pin capacitance and
admittance below). The run, without make, is::

   signoff sim signoff/soatune.toml touchstone --samples 0 -j 2 --out build/helpers/docs/touchstone
   build/venv/bin/python scripts/touchstone_table.py build/helpers/docs/touchstone/spec/touchstone

``soatune-trim build/helpers/docs/touchstone/spec/touchstone/CORNER/code*.s2p`` prints the same code.

Pin capacitance and admittance
------------------------------

The pins bench (benches/pins.sp) runs the application board, which has a zero-volt meter between each pad and its
die pin, with en high, the reference on and no input. An AC test voltage goes into one pin's meter at a
time, and the chip's admittance is the meter's current over the pin voltage on the chip side. Each chip figure
therefore holds both blocks extracted and the estimated wires between them, without the pad or the bond wire, with
every other pin on its board network. The RF pins are read at 433.92 MHz at the corner's picked code and given as a
parallel R and C, where a negative C is an inductive pin. The pad figure is the kit's pad alone at the pin's bias:
its metal (198 fF to the supply and 212 fF to ground) and both ESD diodes, with the rails at AC ground, as the model
bench reads it.

=================================  ==========  ==========  ==========  ==========  =============
Pin and figure                     tt          ss_hot      ss_cold     ff_cold     ss_hot_lowres
=================================  ==========  ==========  ==========  ==========  =============
Picked code                        10          7           8           14          12
inp, parallel R (ohm)              431         463         404         401         453
inp, parallel C (pF)               2.18        2.19        2.12        2.11        2.18
inn, parallel R (ohm)              432         464         405         402         455
inn, parallel C (pF)               2.17        2.18        2.11        2.10        2.17
srcp, parallel R (ohm)             63.4        63.0        66.6        60.4        62.7
srcp, parallel C (pF)              -10.48      -9.15       -12.12      -12.78      -9.17
srcn, parallel R (ohm)             62.2        61.9        65.1        59.3        61.6
srcn, parallel C (pF)              -10.56      -9.21       -12.22      -12.88      -9.23
Pad on a gate pin (fF)             489         500         496         478         500
Pad on a source pin (fF)           494         506         501         481         506
outp, output impedance (ohm)       32.9+j2.5   38.6+j2.5   31.2+j3.0   27.3+j3.3   36.6+j2.0
outn, output impedance (ohm)       32.9+j2.5   38.6+j2.5   31.2+j3.0   27.3+j3.3   36.6+j2.0
en, C at 1 MHz (fF)                20.3        20.1        20.3        20.5        20.1
iref, parallel R at 1 MHz (ohm)    1054        1168        916         907         1154
iref, parallel C at 1 MHz (pF)     4.94        4.82        5.05        5.08        5.21
=================================  ==========  ==========  ==========  ==========  =============

- inp and inn are the gate side of the input loop, with the source pin on its coil. With the pad and the board's
  gate coil they set the match.
- srcp and srcn are inductive: at tt, 63 ohm in parallel with 12.8 nH.
- outp and outn are the follower's output impedance in series form, with the 100 ohm load and the other output in
  place. The reactance is 0.7 to 1.2 nH.
- iref sits on the reference diode (MB under M2R), so its parallel R is about 1 kohm.
- The board model gives the trim, iref and supply pads 0.3 pF to vss each, which the chip figures leave out.

The trim pins are read at 1 MHz with every bit low (code 0) and every bit high (code 31). Each holds the gates of its
bit's switches in both banks and their wiring, and with the bit high the switch channels add to it. The figures are
at tt, and the other corners lie within 2% of them.

========  ==============  ===============
Pin       Bit low (fF)    Bit high (fF)
========  ==============  ===============
t4        149             233
t3        88              130
t2        57              78
t1        41              52
t0        30              35
========  ==============  ===============

Each corner is one run with its picked code, ``signoff sim signoff/soatune.toml pins --corner CORNER --at code=CODE
--samples 0 -j 1 --out build/helpers/docs/pins_CORNER``. The deck's own default is code 10, and ``--at code``
replaces it as ``--at vdd`` replaces the supply.

Power-down and wake-up
----------------------

With en low, the headers of the followers and of the cascode bias are off, the outputs, gates and bias lines are held
at vss by nfet pull-downs, and the board's reference is off. The supply and reference currents together are 1.2 nA at
tt and at most 3.2 nA at any configured corner (rows shutdown_current, at most 1 uA at tt, and
shutdown_current_corners, at most 10 uA).

Enable input
~~~~~~~~~~~~

en drives the gates of two inverters, one in the bias mirror and one in the follower, and has no hysteresis. The
enable bench (benches/enable.sp) feeds en from 100 ohm with 1 ns edges through a bond wire, at code 16. Its DC sweep
takes en from 0 V to the supply and back with the reference held on, so that the levels are the amplifier's own and
not those of the board's reference switch, and it reads the supply current alone:

==========================================  =====  ======  =======  =======  =============
en sweep                                    tt     ss_hot  ss_cold  ff_cold  ss_hot_lowres
==========================================  =====  ======  =======  =======  =============
Supply current above 1 uA from (V)          0.56   0.55    0.66     0.59     0.55
Half the en-high current at (V)             0.91   0.89    0.82     0.92     0.89
Within 1% of the en-high current from (V)   0.97   0.91    0.83     1.08     0.91
Supply current with en high (mA)            5.80   5.75    5.38     5.88     5.76
==========================================  =====  ======  =======  =======  =============

The sweeps up and down cross half the current at the same level at every corner. We give VIL max = 0.5 V and VIH
min = 1.2 V over the whole supply range, 50 mV below the lowest level at which the current starts (0.55 V at ss_hot)
and 120 mV above the highest at which it has settled (1.08 V at ff_cold). Between the two the amplifier is partly
biased, so en should cross that range only on an edge.

Power-down time
~~~~~~~~~~~~~~~

In the transient of the same bench the reference follows en. en rises at 0.1 us and falls at 6.1 us, once the
amplifier is awake. The power-down time runs from en crossing half the supply at the pin to the last moment at which
the supply and reference current exceeds 1 uA, or either output lies more than 10 mV from the die's vss:

==========================================  =====  ======  =======  =======  =============
Power-down after en falls                   tt     ss_hot  ss_cold  ff_cold  ss_hot_lowres
==========================================  =====  ======  =======  =======  =============
Outputs within 10 mV of vss (ns)            11     16      11       8        16
Supply and reference under 1 uA (ns)        152    187     174      125      140
==========================================  =====  ======  =======  =======  =============

The outputs swing briefly below vss as the pull-downs take them, and the time includes that. The supply current
takes longer, because the follower's sink gates empty slowly through their 22 kohm bias resistors and, until they
have, draw current from vdd through the loads and the cross-drive capacitors. The amplifier is powered down within
0.19 us of en falling at every corner.

All five corners are one run, ``signoff sim signoff/soatune.toml enable --samples 0 -j 3 --out
build/helpers/docs/enable``.

Wake-up
~~~~~~~

When en rises, the precharge drives both gates from twenty times a copy of the reference, with the gates tied
together, until a comparator of the gate with the iref node sets a latch; the 100 pF DC blocks are then charged and
the gates rest on their 44 kohm chokes. The wakeup bench runs en through the board with a real edge and -40 dBm of
input at code 16, and wakes the amplifier three times: from power-down, and after 100 ns and after 1 us off. Each
wake-up lasts 5.5 us before en falls again.

The gain first reaches its settled value soon after the precharge ends. It then rises more than 0.5 dB above that
value, and comes back within 0.5 dB only as the gates' remaining offset drains through the 44 kohm chokes into the
100 pF DC blocks, several microseconds after en and close to 5 us at ss_hot. The wakeup bench takes its settled value
from the gain 5.5 us after en, which has not settled, so the rows wakeup and wakeup_again do not give the wake-up
time, and their figures are withdrawn:

=====================================  =========  =========  =========  =========  =============
Wake-up                                tt         ss_hot     ss_cold    ff_cold    ss_hot_lowres
=====================================  =========  =========  =========  =========  =============
Precharge ends after en rises (us)     0.44       0.45       0.64       0.41       0.53
Gate from its bias at that point (mV)  15.6       15.0       9.5        17.9       15.0
Gain within 0.5 dB (us), limit 5       withdrawn  withdrawn  withdrawn  withdrawn  withdrawn
Again after 100 ns off (us)            withdrawn  withdrawn  withdrawn  withdrawn  withdrawn
Again after 1 us off (us)              withdrawn  withdrawn  withdrawn  withdrawn  withdrawn
=====================================  =========  =========  =========  =========  =============

The precharge figures are from the CI run. Keep en low for at least 100 ns: pulses shorter than about 30 ns end the next
precharge early (P3 in doc/design_review.rst). Switch iref on within 1 us of en rising and off with en low; the
supply current with en low counts the board's reference, which follows en.

Under drive
-----------

The follower's sinks are AC-coupled to the opposite drains, so they pull harder on the falling side and the supply
current rises with the signal, while the output common mode falls. The p1db bench at tt writes both at every power
step (``make drive-sweep``, which runs ``signoff sim signoff/soatune.toml p1db --corner tt``); the figures and the
plot are from the tt run of ``signoff sim signoff/soatune.toml p1db -j 3``, the same bench, at commit cd3c270.
The dashed line marks the first step whose gain lies 1 dB below that of the first step.

==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====
Available power (dBm)       -40    -30    -26    -24    -22    -20    -16    -12    -10
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====
Gain (dB)                   16.26  16.30  16.36  16.42  16.51  16.64  17.07  17.00  15.91
Supply and iref (mA)        5.86   6.00   6.24   6.47   6.84   7.42   9.81   14.13  16.00
Supply power (mW)           10.55  10.81  11.23  11.65  12.31  13.36  17.66  25.43  28.80
Output common mode (mV)     795    790    781    774    761    742    670    540    482
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====

The gain rises by up to 1 dB before it compresses, and the input P1dB at tt is -9.2 dBm. At -25 dBm, the level of the
own rows power_driven and out_cm_shift_driven, the supply power is 11.34 mW at tt and the common mode has moved by at
most 24.4 mV over the corners (CI run). Above about -23 dBm the supply power exceeds 12 mW.

.. image:: datasheet_drive.png

Over temperature after a trim at 27 C
--------------------------------------

The rows above trim each corner at its own temperature. In production the part is trimmed once, at 27 C (Trim
procedure below), and then runs from -40 to 85 C with that code. The drift bench picks the code at 27 C with the
corner's process, supply, res/cap and board, and runs the amplifier at -40 and 85 C with it. The resonance then lies
2.7 to 6.4 MHz higher at -40 C and 2.6 to 3.3 MHz lower at 85 C, about one code step (4 to 5 MHz), and every band
figure stays within its limit. ss_hot and ss_cold share process, supply and res/cap, so they give the same part here.
The figures are from the drift bench in the signoff run of ``make check`` at commit cd3c270.

=============================  ============  =====  =============  ============  =============  =======================
Corner (process and supply)    Code at 27 C  Temp   Code there     NF (dB)       S11 band (dB)  S21 (dB)
=============================  ============  =====  =============  ============  =============  =======================
tt                             10            -40    11             1.45          -32.5          17.48
tt                             10            85     9              2.60          -20.2          15.28
ss_hot, ss_cold                7             -40    8              1.44          -28.4          18.17
ss_hot, ss_cold                7             85     7              2.49          -22.4          16.41
ff_cold                        13            -40    14             1.45          -28.5          16.44
ff_cold                        13            85     12             2.71          -19.6          13.97
ss_hot_lowres                  12            -40    13             1.58          -28.0          16.02
ss_hot_lowres                  12            85     12             2.73          -22.9          14.26
Detuned boards, worst                        both                  3.07          -17.9          13.18
Limit                                                              at most 3.5   at most -10    at least 10
=============================  ============  =====  =============  ============  =============  =======================

"Code there" is the code that a trim at the run's own temperature would pick. On the detuned boards the worst NF is at
ss_hot_lowres with 40.45 nH at 85 C, and the worst S11 and S21 at ff_cold with 40.45 nH at 85 C.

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
  tt).

The bank bits in the model come from the bank block. The core's own response to each bit agrees with them within
0.7% (ss_cold) to 1.9% (ss_hot_lowres). The model tables below are from the model bench of ``make datasheet``
(``signoff sim signoff/soatune.toml model --samples 0``) at commit cd3c270, on both blocks extracted.

Each bank unit is a 5.5 um MIM (about 64 fF at tt) in series with a 4 um nfet switch. The switch bench
(``signoff sim signoff/soatune.toml switch --samples 0``, gate at the supply, source at 0 V) measures the switch's
on-resistance and the unit's Q at 433.92 MHz:

=====================================  ========  ========  ========  ========  =============
Bank unit                              tt        ss_hot    ss_cold   ff_cold   ss_hot_lowres
=====================================  ========  ========  ========  ========  =============
Switch on-resistance (ohm)             190       255       179       127       255
Unit capacitance (fF)                  63.8      73.6      73.6      54.9      54.9
Unit Q at 433.92 MHz                   30.2      19.5      27.9      52.5      26.2
=====================================  ========  ========  ========  ========  =============

=====================================  ========  ========  ========  ========  =============
Model figure                           tt        ss_hot    ss_cold   ff_cold   ss_hot_lowres
=====================================  ========  ========  ========  ========  =============
S11 minimum error, worst code (%)      0.21      0.13      0.25      0.29      0.24
Model S11 minimum, code 0 (MHz)        495.7     482.0     491.1     515.7     499.7
Model S11 minimum, code 31 (MHz)       352.2     335.3     338.2     373.2     366.6
Model NF at the picked code (dB)       2.18      2.64      1.65      1.61      2.75
Transistor NF (dB)                     2.04      2.49      1.50      1.49      2.73
Model gain (dB)                        16.27     16.36     17.98     16.29     14.23
Transistor S21 (dB)                    16.31     16.41     18.00     16.33     14.26
M1 gm (mS)                             23.1      20.3      26.4      28.2      20.2
M1 Cgs, with gate to bulk (fF)         657       652       680       657       651
M1 Cgd (fF)                            177       170       171       183       170
M1 drain noise over 4kT gm             1.44      1.50      1.47      1.34      1.48
Cfix (fF)                              575       648       648       506       506
Bit 4 on (fF)                          1087      1243      1243      944       944
Bit 4 series resistance (ohm)          13.0      17.3      12.1      8.7       17.7
Drain load (ohm)                       190       230       213       155       167
Follower gain (dB)                     -2.54     -2.83     -2.03     -2.10     -3.16
=====================================  ========  ========  ========  ========  =============

The model's noise figure counts the loop's series loss, M1's drain noise less the part cancelled through the source
coil, the gate shunt and the drain load, and it leaves out the cascode and the follower, which the transistors' figure
holds. Against temperature, the model bench runs its three block simulations again at -40, -10, 27, 55 and 85 C with
the corner's process and supply, picks the code at 27 C from the model's own S11 curves through the product's trim
procedure, and gives the noise figure of that code at each temperature from that temperature's parameters. It lies
0.06 to 0.24 dB above the transistors' trimmed at 27 C, at -40, 27 and 85 C and every corner. The transistors' figures
are from the drift bench of ``make datasheet`` (``signoff sim signoff/soatune.toml drift --samples 0 --at
temp=-40,27,85``) at commit cd3c270. ss_hot and ss_cold share process, supply and res/cap, and the transistors give
them the same part, but the model bench's block simulations at 27 C differ between the two corners (code 8 against
7, and 0.07 dB of NF); the cause was not looked into.

=====================================  ========  ========  ========  ========  =============
NF of a part trimmed at 27 C (dB)      tt        ss_hot    ss_cold   ff_cold   ss_hot_lowres
=====================================  ========  ========  ========  ========  =============
Model code at 27 C                     10        7         8         13        13
Transistor code at 27 C                10        7         7         13        12
Model at -40 C                         1.59      1.60      1.65      1.58      1.70
Transistors at -40 C                   1.45      1.44      1.44      1.45      1.58
Model at 27 C                          2.18      2.12      2.19      2.19      2.27
Transistors at 27 C                    2.04      1.95      1.95      2.08      2.15
Model at 85 C                          2.70      2.64      2.72      2.77      2.80
Transistors at 85 C                    2.60      2.49      2.49      2.71      2.73
=====================================  ========  ========  ========  ========  =============

.. image:: datasheet_fmin.png

.. image:: datasheet_nf.png

Trim procedure
--------------

The part is trimmed once, on the production board, at a test temperature of 27 C (the section Over temperature after
a trim at 27 C gives the figures that follow from -40 to 85 C):

1. Sweep the differential S11 of every code (32 sweeps), or of the codes that bisection asks for (one at a time), from
   300 to 600 MHz with 1 MHz steps, and save each as a one-port Touchstone file (``code07.s1p``) or a two-port file
   of Sdd (``code07.s2p``) whose name ends in the code.
2. Run ``soatune-trim FILE...`` on the 32 files. In bisection, run ``soatune-trim --bisect FILE...`` on the files
   swept so far (none at first). It exits 3 with the line ``next code N`` while it needs one more sweep, and the test
   program sweeps that code and runs it again. The procedure prints the code and exits 0 when the part trims, and
   exits 1 with one line naming the fault when it is rejected. Exit 2 is a usage error.
3. Write the code to the trim pins (t4 is the MSB).

Each curve's minimum comes from a parabola through the lowest sample and its two neighbours in the ratio of
reflected to delivered power, and the code whose minimum lies nearest 433.92 MHz is picked. The end codes normally
lie well outside the band, so a minimum at a sweep edge is a one-sided result. When 433.92 MHz lies beyond an end
code, that code is taken if its own S11 meets -10 dB from 433.05 to 434.79 MHz. The procedure exits 1 with one line
naming the file or code for a missing, empty, truncated, garbled, non-finite or duplicated sweep, for a picked code
or neighbour whose minimum is edge-limited, for minima that do not fall as the code rises (a bad code mapping or a
broken bank), for a bit that fails the bank test, and for an end code that misses the band. Such a part fails test.

Bisection reads the codes of a binary search for the first minimum at or below 433.92 MHz (6 sweeps), both
neighbours of the code nearest the target, and the codes of the bank test, at most 14 sweeps on a part whose code 0
lies inside the sweep. The bank test reads each bit between the lowest code with that bit clear whose minimum lies
inside the sweep and the code one weight above it. These are codes 0, 1, 2, 4, 8 and 16 when code 0 lies inside the
sweep. When a short loop puts the low codes above 600 MHz, the pairs move up to the first codes inside the sweep, and
bisection needs about one more sweep for each code above it. Each bit's step in 1/f^2 of the minimum must lie within
35% of its weight times the median unit step, and a bit with no pair inside the sweep fails the part. On the extracted core at tt the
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

Not characterised
-----------------

The following are left out of this release, and no figure above covers them:

- ESD rating. The RF pins carry the kit's analog pad with its two ESD diodes, but no ESD test or discharge model has
  been run, so no HBM or CDM rating is given. The other pins (t4..t0, en, iref, outp, outn and the supplies) have no
  ESD device in the simulated design.
- Absolute maximum ratings. Every transistor is one of the kit's 1.8 V devices, so the kit's limits for those
  devices apply to every pin and to the supply, and no rating beyond them is given. The largest input run is -10 dBm
  of available power, in the P1dB sweep.
- Power-up with en high. It is left to a later release. The power and settling benches ramp the supply with en tied
  to it only to reach their operating points, and no wake-up time, precharge behaviour or supply current is given
  for that case.
- en edges slower than 1 ns. Every bench drives en with 1 ns edges.
- Linearity other than the input P1dB (intercept points and blocking), and rejection of supply noise at RF.
- Mismatch at corners other than tt, and a Monte Carlo run on this release.
- Reliability over life (electromigration and device ageing).
