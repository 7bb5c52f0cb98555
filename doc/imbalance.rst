Gain imbalance under mismatch
=============================

The stretch rows hold the gain of the p half minus the n half, and its negative, to mean + 3 sigma of at most 0.3 dB
over 30 mismatch seeds at tt. The first landing missed them (0.38 and 0.43 dB). On the revised circuit we separated the
contributors with one run for each group of devices, keeping the mismatch of that group alone. The kit scales each
device's random mismatch by 1/sqrt(mult) and uses mult nowhere else, so every instance outside the group gets
mult=1e12, which removes its mismatch and leaves its nominal behaviour unchanged. A copy with every group suppressed
reproduces the nominal figures exactly and gives an imbalance spread of 5e-7 dB.

All runs are on the schematic at tt with seeds 1 to 30, made by ``build/venv/bin/python
scripts/imbalance_contributors.py`` (one ``signoff sim build/contributors/GROUP.toml rf --corner tt --samples 30`` a
group). The script is a study tool and is not part of CI.

Before the loads were split (one 175 ohm segment a side)
--------------------------------------------------------

=========  ========  ========  ===========  ===========  ======
Group      Sigma     Mean pn   Mean+3s pn   Mean+3s np   Share
=========  ========  ========  ===========  ===========  ======
loads      0.0353    0.0115    0.117        0.095        41.8%
M1 halves  0.0203    0.0086    0.070        0.052        13.8%
followers  0.0304    0.0133    0.105        0.078        31.0%
cascodes   0.0013    -0.0002   0.004        0.004        0.1%
Cfix       0.0002    0.0000    0.001        0.001        0.0%
banks      0.0002    0.0000    0.001        0.001        0.0%
bias       0.0001    0.0000    0.000        0.000        0.0%
all        0.0547    0.0329    0.197        0.131        100%
=========  ========  ========  ===========  ===========  ======

The group variances add to 0.87 of the total, and the seed-by-seed sum of the group deviations matches the total to
0.0013 dB rms, so no interaction between groups is missing. The loads were the largest contributor. About 80% of a
res_high_po resistor's variance comes from its contact head, whose value does not scale with length, so a longer
resistor alone barely helps.

After the loads were split (two 350 ohm segments a side)
--------------------------------------------------------

Each load is now two w=5.73 l=4.89 segments in parallel, drawn in one row with the other side's segments in a
centroid-matched order and a dummy at each end. The head is then a smaller share of each segment, and two segments
average. The value and every binding row are unchanged.

=========  ========  ========  ===========  ===========  ======
Group      Sigma     Mean pn   Mean+3s pn   Mean+3s np   Share
=========  ========  ========  ===========  ===========  ======
loads      0.0163    0.0044    0.053        0.045        22.3%
M1 halves  0.0203    0.0085    0.069        0.052        34.5%
followers  0.0263    0.0055    0.084        0.074        58.1%
all        0.0345    0.0185    0.122        0.085        100%
=========  ========  ========  ===========  ===========  ======

The other groups are unchanged from the first table. Here the group variances add to 1.15 of the total, and the
seed-by-seed sum matches it to 0.0009 dB rms. On the drawn core, extracted, ``signoff run signoff/soatune.toml`` gives
0.128 dB for both signs.

- The followers (M3, the cascoded sinks and the cross drive) are now the largest group. The kit models nfet mismatch
  as a threshold shift only, so the shares of M1 and the followers hold no current-factor term.
- The nominal imbalance is zero. The mean of seeds 1 to 30 is about 0.02 dB, which is an artefact of these seeds.
