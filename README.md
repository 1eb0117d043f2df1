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
registers and the code multiplexer are otherwise unknown. The limiter output rests at VDD - 0.26 V
(0.93 V at tt, 0.82 V at ss_hot) and swings 0.5 V a side when limited, into a CML latch with a
current-source tail.

## Results

The table below is the spec check of `signoff run signoff/schooner_rx.toml` (ngspice 45, every analog
block as transistors, the equalizer extracted from its layout and the rest on the schematic with
estimated wire loads), written by `tools/results_table.py` from that run's `spec/values.csv`. The run
ends SIGNOFF OPEN: every row that misses is listed in `signoff/pending` with its figure and reason.
Offset is the mean plus and minus 3 sigma of 30 fixed-seed mismatch samples. `model_agreement` compares
the channel model with the transistors, the `logic` rows come from the sequencer's RTL in Icarus and
its routed netlist, and the rows after `logic_route` are the project's own.

| row | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| transimpedance | dBOhm | 75.68 | 75.5 | 76.91 | 74.3 | 76.75 |
| bandwidth | GHz | 1.97 | 1.776 | 1.847 | 2.083 | 2.258 |
| input_noise | uA rms | 0.7735 | 0.8244 | 0.6358 | 0.9295 | 0.6829 |
| eye_height | mV | 233.2 | 225 | 262 | 200.1 | 261.5 |
| boost_span | dB | 8.964 | 8.818 | 9.07 | 8.658 | 9.371 |
| offset | uA | -3.44 to 3.31 | -4.24 to 4.06 | -2.23 to 2.14 | -5.02 to 4.8 | -2.39 to 2.3 |
| power | mW | 8.403 |  |  |  |  |
| detector_step | mV | 80.34 | 60.7 | 99.94 | 70 | 125.4 |
| eye_jitter | ps pp | 53.25 | 69.6 | 67.5 | 40.95 | 47.64 |
| function_typical | bits | 0 |  |  |  |  |
| function | bits | 0 | 0 | 0 | 0 | 0 |
| nic_net_capacitance | fF | 41.33 | 30.27 | 20.2 | 61.29 | 18.33 |
| nic_rhp_poles | poles | 0 | 0 | 0 | 0 | 0 |
| offset_loop_margin | deg | 91.31 | 93.32 | 90.74 | 91.51 | 88.66 |
| offset_loop_corner | kHz | 262.7 | 197.5 | 187.4 | 402.7 | 347.4 |
| bias_startup |  | 0.9999 | 0.9996 | 0.9998 | 1 | 1 |
| model_agreement | % | 2.28 | 1.61 | 1.32 | 3.18 | 2.37 |
| logic_bench |  | 0 |  |  |  |  |
| logic_reset |  | 0 |  |  |  |  |
| logic_setup_slack | ns | 3.35 |  |  |  |  |
| logic_hold_slack | ns | 0.128 |  |  |  |  |
| logic_route |  | 0 |  |  |  |  |
| tia_headroom | mV | 88.9 to 183 | 59.6 to 176 | 73 to 201 | 72 to 99.5 | 119 to 205 |
| equalizer_headroom | mV | 204.5 | 59.72 | 97.98 | 300.6 | 337.6 |
| nic_cancellation | % | 57.07 | 56.88 | 60.58 | 53.35 | 64.45 |
| latch_tail | mA | 0.4779 | 0.3675 | 0.3956 | 0.533 | 0.5237 |
| eye_code |  | 0 | 0 | 0 | 0 | 0 |
| limiter_headroom | mV | 235.5 | 96.62 | 145.9 | 320.6 | 379.2 |
| bias_headroom | mV | 223.1 | 67.37 | 158 | 291.7 | 386.1 |
| bias_loop_margin | deg | 81.57 | 83.17 | 87.28 | 77.28 | 84.41 |
| injector_amplitude | uApp | 39.62 | 35.46 | 35.67 | 44.48 | 44.6 |
| tia_cm_loop_margin | deg | 94.59 | 101.5 | 94.02 | 94.91 | 90.79 |

