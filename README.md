# schooner-rx

schooner-rx is a 2.5 Gb/s optical receiver front end for the IHP SG13G2 kit, built from sg13_lv devices
on one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). It takes a photodiode current and delivers limited
differential NRZ to the CML latch of an on-chip CDR. A common-gate TIA with a matched dummy half makes the
signal pseudo-differential. Its outputs are AC-coupled into a capacitively degenerated equalizer whose
cross-coupled negative-capacitance (NIC) load cancels most of its output capacitance, so the degeneration
zero is realized as boost. A three-stage CML limiter with an offset-cancellation loop drives the latch. A
switched-mirror injector, a swing detector and a small sequencer form a wafer-sort test mode that needs no
light.

```
          IN (photodiode + pad)
           |
 injector -+-> tia (CG + dummy, cascode, bleeds, AC coupling) -> equalizer (Rs, Cs bank, NIC) -> limiter (3 CML) -+-> OUTP/OUTN
     ^                                                                                  ^ FBP/FBN                 |   to CDR latch
     |                                                                                  +---- offset_loop <-------+
     |                                                                                            detector <------+--> DET
 rx_ctrl (TCK/16, code mux, sequencer) --> injector SWA/SWB, equalizer CODE[2:0], STROBE, DONE
 bias (PTAT core + Vbe loop, start-up) --> 20 uA reference to every analog block
```

The bias reference holds each block's load drop (I x R_rppd) flat over process and lets it rise about
1700 ppm/K, half of PTAT. The equalizer core is drawn in Magic (`layout/equalizer.tcl`), clean in DRC and
LVS, and the channel simulates its extracted netlist. The other blocks are simulated from their
schematics with estimated wire loads. RST_N must be asserted at power-up, because the sequencer's
registers and the code multiplexer are otherwise unknown. The limiter output rests at 0.82 V at ss_hot
and 0.92 V at tt, and swings about 0.5 V a side when limited at ss_hot, into a CML latch with a
current-source tail. The limiter's tails rise 10 to 20 % at 1.32 V, where ff_hot needs the gain.

## Results

The table below is the spec check of `signoff run signoff/schooner_rx_standin.toml` in the fresh-clone
`.ci/run` on commit 371f6f7 (ngspice 45, every analog block as transistors, the equalizer extracted
from its layout and the rest on the schematic with estimated wire loads), written by
`tools/results_table.py` from that run's `spec/values.csv`. The stand-in configuration runs the
channel's own benches, rows and faults, because signoff stops the spec check of
`signoff/schooner_rx.toml` on the locked `out_of_reach` entries (see Running it). The run ends SIGNOFF
OPEN: the one row that misses, the transimpedance, is out of reach and is listed in `signoff/pending`
with its figure. Offset is the mean plus and minus 3 sigma of 30 fixed-seed mismatch samples.
`model_agreement` compares the channel model with the transistors, the `logic` rows come from the
sequencer's RTL in Icarus and its routed netlist, and the rows after `logic_route` are the project's own.

