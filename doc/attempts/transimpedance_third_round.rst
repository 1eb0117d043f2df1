Transimpedance, third round of attempts
=======================================

The eye runs at 0.94 to 0.96 of 40 uA times the 100 MHz transimpedance at every corner, because long
runs settle onto the low-frequency gain while isolated bits reach further. So the eye needs about
76.5 dBOhm, not 80. The offset is set by the offset loop's gain, and the noise at ff_hot by the TIA's
signal half. Each lever below was run with ``signoff sim`` of the named bench at ss_hot and ff_hot
before the next, with the extracted equalizer.

.. list-table::
   :header-rows: 1

   * - lever
     - ss_hot: transimpedance (dBOhm), bandwidth (GHz)
     - ff_hot: transimpedance (dBOhm), bandwidth (GHz)
     - kept
   * - none (the second round's channel)
     - 75.50, 1.776
     - 74.30, 2.083
     -
   * - limiter stage 1 at 30 um
     - 76.50, 1.721
     - 75.20, 2.015
     - yes
   * - tails of stages 1 and 2 up 13 % with the same loads
     - 77.57, 1.714
     - 76.31, 2.005
     - yes
   * - NIC's Cc from 11 to 12 um
     - bandwidth 1.771
     - bandwidth 2.087
     - no, -13.4 fF of net capacitance at ss, -40 C, 1.32 V, passives wcs
   * - Cgd neutralization of the equalizer pair (16 fF MIMs)
     - bandwidth 1.771 to 1.753
     - not run
     - no, it loads the TIA drain (below)
   * - NIC pair 52 um, Rn 490 Ohm, Cc 9.9 um, tails at 1.5 times lower density, bank units 10.5 um
     - 0.3 to 0.4 dB less, 1.80
     - 0.3 to 0.4 dB less, 2.10
     - yes
   * - TIA noise changes (narrower bleeds, longer sinks, cascode gate)
     - +0.13 dB, 1.725
     - +0.13 dB, 2.027
     - yes
   * - TIA load 1.80 to 1.88 kOhm
     - +0.32 dB, 1.725 to 1.688
     - +0.29 dB, 2.027 to 1.981
     - no, it spends the bandwidth margin
   * - limiter tails that rise with the supply
     - 77.27 to 77.32, 1.802
     - 75.96 to 77.55, 2.108 to 2.092
     - yes

* **Cgd neutralization adds load.** The dummy drain is held by 5 pF, so INN is quiet and the pair is
  driven from INP alone. OUTP then follows INP (0.63 + 0.26j at 1 GHz), and a capacitor from INP to
  OUTP adds charge instead of removing it: the TIA drain went from 119 to 125 fF and its pole from 0.68
  to 0.62 GHz (scratch copy, ``ac`` at ss_hot). It is not drawn.
* **Eye at ff_hot short after the first three levers.** With the limiter, TIA and equalizer levers in
  the channel, ``eye`` at ff_hot gave 240.9 mV at 75.96 dBOhm, 0.958 of 40 uA times the
  transimpedance, and the TIA load would have cost the bandwidth margin at ss_hot.
* **Limiter tails that rise with the supply.** At 1.32 V the limiter keeps about 300 mV of tail
  headroom that no stage uses. The limiter's bias diode is now 12 um, and a third of its current comes
  from VDD through a 67 kOhm rppd, so the mirror gives the same tails at 1.08 V and 10 to 20 % more at
  1.32 V. ``limiter_stage`` gave 21.88 to 21.93 dB at ss_hot, 23.12 to 24.71 dB at ff_hot and 24.00 to
  26.66 dB at ff_cold, and the tail margin at ss, 85 C, 1.08 V with passives at bcs went from 59.6 to
  64.0 mV.
* **Offset loop.** A second resistor-loaded gain pair raised the DC loop gain from 13.4 to 47.3 at
  ff_hot (``loop``), with the filter's MIM tripled to hold the low corner. The residual at ff_hot went
  from -5.06..4.93 to -1.62..1.53 uA at 3 sigma before the supply-following tails (``offset``), and the
  details are under Limiter and offset loop.
* **Noise at ff_hot.** The budget by device and the three attempts are under TIA. The kept TIA gave
  0.896 uA at ff_hot alone, and the whole channel gives 0.881 uA.

Budget of the final channel
---------------------------

The blocks at 100 MHz in the whole run of the channel's benches in the fresh-clone ``.ci/run`` of this
round (judged then by a stand-in configuration, since removed), from ``ac`` (the TIA to its coupled output),
``eqboost`` (the equalizer's DC gain) and ``limiter_stage``. The parts are measured between loaded
nets, so they add to within 0.6 dB of the channel's figure.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_hot
   * - TIA (dBOhm)
     - 61.8
     - 62.5
     - 60.5
   * - equalizer DC gain (dB)
     - -7.6
     - -7.7
     - -8.1
   * - limiter stages (dB)
     - 7.1, 8.5, 8.4
     - 6.4, 7.8, 7.7
     - 7.3, 8.7, 8.7
   * - limiter bandwidth (GHz)
     - 1.52
     - 1.45
     - 1.67
   * - channel transimpedance (dBOhm), bandwidth (GHz)
     - 78.7, 1.98
     - 77.3, 1.80
     - 77.5, 2.09

The transimpedance row stays out of reach. At 1.7 GHz the TIA sits within about 1 dB of its ceiling
0.72/(2 pi f C_drain) with about 110 fF on the drain, and the equalizer's DC gain is set by the
degeneration ratio that the boost span needs. The limiter's gain at ss_hot is held by the 50 mV tail
rule at ss, 85 C and 1.08 V with passives at bcs, and every dB of TIA load costs about 0.12 GHz at
ss_hot. Against the six attempts above, the third round reached 77.3 dBOhm at ss_hot, 77.5 at ff_hot and
81.2 at ff_cold.

Kept from this round: limiter stage 1 at 30 um, the stage 1 and 2 tails up 13 %, the retuned NIC, the
TIA noise changes and the limiter tails that rise with the supply. The row stays out of reach at 77.3
dBOhm (ss_hot).
