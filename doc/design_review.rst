Design review findings
======================

Two reviews worked concrete cases against the plan, the first before any design work and the second
while the first circuit was built. Each row names the bench or run that covers the finding. Figures
quoted in the second table come from ``signoff sim signoff/schooner_rx.toml BENCH --corner CORNER`` on the
schematic, and those in the last table from the whole ``signoff run``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Three 8 GHz CML stages cannot give 30 dB, because a stage's gain is (gm/Id) x load drop and
       0.15 V of drop needs gm/Id near 21, where a stage loaded by its twin reaches only 2.5 to 3 GHz.
     - serious
     - Limiter budgeted at 21 dB, stages 1 and 2 with 0.22 V of drop, stage 3 with 0.15 V for the latch.
     - ``limiter_stage`` (gm/Id, uA/um, output common mode, gain, pole of one stage loaded by its twin),
       then ``ac.zt_dbohm`` and ``eye.height_mv`` at every corner.
   * - R2
     - Both TIA poles were budgeted without the CG device and the equalizer input, so the channel lands
       at 1.0 to 1.55 GHz.
     - serious
     - pMOS bleeds carry most of the CG current, the equalizer pair runs 0.5 mA a side with at most
       50 fF of input.
     - ``ac`` prints ``pole_in_ghz`` and ``pole_tia_ghz`` at the default code at every corner, then
       ``ac.bw_ghz`` and ``noise.in_rms_ua`` at ss_hot.
   * - R3
     - The offset loop cannot reach a DC loop gain of 30 through a correction pair that shares stage 1's
       drop, and the residual was divided by the tt transimpedance.
     - serious
     - A resistor-loaded gain stage of 6 to 8 before a correction pair of at most 0.2 mA, sized for
       10 mV at 3 sigma. The residual is referred through the transimpedance of the same corner.
     - ``loop`` prints ``dc_loop_gain``; ``offset`` runs 30 mismatch samples at every corner.
   * - R4
     - A binary bank cannot put the default zero near a 1.2 to 1.6 GHz TIA pole, and the span shrinks
       at ff_hot.
     - serious
     - Code 7 at or below 0.25 GHz at tt, and a TIA load pole that the bank's middle codes can reach.
       The default code is measured at tt and then fixed.
     - ``eqboost`` prints every code's zero; ``ac`` prints ``peaking_db`` at the default code.
   * - R5
     - A selftest deck with a running 2.5 GHz latch clock costs about four CPU hours a corner.
     - serious
     - ``selftest`` and ``startup`` hold the latch clock static (the input pair still loads the
       limiter). ``selftest`` runs one code, ``startup`` the bias cell with its six loads.
     - ``signoff sim`` timings of ``selftest`` and ``startup``, recorded in the README.
   * - R6
     - Stepping the codes in test mode cannot move DET, because the 3.125 MHz tone lies far below every
       zero and is limited, so an open bank capacitor reads as a good part.
     - serious (coverage)
     - Kept as a screen for oscillation (DET with the tone off stays low) and for a broken chain (DET
       with the tone on rises). The bank's capacitors are not observed, and the datasheet says so.
     - ``selftest``; ``nic`` (no right-half-plane pole at any code); the logic bench (to come).
   * - R7
     - IN at 0.30 V lifts the CG gate past VDD - 0.1 V at ss_cold, so the replica's source leaves
       saturation.
     - minor
     - IN at 0.20 to 0.23 V and the CG gate at most 0.95 V at ss_cold.
     - ``tia_op`` at ss_cold prints the gate, IN and each current source's Vds - Vdsat.
   * - R8
     - At ff_hot both high-pass corners rise 1.7 times, a 20 uA mean step does not settle within a
       2.56 us hold at ss_cold, and the injector amplitude follows the bias.
     - minor
     - The injector holds 20 uA through the test and tones 0/40 uA around it. Loop and coupling corners
       at or below 200 kHz at tt. The loop row reads the channel's low corner from IN.
     - ``selftest`` prints DET at both strobes and the injector amplitude; ``loop.corner_khz``.

Second review of the plan
-------------------------

