Design notes
============

Each entry is a failure met while the circuit was built and taken across the corners, with its cause
and the fix that went into the schematic or the layout. Figures are from ``signoff sim`` of the named
bench at the named corner unless a whole run is named. Sizes that were tried and dropped ran as scratch
copies of the circuits through the named benches, and the copies are not kept.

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

* **Constant-gm reference spread 2.4 times.** The drops I x R_rppd set every stage's gain, and a
  constant-gm current gave 12.8 uA at ss_cold and 30.6 uA at ff_hot. What-ifs with ideal currents showed
  that the drops must be flat over process and rise with temperature by about half of PTAT. The
  reference is now a weak-inversion beta multiplier (I1, PTAT over one rppd unit) and a folded Vbe loop
  on an npn13G2 (I2 = Vbe over ten rppd units). Each block output sums 2.67 I1 and 1.18 I2, so I x R
  rises about 1700 ppm/K and stays within 1 % over process at one temperature (``bias_op``: 29.1 mV at
  ss_cold, 32.8 at tt, 35.9 at ss_hot and 36.6 at ff_hot on a 4u/25u rppd). The pin currents are 16.3 uA
  (ss_cold) to 24.5 uA (ff_hot).
* **One-transistor Vbe loop out of headroom.** A follower above the npn needed Vbe, a pMOS diode and its
  own Vds, about 1.3 V at ss_cold on 1.08 V, and I2 came out 25 % low in a hand trial. The loop is
  folded: the collector drives a common-source nMOS whose pMOS diode sources R2 and the base.
* **Vbe loop unstable with a collector capacitor.** 2 pF from the collector to ground left -13 to -49
  degrees of phase margin, because the loop crossed near 420 MHz against a base pole near 3.5 MHz. A
  2 pF Miller capacitor from base to collector, with one R1 unit in series for the zero, gives 77 to 87
  degrees (``bias_loop``, the fold node's impedance with the loop closed and with the collector held for
  AC only).
* **Gate-voltage start-up sense in a weak-inversion core.** With ngate at 0.12 to 0.26 V the old sense
  never turned the kick off, and the outputs read 43 to 108 uA while the ramp ratio still read 1.0. The
  sense is now a pMOS copy of I1 against a weak pull-down, and ``startup`` prints no ratio unless the
  kick carries under 1 % of I1. With the kick device removed the fast ramp ends at a ratio of 0.025.
* **PTAT branch not given by n VT ln K.** V(R1) runs 1.18 to 1.24 VT ln 8 over the corners, so R1 was
  sized from simulation, and a cascode on m2 gives m1 and m2 the same Vds (+0.4 % from 1.08 to 1.32 V
  at ss_hot).
* **Injector following the bias.** The tone spread 28.8 to 66 uApp. IB_INJ is a separate mix of I1 and
  I2 weighted for a current flat with temperature, and the injector steers two self-cascoded sources
  between IN and a dump. The tone is 35.5 to 44.6 uApp at the five corners (``selftest``), within the
  rppd spread. The injector draws about 60 uA to its dump while the tone is off.

TIA
---

* **Narrow cascode for CG headroom.** With the load raised from 1.38 to 1.63 kOhm, a 56 um cascode at
  L = 0.13 um left the CG 6 mV of margin at ss_hot. The cascode is 24 um at L = 0.16 um with its gate at
  0.99 VDD. Longer cascodes (0.26 and 0.5 um) kept the CG in saturation but lowered the IN pole to 1.53
  and 1.31 GHz, because the load reflects to IN through the cascode's low intrinsic gain.
* **More CG current lowered the IN pole.** At 1.5 times the CG width and current (230 Ohm sinks) the
  input and folding capacitance grew faster than gm, and the IN pole fell from 1.60 to 1.55 GHz.
* **Bleed too narrow for the drain loop.** At 64 and 48 um the common-mode loop's return sink left
  saturation at ss_hot and the drain drifted off its reference. The bleeds are 80 um with 117 Ohm of
  degeneration.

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

* **Cascode margin at ff_hot.** With the drain reference at 0.70 VDD the cascode keeps only 25 mV above
  Vdsat at ff_hot, where the low threshold lifts the folding node toward the drain. Raising the reference
  to 0.72 and 0.74 VDD gave 41 and 51 mV there, but moved more of the current into the bleeds and cut the
  ss_hot bandwidth to 1.69 GHz, so the reference stays at 0.70 VDD and ``tia_headroom`` stays open. A
  cascode gate that tracks the process, instead of a fixed share of VDD, is the fix still to try.

* **The dummy half doubled the bias-leg noise.** Each half's bleed pMOS, sink, bleed resistor, load
  and CG reached the output, so the dummy gave as much noise as the signal half (1.02 uA at tt). A
  large capacitor on the dummy drain alone made it worse (1.22 uA), because the CG gate's noise no
  longer cancelled. The dummy drain now has 5 pF to VDD through a small RC with the signal drain's lag,
  the CG gate is filtered to about 0.2 MHz (200 kOhm, 4 pF) and the bleed gate to about 80 kHz (500 kOhm,
  4 pF), and the bleeds carry 0.12 V of resistor degeneration at L = 0.35 um. The TIA's own noise fell
  from 0.83 to 0.58 uA at tt. A wider bleed was worse, because its fold capacitance cost more than its
  channel noise saved.
* **Supply rejection given up.** The filtered dummy no longer tracks the signal half, so a 20 mV supply
  step with a 100 ps edge moved the channel output by 8 to 41 mV against 2 to 7 mV before
  (``supply_step``). The fast spike was cut by the dummy capacitor's lagged return, and a slower error of
  about 20 ns remained. Its cause and fix are in the entries below.
* **Common-mode loop without an AC check.** ``cmloop`` now opens the loop at the sense pair's gate in a
  copy of the channel. The first loop crossed at 15 to 30 MHz and let mirror and sense noise into the
  band once the dummy stopped cancelling it. With the bleed gate filter it crosses at 0.2 to 0.6 MHz
  with at least 91 degrees. A 1 kH break inductor shorted the 62.5 kOhm sense midpoint at 1 Hz and read
  a DC gain of 1.1, so the bench uses 1 MH.
* **Cascode margin at ff_hot.** The cascode gate is pulled to VDD through 20 kOhm and clamped one pMOS
  Vgs above the replica's input, so at ff the fold nodes are held down as the thresholds fall. The
  cascode keeps 132 mV at ff_hot against 25 mV, with the drain reference at 0.75 VDD. A replica-fed
  cascode gate did not fit, because at ss the gate must sit within about 50 mV of VDD.
* **Replica sink in rhigh under the new reference.** Its -2300 ppm/K had offset the constant-gm rise.
  With a reference that holds I x R_rppd, the rhigh replica left the CG 46 mV of margin at ss_cold, and
  an all-rppd replica left the bleed 36 mV at ff, 85 C and 1.08 V (a crossed corner), because IN rose
  to 0.33 V. The replica sink is 40 times a CG sink, two thirds rppd and one third rhigh, which keeps at
  least 53 mV at both and does not move the noise. ``tia_headroom`` now runs at 1.08 and 1.32 V at
  every corner, so the crossed supply cases stay in CI.

**Noise at ff_hot with limiter stage 1 at 30 um.** ``noise`` gave 0.921 uA at ff_hot against 0.9 uA
(0.768 at tt, 0.818 at ss_hot, 0.632 at ss_cold, 0.679 at ff_cold). The budget below is ngspice's noise
summary by device at ff_hot, from a scratch copy of ``noise`` with one point a summary run through
``signoff sim`` (not kept). The signal half gives 0.66 uA of the total in root sum square, and its
sink, bleed and bleed resistor together give 0.56 uA. The dummy half's devices give at most 0.06 uA
each, because the dummy drain is filtered.

.. list-table::
   :header-rows: 1

   * - device
     - input-referred noise at ff_hot (uA rms)
     - share of the noise power (%)
   * - TIA signal bleed pMOS
     - 0.346
     - 14.1
   * - TIA signal sink (rppd)
     - 0.341
     - 13.7
   * - TIA signal bleed resistor
     - 0.289
     - 9.8
   * - equalizer loads, each
     - 0.240, 0.235
     - 6.8, 6.5
   * - TIA signal load
     - 0.232
     - 6.3
   * - TIA signal CG
     - 0.194
     - 4.4
   * - two further equalizer resistors
     - 0.178, 0.125
     - 3.7, 1.9
   * - TIA signal cascode
     - 0.159
     - 3.0
   * - limiter stage 1 pair, each
     - 0.130
     - 2.0

The row needs 0.038 uA\ :sup:`2` less noise power, about 5 %. At ff_hot and 1.08 V the bleed kept
72 mV above Vdsat and the cascode 73 mV, the least of the TIA at that corner, so any lever on the bleed
is paid in that margin. Each attempt below was run through ``noise`` at ff_hot, ``ac`` at ss_hot and ``tia_op`` at
ff_hot and ss_hot as a scratch copy first.

1. **Wider CG.** 150 um CG devices with a 3.75 um replica, at the same current, were meant to raise the
   share of the signal that the sink leaves to the CG. Noise rose to 0.927 uA and the ss_hot bandwidth
   fell to 1.682 GHz, because the IN node's capacitance grew faster than gm. Dropped.
2. **Narrower or more degenerated bleed.** 72 um bleeds with a 1.8 um replica gave 0.913 uA and raised
   the ss_hot bandwidth from 1.721 to 1.745 GHz with less fold capacitance, but left the bleed 51 mV at
   ff_hot and 1.08 V. A bleed resistor of 7.5 um gave 0.916 uA for 53 mV. Per millivolt of margin the
   narrower bleed saves more, and neither alone reaches the row.
3. **Less CG current with the narrower bleed (kept).** A longer sink takes current off the CG and the
   bleeds (14.3 um alone: 0.907 uA, 11 mV more on the bleed and 28 MHz less at ss_hot), and the 72 um
   bleed wins the bandwidth back. The kept sink is 14 um (370 Ohm, 6 % less current). With the drain
   reference moved from 0.75 to 0.74 VDD, which moves a little current from the bleeds to the loads,
   ``noise`` at ff_hot is 0.896 uA and the ss_hot bandwidth 1.725 GHz. A 14.3 um sink gave 0.898 uA at
   1.717 GHz (0.893 uA at 1.721 GHz with the lower reference), and a 64 um bleed 0.894 uA with 51 mV
   left on the bleed.

