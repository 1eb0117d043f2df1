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
     - photodiode current into the TIA's common-gate input, which rests at 0.23 to 0.33 V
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
default, chosen for the bandwidth at the slow, hot corner. The limiter output rests at VDD - 0.26 V
(0.93 V at tt, 0.82 V at ss_hot) and swings 0.5 V a side once limited, which keeps the latch's clock
switch and tail in saturation at 1.08 V. At 40 uApp the limiter does not limit fully, so the
differential eye is 200 to 262 mV (table below). The offset loop holds the output's DC difference to
zero with a low corner of 187 to 403 kHz.

RST_N must be asserted at power-up. Until it is, the sequencer's registers and the code multiplexer are
unknown, and so is the code that reaches the equalizer. RST_N clears every output without a TCK edge.

Results
-------

RESULTS_TABLE

Curves
------

.. figure:: model_transimpedance_tt.png

   Channel transimpedance at every code, tt (transistors, equalizer extracted; ``make model-long``).

.. figure:: model_noise_density_tt.png

   Input-referred noise density, tt (``.noise`` on transistors; ``make model-long``).

.. figure:: eye_tt.png

   PRBS7 eye at 40 uApp, tt (transistors, equalizer extracted; ``eye`` bench of the run above).

.. figure:: eye_ff_hot.png

   PRBS7 eye at 40 uApp, ff_hot, the corner with the smallest eye (same run).

.. figure:: model_bathtub_tt.png

   Bathtub of PRBS7 at 40 uApp, tt (model with noise drawn from ``.noise``; ``make model-long``).

.. figure:: model_bathtub_ff_hot.png

   Bathtub at ff_hot, the corner with the poorest sensitivity (same target).

Test mode
---------

With TEST_EN high the sequencer runs 16 steps of 128 TCK each (2048 TCK, 41 us at 50 MHz), starting on
the third TCK edge after TEST_EN rises. It steps the boost code from 0 to 7, with the injector tone off
and then on at each code. With the tone off, SWA keeps one 20 uA source on the TIA input, so entering
the test moves no mean current through the coupling or the loop. With the tone on, both sources switch
together at TCK/16 (8 TCK on, 8 off) and give 40 uApp about the same mean. STROBE is a one-TCK pulse
that rises on the edge that ends each step, where the tester reads DET. DONE rises one TCK after the
sixteenth strobe and stays high until TEST_EN falls. Dropping TEST_EN returns the code to CFG_CODE and
restarts the next run from step 0.

The tone at TCK/16 lies far below every equalizer zero and is limited, so DET does not show a code's
boost. Each code is screened for oscillation (DET must stay low with the tone off, which is the NIC's
risk) and for a broken chain (DET must rise with the tone on). The bank capacitors themselves are not
observed by this test.

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - area
     - source
   * - equalizer core
     - 96.4 x 75.6 um (7283 um2)
     - ``signoff run signoff/equalizer.toml``, drawn in Magic
   * - sequencer
     - 2221 um2 of cells (131 cells) in a 109 x 106 um core
     - ``flow`` bench, stock OpenROAD flow
   * - TIA, limiter, offset loop, bias, injector, detector
     - not drawn
     -

Not drawn yet
-------------

The TIA, the limiter and its offset loop, the bias, the injector and the detector are simulated from
their schematics with estimated wire loads. Only the equalizer core is drawn and extracted, and the
sequencer is placed and routed on its own. The top-level assembly, the pads and the supply network are
not drawn. The adaptive loop that would set the boost code from high-frequency power is later work.
