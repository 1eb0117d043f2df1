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

RESULTS_PLACEHOLDER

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