The kept circuit gives the figures below (``signoff sim`` of each bench at each corner, equalizer
extracted). ``tia_headroom`` is the least of its two supplies (1.08 V at every corner), and it is
60.1 mV at ff_hot_rc_wcs and 63.6 mV at ff_hot_low (``tia_op`` through ``corners/crossed.toml``).
The transimpedance rose by 0.13 dB and the bandwidth by 4 to 12 MHz at every corner.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - ``noise``, input noise (uA rms)
     - 0.747
     - 0.796
     - 0.614
     - 0.896
     - 0.660
   * - ``ac``, transimpedance (dBOhm)
     - 76.76
     - 76.62
     - 78.11
     - 75.34
     - 77.86
   * - ``ac``, bandwidth (GHz)
     - 1.912
     - 1.725
     - 1.787
     - 2.027
     - 2.180
   * - ``tia_op``, least margin (mV)
     - 87.0
     - 58.3
     - 70.8
     - 63.6
     - 116.7
   * - ``cmloop``, phase margin (deg)
     - 94.1
     - 100.9
     - 93.6
     - 94.5
     - 90.7

* **Eye under a supply step.** ``benches/eye_supply.sp`` is the eye bench with the supply behind
  1 Ohm and 1 nH, as in ``supply_step``, and a 20 mV step with a 100 ps edge at 50.8 ns, after the
  first of the two PRBS7 periods. It runs outside CI through ``corners/supply.toml`` by
  ``make supply-eye`` at tt and ss_hot, which prints the bench's own height over both periods and the
  height of the first period alone, cut from the same waveform before the step. Before the change the
  step cost 4.5 mV at tt (257.6 to 253.0 mV, 1.8 %) and 4.2 mV at ss_hot (251.0 to 246.7 mV, 1.7 %).
  At both corners the lowest one fell 13.6 ns after the edge.
* **Slow error after a supply step.** The TIA's inner nodes were probed in a scratch copy of
  ``supply_step`` at tt and ss_hot. After the edge the cascode gate followed the supply through its
  20 kOhm pull-up and 0.6 pF with a 12 ns lag and settled 17 mV up, so the fold nodes rose by 14 mV.
  The CG current rose 4 uA through its drain conductance while the bleed current rose 1 uA, and both
  load currents moved from -1 to +3 uA within about 30 ns. The two halves moved alike, but the signal
  drain answers through its 1.8 kOhm load at once and the dummy drain through its 5 pF about 9 ns
  later, so the common current became a differential error of -1.7 mV at the TIA and -9.8 mV at the
  limiter output, largest 10 to 15 ns after the edge. The bleed gate, the CG gate, IN, common_mode and
  drain_reference moved without a differential effect.
* **Fix of the slow error.** The fold nodes must follow the supply by the share at which the CG and
  bleed currents change alike, about a quarter, and must do so faster than the dummy drain. The
  cascode bias (pull-up and clamp) now reaches the cascode gate through a 500 kOhm rhigh, so its
  larger share arrives over 300 ns, and a 12 x 12 um MIM through 9 kOhm from VDD sets the quick share
  within 2 ns. A filter alone left a +2 mV error at the TIA that decayed over 15 ns, because the bleed
  current then changed by itself. A MIM straight to VDD moved the fold node by 7 mV within the edge,
  and the fold's charging current through the signal cascode gave a 6 mV spike at the TIA. The dummy
  capacitor's return resistor (xrquiet) is 1 um long instead of 0.5 um, so the dummy drain lags the
  edge like the signal drain, where 1.5 um lagged too much (+1.6 mV at the TIA). The noise does not
  change. ``supply_step`` now also prints the largest error from 2 ns after the edge (``tia_late_mv``,
  ``out_late_mv``), which before the fix was read from the probed copy at tt and ss_hot only.

