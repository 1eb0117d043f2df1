Transimpedance, first round of attempts
=======================================

The first channel gave 69.3 dBOhm at tt against the specification's 80 dBOhm at every corner. The
split at tt was about 60 dBOhm in the TIA, -5.5 dB in the equalizer at code 3 and 14.9 dB in the
limiter. Three attempts have been recorded so far, each simulated with ``signoff sim`` at tt and then
at ss_hot and ss_cold.

1. **pMOS bleeds in the limiter.** The bleeds let the loads carry part of each tail, so the pairs could
   run denser for the same drop. The best variant that kept every margin gave 16.0 dB at 2.78 GHz
   against 14.4 dB at 2.31 GHz, and variants with more gain failed the 50 mV rule on the bleeds or on
   the tails at ss_hot. Search points near 22.5 dB fell to 1.3 GHz. A stage loaded by its twin gives 10
   to 12 GHz of gain-bandwidth at L = 0.13 um, where the gate-drain overlap is 38 % of the gate
   capacitance, so three stages at 22 dB cannot exceed about 2.6 GHz. Not adopted.
2. **Equalizer gain.** Bleeds under the pair and NIC currents and then a resistor between the NIC
   sources were tried. The product gm RD x output pole stayed at 10 to 12 GHz for every variant, and at
   most 7.7 to 9.3 GHz with bleeds. gm RD of 3.29 (DC gain -4.5 dB) cost the ss_hot bandwidth (1.66 GHz).
   The chosen point gives gm RD of 2.91 and an output pole of 3.4 GHz.
3. **Rebalanced chain.** A narrower TIA cascode with a 1.63 kOhm load (TIA 61.4 dBOhm, drain capacitance
   120 fF), 910 Ohm in limiter stage 3 (limiter 21.1 dB at 1.57 GHz), and the default code moved to 5 so
   that its peaking holds 1.7 GHz at ss_hot. The channel reached 76.9 dBOhm at tt, 77.5 at ss_hot and
   73.2 at ss_cold. A 1.93 kOhm load gave 77.5 dBOhm at tt but 1.63 GHz at ss_hot.

The first channel's own summary of what limited the row (the TIA stack at ss_hot, the limiter's
gain-bandwidth and the constant-gm spread) led to the second round below.

Kept from this round: the limiter without bleeds, the equalizer at gm RD of 2.91 with an output pole of
3.4 GHz, and the 1.63 kOhm TIA load. The channel stayed at or below 77.5 dBOhm against 80.