| row | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| transimpedance | dBOhm | 78.74 | 77.32 | 79.52 | 77.55 | 81.21 |
| bandwidth | GHz | 1.977 | 1.802 | 1.869 | 2.092 | 2.241 |
| input_noise | uA rms | 0.7366 | 0.7864 | 0.609 | 0.8812 | 0.6553 |
| eye_height | mV | 326.4 | 273.7 | 345 | 288.4 | 425.5 |
| boost_span | dB | 8.555 | 8.275 | 8.514 | 8.4 | 9.058 |
| offset | uA | -0.659 to 0.781 | -0.974 to 1.12 | -0.451 to 0.553 | -1.01 to 1.14 | -0.39 to 0.482 |
| power | mW | 8.993 |  |  |  |  |
| detector_step | mV | 128.8 | 79.94 | 136.1 | 125.4 | 216.3 |
| eye_jitter | ps pp | 58.7 | 76.23 | 73.25 | 46.44 | 52.34 |
| function_typical | bits | 0 |  |  |  |  |
| function | bits | 0 | 0 | 0 | 0 | 0 |
| nic_net_capacitance | fF | 60.49 | 40.54 | 27.95 | 88.43 | 39.23 |
| nic_rhp_poles | poles | 0 | 0 | 0 | 0 | 0 |
| offset_loop_margin | deg | 81.06 | 85.78 | 80.83 | 80.31 | 70.36 |
| offset_loop_corner | kHz | 276.9 | 189.2 | 209.7 | 399 | 428.9 |
| bias_startup |  | 0.9999 | 0.9996 | 0.9998 | 1 | 1 |
| model_agreement | % | 1.51 | 1.12 | 0.63 | 2.32 | 2.46 |
| logic_bench |  | 0 |  |  |  |  |
| logic_reset |  | 0 |  |  |  |  |
| logic_setup_slack | ns | 3.35 |  |  |  |  |
| logic_hold_slack | ns | 0.128 |  |  |  |  |
| logic_route |  | 0 |  |  |  |  |
| tia_headroom | mV | 87 to 180 | 58.3 to 174 | 70.8 to 198 | 63.6 to 97.5 | 117 to 200 |
| equalizer_headroom | mV | 218.4 | 81.46 | 106.4 | 322.5 | 344.9 |
| nic_cancellation | % | 56.42 | 58.08 | 62.22 | 51.46 | 62.96 |
| latch_tail | mA | 0.4731 | 0.3702 | 0.3922 | 0.5267 | 0.5144 |
| eye_code |  | 0 | 0 | 0 | 0 | 0 |
| limiter_headroom | mV | 196.7 | 84.06 | 141.3 | 252.6 | 311.1 |
| bias_headroom | mV | 223.1 | 67.37 | 158 | 291.7 | 386.1 |
| bias_loop_margin | deg | 81.57 | 83.17 | 87.28 | 77.28 | 84.41 |
| injector_amplitude | uApp | 39.62 | 35.46 | 35.67 | 44.47 | 44.59 |
| tia_cm_loop_margin | deg | 94.08 | 100.9 | 93.61 | 94.49 | 90.74 |

- Every binding row but the transimpedance is met at every corner. The eye opens 274 mV at ss_hot to
  426 mV at ff_cold, the noise is 0.881 uA at ff_hot, the offset stays within 1.14 uA at 3 sigma and
  the bandwidth is 1.80 GHz at ss_hot, 0.1 GHz above its limit.
- The transimpedance is out of reach for the specified blocks and is marked so in the locked limits.
  Its best figure is 77.3 dBOhm at ss_hot (77.5 at ff_hot, 81.2 at ff_cold). The budget and the
  attempts are in `doc/design_notes.rst`.
- The default boost code is 5, chosen by the worst corner's bandwidth (`benches/lib/code.sp`). It gives
  1.80 GHz at ss_hot, and code 4 gives 1.78 GHz (`signoff sim` of `codes` at ss_hot).
- The detector step is a stretch row and misses at ss_hot only (79.9 mV). The jitter, also a stretch
  row, is 76.2 ps at ss_hot against 80 ps.
- `signoff run signoff/equalizer.toml` ends SIGNOFF PASS: DRC clean, LVS matched, and the extracted
  core alone spans 8.20 dB at ff_hot (`boost`, the worst corner).
- Crossed corners (process against supply, temperature and passives) were run once outside CI by
  `make crossed`, with the eye added at the two weakest, and the results are in `doc/design_notes.rst`.
  The NIC's cancellation (49.2 %) and the eye (194 and 207 mV) miss at the crossed hot corners at
  1.08 V with the passives at bcs, and both cases are listed in `signoff/pending`.
