Design review findings
======================

Reviews worked concrete cases against the plan before any design work, while the first circuit was
built, and on the first channel at the corners, and the new bias reference was reviewed before it was
built. Each row names the bench or run that covers the finding. Figures quoted in the second table come
from ``signoff sim signoff/schooner_rx.toml BENCH --corner CORNER`` on the schematic, and those in the
figure tables from the whole ``signoff run`` named above each.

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

Third review: the first channel at the corners
----------------------------------------------

The third review read the landed channel against the corner rows and ran what-ifs on scratch copies.
Each finding below was then fixed in the circuit or is still open, and each has a covering run. The
figures that close or bound each finding are in the last table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix or status
     - covered by
   * - D1
     - The eye bench held RST_N high from t = 0, so Icarus saw no edge, the sequencer stayed unknown
       and the code pins read 000. Every eye, jitter, power and function figure was taken at code 0.
     - serious
     - Fixed. Every bench that runs the logic drives RST_N high, low and high in its first
       nanoseconds (a pin held low from t = 0 gives no edge either), and prints the code that the
       equalizer's buffered pins receive.
     - ``eye_code`` (``eye.code_error``, 0 at every corner); ``selftest`` prints ``code_applied``.
   * - D2
     - The constant-gm reference gave 12.8 uA at ss_cold and 30.6 uA at ff_hot, which set most of the
       corner spread, the injector at 28.8 to 66 uApp and the detector step at 27 mV at ss_cold.
     - serious
     - Fixed. A reference whose I x R_rppd is flat over process and rises about 1700 ppm/K (a
       weak-inversion PTAT core and a folded Vbe loop, summed per output), reviewed before it was
       built (B1 to B7). The injector takes a mix that is flat with temperature.
     - ``bias_op``, ``startup``, ``bias_loop_margin``, ``bias_headroom``, ``injector_amplitude``.
   * - D3
     - Limiter stage 1's loads carried the loop's 0.2 mA, so it gave 4.6 dB against 6.7 and 9.8 dB.
     - serious
     - Fixed. The correction tail is 120 uA, sized to 4.5 sigma of the limiter input offset (a 60 uA
       range let one of 30 samples saturate at -68 mV). The gain pair is 40 um for loop gain, and a
       MIM across its outputs filters its noise. The offset row stays open (see the pending list).
     - ``limiter_stage`` stage gains; ``loop`` DC loop gain and low corner; ``offset``.
   * - D4
     - The dummy half gave as much noise as the signal half, and the offset loop's gain pair 0.22 uA
       a device, unfiltered.
     - serious
     - Fixed in part. The dummy drain, the CG gate and the bleed gate are filtered, the bleeds are
       degenerated, and the loop's gain stage is filtered near 3 MHz. Noise is 0.64 to 0.82 uA except
       ff_hot (0.93 uA), which stays open. The filtered dummy gives up supply rejection.
     - ``noise`` at every corner; ``supply_step`` (no row) at every corner.
   * - D5
     - The TIA's drain common-mode loop had no stability analysis.
     - serious
     - Fixed. ``cmloop`` opens the loop at the sense pair's gate in a copy of the channel.
     - ``tia_cm_loop_margin`` at every corner.
   * - D6
     - The NIC cancelled only 34 to 38 % of the equalizer's output capacitance.
     - serious
     - Fixed. More NIC current, a 36 um pair, Cc of 2 x 180 fF and Rn of 355 Ohm, sized on the
       extracted core. The cancellation is read through bench replicas, because the extraction renames
       the devices.
     - ``nic_cancellation``, ``nic_net_capacitance``, ``nic_rhp_poles``, ``equalizer_headroom``.
   * - D7
     - The limiter's output sat at 0.82 V at tt and 0.69 V at ss_hot, and the bench latch's resistor
       tail fell to 0.15 to 0.30 mA.
     - minor
     - Fixed. The bench latch is a CDR latch with a current-source tail under its clock switch. Stage 3
       is 640 Ohm, so the output rests at VDD - 0.26 V and swings 0.5 V a side when limited. This cost
       2.4 dB of transimpedance.
     - ``latch_tail`` (0.35 to 0.65 mA) at every corner.
   * - D8
     - The TIA cascode kept only 25 mV at ff_hot.
     - minor
     - Fixed. The cascode gate is clamped one pMOS Vgs above the replica input, so it follows the
       process.
     - ``tia_headroom`` at every corner.
   * - D9
     - The chain is short of gain-bandwidth, not only of gain: about 4 to 5 dB at the worst corner.
     - serious
     - Open. The budget and six attempts are in the design notes. The transimpedance, eye height,
       noise at ff_hot and offset rows stay in ``signoff/pending``.
     - ``ac``, ``codes``, ``eye``, ``noise``, ``offset`` at every corner.
   * - X1
     - Crossed corners (ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, passives at bcs with ss and at wcs
       with ff, sf and fs at 85 C and 1.08 V) were never run, and the TIA's bleed kept 36 mV at ff,
       85 C and 1.08 V.
     - serious
     - Fixed for the TIA (replica sink part rhigh, bleed degeneration 0.12 V), and its headroom row now
       runs at both supply ends. The equalizer's NIC tail keeps 28 mV at ss, 85 C, 1.08 V with the
       passives at bcs, which stays listed.
     - ``make crossed`` (results in the design notes); ``tia_headroom`` at 1.08 and 1.32 V.

