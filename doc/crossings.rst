Crossings
=========

The LNA is signed off at the four locked corners (tt, ss_hot, ss_cold, ff_cold) and at the project corner
ss_hot_lowres. The specification's ranges (1.71 to 1.89 V, -40 to 85 C, transistors tt ss ff sf fs, resistors and
capacitors high or low together) also allow crossings that none of these corners hold. We ran each block's shortest
bench once at seventeen crossings, and at the five configured corners for reference.

Every run is on the schematic (``ip/*.spice`` at commit 74db61b, with the 19 um Cfix and the split loads), through
the board model (board/board.spice), with the fixed default seed and without mismatch. The rf and p1db benches work at
the code that the trim procedure picked in the same run. The other benches use the fixed codes given with each table.
None of these runs is part of CI. The configured corners in README.md come from the drawn core, extracted, so
they differ from the schematic figures here.

No crossing misses a limit. The table gives the worst value of each limited figure over the crossings and over the
configured corners, with the board where it applies.

=========================  ================  ==============  ===========================  =======================  ========================
Figure                     Limit             Worst crossing  At                           Worst configured         At
=========================  ================  ==============  ===========================  =======================  ========================
Code 0 S11 minimum (MHz)   at least 470      500.4           ff_hot_171_high              500.5                    ss_hot
Code 31 S11 minimum (MHz)  at most 400       391.7           ss_cold_189_low              392.5                    ff_cold
Noise figure (dB)          at most 3.5       2.97            ff_hot_171_low, lg=40.45n    2.99                     ss_hot_lowres, lg=40.45n
In-band S11 (dB)           at most -10       -17.3           ss_cold_171_low, lg=53.96n   -18.1                    ss_cold, lg=53.96n
S21 (dB)                   at least 10       13.33           ff_hot_171_low, lg=40.45n    13.65                    ss_hot_lowres, lg=40.45n
iref compliance (V)        at least 0.45     0.953           ss_cold_171_low              0.951                    ss_cold
Input P1dB (dBm)           at least -25      -12.6           ff_cold_171_high, lg=53.96n  -13.8                    ss_cold, lg=53.96n
Least K                    above 1           801             ff_cold_171_high             937                      ss_cold
Largest delta              below 1           0.384           ff_cold_189_high             0.382                    ff_cold
vcas ripple (mV)           below 1           0.0113          fs_high                      0.0122                   ss_hot
Output CM ripple (mV)      below 1           0.0790          fs_high                      0.0736                   ss_cold
Power (mW), information    at most 12 at tt  11.29           ff_hot_189_low               11.21                    ff_cold
=========================  ================  ==============  ===========================  =======================  ========================

Corners
=======

The nearest configured corner of a crossing is the one with the same transistor corner that differs in the fewest
of temperature, supply and res/cap. The sf and fs crossings have no configured corner of their own and are referred to
tt. Where a configured corner differs from a crossing in the transistor corner alone, it is named in the last column.

================  ===========  ========  ==========  ===========  =======  ================================  =================
Crossing          Transistors  Temp (C)  Supply (V)  Res and cap  Nearest  Differs in                        Only transistors 
================  ===========  ========  ==========  ===========  =======  ================================  =================
ss_cold_171_low   ss           -40       1.71        low          ss_cold  res and cap                       -
ss_cold_189_high  ss           -40       1.89        high         ss_cold  supply                            -
ss_cold_189_low   ss           -40       1.89        low          ss_cold  supply, res and cap               ff_cold
ff_hot_171        ff           85        1.71        nominal      ff_cold  temperature, supply, res and cap  -
ff_hot_171_high   ff           85        1.71        high         ff_cold  temperature, supply, res and cap  ss_hot
ff_hot_171_low    ff           85        1.71        low          ff_cold  temperature, supply               ss_hot_lowres
tt_hot_171        tt           85        1.71        nominal      tt       temperature, supply               -
tt_cold_189       tt           -40       1.89        nominal      tt       temperature, supply               -
tt_high           tt           27        1.8         high         tt       res and cap                       -
tt_low            tt           27        1.8         low          tt       res and cap                       -
ff_cold_189_high  ff           -40       1.89        high         ff_cold  res and cap                       -
sf_high           sf           27        1.8         high         tt       transistors, res and cap          -
sf_low            sf           27        1.8         low          tt       transistors, res and cap          -
fs_high           fs           27        1.8         high         tt       transistors, res and cap          -
fs_low            fs           27        1.8         low          tt       transistors, res and cap          -
ff_cold_171_high  ff           -40       1.71        high         ff_cold  supply, res and cap               ss_cold
ff_hot_189_low    ff           85        1.89        low          ff_cold  temperature                       -
================  ===========  ========  ==========  ===========  =======  ================================  =================

The first fifteen crossings were asked for. We added two more:

- ff_cold_171_high: fast cold transistors give the most gm, high res gives the most load, and 1.71 V gives the least
  headroom. This is the hardest case we could argue for stability and compression, since ff_cold and ff_cold_189_high
  both sit at 1.89 V. It gave the least K and the lowest input P1dB of the crossings.
- ff_hot_189_low: ff_hot_171_low turned out to hold the least gain of all runs (see below), so the other end of the
  supply was run at the same point. 1.71 V is the worse end (13.33 against 13.59 dB on the lg=40.45n board).

Results
=======

Every figure is rounded from the bench's own printout. A missed limit would be marked MISS next to its value, and no
value is. Lg is the gate coil of the board, 46.5n being the nominal board and 40.45n and 53.96n the detuned boards that
the project's detuned rows use.

Input pair and bias mirror (pair)
---------------------------------

The pair bench prints the operating point of M1 on the p side (both halves) at code 16. It has no limits. The M1
current stays within 2.5% of iref times 24 (1.2 mA) at every corner, so the spread of gm comes from temperature.

================  =======  ========  ========  =======  ============
Corner            gm (mS)  Cgs (fF)  Cgd (fF)  Id (mA)  iref pin (V)
================  =======  ========  ========  =======  ============
ss_cold_171_low   27.52    526       170       1.180    0.757
ss_cold_189_high  27.69    526       170       1.188    0.757
ss_cold_189_low   27.64    524       170       1.189    0.755
ff_hot_171        19.57    472       183       1.214    0.609
ff_hot_171_high   19.51    474       184       1.214    0.612
ff_hot_171_low    19.64    469       183       1.215    0.605
tt_hot_171        19.88    485       177       1.198    0.644
tt_cold_189       27.36    511       177       1.199    0.721
tt_high           22.96    496       177       1.198    0.681
tt_low            22.94    492       177       1.199    0.677
ff_cold_189_high  27.78    488       184       1.219    0.673
sf_high           22.96    496       177       1.199    0.640
sf_low            22.93    493       177       1.200    0.636
fs_high           22.96    495       177       1.196    0.722
fs_low            22.94    492       177       1.197    0.718
ff_cold_171_high  27.24    492       185       1.209    0.678
ff_hot_189_low    19.93    465       183       1.226    0.599
tt                22.95    494       177       1.198    0.679
ss_hot            20.17    497       170       1.188    0.676
ss_cold           27.57    528       171       1.180    0.759
ff_cold           28.16    482       184       1.218    0.668
ss_hot_lowres     20.11    496       170       1.189    0.674
================  =======  ========  ========  =======  ============

Trim banks (pretrim)
--------------------

The S11 minimum before trim, at codes 0 and 31.

================  ====================  =====================
Corner            Code 0 (MHz), >= 470  Code 31 (MHz), <= 400
================  ====================  =====================
ss_cold_171_low   540.3                 391.4
ss_cold_189_high  513.6                 353.8
ss_cold_189_low   541.0                 391.7
ff_hot_171        513.2                 367.1
ff_hot_171_high   500.4                 349.6
ff_hot_171_low    526.2                 385.9
tt_hot_171        512.7                 367.1
tt_cold_189       525.8                 371.4
tt_high           504.6                 350.9
tt_low            530.8                 387.8
ff_cold_189_high  514.8                 354.1
sf_high           506.1                 350.9
sf_low            532.4                 387.7
fs_high           503.2                 351.0
fs_low            529.2                 387.8
ff_cold_171_high  513.1                 353.7
ff_hot_189_low    527.2                 386.3
tt                517.5                 368.7
ss_hot            500.5                 349.9
ss_cold           512.9                 353.5
ff_cold           543.5                 392.5
ss_hot_lowres     525.9                 386.3
================  ====================  =====================

Code 0 is lowest with high capacitors at 85 C (500.4 MHz at ff_hot_171_high, within 0.1 MHz of ss_hot). Code 31 is
highest with low capacitors at -40 C (391.7 MHz at ss_cold_189_low), below the 392.5 MHz of ff_cold.

Whole amplifier (rf)
--------------------

Noise figure, in-band S11 and S21 at the picked code, with the iref pin voltage and its compliance (supply minus the
pin voltage).

================  ======  ====  ==========  ===============  =====================  ===============  ============  =======================
Corner            Lg      Code  Fmin (MHz)  NF (dB), <= 3.5  S11 band (dB), <= -10  S21 (dB), >= 10  iref pin (V)  Compliance (V), >= 0.45
================  ======  ====  ==========  ===============  =====================  ===============  ============  =======================
ss_cold_171_low   46.5n   19    433.2       1.62             -19.5                  16.07            0.757         0.953
ss_cold_171_low   40.45n  26    435.5       1.76             -22.1                  15.50            0.757         0.953
ss_cold_171_low   53.96n  11    435.9       1.45             -17.3                  16.83            0.757         0.953
ss_cold_189_high  46.5n   11    434.6       1.43             -20.0                  18.60            0.757         1.133
ss_cold_189_high  40.45n  17    432.6       1.60             -23.4                  17.93            0.757         1.133
ss_cold_189_high  53.96n  6     431.7       1.32             -17.9                  19.24            0.757         1.133
ss_cold_189_low   46.5n   19    433.6       1.59             -19.4                  16.20            0.755         1.135
ss_cold_189_low   40.45n  27    432.2       1.76             -22.3                  15.55            0.755         1.135
ss_cold_189_low   53.96n  12    431.6       1.46             -17.3                  16.86            0.755         1.135
ff_hot_171        46.5n   13    433.3       2.58             -26.7                  15.18            0.609         1.101
ff_hot_171        40.45n  19    434.4       2.84             -22.5                  14.53            0.609         1.101
ff_hot_171        53.96n  7     433.0       2.32             -33.9                  15.95            0.609         1.101
ff_hot_171_high   46.5n   10    432.0       2.51             -25.1                  16.08            0.612         1.098
ff_hot_171_high   40.45n  15    434.1       2.75             -21.9                  15.44            0.612         1.098
ff_hot_171_high   53.96n  4     436.7       2.18             -29.7                  16.99            0.612         1.098
ff_hot_171_low    46.5n   17    433.6       2.71             -28.3                  13.98            0.605         1.105
ff_hot_171_low    40.45n  24    434.8       2.97             -23.3                  13.33            0.605         1.105
ff_hot_171_low    53.96n  10    433.3       2.45             -37.5                  14.73            0.605         1.105
tt_hot_171        46.5n   13    433.1       2.55             -33.3                  15.42            0.644         1.066
tt_hot_171        40.45n  19    434.3       2.81             -26.2                  14.77            0.644         1.066
tt_hot_171        53.96n  7     432.6       2.30             -35.0                  16.18            0.644         1.066
tt_cold_189       46.5n   14    435.8       1.45             -20.8                  17.53            0.721         1.169
tt_cold_189       40.45n  21    433.3       1.61             -24.9                  16.85            0.721         1.169
tt_cold_189       53.96n  8     434.4       1.32             -18.6                  18.22            0.721         1.169
tt_high           46.5n   10    434.6       1.93             -30.9                  17.44            0.681         1.119
tt_high           40.45n  16    431.9       2.17             -35.4                  16.71            0.681         1.119
tt_high           53.96n  5     432.8       1.75             -25.0                  18.14            0.681         1.119
tt_low            46.5n   18    432.1       2.15             -28.7                  15.08            0.677         1.123
tt_low            40.45n  25    433.9       2.35             -43.6                  14.47            0.677         1.123
tt_low            53.96n  10    435.6       1.92             -23.3                  15.90            0.677         1.123
ff_cold_189_high  46.5n   11    435.4       1.35             -23.0                  18.56            0.673         1.217
ff_cold_189_high  40.45n  17    433.3       1.51             -28.8                  17.88            0.673         1.217
ff_cold_189_high  53.96n  6     432.8       1.25             -20.2                  19.21            0.673         1.217
sf_high           46.5n   10    435.2       1.91             -30.5                  17.52            0.640         1.160
sf_high           40.45n  16    432.2       2.15             -35.8                  16.80            0.640         1.160
sf_high           53.96n  5     433.7       1.73             -24.9                  18.23            0.640         1.160
sf_low            46.5n   18    432.4       2.13             -29.2                  15.14            0.636         1.163
sf_low            40.45n  25    433.9       2.33             -46.0                  14.54            0.636         1.163
sf_low            53.96n  11    431.6       1.94             -23.6                  15.85            0.636         1.163
fs_high           46.5n   10    434.1       1.95             -31.2                  17.36            0.722         1.079
fs_high           40.45n  16    431.6       2.19             -35.0                  16.63            0.722         1.079
fs_high           53.96n  5     431.9       1.77             -25.1                  18.06            0.722         1.079
fs_low            46.5n   17    435.9       2.13             -27.5                  15.11            0.718         1.082
fs_low            40.45n  25    433.8       2.37             -41.1                  14.40            0.718         1.082
fs_low            53.96n  10    434.9       1.94             -23.5                  15.84            0.718         1.082
ff_cold_171_high  46.5n   11    434.5       1.40             -24.7                  18.27            0.678         1.032
ff_cold_171_high  40.45n  17    432.4       1.56             -31.4                  17.59            0.678         1.032
ff_cold_171_high  53.96n  6     431.8       1.29             -21.1                  18.92            0.678         1.032
ff_hot_189_low    46.5n   17    434.1       2.64             -30.2                  14.24            0.599         1.291
ff_hot_189_low    40.45n  24    435.2       2.89             -24.2                  13.59            0.599         1.291
ff_hot_189_low    53.96n  10    433.8       2.39             -43.2                  14.99            0.599         1.291
tt                46.5n   13    435.9       2.00             -28.7                  16.47            0.679         1.121
tt                40.45n  20    432.9       2.24             -39.6                  15.74            0.679         1.121
tt                53.96n  7     435.4       1.80             -24.0                  17.20            0.679         1.121
ss_hot            46.5n   10    432.2       2.49             -35.3                  16.54            0.676         1.034
ss_hot            40.45n  15    434.5       2.74             -29.4                  15.92            0.676         1.034
ss_hot            53.96n  4     436.6       2.17             -29.4                  17.44            0.676         1.034
ss_cold           46.5n   11    434.2       1.46             -20.2                  18.45            0.759         0.951
ss_cold           40.45n  17    432.2       1.63             -23.6                  17.77            0.759         0.951
ss_cold           53.96n  6     431.3       1.33             -18.1                  19.09            0.759         0.951
ff_cold           46.5n   19    434.8       1.49             -21.3                  16.36            0.668         1.222
ff_cold           40.45n  27    433.3       1.64             -25.5                  15.71            0.668         1.222
ff_cold           53.96n  12    433.1       1.37             -18.8                  17.03            0.668         1.222
ss_hot_lowres     46.5n   17    433.8       2.73             -43.3                  14.29            0.674         1.036
ss_hot_lowres     40.45n  24    435.1       2.99             -31.1                  13.65            0.674         1.036
ss_hot_lowres     53.96n  10    433.1       2.47             -29.5                  15.03            0.674         1.036
================  ======  ====  ==========  ===============  =====================  ===============  ============  =======================

The least gain and the highest noise figure both come on the detuned board with lg=40.45n at the hot, low-resistor
end. ff_hot_171_low gives the least S21 of all runs (13.33 dB), below ss_hot_lowres (13.65 dB) at the same board.
At a fixed bias current the ff transistors give less gm than ss at 85 C (19.64 against 20.11 mS in the pair bench).
The noise figure is highest at ss_hot_lowres (2.99 dB) with ff_hot_171_low next (2.97 dB). The in-band S11 is worst
at -40 C on the lg=53.96n board. The iref compliance is least at ss, -40 C, 1.71 V, with ss_cold (0.951 V) below the
crossing ss_cold_171_low (0.953 V).

Follower (p1db)
---------------

Input 1 dB compression from the available power, transient, at the picked code.

================  ======  ====  =========  ===================
Corner            Lg      Code  Gain (dB)  IP1dB (dBm), >= -25
================  ======  ====  =========  ===================
ss_cold_171_low   46.5n   19    16.06      -10.1
ss_cold_171_low   40.45n  26    15.49      -9.6
ss_cold_171_low   53.96n  11    16.83      -11.0
ss_cold_189_high  46.5n   11    18.60      -11.4
ss_cold_189_high  40.45n  17    17.93      -10.7
ss_cold_189_high  53.96n  6     19.24      -12.0
ss_cold_189_low   46.5n   19    16.20      -8.4
ss_cold_189_low   40.45n  27    15.55      -7.7
ss_cold_189_low   53.96n  12    16.86      -9.1
ff_hot_171        46.5n   13    15.17      -9.0
ff_hot_171        40.45n  19    14.52      -8.3
ff_hot_171        53.96n  7     15.93      -9.8
ff_hot_171_high   46.5n   10    16.06      -10.1
ff_hot_171_high   40.45n  15    15.43      -9.6
ff_hot_171_high   53.96n  4     16.97      -11.2
ff_hot_171_low    46.5n   17    13.97      -7.6
ff_hot_171_low    40.45n  24    13.32      -7.0
ff_hot_171_low    53.96n  10    14.72      -8.4
tt_hot_171        46.5n   13    15.41      -9.4
tt_hot_171        40.45n  19    14.77      -8.7
tt_hot_171        53.96n  7     16.17      -10.1
tt_cold_189       46.5n   14    17.53      -9.4
tt_cold_189       40.45n  21    16.85      -8.7
tt_cold_189       53.96n  8     18.21      -10.1
tt_high           46.5n   10    17.44      -10.6
tt_high           40.45n  16    16.71      -9.8
tt_high           53.96n  5     18.14      -11.3
tt_low            46.5n   18    15.07      -7.6
tt_low            40.45n  25    14.46      -7.0
tt_low            53.96n  10    15.90      -8.5
ff_cold_189_high  46.5n   11    18.55      -10.4
ff_cold_189_high  40.45n  17    17.88      -9.6
ff_cold_189_high  53.96n  6     19.21      -11.1
sf_high           46.5n   10    17.52      -10.3
sf_high           40.45n  16    16.79      -9.5
sf_high           53.96n  5     18.22      -11.1
sf_low            46.5n   18    15.14      -7.4
sf_low            40.45n  25    14.53      -6.7
sf_low            53.96n  11    15.85      -8.0
fs_high           46.5n   10    17.35      -11.0
fs_high           40.45n  16    16.62      -10.1
fs_high           53.96n  5     18.06      -11.7
fs_low            46.5n   17    15.11      -8.0
fs_low            40.45n  25    14.40      -7.3
fs_low            53.96n  10    15.83      -8.9
ff_cold_171_high  46.5n   11    18.26      -11.8
ff_cold_171_high  40.45n  17    17.58      -11.2
ff_cold_171_high  53.96n  6     18.91      -12.6
ff_hot_189_low    46.5n   17    14.22      -5.9
ff_hot_189_low    40.45n  24    13.58      -5.3
ff_hot_189_low    53.96n  10    14.97      -6.8
tt                46.5n   13    16.46      -9.3
tt                40.45n  20    15.73      -8.6
tt                53.96n  7     17.19      -10.0
ss_hot            46.5n   10    16.53      -11.4
ss_hot            40.45n  15    15.91      -10.8
ss_hot            53.96n  4     17.43      -12.3
ss_cold           46.5n   11    18.44      -13.2
ss_cold           40.45n  17    17.77      -12.5
ss_cold           53.96n  6     19.09      -13.8
ff_cold           46.5n   19    16.36      -7.6
ff_cold           40.45n  27    15.70      -6.9
ff_cold           53.96n  12    17.03      -8.3
ss_hot_lowres     46.5n   17    14.28      -8.4
ss_hot_lowres     40.45n  24    13.64      -7.7
ss_hot_lowres     53.96n  10    15.02      -9.2
================  ======  ====  =========  ===================

Stability
---------

The least Rollett K and the largest delta from 10 MHz to 3 GHz over all 32 codes, and the least common-mode K, which
has no limit.

================  ==========  ==============  ========  =============  ============
Corner            K min, > 1  Delta max, < 1  CM K min  Code at K min  MHz at K min
================  ==========  ==============  ========  =============  ============
ss_cold_171_low   1261        0.334           1.67      0              896
ss_cold_189_high  942         0.344           1.61      0              357
ss_cold_189_low   1262        0.331           1.71      0              949
ff_hot_171        1116        0.277           2.17      0              476
ff_hot_171_high   949         0.282           2.10      0              318
ff_hot_171_low    1328        0.270           2.24      0              798
tt_hot_171        1146        0.295           1.91      0              283
tt_cold_189       1012        0.348           1.79      0              672
tt_high           953         0.312           1.80      0              283
tt_low            1358        0.297           1.92      0              798
ff_cold_189_high  810         0.384           1.99      0              599
sf_high           941         0.288           2.06      0              283
sf_low            1323        0.272           2.17      0              846
fs_high           964         0.333           1.66      0              267
fs_low            1392        0.319           1.78      0              711
ff_cold_171_high  801         0.380           1.95      0              599
ff_hot_189_low    1358        0.266           2.29      0              798
tt                1133        0.305           1.86      0              424
ss_hot            978         0.320           1.67      0              212
ss_cold           937         0.351           1.56      0              357
ff_cold           1013        0.382           2.08      0              1064
ss_hot_lowres     1514        0.307           1.80      0              337
================  ==========  ==============  ========  =============  ============

Common mode (settle)
--------------------

Ripple on vcas and on the output common mode after a supply ramp, with no RF input, at codes 0 and 31 (the larger of
the two is given). The levels are the last sample of the window, and vcas is the same at both codes.

================  =====================  =======================  ========  =================  ==================
Corner            vcas ripple (mV), < 1  Out CM ripple (mV), < 1  vcas (V)  Out CM code 0 (V)  Out CM code 31 (V)
================  =====================  =======================  ========  =================  ==================
ss_cold_171_low   0.0022                 0.0135                   1.162     0.775              0.775
ss_cold_189_high  0.0089                 0.0729                   1.161     0.925              0.926
ss_cold_189_low   0.0020                 0.0135                   1.219     0.938              0.938
ff_hot_171        0.0065                 0.0377                   1.086     0.514              0.514
ff_hot_171_high   0.0103                 0.0543                   1.060     0.450              0.450
ff_hot_171_low    0.0032                 0.0191                   1.119     0.582              0.581
tt_hot_171        0.0069                 0.0405                   1.122     0.590              0.590
tt_cold_189       0.0051                 0.0413                   1.149     0.929              0.930
tt_high           0.0103                 0.0751                   1.117     0.729              0.730
tt_low            0.0028                 0.0172                   1.176     0.794              0.794
ff_cold_189_high  0.0072                 0.0670                   1.087     0.811              0.812
sf_high           0.0088                 0.0654                   1.084     0.588              0.588
sf_low            0.0026                 0.0174                   1.145     0.705              0.705
fs_high           0.0113                 0.0790                   1.150     0.805              0.806
fs_low            0.0029                 0.0171                   1.208     0.838              0.838
ff_cold_171_high  0.0078                 0.0671                   1.043     0.658              0.659
ff_hot_189_low    0.0028                 0.0190                   1.181     0.722              0.721
tt                0.0063                 0.0428                   1.143     0.762              0.762
ss_hot            0.0122                 0.0682                   1.134     0.611              0.612
ss_cold           0.0098                 0.0736                   1.112     0.761              0.762
ff_cold           0.0023                 0.0172                   1.144     0.879              0.879
ss_hot_lowres     0.0032                 0.0154                   1.193     0.681              0.681
================  =====================  =======================  ========  =================  ==================

Note that the output common-mode levels at the end of the window differ from the DC levels that the rf bench prints
at the same corner (0.450 V against 0.758 V at ff_hot_171_high, 0.925 V against 0.782 V at ss_cold_189_high). The
deck starts the DC blocks at the tt gate bias (0.68 V), and the 40 kohm chokes against the 100 pF blocks take
microseconds to bring the gate to the corner's own bias, which is the iref pin voltage (0.599 to 0.759 V over these
runs). A copy of the generated deck at ff_hot_171_high that also saves the gate and the pin gave 0.681 V on the gate
against 0.615 V on the pin at 1 us, and an output common mode that moves from 0.431 to 0.450 V across the window. The
ripple figures are therefore taken while the bias still drifts, away from the operating point, wherever the pin
voltage is far from its tt value. The quadratic fit in the post script removes the drift itself. The bench was left
as it is.

Power
-----

Power is specified at tt alone. It was run at the crossings as information. The bench prints the larger of codes 0
and 31, and the M1 current at code 0 against 24 times the measured iref.

================  ==========  ==========  ==============
Corner            Power (mW)  M1 Id (uA)  24 x iref (uA)
================  ==========  ==========  ==============
ss_cold_171_low   9.88        1180        1185
ss_cold_189_high  11.00       1188        1191
ss_cold_189_low   11.01       1189        1191
ff_hot_171        10.09       1213        1193
ff_hot_171_high   10.08       1212        1193
ff_hot_171_low    10.10       1214        1193
tt_hot_171        9.99        1197        1192
tt_cold_189       11.07       1199        1192
tt_high           10.52       1198        1192
tt_low            10.54       1199        1192
ff_cold_189_high  11.19       1219        1194
sf_high           10.54       1199        1192
sf_low            10.56       1200        1192
fs_high           10.50       1196        1192
fs_low            10.52       1197        1192
ff_cold_171_high  10.01       1209        1188
ff_hot_189_low    11.29       1225        1199
tt                10.53       1198        1192
ss_hot            9.94        1188        1190
ss_cold           9.86        1180        1185
ff_cold           11.21       1218        1194
ss_hot_lowres     9.95        1189        1190
================  ==========  ==========  ==============

Other printed rows
------------------

Because ``--corner`` replaces each row's corners, signoff also judged the tt-only rows at the crossings. The stretch
row nf_typical (at most 2.5 dB) prints as missed at ff_hot_171 (2.58 dB), ff_hot_171_high (2.51 dB), ff_hot_171_low
(2.71 dB), ff_hot_189_low (2.64 dB), tt_hot_171 (2.55 dB) and ss_hot_lowres (2.73 dB), and the power row prints as met
everywhere. Neither is a miss, since both are stated at tt only.

Runs not made
-------------

- The function bench (transient gain through the board) was not run at the crossings.
- No mismatch samples were run.
- Nothing was run on the extracted core.

Commands
========

The crossings live in a scratch configuration, build/crossings/crossings.toml, which includes the project's own:

::

   include = "signoff/soatune.toml"

   # SS AT THE COLD END
   [[corner]]
   name = "ss_cold_171_low"
   process = "ss"
   vdd = 1.71
   temp = -40
   res = "low"
   cap = "low"

   [[corner]]
   name = "ss_cold_189_high"
   process = "ss"
   vdd = 1.89
   temp = -40
   res = "high"
   cap = "high"

   [[corner]]
   name = "ss_cold_189_low"
   process = "ss"
   vdd = 1.89
   temp = -40
   res = "low"
   cap = "low"

   # FF AT THE HOT END, LOW SUPPLY
   [[corner]]
   name = "ff_hot_171"
   process = "ff"
   vdd = 1.71
   temp = 85

   [[corner]]
   name = "ff_hot_171_high"
   process = "ff"
   vdd = 1.71
   temp = 85
   res = "high"
   cap = "high"

   [[corner]]
   name = "ff_hot_171_low"
   process = "ff"
   vdd = 1.71
   temp = 85
   res = "low"
   cap = "low"

   # TT AT THE RANGE ENDS
   [[corner]]
   name = "tt_hot_171"
   process = "tt"
   vdd = 1.71
   temp = 85

   [[corner]]
   name = "tt_cold_189"
   process = "tt"
   vdd = 1.89
   temp = -40

   # RES AND CAP AGAINST EACH TRANSISTOR CORNER
   [[corner]]
   name = "tt_high"
   process = "tt"
   vdd = 1.8
   temp = 27
   res = "high"
   cap = "high"

   [[corner]]
   name = "tt_low"
   process = "tt"
   vdd = 1.8
   temp = 27
   res = "low"
   cap = "low"

   [[corner]]
   name = "ff_cold_189_high"
   process = "ff"
   vdd = 1.89
   temp = -40
   res = "high"
   cap = "high"

   [[corner]]
   name = "sf_high"
   process = "sf"
   vdd = 1.8
   temp = 27
   res = "high"
   cap = "high"

   [[corner]]
   name = "sf_low"
   process = "sf"
   vdd = 1.8
   temp = 27
   res = "low"
   cap = "low"

   [[corner]]
   name = "fs_high"
   process = "fs"
   vdd = 1.8
   temp = 27
   res = "high"
   cap = "high"

   [[corner]]
   name = "fs_low"
   process = "fs"
   vdd = 1.8
   temp = 27
   res = "low"
   cap = "low"

   # ADDED: FF COLD AT THE LOW SUPPLY
   # The most gain against the least headroom, for stability and compression.
   [[corner]]
   name = "ff_cold_171_high"
   process = "ff"
   vdd = 1.71
   temp = -40
   res = "high"
   cap = "high"

   # ADDED: FF HOT AT THE HIGH SUPPLY
   # ff_hot_171_low holds the least gain, so the other supply end is checked too.
   [[corner]]
   name = "ff_hot_189_low"
   process = "ff"
   vdd = 1.89
   temp = 85
   res = "low"
   cap = "low"

Each bench ran once per corner, one corner at a time, with a command of this form:

::

   signoff sim build/crossings/crossings.toml BENCH --corner CORNER --samples 0 --schematic -j 1 --out /tmp/work_cross/BENCH.CORNER

The commands for each bench were:

::

   corners="ss_cold_171_low ss_cold_189_high ss_cold_189_low ff_hot_171 ff_hot_171_high ff_hot_171_low
   tt_hot_171 tt_cold_189 tt_high tt_low ff_cold_189_high sf_high
   sf_low fs_high fs_low ff_cold_171_high ff_hot_189_low tt
   ss_hot ss_cold ff_cold ss_hot_lowres"

   for corner in $corners; do
       signoff sim build/crossings/crossings.toml pair --corner $corner --samples 0 --schematic -j 1 --out /tmp/work_cross/pair.$corner
   done

   for corner in $corners; do
       signoff sim build/crossings/crossings.toml pretrim --corner $corner --samples 0 --schematic -j 1 --out /tmp/work_cross/pretrim.$corner
   done

   for corner in $corners; do
       signoff sim build/crossings/crossings.toml rf --corner $corner --samples 0 --schematic -j 1 --out /tmp/work_cross/rf.$corner
   done

   for corner in $corners; do
       signoff sim build/crossings/crossings.toml p1db --corner $corner --samples 0 --schematic -j 1 --out /tmp/work_cross/p1db.$corner
   done

   for corner in $corners; do
       signoff sim build/crossings/crossings.toml stability --corner $corner --samples 0 --schematic -j 1 --out /tmp/work_cross/stability.$corner
   done

   for corner in $corners; do
       signoff sim build/crossings/crossings.toml settle --corner $corner --samples 0 --schematic -j 1 --out /tmp/work_cross/settle.$corner
   done

   for corner in $corners; do
       signoff sim build/crossings/crossings.toml power --corner $corner --samples 0 --schematic -j 1 --out /tmp/work_cross/power.$corner
   done

Without ``--out``, signoff writes each run to build/signoff/crossings.sim.BENCH/, so two runs of the same bench must
not overlap. We ran at most three benches at once, never the same bench twice.

The settle probe was run by hand. It is the deck that signoff generated in
/tmp/work_cross/settle.ff_hot_171_high/spec/settle/ff_hot_171_high/run.sp, with the control block replaced by a
single coarse transient at code 0 that saves v(xboard.inp) and v(xboard.iref), run as ``ngspice -b probe.sp``.

MIM plate coupling removed (R29)
================================

Magic's extraction counts the metal4 over metal3 under each MIM of the banks and of Cfix as a coupling between the
plates' nets, while the kit's MIM model already holds that capacitance. scripts/uncouple_mim.py writes a copy of the
merged extraction without those couplings (tests/test_uncouple_mim.py), and ``make uncoupled`` runs pretrim and rf on
that copy at every corner. The removed coupling was 46.9 and 48.2 fF from gate to source (Cfix) and 3.5 to 65.5 fF
from the gate to the bit nodes, 173 fF a side in all. The design is centred between the two runs: the limits are at
least 470 MHz for code 0 and at most 400 MHz for code 31, and the aim is 8 MHz of margin in both runs.

The runs were made one corner at a time, at commit 63d5382, with the same commands that ``make uncoupled``
gives (it adds the extraction first):

::

   python3 scripts/uncouple_mim.py build/extracted/lna_core_merged.spice build/extracted/lna_core_uncoupled.spice
   signoff sim signoff/soatune.toml pretrim rf --corner CORNER --samples 0 -j 1 -D core=lna_core_uncoupled

=============  ====================  =======================  =====================  ========================
Corner         Code 0, CI run (MHz)  Code 0, uncoupled (MHz)  Code 31, CI run (MHz)  Code 31, uncoupled (MHz)
=============  ====================  =======================  =====================  ========================
tt             495.5                 501.4                    351.6                  359.3
ss_hot         482.5                 487.9                    335.0                  341.6
ss_cold        490.5                 496.1                    337.7                  344.5
ff_cold        515.0                 521.4                    372.4                  381.7
ss_hot_lowres  499.6                 505.7                    366.0                  374.8
Limit          at least 470          at least 470             at most 400            at most 400
=============  ====================  =======================  =====================  ========================

The CI run is the signoff run of ``make check`` at commit cd3c270. The couplings lower the resonance by 5.5 to 6.4 MHz
at code 0 and by 6.6 to 9.3 MHz at code 31. The worst margins are 12.5 MHz at code 0 (ss_hot, CI run) and 18.3 MHz at
code 31 (ff_cold, uncoupled), so both runs hold 8 MHz or more at every corner. Every rf row (NF, in-band S11 and S21
on the nominal and detuned boards, iref compliance) was met in the uncoupled runs too.

Board variants (R34)
====================

The rf bench on boards that no row holds, on the drawn core and follower, extracted, with the pads, at commit
63d5382: the source coil 20% off either way (4.96 and 7.44 nH against 6.2 nH), and the bond wires 50% longer
(1.8 nH against 1.2 nH), each with both detuned gate coils (40.45 and 53.96 nH). ``make variants`` runs:

::

   signoff sim signoff/soatune.toml rf --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_lowres --samples 0 -j 3 \
       --at lg=40.45n,53.96n --at ls=4.96n,7.44n
   signoff sim signoff/soatune.toml rf --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_lowres --samples 0 -j 3 \
       --at lg=40.45n,53.96n --at lbond=1.8n

Every board variant meets the noise figure, in-band S11 and S21 limits at every corner, at the code that the trim
procedure picked on that board. The row nf_typical (at most 2.5 dB) is a limit at tt on the nominal board and is
printed as missed by these runs only because signoff sim holds it against every run.

===================  ==============  =============  =======  ==============  =============  ========
Board                Gate coil (nH)  Corner         NF (dB)  NF margin (dB)  S11 band (dB)  S21 (dB)
===================  ==============  =============  =======  ==============  =============  ========
Source coil 4.96 nH  40.45           tt             2.13     1.37            -17.3          16.30
Source coil 4.96 nH  40.45           ss_hot         2.71     0.79            -15.3          16.20
Source coil 4.96 nH  40.45           ss_cold        1.55     1.95            -21.0          18.11
Source coil 4.96 nH  40.45           ff_cold        1.53     1.97            -21.5          16.38
Source coil 4.96 nH  40.45           ss_hot_lowres  2.89     0.61            -15.6          14.15
Source coil 4.96 nH  53.96           tt             1.65     1.85            -19.9          18.08
Source coil 4.96 nH  53.96           ss_hot         2.00     1.50            -16.9          18.18
Source coil 4.96 nH  53.96           ss_cold        1.22     2.28            -25.2          19.75
Source coil 4.96 nH  53.96           ff_cold        1.23     2.27            -27.4          18.06
Source coil 4.96 nH  53.96           ss_hot_lowres  2.29     1.21            -17.6          15.84
Source coil 7.44 nH  40.45           tt             2.39     1.11            -40.0          14.96
Source coil 7.44 nH  40.45           ss_hot         2.90     0.60            -30.7          15.08
Source coil 7.44 nH  40.45           ss_cold        1.80     1.70            -26.0          16.54
Source coil 7.44 nH  40.45           ff_cold        1.78     1.72            -25.0          14.87
Source coil 7.44 nH  40.45           ss_hot_lowres  3.20     0.30            -33.6          12.91
Source coil 7.44 nH  53.96           tt             1.93     1.57            -28.6          16.46
Source coil 7.44 nH  53.96           ss_hot         2.24     1.26            -31.4          16.77
Source coil 7.44 nH  53.96           ss_cold        1.45     2.05            -22.3          18.01
Source coil 7.44 nH  53.96           ff_cold        1.49     2.01            -21.4          16.27
Source coil 7.44 nH  53.96           ss_hot_lowres  2.56     0.94            -40.8          14.50
Bond wires 1.8 nH    40.45           tt             2.27     1.23            -31.9          15.40
Bond wires 1.8 nH    40.45           ss_hot         2.85     0.65            -24.0          15.37
Bond wires 1.8 nH    40.45           ss_cold        1.71     1.79            -33.1          17.00
Bond wires 1.8 nH    40.45           ff_cold        1.70     1.80            -31.5          15.29
Bond wires 1.8 nH    40.45           ss_hot_lowres  3.07     0.43            -25.5          13.31
Bond wires 1.8 nH    53.96           tt             1.83     1.67            -37.1          16.95
Bond wires 1.8 nH    53.96           ss_hot         2.20     1.30            -28.1          17.07
Bond wires 1.8 nH    53.96           ss_cold        1.35     2.15            -26.0          18.55
Bond wires 1.8 nH    53.96           ff_cold        1.36     2.14            -24.2          16.90
Bond wires 1.8 nH    53.96           ss_hot_lowres  2.44     1.06            -31.4          14.96
===================  ==============  =============  =======  ==============  =============  ========

The noise figure keeps 0.5 dB of margin to its 3.5 dB limit on every variant but two, both at ss_hot_lowres with the
40.45 nH gate coil: 0.30 dB with the source coil at 7.44 nH and 0.43 dB with 1.8 nH bond wires. That corner holds
M1's lowest transconductance (20.2 mS at tt's 23.1 mS, model bench) with the lowest drain load, and the short gate coil
asks for a high code, so the bank's series loss adds to the coil's. A longer source coil or bond wire raises the real
part that the trim matches to, which takes the noise match further from the source. The margin could be had only by
more current in M1 (the power row leaves 12 - 10.5 mW at tt) or a board coil of higher Q; neither was tried in this
issue, so the aim of 0.5 dB is not met there.