- A 20 mV supply step in the middle of a PRBS7 eye costs no opening at tt (322.6 mV) or ss_hot
  (270.9 mV), from `make supply-eye`.
- The datasheet is `doc/datasheet.rst`.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye above is the tt eye of that run, plotted by `tools/plot_eye.py` (`make eye` makes the same from
a `signoff sim` of the `eye` bench). Long runs settle onto the low-frequency gain while isolated bits
reach further, so the low-frequency transimpedance sets the opening. The fresh-clone `.ci/run` with an
empty HOME on 8 cores took 4309 s (72 min), with other simulations running beside it for most of its
first hour. The spec check of `signoff/schooner_rx.toml` ran its benches for 2159 s before it stopped,
that of the stand-in took 1992 s and its faults check 42 s, and `signoff run signoff/equalizer.toml`
about 45 s. In the stand-in's run the eye bench took 662 to 765 s a corner and the model bench, which
simulates its own transistor eye, 780 to 865 s. The two channel configurations run the same benches,
so the whole of `.ci/run` will stay near twice the 30 minutes aimed at until the lock names its
records as files.

## Channel model

`rxmodel/` is a model of the channel's errors and noise, fitted at each corner to block benches that
it runs itself in the loaded channel (`benches/model/`): the photodiode and IN pole, the TIA's load
poles and coupling high-pass, the equalizer's zero and poles at every code, each limiter stage's gain,
poles and static limiting curve, the offset loop's two-pole response in stage 1, and the
input-referred `.noise` density. The
`model` bench also simulates the transistors' PRBS7 eye at the same corner, bits and default code, and
prints the difference of the two vertical openings (`model_agreement`, at most 15 %). The table is from
the `model` bench of the stand-in's whole run above.

| corner | model eye (mV) | transistor eye (mV) | difference (%) | worst fit, 1 MHz to 5 GHz (dB) |
|---|---|---|---|---|
| tt | 331.3 | 326.4 | 1.51 | 0.47 |
| ss_hot | 276.7 | 273.7 | 1.12 | 0.47 |
| ss_cold | 347.1 | 345.0 | 0.63 | 0.66 |
| ff_hot | 295.1 | 288.4 | 2.32 | 0.42 |
| ff_cold | 436.0 | 425.5 | 2.46 | 0.70 |

The longer runs are not in CI. `make model-long` fits the model at each corner and runs PRBS7 over
10160 bits and PRBS15 over 32767 bits at 40 uApp with noise drawn from the `.noise` density (fixed
seeds), the bathtub over the sampling delay, and the sensitivity at a bit error rate of 1e-12. Every
noise figure is therefore an estimate from `.noise`. The last `make model-long` (one `signoff sim` of
bench `model_long` at each corner, on the final circuit) gave the table below, and `doc/model_long.rst`
holds it in full with the worst fit and the output noise.

| corner | PRBS7 eye, clean / with noise (mV) | PRBS15 eye, clean / with noise (mV) | width at 1e-12, PRBS7 (ps) | sensitivity at 1e-12 (uApp) |
|---|---|---|---|---|
| tt | 331 / 283 | 309 / 264 | 281 | 14.5 |
| ss_hot | 276 / 235 | 262 / 214 | 263 | 15.1 |
| ss_cold | 346 / 309 | 328 / 286 | 281 | 12.1 |
| ff_hot | 295 / 241 | 268 / 222 | 281 | 17.4 |
| ff_cold | 435 / 374 | 395 / 349 | 300 | 14.2 |

- Every corner receives 40 uApp far below 1e-12, and the sensitivity at 1e-12 is 17.4 uApp or better.
- The eyes with noise are the inner opening over every bit of the run, so they are lower than the
  two-period eyes of the table above. At ss_hot and ff_hot they fall below the specification's
  250 mV (235 and 241 mV with PRBS7), which the row `eye_height` holds against the transistors' clean
  eye alone.