Review of the new reference
---------------------------

Before the reference was built, its plan was reviewed against the specification apart from its design,
with small simulations of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A one-transistor Vbe loop needs Vbe (0.81 V), a pMOS diode (0.47 V) and its own Vds at ss_cold
       on 1.08 V, and I2 came out 25 % low.
     - serious
     - The loop is folded through a common-source nMOS and a pMOS that sources R2 and the base.
     - ``bias_op`` (I x R at every corner), ``bias_loop_margin``.
   * - B2
     - The gate-voltage start-up sense never turns the kick off in a weak-inversion core, so the
       outputs read 43 to 108 uA while the ramp ratio still reads 1.0.
     - serious
     - The sense is a copy of I1 against a weak pull-down, and ``startup`` prints no ratio unless the
       kick carries under 1 % of I1.
     - ``bias_startup`` at every corner.
   * - B3
     - An injector current of PTAT over rsil spreads +17 % at ff_hot, because rsil alone is 0.862 at
       bcs.
     - serious
     - IB_INJ is a mix of I1 and I2 that is flat with temperature, and the injector's own mirrors are
       self-cascoded.
     - ``injector_amplitude`` at every corner.
   * - B4
     - V(R1) is not n VT ln K and spreads about 6.7 % over process.
     - minor
     - R1 sized from simulation, m1's Vds kept at 125 mV or more. I x R is within 1 % over process.
     - ``bias_op``.
   * - B5
     - V(R1) rose 6.3 % from 1.08 to 1.32 V at ss_hot.
     - minor
     - Cascoded mirror and m2 cascode, +0.4 % over the supply range.
     - ``bias_op`` with ``signoff sim --at vdd=1.08,1.32``.
   * - B6
     - The plan's Vbe slope of -2300 ppm/K was wrong (-1770 ppm/K at 5 uA).
     - minor
     - Output weights taken from temperature sweeps (PTAT share 0.68, injector 0.37).
     - ``bias_op`` at the five corners.
   * - B7
     - Short rppd loads are flat with temperature and spread 1.085/0.915, while a long R1 spreads
       1.099/0.901 at +150 ppm/K.
     - minor
     - Not changed. The reference uses one long unit, and the equalizer's short loads carry the
       difference (about 2 % at ss_hot and ff_cold).
     - ``equalizer_headroom`` at ss_hot.

Figures of the covering runs, second round
------------------------------------------

From the whole ``signoff run signoff/schooner_rx.toml`` with the extracted equalizer, default code 5.

.. list-table::
   :header-rows: 1

   * - finding
     - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - D1
     - ``eye``: code applied, eye height (mV), jitter (ps)
     - 5, 233, 53
     - 5, 225, 70
     - 5, 262, 68
     - 5, 200, 41
     - 5, 262, 48
   * - D2
     - ``bias_op``: I x R on a 4u/25u rppd (mV); ``selftest``: injector tone (uApp)
     - 32.8, 39.6
     - 35.9, 35.5
     - 29.1, 35.7
     - 36.5, 44.4
     - 29.3, 44.6
   * - D3
     - ``limiter_stage``: stage gains (dB); ``loop``: DC loop gain, low corner (kHz)
     - 5.3, 7.5, 8.1; 15.9, 263
     - 4.9, 7.3, 7.8; 11.5, 198
     - 4.9, 7.4, 8.0; 19.2, 188
     - 5.5, 7.6, 8.2; 13.9, 402
     - 5.7, 7.9, 8.5; 24.7, 348
   * - D4
     - ``noise``: input noise (uA rms)
     - 0.77
     - 0.82
     - 0.64
     - 0.93
     - 0.68
   * - D5
     - ``cmloop``: phase margin (deg)
     - 94.6
     - 101.5
     - 94.0
     - 94.9
     - 90.8
   * - D6
     - ``nic``: cancellation (%), least net capacitance (fF)
     - 57.1, 41.3
     - 56.9, 30.3
     - 60.6, 20.2
     - 53.4, 61.3
     - 64.5, 18.3
   * - D7
     - ``limiter_stage``: output common mode (V), latch tail (mA)
     - 0.934, 0.478
     - 0.821, 0.367
     - 0.880, 0.396
     - 0.990, 0.533
     - 1.055, 0.524
   * - D8
     - ``tia_op``: smallest margin at 1.08 and 1.32 V (mV)
     - 89, 183
     - 60, 176
     - 73, 201
     - 72, 100
     - 119, 205
   * - D9
     - ``ac``: transimpedance (dBOhm), bandwidth (GHz)
     - 75.7, 1.97
     - 75.5, 1.78
     - 76.9, 1.85
     - 74.3, 2.08
     - 76.8, 2.26

