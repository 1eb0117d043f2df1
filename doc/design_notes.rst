Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix that went
into the schematic. Figures are from ``signoff sim`` of the named bench at the named corner.

Bias
----

* **Reference 36 % low at ss_cold.** The first constant-gm core used short devices, so its current
  followed mobility and the rppd spread more than the gm relation predicts. We moved the core to
  L = 2 um with an 8:1 ratio and centred tt at 20 uA. The remaining spread (12.8 uA at ss_cold to
  30.6 uA at ff_hot, ``bias_op``) is what a constant-gm reference gives over temperature and the rppd
  corners, and it is carried into the blocks below.
* **Start-up check that a dead kick device passes.** With the kick device removed, the core still
  started at tt on both ramps and at ss_cold on the 10 ms ramp, by displacement current alone. It stayed
  off after the 1 us ramp at ss_cold (ratio 7e-6). The ``startup`` bench therefore reports the worse of
  the two ramps and prints no ratio when the operating-point current is outside 10 to 40 uA, so a core
  stuck at zero in ``.op`` cannot pass by a ratio of two dead currents.

TIA
---

* **Plain CG half gave 58 dBOhm and 0.63 GHz.** The CG device at L = 0.13 um has an output conductance
  near 1 mS at 1 mA, so the load and the bleed saw it in parallel and about 220 fF sat on the drain. A
  cascode now isolates the load from the CG drain, and the bleed feeds the folding node between them.
* **Drain level set by a difference of two large currents.** With the bleed carrying three quarters of
  the CG current, a few percent of mirror error moved the drain by 0.1 to 0.2 V and the margins went
  negative. A common-mode loop compares the average drain level with a divider tap and steers the
  bleeds through a replica. Its first version drove the bleed gate straight from the pair, whose
  reference device fell into triode, so the steering now goes through two mirrors.
* **Common-mode loop ringing.** 250 kOhm sense resistors put a pole near 45 MHz and gave 20 %
  overshoot. They are 125 kOhm now (1 % of the load) with a 35 x 35 um MIM on the bleed gate, and the
  step overshoot is at most 5 %.
* **IN and drain moving with the constant-gm current.** The replica sink of the CG gate bias is rhigh,
  whose -2300 ppm/K offsets the rise of the bias current with temperature, so IN stays at 0.23 to
  0.33 V over the corners (``tia_op``), and the CG keeps at least 53 mV at ss_hot.
* **Degenerated bleeds were noisier.** At 0.1 V of degeneration the bleed's noise rose. A smaller bleed
  (96 um at L = 0.5 um) lowered the folding-node capacitance and the noise together.

Equalizer
---------

* **Tail too wide for the bias at ss_cold.** 120 um tails took only 0.37 mA at ss_cold from the 13 uA
  reference. The tails are 50 um at 25 times a 2 um diode.
* **Zero read 1.5 times off.** The first estimate of each code's zero from the source node ignored the
  body effect and the output conductance of the pair, and the gain curve's 3 dB-up point does not exist
  for code 0. ``eqboost`` now takes the zero from the source network's admittance at 100 MHz, corrected
  by 1 + (gmb + gds)/gm from the operating point. Codes 3 to 7 agree with the 3 dB-up point within 5 %.
* **Span of 8.1 to 8.4 dB at tt.** With Rs = 1 kOhm the tail gds and the body effect held the
  degeneration ratio near 3.2. Rs is 1.45 kOhm, which costs 2 dB of DC gain.
* **NIC cancelling only 47 %.** The first NIC pair (8 um, 0.15 mA, 75 fF) had its own pole near
  2 GHz. It is 12 um at 0.2 mA with 90 fF, which cancels 59 % at tt.
* **Load drop taken by the NIC current.** pMOS bleeds carry three quarters of the NIC current, so the
  loads carry mostly the pair's current.

Limiter and offset loop
-----------------------

* **Mirror 1.4 times high.** The diode had 2 um fingers and the tails 10 um fingers. Every diode and
  tail now uses 4 um fingers.
* **Stage 3 pole halved.** The loop filter's 2 MOhm rhigh hung its plate capacitance on OUTP and moved
  stage 3 from 10.6 to 5.4 GHz. A 20 kOhm head segment now hides it.
* **Gain stage in triode at ff_hot.** The filter output sat near VDD - 0.16 V with the low ff
  threshold, and the gain fell to 1.1. Shunt rhigh legs lower the gain pair's input by about 0.2 V.
* **Tail margin of 41 to 45 mV at ss_hot.** Drops of 0.235 V with 140 um tails were too much at
  1.08 V and 85 C. The drops are 0.228 V and the tails twice as wide.
* **Detector loading stage 3.** 12 um and 24 um rectifier devices pulled stage 3's pole from 10.3 to
  7.3 GHz. They are 8 um and 16 um.
* **pMOS bleeds in the limiter did not pay.** With 0.22 to 0.25 V of drop the pMOS saturation voltage
  (never below about 0.14 V) left 20 to 60 mV of margin, and the drain capacitance per uA of bleed
  cancelled the gain of running the pairs denser. No bleed was kept. Three plain stages reach about
  15 dB at 2.2 GHz at tt (``limiter_stage``).

Benches and tools
-----------------

* **Co-simulated logic ran only once.** A separate ``op`` before ``tran`` used up the Icarus run, and
  the transient saw a logic block with no ports. The eye and selftest benches let the transient take
  its own operating point.
* **Control-section parameters.** ``{vdd}`` is not visible inside ``.control``, so the benches take
  the supply from ``v(vdd)``. A one-point ``ac`` result is a scalar and cannot be indexed.
* **Standard cells included twice.** signoff supplies ``sg13g2_buf_1`` from the kit, and a second
  include only produced a redefinition warning, so it was dropped.
