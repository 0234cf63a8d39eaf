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
     - reset switch and reference hold on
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
     - integrates
     - S0 off, output held; SAR-DAC tracks 130 to 170 ns

With the test pin high the injection strobe covers cycles 6 and 7. One code is 27 nA in the pixel for
20 ns, four photons. The drivers also short the FCF capacitor from the end of the SAR sample until the
pre-charge, so that a large frame leaves nothing in the next one.

Results
-------

RESULTS_TABLE

Gain extraction
---------------

A tester measures each pixel's gain from two injection codes (``rimpix.measure.pixel_gain``): the output
difference over the charge difference, with the charge per code from the DAC's trimmed LSB. Codes 16 and 32
keep both readings on the linear part of the transfer. The full tester procedure is not written yet.

Known limitations
-----------------

LIMITATIONS
