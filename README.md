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
Offset is the mean plus and minus 3 sigma of 30 fixed-seed mismatch samples. The rows after
`bias_startup` are the project's own.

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
  every headroom row, the latch tail and the injector amplitude are met at every corner.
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
- The sequencer's bench and flow, the channel model, the planted faults and the datasheet are not
  built yet and stand in `signoff/pending`.

![PRBS7 eye at tt](doc/eye_tt.png)

The eye above is the tt eye of that run, plotted by `tools/plot_eye.py` (`make eye` makes the same from
a `signoff sim` of the `eye` bench). Long runs settle at about +-117 mV while isolated bits reach +-215 mV, so the
low-frequency transimpedance sets the opening. The eye bench took 5 min 22 s at tt on one thread while
four other simulations shared the machine. The whole `signoff run signoff/schooner_rx.toml` took
7 min 56 s on 8 cores, `signoff run signoff/equalizer.toml` 9 s, and `.ci/run` 6 min 39 s to 7 min 31 s in three fresh clones with an empty HOME,
package set-up and layout included, where both configurations gave the figures above.

## Equalizer layout

![Equalizer core](doc/equalizer_layout.png)

The core is 96.4 x 75.6 um (7283 um2, `signoff run signoff/equalizer.toml`), wider than the 80 um
planned, because the NIC tails grew to 100 um. The input pair and the NIC pair are two-finger units in
ABBA order with dummies, and the bank is 14 unit MIMs of 10.05 um with the two Cc halves in a 4 x 4
array. The picture is rendered by `make layout` from the GDS that it writes under `build/`.

## Running it

The project needs the `signoff` command (installed on the design machines), ngspice with XSPICE and
Icarus Verilog co-simulation, Icarus Verilog, Magic and KLayout with its Python module, the IHP SG13G2
kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and matplotlib. `make setup` installs the
Debian and Python packages and builds the logic for co-simulation.

```
make setup && make eye      # set up, then the PRBS7 eye at tt and doc/eye_tt.png
make test                   # unit tests of the eye measurement and the equalizer replicas
```

`signoff run signoff/schooner_rx.toml` runs every bench at every corner and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on
the list in `signoff/pending`, which CI prints. `make signoff` runs it, and `make layout` draws the
equalizer core first. `make crossed` runs each block's shortest bench at the crossed corners.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `rx_analog.sp`, which joins them with wire loads |
| `rtl/rx_ctrl.sv` | tone divider, code multiplexer and test sequencer |
| `benches/` | ngspice decks, one a figure group, and bench parts in `benches/lib/` |
| `rxmodel/` | PRBS7 pattern and the eye measurement (later the channel model) |
| `layout/` | Magic Tcl script of the equalizer core and the GDS post-processing |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `corners/` | crossed-corner configuration run by `make crossed` |
| `doc/` | design notes, design review table and plots |
| `tools/` | generators of committed files (`benches/lib/prbs7.sp`) and the eye plot |