.. list-table:: ``supply_step`` before and after the fix
   :header-rows: 1

   * - figure (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - TIA output, largest error, before
     - 2.24
     - 2.24
     - 1.77
     - 2.26
     - 1.58
   * - TIA output, largest error, after
     - 0.81
     - 0.71
     - 0.91
     - 1.45
     - 1.06
   * - channel output, largest error, before
     - 24.8
     - 22.7
     - 20.6
     - 28.7
     - 26.7
   * - channel output, largest error, after
     - 9.6
     - 7.7
     - 7.7
     - 15.2
     - 12.3
   * - channel output from 2 ns after the edge, before
     - 9.8
     - 9.4
     -
     -
     -
   * - channel output from 2 ns after the edge, after
     - 1.7
     - 1.5
     - 1.7
     - 3.9
     - 2.6

The largest error is now the spike within the first nanosecond, where the equalizer's own response to
the edge adds to the TIA's.

* **Eye under a supply step after the fix.** ``make supply-eye`` gives 261.6 mV at tt and 254.5 mV at
  ss_hot, the same with the step as in the first period alone, so the step costs no opening at either
  corner. The worst bits of both now lie before the step. The eye in the first period grew by 4 mV at
  tt and 3.5 mV at ss_hot with the transimpedance. On the final circuit of the third round, with the
  limiter and equalizer changes, ``make supply-eye`` gives 322.6 mV at tt and 270.9 mV at ss_hot, again
  the same with the step and without it.
* **TIA load at 1.88 kOhm, measured only.** A scratch copy of the kept circuit with both loads at
  14.16 um (1.88 kOhm, 2.07 kOhm at ss_hot in ``tia_op``) was run through ``ac`` and ``noise``. It gave
  76.94 dBOhm at 1.688 GHz at ss_hot, 75.63 dBOhm at 1.981 GHz at ff_hot and 0.889 uA at ff_hot, against
  76.62 dBOhm at 1.725 GHz, 75.34 dBOhm at 2.027 GHz and 0.896 uA with 1.80 kOhm. The 0.3 dB costs
  37 MHz at ss_hot and leaves the bandwidth row short, so the load stays at 1.80 kOhm.
* **Planted load fault on the new netlist.** ``tests/faults/tia_load_bend.patch`` was carried to the new
  lines of the two halves. On a patched scratch copy, ``ac`` at ss_hot gives 1.045 GHz against the
  bandwidth row's 1.7 GHz.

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
* **Load drop taken by the NIC current.** The first equalizer put pMOS bleeds under the NIC current so
  that the loads carried mostly the pair's current. At ss_hot the constant-gm current rose at the same
  1.08 V, the output fell to 0.784 V and the NIC tails sat 65 mV in triode. A bleed set from a reference
  that subtracts an rppd current held the common mode (0.824 V at ss_hot) but needed 160 um of pMOS, which
  pulled the output pole to 2.1 GHz. The bleeds are gone. The loads carry all the current at 230 Ohm, and
  a 380 Ohm rppd between the NIC sources lets the NIC cancel about half of the load conductance at low
  frequency, which buys the gain back. Even with that resistor at 135 Ohm the pair did not latch.
* **Mirror slip in a generated netlist.** 100 um tails on a 2 um diode gave 50 times the reference and put
  the NIC tail 150 mV into triode. The IB diode is now 4 um, and every tail shares its current density.

* **NIC cancelling 34 to 38 %.** The NIC's source resistor that bought back gain also set how much
  it cancels. The net capacitance is lowest at 100 MHz and code 0, where Rn and Cc act together, while
  the cancellation is read at 1 GHz and the default code. A larger Cc made code 0 negative before the
  default code reached 50 %. More NIC current held its negative capacitance up to 1 GHz, which helped
  most. The NIC tails are 0.5 mA with 2 x 180 fF and an Rn of about 330 Ohm, and the loads
  are 200 Ohm so that the drop stays at 0.23 V. This cancels 55 % at tt and 51 % at ss_cold, and leaves
  22 fF at ff_cold and code 0 (``nic``). The equalizer's DC gain fell from -5.6 to -7.1 dB.

* **Extraction cost the NIC its cancellation.** On the drawn core the output node carries about 40 fF
  more than the schematic's estimate (drain straps, drain to source stripes and OUTP to OUTN), so the
  cancellation fell from 57 to 47 % at tt, and the ss_hot bandwidth to 1.70 GHz. The NIC tail kept only
  41 mV at ss_hot. A 36 um NIC pair (lower Vgs) with Rn at 355 Ohm gives 53 to 64 % and at least 18 fF of
  net capacitance over the corners on the extracted core, with 60 mV on the NIC tail at ss_hot. A 40 um
  or 44 um pair cancelled less, because its own capacitance counts in the node, and Cc at 12 um left
  -2 fF at ff_cold.
* **Device probes lost in the extracted netlist.** Magic names the devices one a finger, so ``nic`` and
  ``eqboost`` read the pair, tails and NIC through replicas in the bench (``benches/lib/eq_replica.sp``)
  whose terminals copy the drawn core's nets through unity controlled sources. The cancellation is the
  difference of two replica NICs, with and without Cc, so the NIC devices' own capacitance stays part of
  the node. ``tests/test_replica.py`` fails when a replica's size no longer equals the schematic's.
* **NIC tail at ss, 85 C, 1.08 V with rppd at bcs.** At this crossed corner the reference gives 10 %
  more current into the same drops, so the NIC tail kept 28 mV and the pair tail 52 mV (``nic`` through
  ``make crossed``). Every tail at a 1.5 times lower density did not fit the layout script, whose tail
  row ran the nn strap on the same level as the sn strap, and at these widths the pair tails reached
  past the nn trunk. The NIC tails now have two strap levels of their own below the pair tails' levels,
  so any tail width draws. The lower density alone did not help. With a 6 um diode and 165 um and
  150 um tails (the same current ratios) the NIC tail's Vdsat fell from 195 to 180 mV but np fell by as
  much, and the margin stayed at 27 mV (a scratch copy of ``nic`` that stops after the operating point,
  ``signoff sim corners/crossed.toml`` at ss_hot_rc_bcs). The NIC tail's drain is np, a NIC Vgs below
  the output, so the NIC pair is 52 um (from 36 um) to lower that Vgs. The margin is then 54 mV there
  and 81 mV at ss_hot. A 48 um pair gave 48 mV.
* **Bank lines shorted at one Cc size.** With Cc at 11.5 um the bit 0 line of the bank crossed the
  Metal3 pads on the tops of the rhigh pull-downs, so every bottom plate of the bank was one net, LVS
  failed and the extraction kept no inner name (the replicas floated, a singular matrix at
  xrx.xeq.nn). The pull-downs now reach their lines on Metal2, and sp, sn, np and nn are labelled on
  their own Metal4 trunks at points taken from the drawn trunk. ``signoff extract`` matches the core
  and keeps the four names at Cc of 11, 11.5, 12, 12.5 and 13 um.
* **Latch-up spacing with a long tail row.** The bank switches' substrate tap was placed from the
  core's right edge, which a long tail row moves away. At 165 um tails the switches were more than
  20 um from a tap (LU.b in ``signoff run signoff/equalizer.toml --only drc``). The tap is now placed
  beside the switches.

Stage 1 of the limiter at 30 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stage 1 grew from 20 to 30 um and adds about 18 fF on the equalizer's output. Before any change we
measured the NIC and the channel on the drawn core with Cc at 11 um.

.. list-table::
   :header-rows: 1

   * - corner
     - net capacitance, code 0 (fF)
     - cancellation, code 5 (%)
     - bandwidth (GHz)
     - transimpedance (dBOhm)
   * - ss_hot
     - 50.0
     - 52.9
     - 1.721
     - 76.50
   * - ff_hot
     - 83.1
     - **49.4**
     - 2.015
     - 75.20
   * - ff_cold
     - 41.5
     - 59.5
     -
     -

The cancellation at ff_hot misses its 50 % (``nic``), and the ss_hot bandwidth keeps only 21 MHz
(``ac``).

* **Cc at 12 um made the crossed corner negative.** Cc at 12 um raised the bandwidth to 1.771 GHz at
  ss_hot and 2.087 GHz at ff_hot (``ac``), but left 4.0 fF at ff_cold and -13.4 fF at ss, -40 C, 1.32 V
  with the passives at wcs (``nic``, code 0, ``signoff sim corners/crossed.toml`` at ss_cold_high).
  Each um of Cc moves the net capacitance there by about 40 fF and the ss_hot bandwidth by 50 to 60 MHz.
* **Cgd neutralization adds load on the TIA.** At ss_hot the TIA's signal drain carries 119 fF at
  1 GHz (112 fF at 0.5 GHz), of which the equalizer's input takes 53 fF (43 fF at 0.5 GHz), from the
  admittance seen at the drain and at the equalizer's input in a scratch bench on the channel. The pair's
  gate-drain capacitance is 16.3 fF, nearly all overlap (``cgdol`` of the replica at the operating
  point). The dummy half's drain is held by its 5 pF, so INN does not move and the pair is driven from
  INP alone. At 1 GHz OUTN follows INP by -0.82 - 0.31j and OUTP by 0.63 + 0.26j. A capacitor from INP
  to OUTP then sees only about 0.4 of the input swing, and Cgd's Miller share stays as it was. Two
  3.2 um MIMs (16 fF), INP to OUTP and INN to OUTN, beside the extracted core in a scratch copy of the
  channel raised the TIA drain to 125 fF and the equalizer's input to 59 fF. The TIA pole fell from
  0.68 to 0.62 GHz and the ss_hot bandwidth from 1.771 to 1.753 GHz (``ac``). The capacitors are not
  drawn.
* **Rn and Cc retuned.** The least net capacitance sits at 100 MHz and code 0, where Rn and Cc act
  together, while the bandwidth follows the cancellation near 1 GHz. A longer Rn raises the 1 GHz
  cancellation more than the 100 MHz one, so it buys bandwidth with a smaller Cc for the same net
  capacitance, and it costs gain. With the 52 um NIC pair and the tails at the lower density we ran
  scratch copies (a scratch ``nic`` at code 0 without the ring, and ``ac``).

.. list-table::
   :header-rows: 1

   * - Rn length (um), Cc (um)
     - ss_cold_high net capacitance (fF)
     - ff_hot cancellation (%)
     - ss_hot bandwidth (GHz)
     - ss_hot transimpedance (dBOhm)
   * - 1.1, 11.5
     - 1.0
     - 53.5
     - 1.733
     - 77.41
   * - 1.3, 10.6
     - 10.2
     - 52.2
     - 1.759
     - 76.79
   * - 1.45, 10.2
     - 9.2
     - 52.4
     - 1.782
     - 76.41
   * - 1.6, 10.0
     - 1.7
     - 53.8
     - 1.810
     - 76.09
   * - 1.6, 9.9 (kept)
     - 6.7
     - 52.8
     - 1.802
     - 76.09
   * - 1.75, 9.7
     - 1.6
     - 53.9
     - 1.824
     - 75.81

A 0.9 um Rn gave 78.2 dBOhm but 1.649 GHz. We kept Rn at 1.6 um (about 490 Ohm) and Cc at 9.9 um,
which holds 1.8 GHz at ss_hot for 0.4 dB of transimpedance. The lower tail density raised the ss_hot
bandwidth by 33 MHz and the transimpedance by 0.5 dB at a fixed Rn and Cc, and lowered the net
capacitance at ss_cold_high by 26 fF.

* **Boost span of the core alone.** The ``boost`` bench now loads the core with the 30 um stage 1,
  which moves the span by less than 0.01 dB (8.50 dB at ff_hot on the old core). The retuned NIC
  cancels more at 1.25 GHz. Code 0's boost rose from 2.8 to 3.6 dB and code 7's only from 11.3 to
  11.5 dB, so the span fell to 7.96 dB at ff_hot (``signoff run signoff/equalizer.toml``). The bank's
  unit MIM is 10.5 um (from 10.05 um), which gives 8.20 dB there (``boost``) and keeps 1.804 GHz at
  ss_hot (``ac``).
* **Stale limiter copy in the boost bench.** ``boost`` loads the core with its own copy of limiter
  stage 1, which still had the 8 um diode and 280 um tail after the limiter's tails grew and began to
  follow the supply. The copy now has the 12 um diode, its rppd from VDD and the 316 um tail, and the
  span at ff_hot reads 8.198 dB, as before (``signoff run signoff/equalizer.toml``).

The final core on its extracted layout (``ac``, ``nic`` and ``eqboost`` at each corner, default code 5;
the two crossed corners from ``signoff sim corners/crossed.toml``, ``nic`` only):

.. list-table::
   :header-rows: 1

   * - corner
     - transimpedance (dBOhm), bandwidth (GHz)
     - net capacitance (fF), cancellation (%)
     - headroom (mV), rhp poles
     - boost span (dB)
   * - tt
     - 76.28, 1.989
     - 56.0, 57.2
     - 218, 0
     - 8.55
   * - ss_hot
     - 76.17, 1.804
     - 38.2, 58.6
     - 81, 0
     - 8.27
   * - ss_cold
     - 77.69, 1.876
     - 24.6, 62.9
     - 106, 0
     - 8.51
   * - ff_hot
     - 74.82, 2.102
     - 83.4, 52.3
     - 322, 0
     - 8.40
   * - ff_cold
     - 77.37, 2.272
     - 32.1, 64.3
     - 345, 0
     - 9.06
   * - ss, -40 C, 1.32 V, wcs
     -
     - 7.0, 68.0
     - 276, 0
     -
   * - ss, 85 C, 1.08 V, bcs
     -
     - 82.3, 51.6
     - 54, 0
     -

``signoff run signoff/equalizer.toml`` passes with the core alone at 8.20 dB at ff_hot (``boost``).
The core is 125.4 x 76.5 um (9597 um2), wider than before because of the tail row.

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
* **Stage 3 output common mode.** Stage 3's load was raised from 400 to 910 Ohm for 5 to 6 dB of gain,
  which puts the limiter output at 0.82 V at tt and 0.69 V at ss_hot. The bench latch's resistor tail then
  falls from 0.49 mA to 0.15 to 0.30 mA. A CDR latch with a stacked tail would not fit under 0.69 V, so the
  latch interface has to be settled with the CDR before this stage is final.
* **pMOS bleeds in the limiter did not pay.** With 0.22 to 0.25 V of drop the pMOS saturation voltage
  (never below about 0.14 V) left 20 to 60 mV of margin, and the drain capacitance per uA of bleed
  cancelled the gain of running the pairs denser. No bleed was kept. The first cut's three plain stages
  reached about 15 dB at 2.2 GHz at tt (``limiter_stage``).

* **Stage 1 carried the loop's 0.2 mA.** Its loads took the correction pair's current as well, so
  stage 1 gave 4.6 dB against 6.7 dB for stage 2. A 60 uA correction tail freed it (5.6 dB), but the
  30-sample offset run at tt then left one sample at -68 mV: the limiter's input-referred offset is
  7.9 mV at one sigma (worked back from the first channel's run, 4.6 mV at the output over 1 + 18.4),
  and the range was 18 mV at the input. The tail is 120 uA, 4.5 sigma of the input offset, with 556 Ohm
  loads. A 40 um correction pair pulled stage 1's pole from 4.6 to 3.6 GHz, so it is 16 um at
  L = 0.3 um with one shared drain on each output.
* **Loop gain lost with the smaller correction current.** The DC loop gain fell to 9.8. A gain pair
  of 40 um at L = 1 um (gm/Id 25) with 42 kOhm loads gives 10.8, and the loop gain is 18.6 at tt.
* **Gain stage noise at the data rate.** The gain pair's output reached the correction pair
  unfiltered and added 0.22 uA a device. A 0.63 pF MIM across the gain stage's outputs puts a pole near
  3 MHz, well above the loop's 0.2 MHz unity gain.
* **Latch interface.** A CDR latch puts its clock switch and a current-source tail under the input
  pair, so it needs about 0.83 V of input common mode at ss_hot. With 910 Ohm in stage 3 the output
  sat at 0.69 V there and the latch's tail fell 50 % (0.25 mA). Stage 3 is 640 Ohm. Its output rests at
  VDD - 0.26 V (0.94 V at tt) and swings 0.5 V a side when limited, and the latch keeps its tail within
  30 % of 0.5 mA (``latch_tail``). The bench latch is the CDR's own: a 10:1 mirror from a 50 uA
  reference, 80 um at L = 0.5 um, so it holds its current down to 0.12 V. Stage 3 lost 3.6 dB of gain
  at 560 Ohm and 2.4 dB at 640 Ohm, and the limiter's bandwidth rose from 1.69 to 2.0 GHz.
* **Stages 2 and 3 widened into the spare bandwidth.** At 30 um the pairs run gm/Id 11.9 against
  10.6, which gave 1.8 dB at tt and still 1.83 GHz at ss_hot (``codes``). Stage 1 stayed at 20 um
  at first because it loads the equalizer's output.
* **Stage 1 at 30 um.** Like stages 2 and 3, stage 1 now runs gm/Id 11.8 at ss_hot. ``ac`` gave 75.5 to
  76.5 dBOhm and 1.776 to 1.721 GHz at ss_hot, and 74.3 to 75.2 dBOhm and 2.083 to 2.015 GHz at
  ff_hot. From here the bandwidth at ss_hot binds every other change to the limiter.

Budget before the tail increase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We measured the limiter with stage 1 at 30 um by ``limiter_stage`` at ss_hot and ff_hot before any
tail was changed. Gains are at 10 MHz, poles are each stage's -3 dB point in the channel, and the
margins are Vds - Vdsat of the three tails.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
     - ff_hot
   * - gm/Id, stages 1, 2, 3
     - 11.8, 11.8, 11.4
     - 10.1, 10.1, 9.8
   * - stage gains (dB)
     - 5.93, 7.25, 7.79
     - 6.41, 7.64, 8.16
   * - stage poles (GHz)
     - 3.15, 2.70, 4.36
     - 3.65, 3.15, 5.36
   * - limiter gain (dB), bandwidth (GHz)
     - 20.97, 1.444
     - 22.21, 1.663
   * - tail margins (mV)
     - 126, 116, 105
     - 361, 334, 321
   * - latch tail (mA)
     - 0.367
     - 0.533

The crossed corner ss, 85 C, 1.08 V with passives at bcs left 81 mV on the stage 3 tail
(``limiter_stage`` at ss_hot_rc_bcs of ``corners/crossed.toml``). More current in stages 1 and 2 with
the same loads lowers their outputs, so the tails of stages 2 and 3 lose about the extra drop, 25 to
30 mV, and 13 % more current should leave the crossed corner just above the 50 mV rule.

* **Tails of stages 1 and 2 at 316 um.** Each tail has 79 fingers of 4 um against 70, so it carries
  0.79 mA from the same 20 uA reference (12.9 % more) into the same loads. ``limiter_stage`` gave:

  - ss_hot: stage gains 6.52, 7.78 and 7.73 dB, limiter 22.04 dB (+1.07 dB) at 1.440 GHz, smallest
    tail margin 105 to 86 mV, latch tail 0.371 mA.
  - ff_hot: limiter 23.32 dB (+1.11 dB) at 1.657 GHz, smallest tail margin 321 to 296 mV.
  - ss_hot_rc_bcs: smallest tail margin 81 to 62.5 mV, now on the tails of stages 2 and 3 together.

  ``ac`` went from 76.50 to 77.57 dBOhm at ss_hot with the bandwidth at 1.721 to 1.714 GHz, and from
  75.20 to 76.31 dBOhm at ff_hot (2.015 to 2.005 GHz). The ``eye`` at ss_hot opened 284 mV with
  72.0 ps of jitter (69.6 ps in the last whole run). Note that the channel's bandwidth at ss_hot is
  below the 1.8 GHz kept free for the limiter's extraction. The tails cost 7 MHz, stage 1 at 30 um
  cost 55 MHz, and the channel gave 1.776 GHz before either.

Offset loop budget
~~~~~~~~~~~~~~~~~~

With the tails above and the single gain stage, ``loop`` gave the DC loop gains below. Before the
tails, ``offset`` at ff_hot gave a sigma of 1.67 uA (3 sigma range -5.06 to 4.93 uA). The gain pair's own
offset refers to about 0.17 uA, so the limiter's input offset over 1 + LG sets the residual, and
the loop gain must rise about three times.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - DC loop gain
     - 16.2
     - 11.7
     - 19.7
     - 13.4
     - 25.2
   * - phase margin (deg)
     - 91.2
     - 93.2
     - 90.6
     - 91.8
     - 88.5
   * - low corner (kHz)
     - 265
     - 198
     - 190
     - 396
     - 351

* **Second gain stage.** A second resistor-loaded pair sits between the first gain stage and the
  correction pair, with the filter's MIM tripled (two halves of 52 x 78 um) so that the unity gain
  and the channel's low corner stay where they were. Its gate sits at the first stage's output,
  VDD - 0.42 V, so the pair must stay in weak inversion to leave its tail any room at ss_hot, and its
  gain of about 3 then needs only 0.17 to 0.21 V of drop. The correction pair's gates rise with it.
  A first cut with a 20 um pair and 12 kOhm loads gave a loop gain of 34.9 at ff_hot and left the
  correction pair's drains 44 mV above saturation there, and an 8 um pair with 18 kOhm gave 38.4 and
  105 mV (``loop`` at ff_hot). Neither was kept.
* **Gain stage noise entered the band again.** With the 8 um second stage, ``noise`` at ff_hot rose
  from 0.916 to 0.930 uA. The noise summary by device (a scratch copy of ``noise`` at ff_hot with one
  point a summary, not kept) showed each first gain pair device at 0.109 uA against 0.051 uA, because
  the second stage multiplies that pair's noise and its 3 MHz pole leaves the band from 1 MHz open.
  The second pair and its loads added 0.040 and 0.026 uA a device. The first stage now runs 40 uA
  into 21 kOhm with an 80 um pair, which halves its thermal noise power at the same gain and density,
  and 2.5 pF across its outputs puts its pole at 2.2 MHz (tt). The second stage is a 20 um pair with
  17 kOhm loads and 1.4 pF across its outputs (pole 3.6 MHz). ``noise`` at ff_hot is 0.919 uA.
* **Correction pair nearer saturation.** The second stage's output lifts the correction pair's
  source by about 0.3 V, so its drains keep 99 mV above saturation at ff_hot and its output
  conductance takes 0.1 dB from stage 1 (``limiter_stage`` at ss_hot, 6.52 to 6.41 dB, and ``ac`` at
  ff_hot, 76.31 to 76.20 dBOhm). A scratch copy with the correction pair at L = 0.5 um won back
  0.08 dB, but the loop gain at ff_hot fell from 47.3 to 41.4, and it was not kept.
* **Model fit of stage 1.** The channel model fitted the offset loop in stage 1 as a first-order
  shelf. With the gain stages' two poles the loop's response peaks about 1 dB near 1 MHz, and the
  stage 1 fit missed by 0.88 dB in ``model`` at tt and by 1.94 dB at ff_cold (a refit of the block
  responses that ``model`` at ff_cold wrote), against a limit of 1.0 dB. Stage 1 now carries the
  loop as a two-pole closed loop (``two_pole_loop`` in ``rxmodel/blocks.py``, a return ratio with the
  filter's pole and one pole for both gain stages). It fits within 0.18 dB at tt and 0.35 dB at
  ff_cold, and its loop gain matches ``loop`` (59.2 against 58.9 at tt, 109.2 against 108.4 at
  ff_cold). ``model`` at tt then gave 2.43 % of agreement with a worst fit of 0.50 dB (equalizer at
  code 6), and at ff_cold 2.06 % and 0.48 dB (TIA).
* **Sign fault with more loop gain.** ``tests/faults/offset_loop_sign.patch`` still swaps the first
  gain pair's gates. On a patched copy, ``loop`` at ss_hot finds the channel latched (loop gain 0.098,
  no unity crossing), and at tt, ss_cold, ff_hot and ff_cold the margin reads -98 to -106 degrees.
  ``offset_loop_margin`` fails at every corner.

The gain stages by corner, from ``loop``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - gain of the first and second stage
     - 7.24, 3.39
     - 6.25, 2.93
     - 8.26, 3.71
     - 6.59, 3.16
     - 8.83, 4.06
   * - their poles (MHz)
     - 2.20, 3.60
     - 1.84, 2.94
     - 1.71, 2.97
     - 2.83, 4.42
     - 2.19, 3.68
   * - DC loop gain
     - 58.9
     - 37.3
     - 78.5
     - 47.3
     - 108.4
   * - phase margin (deg)
     - 82.1
     - 85.8
     - 81.4
     - 81.7
     - 74.0
   * - low corner (kHz)
     - 261
     - 185
     - 199
     - 377
     - 378
   * - least Vds - Vdsat of both gain pairs and tails (mV)
     - 178
     - 108
     - 237
     - 87
     - 257
   * - correction pair Vds - Vdsat (mV)
     - 205
     - 196
     - 321
     - 99
     - 222

The least margin is the first gain pair at ff_hot, as before the change. At the crossed corner
ss_hot_rc_bcs the loop gain is 31.5 with 85.2 degrees and a corner of 327 kHz.

Limiter and loop at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both changes, before the limiter's tails were made to follow the supply and before the TIA and
equalizer changes of the third round, ``limiter_stage``, ``offset`` (30 fixed-seed mismatch samples,
mean plus and minus 3 sigma) and ``ac`` gave the figures below. The final figures are in the README's
results table. ``limiter_stage`` at ss_hot_rc_bcs gives 59.6 mV of tail
margin.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - stage gains (dB)
     - 6.70, 8.05, 8.02
     - 6.41, 7.77, 7.73
     - 6.51, 7.93, 7.89
     - 6.81, 8.18, 8.14
     - 7.12, 8.48, 8.44
   * - stage poles (GHz)
     - 3.33, 2.86, 4.69
     - 3.15, 2.73, 4.34
     - 2.93, 2.53, 4.10
     - 3.73, 3.19, 5.32
     - 3.41, 2.91, 5.00
   * - limiter gain (dB), bandwidth (GHz)
     - 22.77, 1.534
     - 21.91, 1.453
     - 22.32, 1.365
     - 23.13, 1.694
     - 24.04, 1.572
   * - limiter headroom (mV)
     - 221
     - 83
     - 150
     - 294
     - 366
   * - latch tail (mA)
     - 0.479
     - 0.371
     - 0.398
     - 0.534
     - 0.525
   * - offset, 3 sigma range (uA)
     - -1.05 to 0.99
     - -1.42 to 1.36
     - -0.66 to 0.62
     - -1.62 to 1.53
     - -0.69 to 0.64

``ac`` gives 77.47 dBOhm and 1.716 GHz at ss_hot, and 76.20 dBOhm and 2.009 GHz at ff_hot. ``noise``
at ff_hot is 0.919 uA, and the ``eye`` at ss_hot opens 281 mV with 72.0 ps of jitter. At tt, ss_cold
and ff_cold ``ac`` gives 77.65, 79.02 and 78.79 dBOhm at 1.897, 1.774 and 2.161 GHz, and ``noise``
is 0.63 to 0.81 uA at the corners other than ff_hot.

Benches and tools
-----------------

* **Co-simulated logic ran only once.** A separate ``op`` before ``tran`` used up the Icarus run, and
  the transient saw a logic block with no ports. The eye and selftest benches let the transient take
  its own operating point.
* **Control-section parameters.** Deck parameters such as ``{vdd}`` and ``default_code`` are not visible
  inside ``.control``. The benches take the supply from ``v(vdd)``, and ``nic`` reads the default code
  from a source set to it. A one-point ``ac`` result is a scalar and cannot be indexed, and the
  operating-point vectors are gone after an ``ac``, so ``offset`` carries them in a string variable.
* **Start-up window.** A window of 16 to 24 uA on the operating-point current failed the healthy bias at
  ss_cold (12.8 uA) and ff_hot (30.6 uA), which is the constant-gm spread. The window is 10 to 40 uA, which
  still rejects a core stuck near zero.
* **The eye bench never reset the logic.** RST_N was high from t = 0, and a pin held low from t = 0
  gives Icarus no edge either, so the sequencer stayed unknown and the code pins read 000. Every bench
  that runs the logic now drives RST_N high, low and high again in its first nanoseconds, and prints
  the code that the equalizer's buffered pins receive. ``eye_code`` fails when that code differs from
  the default.
* **ngspice reads ``>`` in ``let`` as a redirect.** Comparisons in control sections use ``gt``.
* **Standard cells included twice.** signoff supplies ``sg13g2_buf_1`` from the kit, and a second
  include only produced a redefinition warning, so it was dropped.

* **The selftest read the code on the strobe's own edge.** The code steps on the edge that raises
  STROBE, so the code read at that instant was decided by the buffers' lag. ``selftest`` now reads it
  one TCK before the strobe.

* **Icarus 13 and the logic bench.** ``$isunknown`` of a concatenation of array words always returned
  1, so the reset test checks each output bit on its own. ``before`` is a reserved word there, and
  unpacked array parameters are not supported.
* **Sequencer routing took over two minutes.** The platform's tracks miss the cells' grid. Tracks of
  0.48 by 0.42 um and a layer adjustment of 0.3 (``flow/tracks.tcl``, ``flow/fastroute.tcl``) cut
  routing from about 130 to 53 s.
* **Sign-off stopped on the out_of_reach entries.** The locked transimpedance row lists its attempts
  as four sentences, and signoff 1.6c reads each entry of ``out_of_reach`` as the path of a record file.
  The first sentence is longer than a file name may be, so the spec check of
  ``signoff/schooner_rx.toml`` stops with OSError 36 once every bench has run (1739 s), judges no row,
  and every fault then fails for want of a clean run. A stand-in configuration ran the same benches
  against a copy of the limits without ``out_of_reach`` until the locked row named its three records,
  ``doc/attempts/transimpedance_*_round.rst``. The channel now runs once, in its own configuration.
* **Eye runs near their time limit.** In a whole ``signoff run`` under a full load the ss_hot eye took
  899 s against its 15-minute limit, and the model's benches started 12 minutes into the run behind
  the shorter ones. The eye and model benches now come first in the configuration, with 30 minutes
  each.
* **Noise band ended at 1.82 GHz.** ``noise`` swept 50 points a decade from 1 MHz and read ngspice's
  ``inoise_total``, whose last point is 1.82 GHz. The bench now sweeps to 2 GHz and writes the
  densities, and ``rxmodel.noise`` integrates the power density as power-law pieces from 1 MHz to
  exactly 1.9 GHz (``tests/test_noise_band.py``). ff_hot read 0.881 uA before and 0.898 uA after, on
  the same circuit.

Channel model
-------------

The model (``rxmodel/channel.py``) is fitted at each corner to three block benches in the loaded
channel (``benches/model/``): the response at every node from IN to the limiter output at all eight
codes, a 20 MHz triangle of 160 uApp that traces each limiter stage's static curve with the offset
loop's correction held, and the input-referred ``.noise`` density up to 20 GHz. The failed fits below
were scratch fits of the tt block benches, and the scripts are not kept.

* **First fits missed by 1 to 2.7 dB.** Plain poles could not follow the equalizer, whose NIC output
  and source node each give a complex pair, or the TIA, whose cascode and fold add a pair and a zero.
  The equalizer is a zero, two pairs and a second zero, the TIA a coupling high-pass, two pairs and a
  zero, and each limiter stage a pole, a pair and a zero (stage 1 also the loop's shelf). The worst
  fit at each corner is now 0.38 to 0.64 dB from 1 MHz to 5 GHz (``model`` in the whole run), and the
  bench fails above 1 dB.
* **TIA fitted at code 0 for a code-5 eye.** The equalizer's input loads the TIA differently at each
  code, and the code-0 fit was 1.4 dB high at 2 GHz against code 5. The input, TIA and stages are now
  fitted at the default code, and each code's equalizer block is fitted from that code's TIA output,
  so it carries its own loading of the TIA.
* **Curve gain taken from five bins.** The slope of the stage curve over +-1 mV read 0.4 dB above the
  AC gain. The curve is now read about the operating point that starts the sweep, and its gain is the
  slope over the middle tenth.
* **Noise run started 6 V off.** The model settled at its first input sample, which in a noisy run
  included a noise sample of up to 1 mA, so the coupling high-pass carried a step for microseconds and
  the output noise read 190 mV. The model now settles at the mean photocurrent.
* **Model block benches assumed their pins.** The first ``curves`` and ``noise`` decks printed neither
  the code nor the supply that the channel received, and no deck printed its light. Each block bench
  now prints the code at the equalizer's buffered pins, the supply and the photocurrent from the run,
  and the model fails when any differs from what was meant.
* **A figure named code_error read as an ngspice error.** The bench's failure search now skips the
  lines that print figures and the title line, and ``tests/cases`` holds a deck of each kind.
* **Gmin stepping read as a failure.** At ff_cold the operating point after each code change starts
  with a singular-matrix warning at a node of the bias start-up, and gmin stepping then converges.
  Only errors, unknown subcircuits and a too-small timestep fail a block bench now.
* **Fault that moves the model.** With ``tia_load_bend`` applied, ``model_long`` at tt fits the TIA's
  pole at 0.48 GHz against 0.86 GHz, and the PRBS7 eye grows from 238 to 329 mV while the channel's
  bandwidth falls to 1.16 GHz (``ac`` on a copy with the same patch). The fault raises the gain, so only the bandwidth row can catch
  it.

Budget of the first channel
---------------------------

Before any block was changed for the corners, each block was measured in the channel at tt, ss_hot and
ss_cold with the block benches (``tia_op``, ``eqboost``, ``limiter_stage``, ``nic``, ``ac``) and with
ngspice's noise summary by device, from a scratch copy of ``noise`` with one point a summary run through
``signoff sim`` (not kept in the tree). The circuit was the first
channel at default code 5 with the constant-gm reference. Gains are at 100 MHz, and the block
bandwidths are the -3 dB points of each block's own transfer function in the channel.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - tt
     - ss_hot
     - ss_cold
   * - TIA
     - transimpedance to the coupled output (dBOhm)
     - 61.4
     - 62.1
     - 62.4
   * - TIA
     - IN node G/C at 1 GHz (GHz), IN capacitance (fF)
     - 2.07, 721
     - 1.81, 735
     - 2.06, 687
   * - TIA
     - drain pole (GHz), drain capacitance (fF)
     - 0.90, 112
     - 0.82, 113
     - 0.84, 109
   * - TIA
     - input noise of the TIA alone (uA rms)
     - 0.84
     - 0.88
     - 0.71
   * - equalizer
     - DC gain (dB), boost span (dB), code 5 zero (GHz)
     - -5.6, 9.7, 0.35
     - -5.4, 9.7, 0.30
     - -6.1, 9.7, 0.29
   * - equalizer
     - NIC cancellation at 1 GHz (%)
     - 36
     - 38
     - 34
   * - limiter
     - stage gains (dB)
     - 4.6, 6.7, 9.8
     - 4.4, 6.6, 9.7
     - 3.0, 5.2, 8.7
   * - limiter
     - stage poles (GHz), whole limiter bandwidth (GHz)
     - 4.6, 3.6, 3.7, 1.57
     - 4.3, 3.5, 3.5, 1.50
     - 4.3, 3.5, 3.2, 1.45
   * - channel
     - transimpedance (dBOhm), bandwidth (GHz), peaking (dB)
     - 76.9, 1.88, 3.3
     - 77.5, 1.71, 3.5
     - 73.2, 1.73, 3.8
   * - channel
     - input noise (uA rms)
     - 1.02
     - 1.06
     - 0.89

Noise power at tt (1.02 uA) splits into the two TIA halves 68 % (each half: bleed pMOS 0.35, sink
0.31, bleed resistor 0.23, load 0.20, CG 0.18 and cascode 0.12 uA), the equalizer 15 % (loads,
tails, NIC resistor, pair), the offset loop's gain pair 9 % (0.22 uA a device, unfiltered into the
correction pair) and the limiter's first pair 2 %. ff_hot is 1.19 uA with the same order.

What the rows need at the worst corner, with the margins that extraction and mismatch will take:

* **Transimpedance, 81.5 dBOhm.** The TIA gives 61 to 62 dBOhm and the equalizer loses 5.5 to 6 dB at
  DC, so the limiter would have to give 25 dB. A limiter stage loaded by its twin gives 10 to 12 GHz of
  gain-bandwidth at L = 0.13 um. At the 0.23 V drop that the next stage's input allows, gm/Id of 10.5
  gives 6.7 dB a stage, and 8.3 dB would need gm/Id near 14, where the stage poles fall to 2.5 to 3 GHz.
* **Bandwidth, 1.8 GHz.** The IN node carries 721 fF (0.4 pF of photodiode and pad, 0.3 pF of CG,
  sink and wiring), so its pole stays near 2 GHz. The limiter alone reaches 1.5 to 1.6 GHz. The
  channel reaches 1.7 GHz at ss_hot only with 3.5 dB of peaking from a code 5 zero well below the TIA
  load pole.
* **Gain-bandwidth of the TIA and equalizer.** Together they can give at most
  0.85 gm RD / (2 pi C_drain), which is 64.9 dBOhm at 2 GHz with gm RD = 2.9 and 112 fF. At DC they
  give 55.9 dBOhm, because the boost span of 8 dB needs a degeneration ratio near 5 and the default
  zero sits below the load pole.
* **Noise, 0.81 uA.** The TIA halves must come down from 0.84 to about 0.65 uA, the offset loop must
  be filtered out, and the equalizer must stay near 0.35 uA.
* **Eye, 290 mV.** A linear channel at 40 uApp gives 0.4 V peak to peak per 10 kOhm, so the eye
  needs about 78 dBOhm at the data rate with little inter-symbol interference, or a limiter that
  limits.
* **Offset, 1.7 uA at 3 sigma.** The residual is the uncorrected output offset over 1 + LG plus the
  gain stage's own offset, referred through the transimpedance of the same corner.

The shortfall is gain-bandwidth, not gain alone. With the latch interface settled (limiter stage 3
at VDD - 0.26 V, below), the chain gives about 75 to 76 dBOhm at 1.8 GHz at ss_hot for any TIA load
(copies of the TIA with loads of 1.63 to 3.3 kOhm, each run through the ``codes`` bench at codes
2 to 7 with ``signoff sim``), which is 5 to 6 dB short of 81.5 dBOhm.

Attempts on the transimpedance row
----------------------------------

Three rounds of recorded attempts took the channel from 69.3 dBOhm at tt to 77.3 dBOhm at ss_hot, and the
row is out of reach for the specified blocks at 1.08 V. Each round has its own record, and the locked row
names all three:

* ``doc/attempts/transimpedance_first_round.rst``: bleeds in the limiter, equalizer gain, the rebalanced
  chain.
* ``doc/attempts/transimpedance_second_round.rst``: the flatter reference, stage 1 freed from the loop's
  current, the TIA load against code, with the eye, noise and offset of that round.
* ``doc/attempts/transimpedance_third_round.rst``: the levers that closed the eye, offset and noise at
  every corner, and the budget of the final channel by block.

Crossed corners
---------------

Each block's shortest bench runs at six crossed corners through ``corners/crossed.toml`` (the channel's
own configuration and rows at other corners, outside CI), by ``make crossed`` or by ``signoff sim`` one
bench at a time. The passives are typical at sf and fs. The figures below are from ``signoff sim`` of
``ac``, ``tia_op``, ``nic``, ``limiter_stage``, ``loop``, ``cmloop``, ``bias_loop`` and
``startup`` at each crossed corner on commit 8d699da, with the equalizer extracted, and the injector's
tone from ``make crossed`` on commit 227934c, whose TIA, injector and bias outputs for them are the
same.
``tia_headroom`` runs at 1.08 and 1.32 V at every corner, so its column gives the smaller of the two.

.. list-table::
   :header-rows: 1

   * - corner
     - transimpedance (dBOhm), bandwidth (GHz)
     - TIA, equalizer, limiter headroom (mV)
     - NIC cancellation (%), least net capacitance (fF)
     - latch tail (mA), injector (uApp)
   * - ss, -40 C, 1.32 V, passives wcs
     - 85.6, 1.96
     - 71, 276, 252
     - 65.2, 20.1
     - 0.467, 36.3
   * - ff, 85 C, 1.08 V, passives bcs
     - 76.4, 1.95
     - 64, 136, 62
     - **48.1**, 103.6
     - 0.423, 43.9
   * - ss, 85 C, 1.08 V, passives bcs
     - 74.0, 1.98
     - 63, 54, 64
     - 50.4, 89.0
     - 0.371, 43.8
   * - ff, 85 C, 1.32 V, passives wcs
     - 84.0, 1.86
     - 60, 321, 162
     - 56.9, 52.5
     - 0.503, 35.9
   * - sf, 85 C, 1.08 V
     - 76.3, 1.86
     - 64, 90, 70
     - 52.9, 72.7
     - 0.381, 39.3
   * - fs, 85 C, 1.08 V
     - 77.7, 1.87
     - 66, 129, 68
     - 51.8, 79.9
     - 0.406, 39.2

* The offset loop (72.6 to 85.2 degrees, low corner 247 to 367 kHz), the TIA's common-mode loop (91 to
  104 degrees), the bias loop (68 to 77 degrees) and start-up (ratio 0.989 to 0.996) hold at every
  crossed corner, and the NIC has no right-half-plane pole at any code.