Review of the signed-off channel at the corners
-----------------------------------------------

The channel with its drawn equalizer, the model, the sequencer and the faults was read against its four
missed binding rows. The review rebuilt the budget of the whole chain by hand from the design notes and
the netlists, weighed every lever left within the specified blocks, and gave each lever an estimate of
about 0.3 dB. Each lever was then simulated before it was kept, and its measured effect is in the design
record of the third round of attempts (``doc/attempts/transimpedance_third_round.rst``). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix or status
     - covered by
   * - C1
     - The transimpedance is out of reach for the specified blocks at 1.08 V. At 1.7 GHz the TIA gives
       585 Ohm, within 1 dB of its ceiling 0.72/(2 pi f C_drain), and three stages give 21.3 dB against
       about 21.7 dB for three equal stages at 2.0 GHz.
     - serious
     - The row is marked out of reach in the locked limits with the records of the attempts. It is run
       and printed, and its best and least figures stand in ``signoff/pending`` (77.8 dBOhm at ss_hot,
       74.0 at ss, 85 C, 1.08 V with the passives at bcs).
     - ``ac`` at every corner in the whole run.
   * - C2
     - The eye needs about 76.5 dBOhm, not 80, because it runs at 0.94 to 0.96 of 40 uA times the
       100 MHz transimpedance. It was 200 mV at ff_hot from 74.3 dBOhm.
     - serious
     - Fixed. Limiter stage 1 at 30 um, stages 1 and 2 with 13 % more tail current, and limiter tails
       that rise 10 to 20 % at 1.32 V. The NIC was retuned for bandwidth instead of the larger Cc. The
       Cgd neutralization was measured and dropped, because the pair is driven from INP alone and the
       capacitor loads the TIA drain. The TIA load stays at 1.80 kOhm, because 1.88 kOhm cost 37 MHz at
       ss_hot.
     - ``eye`` at every corner (274 mV at ss_hot to 426 mV at ff_cold), ``ac`` at ss_hot (1.80 GHz),
       ``make crossed``.
   * - C3
     - The offset is set by the loop gain (11.5 to 24.7), not by the gain pair, and was 5.0 uA at
       3 sigma at ff_hot.
     - serious
     - Fixed. A second resistor-loaded gain pair raises the loop gain to 37 to 108, with the filter's
       MIM tripled to hold the low corner.
     - ``offset`` (30 samples) at every corner, ``loop`` margin and corner at every corner.
   * - C4
     - The noise at ff_hot was 0.930 uA against 0.9 uA.
     - serious
     - Fixed after the noise by device at ff_hot. Narrower bleeds (72 um), longer sinks (370 Ohm) and
       the drain reference at 0.74 VDD, with the third of three recorded attempts.
     - ``noise`` at every corner (0.881 uA at ff_hot).
   * - C5
     - The NIC tail kept 28 mV at ss, 85 C, 1.08 V with passives at bcs, because the layout script's tail
       row misconnected at wider tails.
     - minor
     - Fixed. The tail row draws at any width, every tail runs at 1.5 times lower density, and the NIC
       pair is 52 um for a lower Vgs, which lifts its source node.
     - ``make crossed`` (``nic`` at ss_hot_rc_bcs), ``lvs`` of ``signoff/equalizer.toml``.
   * - C6
     - Magic named np and nn by position at Cc = 11.5 um.
     - minor
     - Fixed. The cause was a short of the bank's bit 0 line across the pull-downs' Metal3 pads. The
       pull-downs reach their lines on Metal2, and sp, sn, np and nn are labelled on their own trunks.
       LVS matches at Cc of 11 to 13 um.
     - ``lvs`` of ``signoff/equalizer.toml`` and the extracted channel at Cc = 9.9 um.
   * - C7
     - A 20 mV supply step moved the output by 8 to 41 mV, with a slow error of about 20 ns of unknown
       cause.
     - serious
     - Fixed. The cascode gate followed the supply through its 20 kOhm pull-up with a 12 ns lag, so
       the CG and bleed currents moved apart. The fold nodes now follow the step at once by the share
       at which the two currents cancel, and the dummy drain's return lags like the signal drain. The
       PRBS7 eye with a 20 mV step lost 1.8 % at tt and 1.7 % at ss_hot before, and loses none after.
     - ``supply_step`` at every corner, ``make supply-eye`` at tt and ss_hot.
   * - C8
     - The eye plot titled every eye "tt", so the datasheet's ff_hot eye said tt.
     - minor
     - Fixed. ``tools/plot_eye.py`` takes the corner from the deck of the run that wrote the waveform.
     - ``tests/test_plot_eye.py``.
   * - C9
     - Eye 227 mV at tt, 1.08 V, 85 C and noise 0.932 uA at ff, 1.08 V, 85 C, passives bcs.
     - minor
     - Limiter supply branch through an nMOS diode. Eye met, noise open.
     - ``signoff/low_supply.toml``

