rimpix datasheet
================

rimpix reads one pixel of a soft X-ray imager on IHP SG13G2. A charge-sensitive amplifier with a
compressing MOS feedback capacitance integrates the sensor charge, a flip-capacitor filter subtracts a
50 ns baseline window from a 50 ns signal window, and the result is held for a 2.5 pF SAR-DAC. An 8-bit
current DAC injects known charge for the gain test. Every figure below is from the schematic, simulated by
``signoff`` in the run named in the results table; nothing here is drawn or extracted yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Analog supply vdda
     - 1.08 to 1.32 V (1.20 V typical)
   * - Switch-gate supply vddh
     - 2.25 to 2.75 V, drives only switch gates
   * - Temperature
     - -20 to 85 C
   * - Sensor
     - 100 fF, holes collected (charge enters the CSA input)
   * - Clock
     - 100 MHz, 20 cycles a frame (5 MHz frame rate)
   * - Load
     - 2.5 pF SAR-DAC behind a thick-oxide sampling switch

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - det
     - in
     - sensor node, the CSA input
   * - out
     - out
     - FCF output; V0 about 0.2 V with no signal, rising with charge
   * - sample
     - out
     - SAR-DAC sampling switch gate, 0 to vddh, high from 130 to 170 ns
   * - clk
     - in
     - 100 MHz clock for the tune loop and the sequencer
   * - rst fsh fpre s0 pha phb inj sar
     - in
     - sequencer phases on vdda levels
   * - code7 to code0
     - in
     - injection DAC code, static, vdda levels
   * - gain3 to gain0
     - in
     - FCF capacitor enables, static, vddh levels; 15 gives the nominal 2.8 pF
   * - vdda vddh vssa
     - supply
     - analog supply, switch-gate supply, ground

Frame
-----

.. list-table::
   :header-rows: 1

   * - Cycles
     - Time (ns)
     - Phase
     - CSA
     - FCF
   * - 0 to 1
     - 0 to 20
     - reset
     - reset switch and reference hold on, since 170 ns of the frame before
     - capacitor shorted (cycle 0), then charged between vfcf and vpre (cycle 1)
   * - 2 to 6
     - 20 to 70
     - baseline
     - integrates
     - S0 on, orientation A
   * - 7
     - 70 to 80
     - flip
     - integrates; a photon is expected here
     - S0 off, capacitor turned over
   * - 8 to 12
     - 80 to 130
     - signal
     - integrates
     - S0 on, orientation B
   * - 13 to 19
     - 130 to 200
     - store
     - integrates to 170 ns, then reset
     - S0 off, output held; SAR-DAC tracks 130 to 170 ns

With the test pin high the injection strobe covers cycles 6 and 7. One code is 27 nA in the pixel for
20 ns, four photons.

The CSA reset starts as the SAR-DAC sample ends, so it lasts 50 ns. Charge that arrives after the sample
would be cleared by the frame's reset in any case, so the dead time is the same, and the CSA has the time to
come back from a 1000-photon frame before the next baseline opens. The sequencer also holds the CSA in reset
while its own reset input is low. The drivers also short the FCF capacitor from the end of the SAR sample until the
pre-charge, so that a large frame leaves nothing in the next one.

Results
-------

Every figure is from the schematic (no layout is drawn yet), from one ``signoff run signoff/rimpix.toml`` in a
clean clone by ``.ci/run``, with the corners typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and
fast_hot (ff, 1.32 V, 85 C). The supply-step figure is from the same run's log, read by ``rimpix.post``, because
that run stopped the supply bench at its 30-minute limit after it had printed its readings; the limit is now
90 minutes. Open rows and their reasons are in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_cold
     - fast_hot
     - state
   * - gain (mV/photon)
     - 1.28 to 1.92
     - 1.54
     - -3.81
     - 1.32
     - open
   * - compression, least slope (uV/photon)
     - >= 10
     - -212
     - broken
     - -188
     - open
   * - ENC, .noise estimate (e- rms)
     - <= 130
     - 860
     - 1014
     - 919
     - open
   * - supply step (mV)
     - <= 0.8
     - 5.6
     - not read
     - not read
     - open
   * - settle at 40 ns of store (mV)
     - <= 0.5
     - 5.0
     - 270
     - 10.3
     - open
   * - DAC DNL, 20 samples (LSB)
     - <= 0.8
     - 0.19
     - 0.25
     - 0.16
     - met
   * - DAC charge error, 20 samples (%)
     - <= 4
     - 3.37
     - 3.62
     - 3.23
     - met
   * - power (uW)
     - <= 600
     - 592
     - 
     - 
     - met
   * - one photon after 1000 (mV)
     - 1.28 to 1.92
     - -4.06
     - 
     - 
     - open
   * - 1000-photon swing (mV)
     - <= 700
     - 374
     - -364
     - 301
     - passes the limit; slow_cold broken
   * - stability, least phase margin (deg)
     - >= 45
     - 60 of 5 loops
     - 
     - 
     - open, 3 loops not probed
   * - start-up (us)
     - <= 10
     - 6.0
     - 9.5
     - 4.5
     - met
   * - model, sequencer bench, flow
     - 
     - 
     - 
     - 
     - not built


The channel works at typical and fast_hot for a single frame: one photon reads 1.54 mV at typical, and
1000 photons fold into 374 mV. What breaks the main row is memory: a 1000-photon frame leaves the CSA
drifting for about 150 ns after its reset, so the next frame reads about 5 mV low. At slow_cold the output
alternates from frame to frame, which is not diagnosed yet.

Gain extraction
---------------

A tester measures each pixel's gain from two injection codes (``rimpix.measure.pixel_gain``): the output
difference over the charge difference, with the charge per code from the DAC's trimmed LSB. Codes 16 and 32
keep both readings on the linear part of the transfer. The full tester procedure is not written yet.

Known limitations
-----------------

- The channel has frame-to-frame memory after a large signal. The CSA resets 1 pF of compressed feedback in
  the 20 ns reset, but its output drifts by about 2.5 mV over the next 150 ns, which the flip does not
  remove. One photon after a 1000-photon frame reads wrong.
- At slow_cold the output alternates between frames. The cause is not found yet.
- The ENC estimate is far above its limit. The FCF amplifier's voltage noise on the summing node, which
  carries the 2.8 pF array, dominates.
- The CSA moves by several mV for a 50 mV vdda step, through its folding nodes.
- The FCF output settles to 1 mV only about 5 ns after the flip window at slow_cold.
- The reference buffers and the tune loop have no loop-gain probe yet, and the string current's supply
  rejection is 25 to 36 dB where 60 dB is planned.
- The tune loop's trim has no range left at fast_hot, where R_in rests at its untrimmed value.
