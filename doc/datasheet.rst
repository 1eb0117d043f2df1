schooner-rx datasheet
=====================

schooner-rx is a 2.5 Gb/s optical receiver front end in IHP SG13G2, built from sg13_lv devices on one
1.2 V supply. It takes the current of an on-chip photodiode and drives limited differential NRZ into
the CML latch of the CDR. A common-gate TIA with a matched dummy half makes the signal
pseudo-differential and AC-couples it into a capacitively degenerated equalizer. The equalizer's
cross-coupled NIC load cancels more than half of its output capacitance, so the degeneration zero is
realized as boost and recovers the bandwidth that the TIA's resistive load costs. A three-stage CML
limiter with an offset-cancellation loop follows. For wafer sort, a switched-mirror injector, a swing
detector and a small sequencer test the channel without light.

Block diagram
-------------

::

            IN (photodiode + pad)
             |
   injector -+-> TIA (CG + dummy) -> equalizer (Rs, Cs bank, NIC) -> limiter (3 CML) -+-> OUTP/OUTN
       ^                                                       ^ FBP/FBN              |   to the CDR latch
       |                                                       +--- offset loop <-----+
       |                                                                detector <----+--> DET
   rx_ctrl (TCK/16, code multiplexer, sequencer) --> SWA/SWB, CODE[2:0], STROBE, DONE
   bias (PTAT core + Vbe loop, start-up) --> 20 uA to every analog block

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
   * - IN
     - input
     - photodiode current into the TIA's common-gate input, which rests at 0.25 to 0.34 V (``tia_op``)
   * - OUTP, OUTN
     - output
     - limited differential output to the CDR latch; OUTP is high for light
   * - DET
     - analog output
     - swing detector, read by the tester at each STROBE
   * - TCK
     - input
     - tester clock, 50 to 100 MHz
   * - RST_N
     - input
     - asynchronous reset of the sequencer, active low, released synchronously
   * - TEST_EN
     - input
     - starts the test sequence (synchronised to TCK)
   * - CFG_CODE[2:0]
     - input
     - boost code from the host's register, passed to the equalizer in normal operation
   * - STROBE
     - output
     - one-TCK pulse at the end of each test step
   * - DONE
     - output
     - high after the sixteenth step until TEST_EN falls
   * - ADAPT_EN
     - input
     - a rise starts the adaptive loop from CFG_CODE (synchronised to TCK); low returns the code to
       CFG_CODE
   * - ADAPT_DONE
     - output
     - high from the loop's end until ADAPT_EN falls
   * - EQ_CODE[2:0]
     - output
     - the boost code in use in every mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - photodiode
     - 0.25 pF, with 0.15 pF of pad
   * - input
     - 40 uApp NRZ about a 20 uA mean, 2.5 Gb/s
   * - load
     - CML latch with a 0.5 mA current-source tail
   * - boost code
     - 0 to 7, default 5
   * - tester clock
     - 50 to 100 MHz

Normal operation
----------------

The host sets CFG_CODE, which reaches the equalizer unchanged while TEST_EN is low. Code 5 is the
default, chosen for the bandwidth at the slow, hot corner. The limiter output rests at 0.82 V at
ss_hot and 0.75 to 0.78 V at tt and ff at 1.08 V and 85 C, because the limiter's tails rise where the
thresholds are low, and at 0.89 V at tt and ff_hot (``limiter_stage``, at the two crossings by
``signoff sim`` on commit 8d699da). Once limited it swings about
0.5 V a side at ss_hot and 0.9 V at ff_hot (stage 3's tail current in ``limiter_stage`` times its
load), and the latch's tail stays within 0.365 to 0.509 mA (``latch_tail``). The differential eye
at 40 uApp is 254 to 613 mV over the five corners and the two crossings at 1.08 V and 85 C (tables
below). The offset loop holds the output's DC difference to zero with a low corner of 191 to 491 kHz
(``offset_loop_corner``). Unless another source is named, the figures in this datasheet
come from the whole ``signoff run`` whose table follows.

RST_N must be asserted at power-up. Until it is, the sequencer's registers and the code multiplexer are
unknown, and so is the code that reaches the equalizer. RST_N clears every output without a TCK edge.

