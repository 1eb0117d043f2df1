Design review findings
======================

The plan was reviewed twice before and during the first circuit. Each finding below was worked as a
concrete case against the plan, and each row names the bench or run that covers it. Figures quoted in
the status column come from ``signoff sim signoff/schooner_rx.toml BENCH --corner CORNER`` on the
schematic at the stated corner, or from the whole ``signoff run`` where that is said.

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