The second review worked four cases by hand against the plan. Each was then run as the shortest
simulation that shows it, one block at one corner where that serves.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix or status
     - covered by
   * - C1
     - The constant-gm current rises about 1.5 times from -40 C to 85 C while rppd hardly moves, so at
       ss_hot the load drops grow and the CG device, the equalizer's NIC tails and the limiter tails lose
       their headroom. The plan checked headroom at ss_cold only. It held for the first equalizer, whose
       output fell to 0.784 V at ss_hot with its NIC tails 65 mV into triode (from the first equalizer's
       stand-alone operating-point bench, since replaced by the headroom figure of ``nic``).
     - serious
     - Fixed. The TIA's replica sink is rhigh, whose temperature coefficient offsets the current's rise,
       and a common-mode loop sets the drains. The equalizer's loads carry all its current at a smaller
       resistance, with the NIC's source resistor buying back gain. Every block is checked at ss_hot.
     - Project rows ``tia_headroom``, ``equalizer_headroom`` and ``limiter_headroom`` (at least 50 mV
       on every current source, at every corner).
   * - C2
     - A 1 us supply ramp drives enough displacement current to start a constant-gm core whose start-up
       device never conducts, and two dead currents can give a ratio near 1.
     - serious
     - Fixed. ``startup`` also ramps over 10 ms, reports the worse of the two ratios, and prints no ratio
       when the operating-point current lies outside 10 to 40 uA. With the kick device removed the core
       still started at tt on both ramps, but stayed off after the fast ramp at ss_cold (ratio 7e-6), so
       the row, which runs at every corner, catches it.
     - ``startup.bias_ratio`` at every corner.
   * - C3
     - The plan's tt poles give 1.47 GHz, not 1.7 GHz, so the bandwidth row cannot close at ss_hot.
     - serious
     - Held. The code nearest the TIA load pole at tt is code 2 (zero 0.75 GHz against a 0.85 GHz pole),
       and it gives only 1.54 GHz at tt and 1.45 GHz at ss_hot, because the limiter (1.6 GHz alone) and
       the IN pole (1.7 GHz) come on top. Fixed by choosing the default code by the worst corner's
       bandwidth. Code 5 (zero 0.35 GHz) peaks the channel by 3 to 4 dB and holds 1.7 GHz at ss_hot with
       little margin, and code 4 gives 1.67 GHz there.
     - ``ac.bw_ghz``, ``ac.peaking_db`` and ``ac.pole_tia_ghz`` at every corner; ``eqboost`` zeros.
   * - C4
     - The NIC's current flows through the equalizer loads, so the budgeted gm RD of 2.7 needs gm/Id of
       18.8 from the pair, and the channel falls about 4 dB short.
     - serious
     - Still open. pMOS bleeds for the NIC current were built and dropped: at ss_hot they needed 160 um
       and pulled the output pole to 2.1 GHz. The equalizer's DC gain is -5.5 dB at code 3 against the
       plan's -3.5 dB, and the shortfall is carried by the transimpedance row in ``signoff/pending``.
     - ``eqboost.dc_gain0_db``, ``ac.zt_dbohm``.

Figures of the covering runs
----------------------------

From the whole ``signoff run signoff/schooner_rx.toml`` on the schematic, default code 5.

.. list-table::
   :header-rows: 1

   * - finding
     - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - R1
     - ``limiter_stage`` (in the channel): stage 1 gm/Id (1/V), uA/um, output common mode (V), gain (dB), pole (GHz)
     - 10.6, 18.2, 0.963, 4.58, 4.56
     - 10.3, 16.7, 0.840, 4.45, 4.31
     - 14.0, 10.0, 0.936, 2.97, 4.26
     - 8.5, 29.1, 0.979, 5.66, 4.90
     - 11.1, 19.0, 1.098, 4.59, 4.74
   * - R1
     - ``limiter_stage``: whole limiter gain (dB) and bandwidth (GHz)
     - 21.1, 1.57
     - 20.7, 1.50
     - 16.9, 1.45
     - 23.5, 1.72
     - 21.2, 1.60
   * - R2
     - ``ac``: pole at IN and at the coupled TIA output (GHz)
     - 1.72, 0.83
     - 1.47, 0.74
     - 1.78, 0.78
     - 1.74, 0.87
     - 2.04, 0.92
   * - R3
     - ``loop``: DC loop gain, unity-gain frequency (kHz)
     - 18.4, 199
     - 14.2, 128
     - 12.7, 86
     - 21.8, 396
     - 24.3, 274
   * - R4
     - ``eqboost``: zeros of codes 0, 3, 5 and 7 (GHz)
     - 3.12, 0.54, 0.35, 0.256
     - 2.75, 0.47, 0.30, 0.221
     - 2.70, 0.45, 0.29, 0.214
     - 3.53, 0.65, 0.42, 0.308
     - 3.41, 0.54, 0.34, 0.253
   * - R4
     - ``ac``: peaking at the default code (dB)
     - 3.33
     - 3.53
     - 3.79
     - 2.65
     - 3.98
   * - R7
     - ``tia_op``: IN (V), CG gate (V), gate source Vds - Vdsat (mV)
     - 0.294, 0.832, 245
     - 0.295, 0.860, 77
     - 0.227, 0.834, 153
     - 0.333, 0.789, 380
     - 0.273, 0.785, 434
   * - R8
     - ``selftest``: DET at the tone-off and tone-on strobes (mV), injector tone (uApp)
     - 529, 641, 45.2
     - 399, 504, 41.4
     - 448, 475, 28.8
     - 595, 836, 66.3
     - 666, 777, 47.1

Notes on these figures:

* R1 is not closed. The limiter reaches 21 dB at tt only by running stage 3 with 910 Ohm, and its own
  bandwidth is 1.5 to 1.7 GHz, so the equalizer's peaking carries the channel's bandwidth. It falls to
  16.9 dB at ss_cold, where the bias gives 12.8 uA.
* R2: the IN pole is 1.5 to 2.0 GHz against the plan's 4 GHz, because the cascode reflects part of the
  load to IN.
* R3: the DC loop gain is 12.7 to 24.3 against the plan's 30. The residual offset row is still missed
  at four corners, mostly because it is referred through a transimpedance below 80 dBOhm.
* R7 holds: IN is at 0.227 V and the gate at 0.834 V at ss_cold, with 153 mV on the gate's source.
* R8: the injector tone follows the bias, 28.8 uApp at ss_cold to 66.3 uApp at ff_hot.
