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
