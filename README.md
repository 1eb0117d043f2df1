# schooner-rx

schooner-rx is a 2.5 Gb/s optical receiver front end for the IHP SG13G2 kit, built from sg13_lv devices
on one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). It takes a photodiode current and delivers limited
differential NRZ to the CML latch of an on-chip CDR. A common-gate TIA with a matched dummy half makes the
signal pseudo-differential. Its outputs are AC-coupled into a capacitively degenerated equalizer whose
cross-coupled negative-capacitance (NIC) load cancels most of its output capacitance, so the degeneration
zero is realized as boost. A three-stage CML limiter with an offset-cancellation loop drives the latch. A
switched-mirror injector, a swing detector and a small sequencer form a wafer-sort test mode that needs no
light. An adaptive loop sets the boost code from the data, by balancing the high-band power at the
limiter input against a fully limited copy of the limiter output at equal low-band power.

```
          IN (photodiode + pad)
           |
 injector -+-> tia (CG + dummy, cascode, bleeds, AC coupling) -> equalizer (Rs, Cs bank, NIC) -> limiter (3 CML) -+-> OUTP/OUTN
     ^                                                                                  ^ FBP/FBN                 |   to CDR latch
     |                                                                                  +---- offset_loop <-------+
     |                                                                                            detector <------+--> DET
     |                 adapt_preamp (3 stages) -> power_detector --+ limiter input   reference_limiter <-----+ OUTP/OUTN
     |                                               high, low     +--> adapt_comparator <-- power_detector <--+ (6 stages, 10-bit DAC tail)
     |                                                                      | DECIDE
 rx_ctrl (TCK/16, code mux, sequencer, adaptive loop) --> SWA/SWB, CODE[2:0], SWING[9:0], BAND, SWAP, STROBE, DONE, ADAPT_DONE
 bias (PTAT core + Vbe loop, start-up) --> 20 uA reference to every analog block
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground |
| IN | input | photodiode current into the TIA |
| OUTP, OUTN | output | limited differential output to the CDR latch, OUTP high for light |
| DET | analog output | swing detector, read by the tester at each STROBE |
| TCK | input | tester clock, and the adaptive loop's clock, 50 MHz or more |
| RST_N | input | asynchronous reset, released synchronously |
| TEST_EN | input | starts the test sequence, and takes precedence over ADAPT_EN |
| ADAPT_EN | input | a rise starts the adaptive loop from CFG_CODE |
| CFG_CODE[2:0] | input | boost code from the host, and the loop's start code |
| EQ_CODE[2:0] | output | the boost code in use in every mode |
| STROBE, DONE | output | test-mode strobe of each step, and the end of the sequence |
| ADAPT_DONE | output | the adaptive loop has ended, until ADAPT_EN falls |

The bias reference holds each block's load drop (I x R_rppd) flat over process and lets it rise about
1700 ppm/K, half of PTAT. The equalizer core is drawn in Magic (`layout/equalizer.tcl`), clean in DRC and
LVS, and the channel simulates its extracted netlist. The other blocks, the adaptive loop's among them,
are simulated from their schematics with estimated wire loads. RST_N must be asserted at power-up, because the sequencer's
registers and the code multiplexer are otherwise unknown. The limiter output rests at 0.82 V at ss_hot
and 0.89 V at tt (`limiter_stage` in the run under Results), and swings about 0.5 V a side when
limited at ss_hot, into a CML latch with a
current-source tail. The limiter's mirror takes about a third of its current through a resistor and an
nMOS diode from VDD, so its tails rise where low thresholds leave headroom (tt and ff when hot, and
1.32 V) and hold at ss, which makes up for the TIA's lower rppd load at tt and ff.

## Results

The table below is the spec check of `signoff run signoff/schooner_rx.toml` in a fresh-clone `.ci/run`
with an empty HOME on commit 8d699da (ngspice 45, every analog block as transistors, the equalizer
extracted from its layout and the rest on the schematic with estimated wire loads), written by
`tools/results_table.py` from that run's `spec/values.csv`. Offset is the mean plus and minus 3 sigma
of 30 fixed-seed mismatch samples, and `adapt_offset` the range of 30 samples at tt. The `logic` rows
come from the RTL in Icarus and its routed netlist, and the rows after `logic_route` are the project's
own. The spec check ended SIGNOFF OPEN, with every failure on the list in `signoff/pending`.

| row | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| transimpedance | dBOhm | 80.64 | 77.76 | 78.87 | 80.36 | 84.48 |
| bandwidth | GHz | 1.943 | 1.785 | 1.858 | 2.052 | 2.183 |
| input_noise | uA rms | 0.7461 | 0.7995 | 0.6203 | 0.8904 | 0.6628 |
| eye_height | mV | 403.3 | 287.5 | 320.7 | 397.8 | 613.2 |
| boost_span | dB | 8.552 | 8.274 | 8.51 | 8.396 | 9.054 |
| offset | uA | -0.706 to 0.65 | -1.18 to 1.08 | -0.57 to 0.532 | -1.04 to 0.964 | -0.372 to 0.345 |
| power | mW | 11.16 |  |  |  |  |
| detector_step | mV | 170.3 | 86.55 | 124.5 | 197.8 | 258.7 |
| eye_jitter | ps pp | 59.64 | 77.1 | 73.93 | 47.25 | 53.38 |
| function_typical | bits | 0 |  |  |  |  |
| function | bits | 0 | 0 | 0 | 0 | 0 |
| nic_net_capacitance | fF | 67.92 | 45.55 | 31.57 | 97.44 | 49.78 |
| nic_rhp_poles | poles | 0 | 0 | 0 | 0 | 0 |
| offset_loop_margin | deg | 79.47 | 85.54 | 81.34 | 77.92 | 65.21 |
| offset_loop_corner | kHz | 296.4 | 191.1 | 204.2 | 430.4 | 491.1 |
| bias_startup |  | 0.9939 | 0.9838 | 0.9909 | 0.996 | 0.9981 |
| model_agreement | % | 1.88 | 1.04 | 0.61 | 2.3 | 2.3 |
| logic_bench |  | 0 |  |  |  |  |
| logic_reset |  | 0 |  |  |  |  |
| logic_setup_slack | ns | 1.748 |  |  |  |  |
| logic_hold_slack | ns | 0.0936 |  |  |  |  |
| logic_route |  | 0 |  |  |  |  |
| tia_headroom | mV | 87 to 180 | 58.4 to 174 | 70.8 to 198 | 63.7 to 97.5 | 117 to 200 |
| equalizer_headroom | mV | 218.4 | 81.49 | 106.4 | 322.6 | 344.9 |
| nic_cancellation | % | 55.11 | 57.07 | 61.36 | 50.06 | 61.05 |
| latch_tail | mA | 0.4616 | 0.3648 | 0.3976 | 0.5085 | 0.4978 |
| eye_code |  | 0 | 0 | 0 | 0 | 0 |
| limiter_headroom | mV | 153.6 | 75.11 | 151.1 | 157.9 | 224.3 |
| bias_headroom | mV | 223.1 | 67.38 | 158 | 291.8 | 386.1 |
| bias_loop_margin | deg | 71.7 | 74.36 | 77.31 | 67.46 | 74.01 |
| injector_amplitude | uApp | 39.62 | 35.46 | 35.67 | 44.44 | 44.6 |
| tia_cm_loop_margin | deg | 94.08 | 100.9 | 93.61 | 94.49 | 90.74 |
| adapt_preamp_gain | dB | 16.26 | 15.28 | 15.13 | 16.78 | 17.2 |
| reference_limiting |  | 0.9991 | 0.9977 | 0.9951 | 0.9993 | 0.9994 |
| adapt_offset | dB | -14.4 to 12.7 |  |  |  |  |
| adapt_comparator_select |  | 0 | 0 | 0 | 0 | 0 |
| adapt_code_distance | codes | 2 | 2 | 2 | 1 | 2 |
| adapt_eye_ratio |  | 0.9982 | 0.9907 | 0.9955 | 0.9967 | 0.9966 |
| adapt_dark_moves | steps | 0 | 0 | 0 | 0 | 0 |
| adapt_cycles | TCK | 471 | 510 | 510 | 510 | 510 |
| adapt_logic_cycles | TCK | 289 |  |  |  |  |
| adapt_power | mW | 1.754 |  |  |  |  |

| corner | eye (mV) | jitter (ps) | bit errors | model against transistors (%) |
|---|---|---|---|---|
| tt | 403.3 | 59.6 | 0 | 1.88 |
| ss_hot | 287.5 | 77.1 | 0 | 1.04 |
| ss_cold | 320.7 | 73.9 | 0 | 0.61 |
| ff_hot | 397.8 | 47.3 | 0 | 2.30 |
| ff_cold | 613.2 | 53.4 | 0 | 2.30 |

- Every binding row but the transimpedance is met at every corner. The eye opens 288 mV at ss_hot,
  the noise is 0.890 uA at ff_hot, the offset stays within 1.18 uA at 3 sigma and the bandwidth is
  1.785 GHz at ss_hot with the adaptive loop's loads.
- The transimpedance is out of reach for the specified blocks and is marked so in the locked limits,
  with the three records of attempts in `doc/attempts/`. Its best figure is 77.8 dBOhm at ss_hot, and
  74.0 at ss, 85 C, 1.08 V with the passives at bcs, its least over the specified range (`signoff sim`
  of `ac` with `corners/crossed.toml` on commit 8d699da). It meets 80 dBOhm at tt, ff_hot and ff_cold.
- The noise is the input-referred density integrated from 1 MHz to exactly 1.9 GHz by the `noise`
  bench's post (`rxmodel/noise.py`).
- The power at tt (11.16 mW) includes the adaptive loop's blocks, which draw 1.75 mW (`adapt_power`).
- The adaptive loop's offset row misses by two orders of magnitude and its code-distance row by one
  code; both stand in `signoff/pending` with three recorded cuts each (below, Adaptive boost loop).
- The default boost code is 5, chosen by the worst corner's bandwidth (`benches/lib/code.sp`).
- The detector step is a stretch row and misses at ss_hot only (86.5 mV). The jitter, also a stretch
  row, is 77.1 ps at ss_hot against 80 ps.
- `signoff run signoff/equalizer.toml` ends SIGNOFF PASS: DRC clean, LVS matched, and the extracted
  core alone spans 8.20 dB at ff_hot.
- The datasheet is `doc/datasheet.rst`.

`signoff run signoff/low_supply.toml` holds the channel's rows at two crossings of the specified
supply and temperature that the locked corners leave out: typical transistors and passives at 1.08 V
and 85 C (`tt_hot_low`), and fast transistors with the passives at bcs at 1.08 V and 85 C
(`ff_hot_low`). The table is its spec check in the same run, which ended SIGNOFF OPEN.

| row | unit | tt_hot_low | ff_hot_low |
|---|---|---|---|
| transimpedance | dBOhm | 76.74 | 76.43 |
| bandwidth | GHz | 1.857 | 1.951 |
| input_noise | uA rms | 0.858 | 0.9255 |
| eye_height | mV | 261.2 | 254.1 |
| function | bits | 0 | 0 |
| eye_jitter | ps pp | 61.8 | 47.54 |

- The eye is met at both crossings. The TIA's rppd load is lowest there, and the limiter's mirror takes
  part of its current through an nMOS diode, so its tails rise where low thresholds leave headroom.
- The noise misses at `ff_hot_low` (0.926 uA) after three recorded attempts, and stands in
  `signoff/pending`. The TIA's rppd noise at bcs and 85 C gives 0.66 uA of it, and the TIA already
  sits at the headroom of 1.08 V (`doc/design_notes.rst`, Channel at 1.08 V and 85 C).
- The transimpedance misses at both, as at the locked corners at 1.08 V.

The crossed corners of `corners/crossed.toml` run outside CI (`make crossed`), with results in
`doc/design_notes.rst`. The NIC's cancellation at ff, 85 C, 1.08 V and the eye at ss, 85 C, 1.08 V,
both with the passives at bcs, miss and are listed in `signoff/pending`.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye above is the tt eye of the run above, plotted by `tools/plot_eye.py` (`make eye` makes the
same from a `signoff sim` of the `eye` bench). Long runs settle onto the low-frequency gain while
isolated bits reach further, so the low-frequency transimpedance sets the opening.

The fresh-clone `.ci/run` with an empty HOME on 8 cores took 44 minutes (2636 s). The spec check of
`signoff/schooner_rx.toml` took 1983 s, its faults 87 s, `signoff/low_supply.toml` 536 s and
`signoff/equalizer.toml` about 25 s. That is over the 30 minutes aimed at. By bench, from the run
folders' file times, the longest runs a corner were `selftest` 21 to 25 minutes, `eye` 20 to 22
(9 at the two crossings), and `model` 10 to 11.5 (it simulates its own transistor eye). At every
corner, in an earlier fresh-clone run (commit aeaaa42), `adapt_offset`'s 150 samples took 108 CPU
minutes, and three ss_cold samples found no operating point, so the row runs at tt only
(`signoff/pending`). The adaptive loop's blocks make every transient of the channel about 1.6 times
slower (8 ns of the eye at tt: 93 s without them, 145 s with them). Powering the loop's blocks down
while ADAPT_EN is low would return the channel's transients to their former speed.

## Channel model

`rxmodel/` is a model of the channel's errors and noise, fitted at each corner to block benches that
it runs itself in the loaded channel (`benches/model/`): the photodiode and IN pole, the TIA's load
poles and coupling high-pass, the equalizer's zero and poles at every code, each limiter stage's gain,
poles and static limiting curve, the offset loop's two-pole response in stage 1, and the
input-referred `.noise` density. The
`model` bench also simulates the transistors' PRBS7 eye at the same corner, bits and default code, and
prints the difference of the two vertical openings (`model_agreement`, at most 15 %). The table is from
the `model` bench of the whole run above.

| corner | model eye (mV) | transistor eye (mV) | difference (%) | worst fit, 1 MHz to 5 GHz (dB) |
|---|---|---|---|---|
| tt | 410.9 | 403.3 | 1.88 | 0.47 |
| ss_hot | 290.5 | 287.5 | 1.04 | 0.47 |
| ss_cold | 322.7 | 320.7 | 0.61 | 0.65 |
| ff_hot | 407.0 | 397.8 | 2.30 | 0.42 |
| ff_cold | 627.3 | 613.2 | 2.30 | 0.61 |

The longer runs are not in CI. `make model-long` fits the model at each corner and runs PRBS7 over
10160 bits and PRBS15 over 32767 bits at 40 uApp with noise drawn from the `.noise` density (fixed
seeds), the bathtub over the sampling delay, and the sensitivity at a bit error rate of 1e-12. Every
noise figure is therefore an estimate from `.noise`. The last `make model-long` (one `signoff sim` of
bench `model_long` at each corner, on the circuit before the adaptive loop was added) gave the table below, and `doc/model_long.rst`
holds it in full with the worst fit and the output noise.

| corner | PRBS7 eye, clean / with noise (mV) | PRBS15 eye, clean / with noise (mV) | width at 1e-12, PRBS7 (ps) | sensitivity at 1e-12 (uApp) |
|---|---|---|---|---|
| tt | 331 / 283 | 309 / 264 | 281 | 14.5 |
| ss_hot | 276 / 235 | 262 / 214 | 263 | 15.1 |
| ss_cold | 346 / 309 | 328 / 286 | 281 | 12.1 |
| ff_hot | 295 / 241 | 268 / 222 | 281 | 17.4 |
| ff_cold | 435 / 374 | 395 / 349 | 300 | 14.2 |

- Each of the five corners receives 40 uApp far below 1e-12, and the sensitivity at 1e-12 is 17.4 uApp or better.
- The eyes with noise are the inner opening over every bit of the run, so they are lower than the
  two-period eyes of the table above. At ss_hot and ff_hot they fall below the specification's
  250 mV (235 and 241 mV with PRBS7), which the row `eye_height` holds against the transistors' clean
  eye alone.
- PRBS15 closes the eye by 14 to 40 mV more than PRBS7, because its runs of up to 15 equal bits settle
  further onto the low-frequency gain.

![Bathtub at tt](doc/model_bathtub_tt.png)

## Adaptive boost loop

With ADAPT_EN high the loop first checks that there is light (the input's low band must lose to the
copy at the largest swing word and beat it at the smallest), then sets the copy's swing until the low
bands balance, then steps the boost code toward high-band balance, balancing the swing again after each
step. It ends at a high-band hold, at a step back against the last step, at a step demanded against a
rail, or after 39 decisions (510 TCK). The blocks, their figures and the failures met are in
`doc/design_notes.rst` (Adaptive boost loop) and `doc/datasheet.rst` (Adaptive mode).

The `adapt_model` bench closes the loop on the channel model, whose blocks come from their own benches
at the same corner. Each corner runs 36 cases: start codes 0 and 7, 0.15, 0.25 and 0.40 pF of
photodiode, 20, 40 and 200 uApp, and the detectors' offset at plus and minus the offset row's limit.

| corner | largest distance from the best-eye code | smallest adapted eye over the best eye | code steps with no light | most TCK to ADAPT_DONE |
|---|---|---|---|---|
| tt | 2 | 0.998 | 0 | 471 |
| ss_hot | 2 | 0.991 | 0 | 510 |
| ss_cold | 2 | 0.996 | 0 | 510 |
| ff_hot | 1 | 0.997 | 0 | 510 |
| ff_cold | 2 | 0.997 | 0 | 510 |

The table is from the `adapt_model` bench of the whole run above (limits: at most 1 code, at least
0.9, 0 steps, at most 512 TCK).

- The balance is set by the preamp's output pole against the copy's edge, which now comes from an
  rppd-and-MIM pole like the preamp's, so the two track within 4 % over the corners. Within one corner
  the balance still spans 1.0 to 2.2 codes over the photodiode and light cases, while the model's eye
  is flat within 0.5 % over codes 2 to 7, so the distance row misses by one code after three recorded
  cuts (`signoff/pending`). The adapted eye stays within 1 % of the best eye in every case. Several
  cases end at the decision count (510 TCK), within 2 TCK of the 512 allowed.
- The detectors' and comparator's offset misses its 0.12 dB limit by about two orders of magnitude
  after three recorded cuts, because the detector pair's offset is 80 times the 46 uV that the limit
  allows. Only cancellation would reach it (design notes). The model's cases apply the row's limit,
  not the measured offset, so they show the loop as it would be with the offset row met.
- With no light the light check ends the loop with the code held, for either sign of the offsets.
- The loop's blocks put 4.7 fF a side on the limiter input and 2.5 to 2.9 fF a side on OUTP/OUTN,
  which cost 13 MHz of the channel's bandwidth at ss_hot when they were added.
- `make adapt-run` runs the loop on transistors at tt with the logic in d_cosim, from code 6 at
  40 uApp. On the blocks of commit 434de75 it stepped 6, 5, 4, 3 and held, with ADAPT_DONE after
  328 TCK, where the model for the same case ends at code 4 after 406 TCK. The run took 2 hours
  22 minutes on one thread. The comparator, detectors and copy changed after it, and the loop has not
  been run on transistors with them (`signoff/pending`).

## Sequencer and adaptive loop logic

`rtl/rx_ctrl.sv` holds the test sequencer and the adaptive loop's logic. It is checked by a
self-checking SystemVerilog testbench and a reset test in Icarus (`benches/logic/`, bench `logic`),
with a behavioural model of the channel and comparator in the testbench: 422 checks and no failure,
and no output unknown after reset (`python3 benches/logic/run.py`). Its adaptive cases and their TCK
counts from ADAPT_EN to ADAPT_DONE are below.

| case | end | TCK |
|---|---|---|
| balanced light, from code 0 and 7, at two levels | code 4, the model's balance at 4.2 | 185 to 263 |
| no light | light check fails, code held | 29 |
| comparator stuck at 4 of 8 | first decision holds, code held | 16 |
| high band always short from code 7 | rail, code 7 | 133 |
| five ups then holds, from code 1 | hold at code 6 | 289 |
| reset in a decision, TEST_EN during the loop | reset values, no unknown; test mode takes over | 185 to 250 |

The stock OpenROAD flow for ihp-sg13g2 takes the logic from RTL to a routed layout by
`flow/run_flow.py` (bench `flow`, or `make flow` into `build/flow`), at a 10 ns TCK period, twice the
50 MHz tester clock. In `make flow` on the final RTL the routed block has no routing violation, and with
a 5 % derate and the flow's extracted parasitics the worst setup slack is 1.75 ns (slow corner, DECIDE
into its register, timed from TCK's fall) and the worst hold slack 0.094 ns (fast corner). It takes
10769 um2 of cells (779 cells) in a 149.8 x 143.6 um core. The flow takes about 6 minutes on 8 cores.

![Sequencer layout](doc/sequencer_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project in its `faults`
check. Each must turn a passing item into a failing one. The figures in the last column are from the
`faults` checks of the fresh-clone CI run above.

| fault | slip | caught by |
|---|---|---|
| `tia_load_bend` | both TIA loads given one bend with the unbent length, so each load doubles | `bandwidth` (1.11 to 1.39 GHz at every corner) |
| `offset_loop_sign` | the offset loop's first gain pair takes the opposite filter nodes, so the loop feeds back with the wrong sign | `offset_loop_margin` (no unity crossing at tt, ss_hot, ss_cold and ff_hot, -115 degrees at ff_cold) |
| `nic_drains_swapped` | the NIC row drawn with the input pair's drain straps, so both NIC devices are diode loads | `lvs` of `signoff/equalizer.toml` |
| `tone_divider_bit` | the tone taken from the divider's bit 2, so SWA and SWB switch at TCK/8 | `logic_bench` (32 failed checks on the grown logic) |
| `comparator_bands_swapped` | the input detector's high and low bands wired crosswise at the comparator's band select | `adapt_comparator_select` (8 of 8 comparisons wrong at tt) |

The TIA fault also moves the model. On the circuit before the last round of changes, run through
`model_long` at tt on a patched copy, the model's TIA pole falls from 0.86 to 0.48 GHz and its PRBS7 eye grows from 238 to 329 mV, because the fault doubles
the gain while it halves the bandwidth.

## Equalizer layout

![Equalizer core](doc/equalizer_layout.png)

The core is 125.4 x 76.5 um (9597 um2, `signoff run signoff/equalizer.toml`), wider than the 80 um
planned, because the tails run at a 1.5 times lower density (165 um pair tails and 150 um NIC tails in
one row). The input pair and the NIC pair are two-finger units in ABBA order with dummies, and the bank
is 14 unit MIMs of 10.5 um with the two Cc halves in a 4 x 4 array. The picture is rendered by `make layout` from the GDS that it writes under `build/`.

## Running it

The project needs the `signoff` command (installed on the design machines), ngspice with XSPICE and
Icarus Verilog co-simulation, Icarus Verilog, Magic and KLayout with its Python module,
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy,
scipy, pytest and matplotlib. `make setup` installs the Debian and Python packages and builds the logic
for co-simulation.

```
make setup && make eye      # set up, then the PRBS7 eye at tt and doc/eye_tt.png
make test                   # unit tests of the model, the eye measurement, the flow script and the replicas
```

`signoff run signoff/schooner_rx.toml` runs every bench at every corner and holds each figure to the
specification, and `signoff run signoff/low_supply.toml` holds the eye, the transimpedance, the
bandwidth and the noise at tt and ff at 1.08 V and 85 C. CI runs both and `signoff/equalizer.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on
the list in `signoff/pending`, which CI prints. The locked transimpedance row names its three records of
attempts in `doc/attempts/`, and the row is judged, printed and pending. `make signoff` runs the channel's
configuration, and `make layout` draws the equalizer core first. `make crossed` runs each block's shortest
bench at the crossed corners, `make supply-eye` the PRBS7 eye with a 20 mV supply step at tt and ss_hot,
`make model-long` the model's long runs, `make adapt-run` the adaptive loop on transistors at tt and
`make flow` the sequencer's flow.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_analog.sp`, which joins them with wire loads |
| `rtl/rx_ctrl.sv` | tone divider, code multiplexer, test sequencer and the adaptive loop |
| `benches/` | ngspice decks, one a figure group, the model's block benches in `benches/model/`, the logic bench in `benches/logic/` and bench parts in `benches/lib/` |
| `rxmodel/` | channel model, its block-bench runner, noise and bit error rates, PRBS patterns and the eye measurement |
| `flow/` | the sequencer's OpenROAD configuration, constraints and flow script |
| `layout/` | Magic Tcl script of the equalizer core and the GDS post-processing |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `corners/` | crossed-corner and supply-step configurations run by `make crossed` and `make supply-eye` |
| `doc/` | datasheet, design notes, the records of the transimpedance attempts (`attempts/`), design review table, the model's long runs and plots |
| `tests/` | unit tests, own test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tools/` | generators of committed files (`benches/lib/prbs7.sp`, tables, plots) |