- Bandwidth, boost span, power, function, the NIC's stability and cancellation, both loops, start-up,
  every headroom row, the latch tail, the injector amplitude, the model's agreement and every logic
  row are met at every corner.
- The transimpedance misses at every corner (74.3 dBOhm at ff_hot to 76.9 at ss_cold), and the eye
  height at tt, ss_hot and ff_hot, which follows it. Noise misses at ff_hot only (0.930 uA). The offset
  misses at every corner. The budget and six recorded attempts are in `doc/design_notes.rst`: at
  1.8 GHz, three plain CML stages with the specified TIA and equalizer fall about 5 to 7 dB short.
- The default boost code is 5, chosen by the worst corner's bandwidth (`benches/lib/code.sp`). It gives
  1.78 GHz at ss_hot, and code 4 gives 1.75 GHz (`codes` at ss_hot).
- The detector step is a stretch row and misses at every corner but ff_cold (61 to 100 mV), because
  the limiter is not driven into limiting at this transimpedance.
- `signoff run signoff/equalizer.toml` ends SIGNOFF PASS: DRC clean, LVS matched, and the extracted
  core alone spans 8.50 dB at ff_hot (`boost`, the worst corner).
- Crossed corners (process against supply, temperature and passives) were run once outside CI by
  `make crossed`, and the results are in `doc/design_notes.rst`.
- The datasheet is `doc/datasheet.rst`.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye above is the tt eye of that run, plotted by `tools/plot_eye.py` (`make eye` makes the same from
a `signoff sim` of the `eye` bench). Long runs settle at about +-117 mV while isolated bits reach +-215 mV, so the
low-frequency transimpedance sets the opening. In a fresh-clone `.ci/run` with an empty HOME on 8 cores
the eye bench took 411 s (tt) to 663 s (ss_hot) a corner and the model bench, which simulates its own
transistor eye, 430 to 679 s. The spec check of `signoff run signoff/schooner_rx.toml` took 1184 s, its
faults check 27 s, `signoff run signoff/equalizer.toml` about 40 s, and the whole of `.ci/run` 21 min,
package set-up and layout included.

## Channel model

`rxmodel/` is a model of the channel's errors and noise, fitted at each corner to block benches that
it runs itself in the loaded channel (`benches/model/`): the photodiode and IN pole, the TIA's load
poles and coupling high-pass, the equalizer's zero and poles at every code, each limiter stage's gain,
poles and static limiting curve, the offset loop's shelf, and the input-referred `.noise` density. The
`model` bench also simulates the transistors' PRBS7 eye at the same corner, bits and default code, and
prints the difference of the two vertical openings (`model_agreement`, at most 15 %). The table is from
the `model` bench of the whole run above.

| corner | model eye (mV) | transistor eye (mV) | difference (%) | worst fit, 1 MHz to 5 GHz (dB) |
|---|---|---|---|---|
| tt | 238.5 | 233.2 | 2.28 | 0.41 |
| ss_hot | 228.6 | 225.0 | 1.61 | 0.38 |
| ss_cold | 265.5 | 262.0 | 1.32 | 0.53 |
| ff_hot | 206.5 | 200.1 | 3.18 | 0.46 |
| ff_cold | 267.7 | 261.5 | 2.37 | 0.64 |

The longer runs are not in CI. `make model-long` fits the model at each corner and runs PRBS7 over
10160 bits and PRBS15 over 32767 bits at 40 uApp with noise drawn from the `.noise` density (fixed
seeds), the bathtub over the sampling delay, and the sensitivity at a bit error rate of 1e-12. Every
noise figure is therefore an estimate from `.noise`. The last `make model-long` (one `signoff sim` of
bench `model_long` at each corner) gave the table below, and `doc/model_long.rst` holds it in full with the worst fit and the output noise.