* The NIC cancels 48.1 % at ff, 85 C and 1.08 V with the passives at bcs, below the 50 % of
  ``nic_cancellation``. The NIC pair is 52 um for its tail's headroom at the slow corner, and its own
  capacitance counts in the node. The case is listed in ``signoff/pending``.
* The first gain pair of the offset loop keeps 63 mV above saturation at ff, 85 C and 1.08 V (``loop``
  prints it), where the low ff threshold lifts its source.
* The transimpedance misses at the four crossed corners at 1.08 V (74.0 to 77.7 dBOhm), and meets 80 at
  both crossed corners at 1.32 V.
* ff, 85 C and 1.08 V with the passives at bcs runs in CI as ``ff_hot_low`` of
  ``signoff/low_supply.toml`` (next section). At ss, 85 C and 1.08 V with the passives at bcs the PRBS7
  eye opens 193.6 mV (``signoff sim corners/crossed.toml eye`` on commit 8d699da), against 250 mV.
  There the TIA's rppd load is about 18 % low (1.7 dB at the TIA's output against ss_hot), and the
  limiter's tails (64 mV) and the latch tail (0.371 mA) leave no room for more limiter current. The
  case is listed in ``signoff/pending``. Only gain that needs no headroom at ss is left, such as a
  longer TIA load, which costs about 8 MHz at ss_hot for each 1 % (``ac``), so the 2.2 dB needed
  would take ss_hot below 1.7 GHz.