Results
-------

The table is the spec check of the whole ``signoff run signoff/schooner_rx.toml`` in a fresh-clone
``.ci/run`` on commit 8d699da, written by ``tools/results_table.py --rst`` from that run. Every analog
figure comes from transistors in ngspice 45, with the equalizer's extracted layout and the other blocks'
schematics with estimated wire loads. The status is signoff's own, and "on the schematic" says that not
every block is drawn yet. The missed rows stand in ``signoff/pending`` with their reasons. Offset is the
mean plus and minus 3 sigma of 30 fixed-seed mismatch samples. The input noise is the input-referred
``.noise`` density integrated from 1 MHz to exactly 1.9 GHz.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - from
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - status
   * - transimpedance
     - at least 80
     - dBOhm
     - transistors, equalizer extracted
     - 80.64
     - 77.76
     - 78.87
     - 80.36
     - 84.48
     - missed on the schematic
   * - bandwidth
     - at least 1.7
     - GHz
     - transistors, equalizer extracted
     - 1.943
     - 1.785
     - 1.858
     - 2.052
     - 2.183
     - met on the schematic
   * - input_noise
     - at most 0.9
     - uA rms
     - transistors, equalizer extracted
     - 0.7461
     - 0.7995
     - 0.6203
     - 0.8904
     - 0.6628
     - met on the schematic
   * - eye_height
     - at least 250
     - mV
     - transistors, equalizer extracted
     - 403.3
     - 287.5
     - 320.7
     - 397.8
     - 613.2
     - met on the schematic
   * - boost_span
     - at least 8
     - dB
     - transistors, equalizer extracted
     - 8.552
     - 8.274
     - 8.51
     - 8.396
     - 9.054
     - met on the schematic
   * - offset
     - at least -2, at most 2
     - uA
     - transistors, equalizer extracted
     - -0.706 to 0.65
     - -1.18 to 1.08
     - -0.57 to 0.532
     - -1.04 to 0.964
     - -0.372 to 0.345
     - met on the schematic
   * - power
     - at most 30
     - mW
     - transistors, equalizer extracted
     - 11.16
     -
     -
     -
     -
     - met on the schematic
   * - detector_step
     - at least 100
     - mV
     - transistors, equalizer extracted
     - 170.3
     - 86.55
     - 124.5
     - 197.8
     - 258.7
     - missed on the schematic (stretch)
   * - eye_jitter
     - at most 80
     - ps pp
     - transistors, equalizer extracted
     - 59.64
     - 77.1
     - 73.93
     - 47.25
     - 53.38
     - met on the schematic (stretch)
   * - function_typical
     - at most 0
     - bits
     - transistors, equalizer extracted
     - 0
     -
     -
     -
     -
     - met on the schematic
   * - function
     - at most 0
     - bits
     - transistors, equalizer extracted
     - 0
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - nic_net_capacitance
     - at least 0
     - fF
     - transistors, equalizer extracted
     - 67.92
     - 45.55
     - 31.57
     - 97.44
     - 49.78
     - met on the schematic
   * - nic_rhp_poles
     - at most 0
     - poles
     - transistors, equalizer extracted
     - 0
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - offset_loop_margin
     - at least 60
     - deg
     - transistors, equalizer extracted
     - 79.47
     - 85.54
     - 81.34
     - 77.92
     - 65.21
     - met on the schematic
   * - offset_loop_corner
     - at most 1000
     - kHz
     - transistors, equalizer extracted
     - 296.4
     - 191.1
     - 204.2
     - 430.4
     - 491.1
     - met on the schematic
   * - bias_startup
     - at least 0.95, at most 1.05
     -
     - transistors, bias alone
     - 0.9939
     - 0.9838
     - 0.9909
     - 0.996
     - 0.9981
     - met on the schematic
   * - model_agreement
     - at most 15
     - %
     - model against transistors
     - 1.88
     - 1.04
     - 0.61
     - 2.3
     - 2.3
     - met on the schematic
   * - logic_bench
     - at most 0
     -
     - RTL in Icarus
     - 0
     -
     -
     -
     -
     - met
   * - logic_reset
     - at most 0
     -
     - RTL in Icarus
     - 0
     -
     -
     -
     -
     - met
   * - logic_setup_slack
     - at least 0
     - ns
     - routed sequencer
     - 1.748
     -
     -
     -
     -
     - met
   * - logic_hold_slack
     - at least 0
     - ns
     - routed sequencer
     - 0.0936
     -
     -
     -
     -
     - met
   * - logic_route
     - at most 0
     -
     - routed sequencer
     - 0
     -
     -
     -
     -
     - met
   * - tia_headroom
     - at least 50
     - mV
     - transistors, equalizer extracted
     - 87 to 180
     - 58.4 to 174
     - 70.8 to 198
     - 63.7 to 97.5
     - 117 to 200
     - met on the schematic
   * - equalizer_headroom
     - at least 50
     - mV
     - transistors, equalizer extracted
     - 218.4
     - 81.49
     - 106.4
     - 322.6
     - 344.9
     - met on the schematic
   * - nic_cancellation
     - at least 50
     - %
     - transistors, equalizer extracted
     - 55.11
     - 57.07
     - 61.36
     - 50.06
     - 61.05
     - met on the schematic
   * - latch_tail
     - at least 0.35, at most 0.65
     - mA
     - transistors, equalizer extracted
     - 0.4616
     - 0.3648
     - 0.3976
     - 0.5085
     - 0.4978
     - met on the schematic
   * - eye_code
     - at least 0, at most 0
     -
     - transistors, equalizer extracted
     - 0
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - limiter_headroom
     - at least 50
     - mV
     - transistors, equalizer extracted
     - 153.6
     - 75.11
     - 151.1
     - 157.9
     - 224.3
     - met on the schematic
   * - bias_headroom
     - at least 50
     - mV
     - transistors, bias alone
     - 223.1
     - 67.38
     - 158
     - 291.8
     - 386.1
     - met on the schematic
   * - bias_loop_margin
     - at least 60
     - deg
     - transistors, bias alone
     - 71.7
     - 74.36
     - 77.31
     - 67.46
     - 74.01
     - met on the schematic
   * - injector_amplitude
     - at least 34, at most 46
     - uApp
     - transistors, equalizer extracted
     - 39.62
     - 35.46
     - 35.67
     - 44.44
     - 44.6
     - met on the schematic
   * - tia_cm_loop_margin
     - at least 60
     - deg
     - transistors, equalizer extracted
     - 94.08
     - 100.9
     - 93.61
     - 94.49
     - 90.74
     - met on the schematic
   * - adapt_preamp_gain
     - at least 14
     - dB
     - transistors, equalizer extracted
     - 16.26
     - 15.28
     - 15.13
     - 16.78
     - 17.2
     - met on the schematic
   * - reference_limiting
     - at least 0.95
     -
     - transistors, block alone
     - 0.9991
     - 0.9977
     - 0.9951
     - 0.9993
     - 0.9994
     - met on the schematic
   * - adapt_offset
     - at least -0.12, at most 0.12
     - dB
     - transistors, detectors and comparator
     - -14.4 to 12.7
     -
     -
     -
     -
     - missed on the schematic
   * - adapt_comparator_select
     - at most 0
     -
     - transistors, block alone
     - 0
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - adapt_code_distance
     - at most 1
     - codes
     - model, blocks from transistor benches
     - 2
     - 2
     - 2
     - 1
     - 2
     - missed on the schematic
   * - adapt_eye_ratio
     - at least 0.9
     -
     - model, blocks from transistor benches
     - 0.9982
     - 0.9907
     - 0.9955
     - 0.9967
     - 0.9966
     - met on the schematic
   * - adapt_dark_moves
     - at most 0
     - steps
     - model, blocks from transistor benches
     - 0
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - adapt_cycles
     - at most 512
     - TCK
     - model, blocks from transistor benches
     - 471
     - 510
     - 510
     - 510
     - 510
     - met on the schematic
   * - adapt_logic_cycles
     - at most 512
     - TCK
     - RTL in Icarus
     - 289
     -
     -
     -
     -
     - met
   * - adapt_power
     - at most 2
     - mW
     - transistors, loop's blocks alone
     - 1.754
     -
     -
     -
     -
     - met on the schematic

