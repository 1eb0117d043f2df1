Transimpedance, second round of attempts
========================================

Figures are from the whole ``signoff run signoff/schooner_rx.toml`` with the extracted equalizer
unless a bench is named. Every attempt was run at tt and at the row's worst corner with ``signoff
sim`` first.

4. **Flatter reference.** The reference that holds I x R_rppd flat over process narrowed the
   transimpedance from 73.2 to 78.2 dBOhm down to a 2.6 dB spread. The worst corner moved to ff_hot,
   where gm/Id falls with temperature in every stage (``codes``: 74.3 at ff_hot to 76.9 at ss_cold on
   the schematic equalizer).
5. **Stage 1 freed from the loop's current, stages 2 and 3 widened.** Stage 1 went from 4.6 to 5.4 dB and
   the wider stages gave 1.8 dB, both paid in limiter bandwidth (``limiter_stage``, ``codes``).
6. **TIA load against code.** Copies of the TIA with 1.63 to 3.3 kOhm loads, each at codes 2 to 7
   (``codes``), never gave more than about 76 dBOhm at 1.8 GHz at ss_hot. Each dB of load costs about
   0.12 GHz there, and the bandwidth row then needs a code with more peaking.

Against these the latch interface cost 2.4 dB (limiter stage 3 at 640 Ohm), and extraction of the
equalizer cost about 0.1 GHz at ss_hot, which the NIC's resizing won back. The channel now gives
74.3 dBOhm (ff_hot) to 76.9 dBOhm (ss_cold) at 1.78 to 2.26 GHz. The budget above shows why. At
1.8 GHz the three stages, the TIA and the equalizer as specified are about 5 to 7 dB short of 81.5 dBOhm at
the worst corner, and the eye height, the input noise at ff_hot and the offset follow the
transimpedance.

* **Eye height.** 200 mV at ff_hot, 225 at ss_hot and 233 at tt, against 262 mV at the cold corners.
  The limiter does not limit 40 uApp at 74 to 76 dBOhm. The attempts are those on the transimpedance.
* **Input noise.** 0.93 uA at ff_hot, 0.82 at ss_hot, 0.77 at tt. The attempts were the TIA's filtered
  dummy and gate filters (0.96 to 0.81 uA at tt), the filtered offset-loop gain stage (0.22 uA a device
  to below 0.03), and the TIA replica sink in rppd (0.935 to 0.922 uA at ff_hot). The headroom fixes
  since then cost 0.007 uA at ff_hot. At ff_hot the signal
  half's sink, bleed and bleed resistor (0.35, 0.33 and 0.29 uA) and the equalizer's loads (0.24 uA
  each) are left, and the noise referred through 74 dBOhm.
* **Offset.** 3 sigma of 30 samples is 2.2 uA at ss_cold, 3.4 at tt and 5.0 at ff_hot. The output
  offset had a sigma of 6.6 mV at tt with a loop gain of 16 in the run before the last TIA change, and
  the fixed-seed draws land differently whenever a device is added or resized. The attempts were a correction
  range sized to 4.5 sigma of the limiter input (one sample saturated a smaller one at -68 mV), a wider
  gain pair for loop gain (9.8 to 18.6 at tt on the first TIA), and equalizer and stage 1 loads of four
  times the area at the same resistance. The last was run on the schematic only (sigma 4.8 to 3.9 mV at
  tt, 6.2 to 4.6 mV at ff_hot), because the layout script shorts the outputs with 4 um loads. None
  reaches 2 uA at ff_hot, where the residual is referred through 74 dBOhm.

The eye, noise and offset figures above are those of the second round. The third round below closes
all three.

Kept from this round: the reference flat over process, stage 1 freed from the loop's current and the
wider stages 2 and 3. The transimpedance spread 74.3 (ff_hot) to 76.9 dBOhm (ss_cold).