Channel at 1.08 V and 85 C
--------------------------

The locked corners pair slow transistors with the passives at wcs at 1.08 V, and fast transistors
with the passives at bcs at 1.32 V. ``signoff/low_supply.toml`` runs ``eye``, ``ac`` and ``noise`` at
two crossings between them, typical transistors and passives at 1.08 V and 85 C (``tt_hot_low``) and
fast transistors with the passives at bcs at 1.08 V and 85 C (``ff_hot_low``). The first runs there
gave a 227.0 mV eye at ``tt_hot_low`` and 0.932 uA of noise at ``ff_hot_low``.

Budget before the change
~~~~~~~~~~~~~~~~~~~~~~~~

Gains are at 100 MHz and code 5, printed by ``ac`` for each stage, with the eye from ``eye`` and the
noise from ``noise``, all by ``signoff sim`` on the circuit of commit fa0e6fb.

.. list-table::
   :header-rows: 1

   * - corner
     - TIA (dBOhm)
     - equalizer (dB)
     - limiter (dB)
     - channel (dBOhm)
     - bandwidth (GHz)
     - eye (mV)
     - noise (uA)
   * - tt
     - 61.82
     - -7.04
     - 23.96
     - 78.74
     - 1.962
     - 326.3
     - 0.750
   * - ss_hot
     - 62.49
     - -7.04
     - 21.87
     - 77.32
     - 1.789
     - 273.5
     - 0.801
   * - ss_cold
     - 62.90
     - -6.25
     - 22.88
     - 79.52
     - 1.852
     - 344.8
     - 0.619
   * - ff_hot
     - 60.55
     - -7.65
     - 24.65
     - 77.54
     - 2.078
     - 288.3
     - 0.898
   * - ff_cold
     - 61.21
     - -6.60
     - 26.59
     - 81.21
     - 2.222
     - 425.5
     - 0.667
   * - tt_hot_low
     - 61.38
     - -7.49
     - 21.63
     - 75.52
     - 1.867
     - **227.0**
     - 0.862
   * - ff_hot_low
     - 60.18
     - -7.67
     - 22.11
     - 74.62
     - 1.967
     - 206.8
     - **0.932**

