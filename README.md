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
 bias (constant-gm, start-up) --> 20 uA reference to every analog block
```

## Results

The table below is the spec check of `signoff run signoff/schooner_rx.toml` (ngspice 45, every analog
block as transistors on the schematic with estimated wire loads, no layout yet), written by
`tools/results_table.py` from that run's `spec/values.csv`. Its verdict is SIGNOFF OPEN: every row that
misses is listed in `signoff/pending` with its figure and reason. Offset is the mean plus and minus
3 sigma of 30 fixed-seed mismatch samples. The last three rows are the project's own headroom rows.

| row | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| transimpedance | dBOhm | 76.91 | 77.53 | 73.24 | 78.24 | 76.27 |
| bandwidth | GHz | 1.875 | 1.705 | 1.726 | 1.973 | 2.099 |
| input_noise | uA rms | 1.005 | 1.039 | 0.8742 | 1.173 | 0.9369 |
| eye_height | mV | 149.8 | 148.6 | 92.5 | 187.4 | 165.6 |
| boost_span | dB | 9.672 | 9.741 | 9.735 | 9.213 | 9.879 |
| offset | uA | -1.98 to 2 | -2.24 to 2.29 | -2.53 to 2.35 | -2.05 to 2.25 | -1.7 to 1.68 |
| power | mW | 7.914 |  |  |  |  |
| detector_step | mV | 112.1 | 104.9 | 26.9 | 240.1 | 110.4 |
| eye_jitter | ps pp | 35.77 | 42.1 | 36.39 | 35.97 | 28.76 |
| function_typical | bits | 0 |  |  |  |  |
| function | bits | 0 | 0 | 0 | 0 | 0 |
| nic_net_capacitance | fF | 82.5 | 71.3 | 83.27 | 84.76 | 78.26 |
| nic_rhp_poles | poles | 0 | 0 | 0 | 0 | 0 |
| offset_loop_margin | deg | 92.83 | 93.83 | 94.36 | 92.16 | 92.01 |
| offset_loop_corner | kHz | 291.9 | 219.5 | 156 | 535.5 | 358 |
| bias_startup |  | 1 | 1 | 1 | 1 | 1 |
| tia_headroom | mV | 96.16 | 60.73 | 108.3 | 25.29 | 84.7 |
| equalizer_headroom | mV | 206.6 | 54.74 | 120.1 | 244.5 | 344.1 |
| limiter_headroom | mV | 205.8 | 54.98 | 188.3 | 208 | 371.5 |

- The transimpedance and eye height miss at every corner, noise and offset at four. The attempts so
  far are recorded in `doc/design_notes.rst`.
- The default boost code is 5, chosen by the worst corner's bandwidth (`benches/lib/code.sp`). Its
  zero (0.35 GHz at tt) lies below the TIA load pole (0.83 GHz), and the channel peaks by 2.7 to 4.0 dB.
  Code 2, whose zero sits nearest the load pole, gives 1.54 GHz at tt and 1.45 GHz at ss_hot.
- The detector step is a stretch row and misses at ss_cold (26.9 mV), where the limiter gives 16.9 dB.
- The sequencer's bench and flow, the channel model, the equalizer layout, the planted faults and the
  datasheet are not built yet and stand in `signoff/pending`.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye above is from `make eye` (the `eye` bench at tt through `signoff sim`, plotted by
`tools/plot_eye.py`). The eye bench took 2 min 44 s on one thread, the `selftest` bench 30 s and the
`startup` bench 4 s at tt (each through `signoff sim`, wall clock). The whole `signoff run` took 4 min 42 s on 8 cores, and `.ci/run` 6 min in a fresh clone, package set-up included.

## Running it

The project needs the `signoff` command (installed on the design machines), ngspice with XSPICE and
Icarus Verilog co-simulation, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with
numpy, scipy, pytest and matplotlib. `make setup` installs the Debian and Python packages and builds the
logic for co-simulation.

```
make setup && make eye      # set up, then the PRBS7 eye at tt and doc/eye_tt.png
make test                   # unit tests of the eye measurement
```

`signoff run signoff/schooner_rx.toml` runs every bench at every corner and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on
the list in `signoff/pending`, which CI prints. `make signoff` runs it.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_analog.sp`, which joins them with wire loads |
| `rtl/rx_ctrl.sv` | tone divider, code multiplexer and test sequencer |
| `benches/` | ngspice decks, one a figure group, and bench parts in `benches/lib/` |
| `rxmodel/` | PRBS7 pattern and the eye measurement (later the channel model) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, design review table and plots |
| `tools/` | generators of committed files (`benches/lib/prbs7.sp`) and the eye plot |