| corner | PRBS7 eye, clean / with noise (mV) | PRBS15 eye, clean / with noise (mV) | width at 1e-12, PRBS7 (ps) | sensitivity at 1e-12 (uApp) |
|---|---|---|---|---|
| tt | 238 / 202 | 224 / 190 | 281 | 14.7 |
| ss_hot | 228 / 195 | 217 / 180 | 263 | 15.2 |
| ss_cold | 265 / 235 | 253 / 219 | 281 | 12.1 |
| ff_hot | 205 / 168 | 190 / 157 | 281 | 17.9 |
| ff_cold | 266 / 229 | 248 / 214 | 300 | 14.7 |

- Every corner receives 40 uApp far below 1e-12, and the sensitivity at 1e-12 is 17.9 uApp or better.
- The eyes with noise are the inner opening over every bit of the run, so they are lower than the
  two-period eyes of the table above. Like the transistors' eye, every one is below the specification's
  250 mV, which the row `eye_height` holds against the transistors alone.
- PRBS15 closes the eye by 10 to 17 mV more than PRBS7, because its runs of up to 15 equal bits settle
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
`faults` checks of the fresh-clone CI run, except the margins of `offset_loop_sign`, which come from
`signoff sim` of `loop` on a patched copy at ss_hot, ss_cold and ff_cold.

| fault | slip | caught by |
|---|---|---|
| `tia_load_bend` | both TIA loads given one bend with the unbent length, so each load doubles | `bandwidth` (1.06 to 1.39 GHz at every corner) |
| `offset_loop_sign` | the offset loop's gain pair takes the opposite filter nodes, so the loop feeds back with the wrong sign | `offset_loop_margin` (no unity crossing at tt and ff_hot, -87 to -91 degrees at the other corners) |
| `nic_drains_swapped` | the NIC row drawn with the input pair's drain straps, so both NIC devices are diode loads | `lvs` of `signoff/equalizer.toml` |
| `tone_divider_bit` | the tone taken from the divider's bit 2, so SWA and SWB switch at TCK/8 | `logic_bench` (24 failed checks) |

The TIA fault also moves the model. Run through `model_long` at tt on a patched copy, the model's TIA
pole falls from 0.86 to 0.48 GHz and its PRBS7 eye grows from 238 to 329 mV, because the fault doubles
the gain while it halves the bandwidth.

## Equalizer layout

![Equalizer core](doc/equalizer_layout.png)

The core is 96.4 x 75.6 um (7283 um2, `signoff run signoff/equalizer.toml`), wider than the 80 um
planned, because the NIC tails grew to 100 um. The input pair and the NIC pair are two-finger units in
ABBA order with dummies, and the bank is 14 unit MIMs of 10.05 um with the two Cc halves in a 4 x 4
array. The picture is rendered by `make layout` from the GDS that it writes under `build/`.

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
the list in `signoff/pending`, which CI prints. `make signoff` runs it, and `make layout` draws the
equalizer core first. `make crossed` runs each block's shortest bench at the crossed corners,
`make model-long` the model's long runs and `make flow` the sequencer's flow.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_analog.sp`, which joins them with wire loads |
| `rtl/rx_ctrl.sv` | tone divider, code multiplexer and test sequencer |
| `benches/` | ngspice decks, one a figure group, the model's block benches in `benches/model/`, the logic bench in `benches/logic/` and bench parts in `benches/lib/` |
| `rxmodel/` | channel model, its block-bench runner, noise and bit error rates, PRBS patterns and the eye measurement |
| `flow/` | the sequencer's OpenROAD configuration, constraints and flow script |
| `layout/` | Magic Tcl script of the equalizer core and the GDS post-processing |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `corners/` | crossed-corner configuration run by `make crossed` |
| `doc/` | datasheet, design notes, design review table, the model's long runs and plots |
| `tests/` | unit tests, own test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tools/` | generators of committed files (`benches/lib/prbs7.sp`, tables, plots) |
