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

Every figure is from the schematic (no layout is drawn yet), from one ``.ci/run`` of commit 4797c75 in a clean
clone, which ran ``signoff run signoff/rimpix.toml`` with the corners typical (tt, 1.20 V, 27 C), slow_cold (ss,
1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C). The phase margins are read from that run's loop files by
``rimpix.post``'s own functions, because the bench's post refuses a run with three of its eight loops
missing. Open rows and their reasons are in ``signoff/pending``.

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
     - 1.36
     - 1.30
     - 1.34
     - met
   * - compression, least slope (uV/photon)
     - >= 10
     - 158
     - 144
     - 143
     - met
   * - ENC, .noise estimate (e- rms)
     - <= 130
     - 858
     - 1012
     - 917
     - open
   * - supply step (mV)
     - <= 0.8
     - 8.3
     - 10.2
     - 8.0
     - open
   * - settle at 40 ns of store (mV)
     - <= 0.5
     - 0.04
     - 1.03
     - 0.33
     - open at slow_cold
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
     - 593
     -
     -
     - met
   * - one photon after 1000 (mV)
     - 1.28 to 1.92
     - 1.38
     -
     -
     - met
   * - 1000-photon swing (mV)
     - <= 700, rising
     - 383
     - 409
     - 303
     - met
   * - stability, least phase margin (deg)
     - >= 45
     - 60
     - 53
     - 60
     - open, 3 of 8 loops not probed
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

One photon right after a 1000-photon frame reads 1.38 mV at typical, and the empty frames before and after
it read the same zero to within 0.02 mV. At slow_cold the frames after a 1000-photon frame still read their
zero about 1.4 mV high. The gain sits 1.5 % (slow_cold) to 6 % (typical) above its lower limit.

Gain extraction
---------------

A tester measures each pixel's gain from two injection codes (``rimpix.measure.pixel_gain``): the output
difference over the charge difference, with the charge per code from the DAC's trimmed LSB. Codes 16 and 32
keep both readings on the linear part of the transfer. The full tester procedure is not written yet.

Known limitations
-----------------

- At slow_cold a 1000-photon frame leaves the zero level of the following frames about 1.4 mV high, and the
  settle bench reads that shift as 1.03 mV. The cause is not isolated yet.
- The ENC estimate is far above its limit. The FCF amplifier's voltage noise on the summing node, which
  carries the 2.8 pF array, dominates.
- A 50 mV vdda step moves the output by 8 to 10 mV. The CSA's folding nodes move 17 to 18 mV per step.
- The reference buffers and the tune loop have no loop-gain probe yet, and the string current's supply
  rejection is 25 to 36 dB where 60 dB is planned.
- The tune loop's trim has no range left at fast_hot, where R_in rests at its untrimmed value.
- The operating point of the channel benches at slow_cold converges only by ngspice's transient fallback.