.. list-table::
   :header-rows: 1

   * - corner
     - eye (mV)
     - jitter (ps)
     - bit errors
     - model against transistors (%)
   * - tt
     - 403.3
     - 59.6
     - 0
     - 1.88
   * - ss_hot
     - 287.5
     - 77.1
     - 0
     - 1.04
   * - ss_cold
     - 320.7
     - 73.9
     - 0
     - 0.61
   * - ff_hot
     - 397.8
     - 47.3
     - 0
     - 2.30
   * - ff_cold
     - 613.2
     - 53.4
     - 0
     - 2.30

The eyes are from the run above. The same run's ``signoff run signoff/low_supply.toml`` holds the
channel's rows at typical transistors and passives at 1.08 V and 85 C (``tt_hot_low``) and at fast
transistors with the passives at bcs at 1.08 V and 85 C (``ff_hot_low``), two crossings of the
specified range that the corners above leave out. The noise there misses by 2.8 % and stands in
``signoff/pending``. The transimpedance is least over the specified range at ss, 85 C, 1.08 V with the
passives at bcs: 74.0 dBOhm (``signoff sim`` of ``ac`` with ``corners/crossed.toml`` on commit
8d699da).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - from
     - tt_hot_low
     - ff_hot_low
     - status
   * - transimpedance
     - at least 80
     - dBOhm
     - transistors, equalizer extracted
     - 76.74
     - 76.43
     - missed on the schematic
   * - bandwidth
     - at least 1.7
     - GHz
     - transistors, equalizer extracted
     - 1.857
     - 1.951
     - met on the schematic
   * - input_noise
     - at most 0.9
     - uA rms
     - transistors, equalizer extracted
     - 0.858
     - 0.9255
     - missed on the schematic
   * - eye_height
     - at least 250
     - mV
     - transistors, equalizer extracted
     - 261.2
     - 254.1
     - met on the schematic
   * - function
     - at most 0
     - bits
     - transistors, equalizer extracted
     - 0
     - 0
     - met on the schematic
   * - eye_jitter
     - at most 80
     - ps pp
     - transistors, equalizer extracted
     - 61.8
     - 47.54
     - met on the schematic (stretch)