- PRBS15 closes the eye by 14 to 40 mV more than PRBS7, because its runs of up to 15 equal bits settle
  further onto the low-frequency gain.

![Bathtub at tt](doc/model_bathtub_tt.png)

## Sequencer

`rtl/rx_ctrl.sv` is checked by a self-checking SystemVerilog testbench and a reset test in Icarus
(`benches/logic/`, bench `logic`): 217 checks and no failure, and no output unknown during or after
reset (the bench's logs in the whole run above). The stock OpenROAD flow for ihp-sg13g2 takes it from RTL to a routed layout by
`flow/run_flow.py` (bench `flow`, or `make flow` into `build/flow`), at a 10 ns TCK period, twice the
50 MHz tester clock. In the `flow` bench of the whole run above the routed block has no routing violation,
and with a 5 % derate and the flow's extracted parasitics the worst setup slack is 3.35 ns (slow corner)
and the worst hold slack 0.128 ns (fast corner). It takes 2221 um2 of cells (131 cells) in a
109 x 106 um core. The flow takes about 2 minutes on 2 cores.

![Sequencer layout](doc/sequencer_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project in its `faults`
check. Each must turn a passing item into a failing one. The figures in the last column are from the
`faults` checks of the fresh-clone CI run (the stand-in's for the channel's three faults).

| fault | slip | caught by |
|---|---|---|
| `tia_load_bend` | both TIA loads given one bend with the unbent length, so each load doubles | `bandwidth` (1.11 to 1.42 GHz at every corner) |
| `offset_loop_sign` | the offset loop's first gain pair takes the opposite filter nodes, so the loop feeds back with the wrong sign | `offset_loop_margin` (no unity crossing at ss_hot, -99 to -110 degrees at the other corners) |
| `nic_drains_swapped` | the NIC row drawn with the input pair's drain straps, so both NIC devices are diode loads | `lvs` of `signoff/equalizer.toml` |
| `tone_divider_bit` | the tone taken from the divider's bit 2, so SWA and SWB switch at TCK/8 | `logic_bench` (24 failed checks) |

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
specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on
the list in `signoff/pending`, which CI prints. signoff 1.6c stops that run's spec check after the
benches, because it reads the locked transimpedance row's `out_of_reach` sentences as file paths, and
the stop stands in `signoff/pending` as a fault of the tool. Until the lock names record files,
`signoff/schooner_rx_standin.toml` judges the same benches, rows and faults (`signoff/common/channel.toml`)
against a copy of the locked limits that lacks only `out_of_reach`, and `tests/test_standin.py` holds the
copy equal otherwise. `make signoff` runs both, and `make layout` draws the equalizer core first. `make crossed` runs each block's shortest bench at the crossed corners,
`make supply-eye` the PRBS7 eye with a 20 mV supply step at tt and ss_hot, `make model-long` the
model's long runs and `make flow` the sequencer's flow.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_analog.sp`, which joins them with wire loads |
| `rtl/rx_ctrl.sv` | tone divider, code multiplexer and test sequencer |
| `benches/` | ngspice decks, one a figure group, the model's block benches in `benches/model/`, the logic bench in `benches/logic/` and bench parts in `benches/lib/` |
| `rxmodel/` | channel model, its block-bench runner, noise and bit error rates, PRBS patterns and the eye measurement |
| `flow/` | the sequencer's OpenROAD configuration, constraints and flow script |
| `layout/` | Magic Tcl script of the equalizer core and the GDS post-processing |
| `signoff/` | sign-off configurations, the locked limits, the channel's shared body (`common/`), the stand-in limits (`standin/`) and the pending list |
| `corners/` | crossed-corner and supply-step configurations run by `make crossed` and `make supply-eye` |
| `doc/` | datasheet, design notes, design review table, the model's long runs and plots |
| `tests/` | unit tests, own test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tools/` | generators of committed files (`benches/lib/prbs7.sp`, tables, plots) |