* The TIA gives its rppd load times the share of the signal current that reaches it, 0.62 to 0.69.
  The reference holds I x R_rppd flat, not R, so the TIA sits 1.1 dB below ss_hot at ``tt_hot_low``
  and 2.3 dB below at ``ff_hot_low``.
* The limiter's supply branch, a plain rppd from VDD into its mirror, raised the tails only with the
  supply, which held ff_hot near ss_hot. At 1.08 V the limiter gave 21.6 to 22.1 dB at every process.
* The eye runs at 0.95 of 40 uA times the 100 MHz transimpedance, so 250 mV needs 76.4 dBOhm at
  ``tt_hot_low``.
* Headroom sets what each stage can take. ``limiter_stage`` gave the least tail margin as 84 mV
  (ss_hot), 96 mV (``tt_hot_low``) and 108 mV (``ff_hot_low``), with the latch tail at 0.370 mA at
  ss_hot. ``nic`` gave the NIC tail 81 mV at ss_hot. At the crossed corner of ss transistors, 85 C and
  1.08 V with the passives at bcs, the limiter's tails kept 64 mV, the latch tail 0.371 mA and the NIC
  tail 54 mV.

The noise at ``ff_hot_low``, by block and device, is ngspice's noise summary from a scratch copy of
``noise`` with one point a summary (integrated to the sweep's last point, 1.82 GHz, 0.915 uA against
0.932 uA to exactly 1.9 GHz).

.. list-table::
   :header-rows: 1

   * - block
     - uA rms
     - largest devices (uA rms)
   * - TIA
     - 0.658
     - bleed pMOS 0.343, sink 0.330, bleed resistor 0.263, load 0.240, CG 0.190, cascode 0.165
   * - equalizer
     - 0.565
     - loads 0.235 and 0.230, pair tails 0.254 and NIC tails 0.208 together, Rn 0.175, Rs 0.118
   * - limiter
     - 0.259
     - stage 1 pair 0.136 a side, stage 1 loads 0.088 a side
   * - offset loop
     - 0.132
     - gain pair 0.061 a side, correction pair 0.057 a side

* The TIA's share is the thermal noise of its rppd, which is highest at bcs and 85 C. Each of those
  resistors already takes the headroom that 1.08 V leaves: the bleed keeps 64 mV at ff, 85 C and
  1.08 V, the least figure of ``tia_headroom``, and the CG 58 mV at ss_hot.
* With the TIA as it is, 0.9 uA leaves the equalizer, the limiter and the offset loop 0.35 against
  their 0.40 uA squared in the summary's band, about 13 % less noise power.
* The equalizer's share is referred through the TIA's gain, and above the TIA's drain pole through
  its drain capacitance, so a longer TIA load lowers it less than it raises the gain.

The change
~~~~~~~~~~

The limiter's supply branch is now 17.5 kOhm of rppd and a 2/1 um nMOS diode into the mirror, so it
carries VDD - 2 Vgs over the resistor, about 11 uA at ss_hot. Its current follows the thresholds
several times as strongly as the plain resistor's did. The tails rise where low thresholds leave
headroom, at tt and ff when hot and at 1.32 V, and hold at ss with the passives at either end. Every
other block is unchanged. The figures below are from ``signoff sim`` on commit 8d699da.

.. list-table::
   :header-rows: 1

   * - corner
     - limiter (dB)
     - channel (dBOhm)
     - bandwidth (GHz)
     - eye (mV)
     - noise (uA)
     - limiter tails (mA), least margin (mV)
     - latch tail (mA)
   * - tt
     - 25.86
     - 80.64
     - 1.943
     - 403.3
     - 0.746
     - 2.95, 154
     - 0.462
   * - ss_hot
     - 22.30
     - 77.76
     - 1.785
     - 287.5
     - 0.799
     - 2.22, 75
     - 0.365
   * - ss_cold
     - 22.22
     - 78.87
     - 1.858
     - 320.7
     - 0.620
     - 1.68, 151
     - 0.398
   * - ff_hot
     - 27.46
     - 80.36
     - 2.052
     - 397.8
     - 0.890
     - 4.47, 158
     - 0.509
   * - ff_cold
     - 29.87
     - 84.48
     - 2.183
     - 613.2
     - 0.663
     - 3.91, 224
     - 0.498
   * - tt_hot_low
     - 22.85
     - 76.74
     - 1.857
     - 261.2
     - 0.858
     - 2.76, 69
     - 0.394
   * - ff_hot_low
     - 23.91
     - 76.43
     - 1.951
     - 254.1
     - **0.926**
     - 3.40, 62
     - 0.423

* The TIA and the equalizer give the same gains as before at every corner.
* The eye is met at both crossings. The eye at ``ff_hot_low`` has 1.6 % of margin and the one at
  ``tt_hot_low`` 4.5 %.
* At ss, 85 C and 1.08 V with the passives at bcs the tails keep 64 mV and the latch tail 0.371 mA,
  as before, and the eye there stays at 193.6 mV (``signoff/pending``).
* The NIC cancels 50.06 % at ff_hot against 50.73 % before, because stage 1's higher gain adds
  Miller capacitance to the equalizer's output. The offset loop keeps 65.2 degrees at ff_cold against
  70.4 degrees, and its low corner there is 491 kHz.
* The noise at ``ff_hot_low`` still misses, after the three attempts below.

Failures and fixes
~~~~~~~~~~~~~~~~~~