The model's long runs (``make model-long``, model with noise from ``.noise``) give a sensitivity at a
bit error rate of 1e-12 of 14.5 uApp at tt and 17.4 uApp at ff_hot, the poorest of the five corners
run, and each of them receives 40 uApp far below 1e-12. The full table is in the model's long-run record.

Curves
------

.. figure:: model_transimpedance_tt.png

   Channel transimpedance at every code, tt (transistors, equalizer extracted; ``make model-long``).

.. figure:: model_noise_density_tt.png

   Input-referred noise density, tt (``.noise`` on transistors; ``make model-long``).

.. figure:: eye_tt.png

   PRBS7 eye at 40 uApp, tt (transistors, equalizer extracted; ``eye`` bench of the run above).

.. figure:: eye_ff_hot.png

   PRBS7 eye at 40 uApp, ff_hot, the hot corner at 1.32 V (same run).

.. figure:: model_bathtub_tt.png

   Bathtub of PRBS7 at 40 uApp, tt (model with noise drawn from ``.noise``; ``make model-long``).

.. figure:: model_bathtub_ff_hot.png

   Bathtub at ff_hot, the poorest of the five corners run (same target).

Test mode
---------

With TEST_EN high the sequencer runs 16 steps of 128 TCK each (2048 TCK, 41 us at 50 MHz), starting on
the third TCK edge after TEST_EN rises. It steps the boost code from 0 to 7, with the injector tone off
and then on at each code. With the tone off, SWA keeps one 20 uA source on the TIA input, so entering
the test moves no mean current through the coupling or the loop. With the tone on, both sources switch
together at TCK/16 (8 TCK on, 8 off) and give 40 uApp about the same mean. STROBE is a one-TCK pulse
that rises on the edge that ends each step, where the tester reads DET. DONE rises one TCK after the
sixteenth strobe and stays high until TEST_EN falls. Dropping TEST_EN returns the code to CFG_CODE and
restarts the next run from step 0. DET ripples with the tone, so its value at STROBE depends on the
number of TCK from RST_N's release to TEST_EN's rise; the detector_step figures are for 3 TCK, the
spacing of the ``selftest`` bench.