Review of the adaptive boost loop
---------------------------------

The plan of the adaptive boost loop was read with the built channel's netlists and results before any
circuit was designed. Five faults were shown by hand calculation, and the plan was fixed. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix or status
     - covered by
   * - A1
     - OUTP is not a limited reference at 40 uApp (0.32 Vpp at tt, full limiting near 125 uApp), so
       comparing the limiter's input and output spectra gives a constant offset at every code.
     - serious
     - Fixed. A reference limiter off OUTP/OUTN with a 10-bit DAC tail makes the limited copy. Six
       stages were needed for full limiting from 0.1 Vpp within 3 fF a side.
     - ``reference_limiting`` at every corner (0.995 to 0.999 of the full swing at 0.1 Vpp), and
       ``adapt_model`` at 20, 40 and 200 uApp.
   * - A2
     - A share of the whole band moves 0.03 to 0.35 dB a code near the default code.
     - serious
     - Fixed. A high band against a low band, compared at equal low-band power. The low band sits
       near 0.1 GHz, below the equalizer's zeros, so it moves little with the code. The resolution
       budget comes from the smallest measured step beside code 5, 0.488 dB at ss_hot.
     - ``eqboost`` at every corner (every code's boost), ``adapt_model``.
   * - A3
     - The rectifiers' offset against their replicas is 100 to 1000 times the signal at 40 uApp, and
       with no light the mismatch decides every comparison.
     - serious
     - Partly fixed. A 16.3 dB preamp ahead of the input's detector, and a light check at both ends
       of the swing range so that no light never moves the code. The combined offset of the detector
       pair and the comparator is still about 13 dB at 3 sigma against 0.12 dB after three recorded
       cuts, because the detector pair's own offset is 80 times what the limit allows and the swap at
       the comparator cancels only the comparator's. Only cancelling the pair's offset would reach it.
       Open in ``signoff/pending``.
     - ``adapt_offset`` (30 samples) at every corner, ``adapt_dark_moves``, the logic bench's no-light
       case.
   * - A4
     - ADAPT_DONE never rises when the code holds or sits at a rail.
     - serious
     - Fixed. The loop ends at a high-band hold, a step back against the last step, a step demanded
       against a rail, or after 39 decisions (510 TCK).
     - Logic bench cases: stuck at 4 of 8, stuck at up from code 7, five ups then holds, no light,
       reset in a decision (``adapt_logic_cycles``, at most 289 TCK), and ``adapt_cycles`` from the
       model.
   * - A5
     - 10 fF a side on OUTP/OUTN and 5 fF on the equalizer output cost 0.065 to 0.084 GHz at ss_hot.
     - minor
     - Fixed. 3 fF a side on OUTP/OUTN and 5 fF on the limiter input, checked first as plain
       capacitors (1.802 to 1.784 GHz at ss_hot), then with the blocks (1.789 GHz).
     - ``ac`` at ss_hot, ``adapt_preamp`` (4.7 fF a side) and ``reference_limiter`` (2.5 to 2.9 fF).