* **Supply branch in rhigh starved ss with the passives at bcs.** An rhigh branch (55 kOhm), with the
  equalizer's bias output 7 % above the others, gave 76.8 dBOhm at both crossings and kept ss_hot,
  because rhigh is 25 % low at bcs and 13 % low at 85 C. At ss, 85 C and 1.08 V with the passives at
  bcs, though, the limiter's tails kept 24 mV, the latch tail fell to 0.346 mA and the NIC tail to
  36 mV (``make crossed`` on commit 227934c), because rhigh follows the passives and not the
  thresholds. The branch now takes a Vgs off the supply, and the equalizer's bias is back to the
  others' weighting.
* **Noise at ff_hot_low, not fixed.** Each attempt was a scratch copy of the circuits run through
  ``noise`` at ``ff_hot_low`` and ``ac``, ``nic`` and ``limiter_stage`` at the locked corners.

  1. The TIA load 10 % and 20 % longer gave 0.918 and 0.908 uA, but 1.713 and 1.640 GHz at ss_hot.
  2. The equalizer's bias 10 %, 15 % and 20 % higher gave 0.927, 0.925 and 0.922 uA. At 10 % the
     NIC tail kept 57 mV at ss_hot, and at 15 % it kept 44 mV even with the equalizer's input common
     mode raised by 20 mV.
  3. The limiter's plain supply branch 25 % and 50 % shorter gave 0.927 and 0.920 uA. At 25 % the
     tails kept 56 mV and the latch tail 0.353 mA at ss_hot.

  The three together (load 10 % longer, equalizer bias 10 % higher, branch 14 % shorter) gave
  0.911 uA with 1.738 GHz at ss_hot, and the rhigh branch and 7 % more equalizer bias with a 5 %
  longer load gave 0.915 uA with 1.770 GHz. None was kept. The change above gives 0.926 uA, and the
  row stands in ``signoff/pending``. Meeting it needs about 13 % less noise power from the equalizer, the limiter
  and the offset loop, or a quieter TIA at the same headroom.
* **NIC operating point lost at ff_hot.** With the equalizer's bias 15 % higher, and with the rhigh
  branch of 17 um beside 7 % more equalizer bias, ``nic`` at ff_hot lost its operating point after
  the bench's first ``reset`` (gmin and source stepping failed, with a singular matrix at nodes of
  the bias cell's resistor chains), though the first operating point of the same run converged. The
  circuit as kept converges at every corner. The cause was not found.

Adaptive boost loop
-------------------

The loop balances the power in a high band (above about 1 GHz) and a low band (below about 0.1 GHz)
at the limiter input against a fully limited copy of the limiter output. A three-stage preamplifier
(``adapt_preamp``) takes the limiter input to one ``power_detector``, a six-stage
``reference_limiter`` whose last tail is a 10-bit current DAC takes OUTP/OUTN to a matched detector,
and ``adapt_comparator`` weighs one band of each against the other on TCK. The logic in
``rtl/rx_ctrl.sv`` first checks that there is light, then sets the copy's swing until the low bands
balance, then steps the boost code toward high-band balance, rebalancing the swing after every step.

Loads before the circuit
~~~~~~~~~~~~~~~~~~~~~~~~

Before any block was designed, ``ac`` at ss_hot ran with 5 fF a side added on the limiter input and
3 fF a side on OUTP/OUTN as plain capacitors (a scratch copy of the ``ac`` deck, ``signoff sim`` at
ss_hot). The bandwidth went from 1.802 to 1.784 GHz, at 77.32 dBOhm. With the drawn blocks in
``rx_analog`` the same bench gives 1.789 GHz (``signoff sim signoff/schooner_rx.toml ac --corner
ss_hot``): the preamp puts 4.7 fF a side on the limiter input and the copy 2.5 to 2.9 fF a side on
OUTP/OUTN, wires included. That leaves 0.089 GHz for the limiter's extraction.

The bias cell has five more 20 uA outputs for the loop's blocks. They lower the margin of its Vbe loop
from 77 to 87 degrees to 67 to 77 degrees, and its start-up ratio from 0.9996 to 1.0000 to 0.984 to
0.998, both still within their rows (whole run).

Resolution and the offset limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One code step moves the input's high-band power by the change of the equalizer's gain near
1.25 GHz. ``eqboost`` prints every code's boost at 1.25 GHz over DC (``signoff sim`` at each corner,
dB):

.. list-table::
   :header-rows: 1

   * - corner
     - steps 0-1 .. 6-7
     - 4-5
     - 5-6
   * - tt
     - 2.53, 1.89, 1.32, 1.06, 0.74, 0.57, 0.44
     - 0.74
     - 0.57
   * - ss_hot
     - 2.76, 1.86, 1.22, 0.94, 0.64, 0.49, 0.37
     - 0.64
     - 0.49
   * - ss_cold
     - 2.79, 1.92, 1.27, 0.98, 0.67, 0.51, 0.38
     - 0.67
     - 0.51
   * - ff_hot
     - 2.22, 1.80, 1.32, 1.11, 0.81, 0.64, 0.50
     - 0.81
     - 0.64
   * - ff_cold
     - 2.63, 2.01, 1.42, 1.12, 0.79, 0.61, 0.47
     - 0.79
     - 0.61

The smallest step beside the default code 5 is 0.488 dB (5 to 6 at ss_hot). The detectors' and
comparator's offset row (``adapt_offset``) is held to a quarter of it, 0.12 dB at 3 sigma, and the
fine swing step to less than half of it: (W >> 6) + (W >> 7) is 2.3 % of the word, 0.20 dB, and one
LSB is at most 0.21 dB from W = 42 up.

Where the balance falls
~~~~~~~~~~~~~~~~~~~~~~~

The channel model was closed over the loop with the blocks' bench figures at tt (``rxmodel/adapt.py``)
before the balance was set. In power terms the balance does not depend on the light, because both
detectors see equal low-band power, but it depends on how the two paths shape the high band. With the
preamp's first 1.7 GHz band and the copy's 120 ps edge the balance fell between codes 1 and 2, while
the model's largest eye is at code 4 (codes 2 to 4 within 0.1 %). The first cut trimmed the preamp's
output pole to 1.0 GHz with 6.4 um MIMs (``XCTP``/``XCTN``), which put the balance between codes 3
and 4 at tt. Over the corners the adapted code then lay 2 (tt) to 4 (ff_hot) codes from the best eye
(``adapt_model`` in the whole run), with every adapted eye within 2.3 % of the best.

The second cut made the copy's last stage set its edge with an rppd-and-MIM pole like the preamp's
output: 24 fF MIMs on stage 6 and 2.3 kOhm loads, which also restore 0.5 dB of swing range above the
200 uApp light at ss_cold. The edge over the preamp's pole now spans 0.96 to 1.04 of its tt ratio,
against 0.92 to 1.07. The preamp's trim went to 6.8 um (0.95 GHz) to centre the balance at tt again.
``adapt_model`` then gives a distance of 1 (tt), 2 (ss_hot), 3 (ss_cold), 4 (ff_hot) and 2 (ff_cold),
with eye ratios of 0.982 to 0.999. To find what moves the balance, the model was rebuilt from the
saved bench folders with one corner's figures swapped in at a time. The change of the input's
high-band power over the copy's at low-band balance, mean of codes 3 and 4, is in dB against tt,
where one code is 0.4 to 0.6 dB and a negative value moves the balance to higher codes:

.. list-table::
   :header-rows: 1

   * - figures from
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - detector
     - 0.36
     - 0.57
     - -1.97
     - -0.29
   * - channel
     - -0.09
     - 0.42
     - -0.39
     - 0.76
   * - preamp bandwidth
     - -0.80
     - -0.87
     - 0.65
     - 0.23
   * - copy's edge
     - 0.28
     - 0.51
     - -0.23
     - -0.23

* The preamp and the copy move the balance least, and partly cancel the other terms, so tracking
  them alone cannot meet the row.
* At ff_hot the model's fit of the detector's high band sits on its bounds (its zero at 10 MHz, its
  poles at 100 GHz), because the ``power_detector`` bench's tones stop at 2 GHz. With tt's detector
  figures at ff_hot the distance is 1. The fit needs tones up to 5 GHz and a form with the band's
  two high-pass corners.
* The model's eye is within 0.1 to 0.5 % over codes 2 to 7 in most cases, so the best-eye code moves
  between 2 and 4 between cases whose balances differ by a third of a code.

The third cut mended the model. ``power_detector`` now also drives the high band at 3 and 5 GHz, and
``rxmodel/adapt_bench.py`` fits it with two high-pass corners and two poles. The corners and the
first pole (2.2 to 3.1 GHz) are now pinned at every corner, and the second pole goes to its 100 GHz
bound only at tt and ff_cold, where the band shows no second pole below 5 GHz. With the mended fit the balance fell 1 to 1.5
codes below the best eye at every corner and no longer ran away at ff_hot. Sweeping the preamp's
bandwidth in the model from the saved bench folders put the balance nearest the best eye at 0.85 of
its former value, so the trim went to 7.8 um (0.82 GHz at tt). ``adapt_model`` (``signoff sim`` at
each corner on commit 2b3f322) then gives:

.. list-table::
   :header-rows: 1

   * - corner
     - distance, codes
     - eye ratio
     - dark moves
     - most TCK
   * - tt
     - 2
     - 0.999
     - 0
     - 484
   * - ss_hot
     - 2
     - 0.991
     - 0
     - 510
   * - ss_cold
     - 2
     - 0.996
     - 0
     - 510
   * - ff_hot
     - 1
     - 0.997
     - 0
     - 510
   * - ff_cold
     - 2
     - 0.994
     - 0
     - 510

Within one corner the balance now spans 1.0 to 2.2 codes over the cases (0.15 to 0.40 pF, 20 to 200
uApp), while the best-eye code moves between 2 and 4 on eyes that differ by less than 0.5 %. No trim
brings every case within one code, so the row stands in ``signoff/pending`` after three cuts. The
adapted eye is at least 0.991 of the best in every case.

Failures and fixes
~~~~~~~~~~~~~~~~~~

* **Preamp bandwidth 0.5 GHz.** The first cut had an 11 kOhm first stage and a 150 fF MIM coupling
  whose bottom plate sat on that node. A taper of three directly coupled stages (2.2, 2 and 4.5 um
  pairs, 5.6, 5.6 and 2.1 kOhm) with gate-drain neutralization gave 16.3 dB at 1.98 GHz at tt within
  5 fF. The detectors behind it are AC-coupled, so the preamp's offset does not matter.
* **Copy not limited from 20 uApp.** Three stages gave 0.45 to 0.58 of the full swing at 0.1 Vpp,
  because stage 1 is held to 0.8 um by the 3 fF input. Five gain stages on rhigh loads before the
  DAC stage give 0.996 to 1.002 at every corner (``reference_limiter``), and the 20-80 % rise is the
  same within 8 % at 0.1 and 1 Vpp (108 to 143 ps).