The tone at TCK/16 lies far below every equalizer zero and is limited, so DET does not show a code's
boost. Each code is screened for oscillation (DET must stay low with the tone off, which is the NIC's
risk) and for a broken chain (DET must rise with the tone on). The bank capacitors themselves are not
observed by this test.

Adaptive mode
-------------

With ADAPT_EN high and TEST_EN low the loop sets the boost code from the received data, clocked by
TCK. A preamplifier of 16.3 dB (tt) off the limiter input feeds one power detector, and a six-stage
reference limiter off OUTP/OUTN, whose last tail is a 10-bit current DAC (the swing word W), feeds a
matched one. Each detector gives a high band (above about 1 GHz) and a low band (below about
0.1 GHz). A clocked comparator weighs one band of the input against the same band of the copy once a
TCK, with its operands swapped on every other comparison. A decision is 4 TCK of settling and
8 comparisons, 13 TCK in all: 7 or 8 alike step, anything else holds.

.. list-table::
   :header-rows: 1

   * - step
     - decisions
     - action
   * - light check
     - 2
     - low band at W = 1023 must be short of the copy, and at W = 32 ahead of it, or the loop ends with
       the code held
   * - swing balance
     - until a hold or a reversal at the fine gear
     - W steps by a quarter, a sixteenth, then 2.3 % of itself, one gear finer at every reversal
   * - code steps
     - high band, then the swing again
     - the code steps up when the input's high band is short, down when it is ahead
   * - end
     - 
     - at a high-band hold, a step back against the last one, a step demanded against a rail, or after
       39 decisions (510 TCK)

TEST_EN takes precedence and stops the loop. The comparator's clock is TCK gated by ADAPT_EN, so the
loop draws no clock power in normal and test modes.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - load on the limiter input, a side
     - 4.7 fF
     - ``adapt_preamp`` at tt, transistors
   * - load on OUTP/OUTN, a side
     - 2.5 to 2.9 fF
     - ``reference_limiter`` at every corner, transistors
   * - channel bandwidth at ss_hot with the loop's loads
     - 1.785 GHz
     - ``ac``, transistors
   * - copy's swing, W = 32 to 1023, a side
     - 18 to 477 mV over the corners
     - ``reference_limiter`` in the fresh-clone run on commit aeaaa42, transistors
   * - loop power at tt
     - 1.75 mW
     - ``adapt_power``, transistors
   * - TCK to ADAPT_DONE
     - at most 510 by construction
     - ``logic`` bench (Icarus) and ``adapt_model`` (model)
   * - adapted code against the best-eye code
     - within 2 codes, adapted eye at least 0.990 of the best
     - ``adapt_model`` at every corner (model)
   * - from code 6 at 40 uApp, tt
     - code 6, 5, 4, 3, ADAPT_DONE after 328 TCK (model: code 4 after 406 TCK)
     - ``make adapt-run``, transistors with the blocks of commit 434de75

The detectors' and comparator's offset is far above its limit (``signoff/pending``), so the loop's
accuracy on silicon is not yet shown. The closed-loop figures above come from the channel model with
the offset row's limit applied, not from the measured offsets.

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - area
     - source
   * - equalizer core
     - 125.4 x 76.5 um (9597 um2)
     - ``signoff run signoff/equalizer.toml``, drawn in Magic
   * - sequencer and adaptive loop logic
     - 10769 um2 of cells (779 cells) in a 149.8 x 143.6 um core, 190 x 190 um die
     - ``flow`` bench, stock OpenROAD flow
   * - TIA, limiter, offset loop, bias, injector, detector
     - not drawn
     -

Not drawn yet
-------------

The TIA, the limiter and its offset loop, the bias, the injector and the detector are simulated from
their schematics with estimated wire loads. Only the equalizer core is drawn and extracted, and the
sequencer is placed and routed on its own. The top-level assembly, the pads and the supply network are
not drawn. The adaptive loop's preamplifier, reference limiter, detectors and comparator are
simulated from their schematics with estimated wire loads.