* **No light.** With no light both detectors read their own offsets whatever the swing, so any one
  comparison is decided by mismatch, and a low-band hold would let the code walk on offsets. The loop
  now checks the light first: the input's low band must lose to the copy at the largest word and
  beat it at the smallest. With no light one of the two checks fails for either sign of the offset,
  and the code stays (``tests/test_adapt.py``, the logic bench's no-light case).
* **Dithering to the decision count.** A noise-free comparison never holds, so the model's loop
  stepped between two codes until the count (510 TCK). The loop now ends at a step back against the
  last step. The first form of that rule ended two codes early, because the swing lagged the low band's
  change after each code step. The swing now balances again after every code step before the next
  high-band decision, and the model ends at code 3 or 4 from both ends.
* **Self-test time-out.** With the comparator clocked by TCK the ``selftest`` bench ran past its 20
  minutes at tt. TCK now reaches the comparator only while ADAPT_EN is high (``rx_analog``), so it
  rests in normal and test modes, and ``selftest`` took 8.4 minutes at tt (first with a NAND gate that
  left it resting in evaluation, see the next entry).
* **Eye at ff_hot stalled.** In the whole run the PRBS7 eye at ff_hot, and the model's transistor eye
  there, did not finish within 30 minutes while the other corners took about 20. 8 ns of the eye at
  ff_hot finished in 58 to 70 s without the comparator, or without the reference limiter, and had not
  finished after 150 s with every block in (scratch copies of ``rx_analog``). The comparator rested in
  evaluation with ADAPT_EN low, with its latch's inputs equal. It now rests in reset: TCK reaches it
  through a NOR with ADAPT_EN inverted, and the same 8 ns took 108 s. The whole eye at ff_hot then
  finished in 20.4 minutes with 288.3 mV and no bit error, and the model's eye there agreed within
  2.49 % (``signoff sim`` of ``eye`` and ``model`` at ff_hot).
* **Detector and comparator offset, not fixed.** Three cuts are recorded, each run with
  ``adapt_offset`` at tt (mean and 3 sigma, referred to high-band power at 20 uApp):

  .. list-table::
     :header-rows: 1

     * - cut
       - change
       - slope, mV per dB
       - offset, dB
     * - first
       - rectifiers straight on the preamp, latch alone
       - 2.5 to 2.8
       - 0.08, 3.66 and 1.17 in three samples
     * - second
       - band amplifiers ahead of the rectifiers, static preamplifier in the comparator
       - 1.0
       - -11.4 to 10.4 (detector pair 2.83 dB sigma, comparator 1.74 dB sigma)
     * - third
       - low band's sense resistors off its loads, high band's tails at 7.5 uA, 40 kOhm degeneration
       - 1.16 high, 2.13 low
       - -14.4 to 12.7 (detector pair 3.24 dB sigma, comparator 2.59 dB sigma)

  In the fresh-clone run on commit aeaaa42 the row ran at every corner once and gave -15.7 to 13.8 dB
  at ss_hot, -7.0 to 5.6 at ss_cold, -33.1 to 29.0 at ff_hot and -11.5 to 10.2 at ff_cold. It is worst
  at ff_hot, where the high band's slope is lowest (0.52 mV per dB), and best at ss_cold (2.14).
  Three of the 30 ss_cold samples stopped there with no operating point, so the row runs at tt only
  until the bench converges at every sample (``signoff/pending``).
  The third cut raised the slope by 11 % on the high band, but the detector pair's offset is 3.6 mV
  sigma in both cuts (100 to 150 seeds of the bench's own netlist at the operating point), so the
  first 30 seeds of the second cut were a low draw, and a 30-sample sigma is only good to about
  25 %. The row needs 0.04 dB sigma, which is 46 uV of detector output at 1.16 mV per dB, 80 times
  below the pair's offset. More gain ahead of the rectifiers does not close it: the offset referred
  to power falls with the square of the gain, but two gain stages must then match to 0.46 % in
  amplitude (0.04 dB of power), and the high band's amplifier is already at its gain-bandwidth limit
  at 1.25 GHz (its gm of 1.2 mS is close to omega C with the tails' junctions). Only cancellation
  reaches the row: the two detectors' inputs swapped between two balances whose words are averaged,
  or one detector and one comparator measured against each other with the same input before the
  loop starts. Either needs switches on the preamp's and the copy's outputs and more decisions, and
  the decision count already fills the 512 TCK. That is a change to the plan, and the row stands in
  ``signoff/pending``.
* **Comparator preamplifier tails below saturation.** The pMOS tails kept -13 mV above Vdsat at tt
  and -49 mV at ss_hot (``adapt_comparator``, margin_min_mv). At ss_hot the inputs sit at 0.39 V, and
  the budget on 1.08 V was pair Vsg 0.535 V, tail Vds 0.155 V against a Vdsat of 0.206 V. The pairs
  went from 16/1 um to 24/0.67 um at the same 16 um2 of gate area, so their mismatch does not grow,
  and the tails from 48/2 um to 144/0.5 um at the same current. Vsg fell to 0.490 V and the tail
  Vdsat to 0.136 V, and the loads went from 11.6 to 8.6 kOhm to keep the gain near 2. The margin is
  now 66 mV (ss_hot) to 137 mV (ff_cold), with no select error and decisions within 1.64 ns at
  ss_cold (``signoff sim`` of ``adapt_comparator`` at every corner).
* **Comparator inputs settle partly after each swap.** The pairs load each detector output with about
  180 fF, against the 150 fF of the detector's last filter section behind 60 kOhm. SWAP toggles on every
  comparison, so the pair gates share charge between the two detectors each TCK and settle with a
  time constant near 30 ns against the 20 ns period. In the ``adapt_comparator`` bench, 13 to 27 %
  of a 1 mV difference reaches the pairs by the decision (4 to 12 % at ss_cold). The decisions there
  are still right, but the comparator's offset referred to the detectors grows by the same factor.
  A larger last filter capacitor behind a smaller resistor would keep the time constant and settle
  the pairs within a period.
* **Detector settling and ripple, part fixed.** Two rhigh filter sections settled a step to 1 % in
  108 to 198 ns, and PRBS7 rippled 6 to 24 % on the high band and 16 to 50 % on the low band. Three
  rppd sections (3 kOhm and 0.8 pF, 20 kOhm and 0.27 pF, 147 kOhm and 89 fF) spread 0.82 to 1.22 times
  their tt RC over the corners, against 0.59 to 1.6 for rhigh. They settle in 106 to 143 ns and ripple
  5 to 11 % and 14 to 26 % (``power_detector`` at every corner). PRBS7 repeats at 19.7 MHz, only about
  twice the bandwidth that 143 ns of settling leaves, and three equal real poles attenuate it at best
  to 0.11, so the ripple is the pattern's own power swing and cannot be filtered much further. The
  logic still waits 4 TCK (80 ns) before the first counted comparison at about 100 ns. A wait of 8 TCK
  makes a decision 17 TCK long, and with the 29 decisions that then fit in 512 TCK the model ends 23
  of its 36 cases at tt on the decision count (a scratch run of ``rxmodel.adapt.run_loop`` with the
  wait and count changed). The wait therefore stays, and the settling stands in ``signoff/pending``.
  The bench takes its final value from 160 to 200 ns, so at ss_hot it reads about 10 ns short against
  a 300 ns final value.

* **Eye and self-test at ff_hot past their time-outs, cause not confirmed.** In the fresh-clone run on
  commit aeaaa42 the PRBS7 eye at ff_hot passed 45 minutes and the self-test there 20 minutes, while
  about ten model and block runs shared the 8 cores. The model's own transistor eye at ff_hot finished
  in the same run, and the eye alone took 20.4 minutes before. The time-outs are now 60 and 40
  minutes. Whether the load alone slowed them has not been shown by an unloaded run.
* **adapt_offset at ss_cold found no operating point, not fixed.** With the row at every corner, 3 of
  the 30 ss_cold samples stopped with "timestep too small" in the operating point (same run). The
  cause has not been found, so the row runs at tt only again (``signoff/pending``).

Transistor run
~~~~~~~~~~~~~~

``make adapt-run`` runs the channel at tt with the logic in d_cosim, PRBS7 at 40 uApp around the 20 uA
mean, the 0.25 pF photodiode and the latch clock held. It starts from CFG_CODE 6, two codes above the
model's end code 4 for this case, at a light where the swing's reset word 181 lies within a fine step
of the model's balance at code 6 (176). The run pauses every 500 ns to write its table, so a time-out
still leaves the decisions it reached. It runs at RELTOL 1e-3 with a 50 ps step limit, 2.4 times
faster than at the channel's RELTOL 1e-4 and 10 ps. Over the first 400 ns the two settings gave the
detectors' high-band and low-band differences within 0.4 % of each other, and over the first 120 TCK
the same decisions as the run at 1e-4 on commit e45756e.

The recorded run is ``make adapt-run`` on commit 434de75 with the checkpointed deck. It reached
ADAPT_DONE after 6.65 us of transient in 2 hours 22 minutes on one thread. Its blocks are those of
434de75, before the comparator's preamplifier, the detectors' filters and the copy's last stage
changed, so it is a record of the loop on the earlier blocks. The model's decisions for the same case
come from ``rxmodel.adapt.run_loop`` on the model fitted at tt with those blocks' bench figures and
no offsets. TCK counts from ADAPT_EN's edge, and the code steps are read from the logic's outputs.

.. list-table::
   :header-rows: 1

   * - TCK
     - transistors
     - model
   * - 3 to 29
     - light checks at W = 1023 (short) and W = 32 (ahead), passed
     - the same
   * - 29 to 120
     - swing 181, 226, 282, 265, 249, 234, 238, 234, low bands balanced
     - swing 181, 136, 144, 153, 162, 172, 182, 179, 176 by TCK 146
   * - 133
     - code 6 to 5
     - code 6 to 5 at TCK 159
   * - 172
     - code 5 to 4, after one swing step (238, 234)
     - code 5 to 4 at TCK 250
   * - 250
     - code 4 to 3, after the swing fell 234 to 218 and rose to 222
     - code 4 to 3 at TCK 328
   * - 328
     - high-band hold at code 3, swing 210, ADAPT_DONE
     - code 3 to 4, a step back, ADAPT_DONE at TCK 406 with code 4

* The light checks, the decision timing and the swing's gears behave as the model does.
* The transistors balance the low bands at W = 234 at code 6, where the model balances at 176, 2.4 dB
  apart. The model fits its detectors to one detector's bench with equal inputs, so it leaves out the
  two detectors' systematic difference, which the transistors include.
* The transistors end at code 3 by a hold after 328 TCK, and the model at code 4 by a step back
  after 406 TCK. The model's eye at code 3 is 0.07 % below its eye at code 4 in this case (331.7 against
  331.9 mV), so the two ends are one code apart on a flat eye.
* The transistors hold where the model steps back because a hold needs two to six of the eight
  comparisons to differ, which the model's noise-free comparator never gives near balance.
