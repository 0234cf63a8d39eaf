rimpix datasheet
================

rimpix reads one pixel of a soft X-ray imager on IHP SG13G2. A charge-sensitive amplifier with a
compressing MOS feedback capacitance integrates the sensor charge, a flip-capacitor filter subtracts a
50 ns baseline window from a 50 ns signal window, and the result is held for a 2.5 pF SAR-DAC. An 8-bit
current DAC injects known charge for the gain test. The CSA core (amplifier, compression feedback, reset,
reference hold and injection steering) is drawn and the channel benches simulate its extracted netlist; the
rest of the channel is simulated from its schematic. Every figure below names the run that made it.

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
   * - tclk
     - in
     - tune loop clock from the sequencer, 25 MHz (the 100 MHz clock divided by four), vdda levels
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
     - capacitor shorted (cycle 0), then pre-charged with p1 on vpre and p2 on the OTA output in unity
       gain (cycle 1)
   * - 2 to 6
     - 20 to 70
     - baseline
     - integrates
     - S0 on, orientation A
   * - 7
     - 70 to 80
     - flip
     - integrates; a photon is expected from 70 to 75 ns, as the gain benches inject it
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

Every figure is from one ``.ci/run`` of commit e75d268 in a clean clone, which ran ``signoff run`` on
``signoff/rimpix.toml`` and ``signoff/rimpix_core.toml`` with the corners typical (tt, 1.20 V, 27 C),
slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C). The channel benches simulate the drawn CSA
core from its extracted netlist and every other block from its schematic; the mismatch rows run 10
fixed-seed samples at typical, the DAC rows 20 and the injection row 10 at each corner. The gain row at
1.08 V and 85 C takes each corner's devices and passives at that supply and temperature. Open rows and
their reasons are in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_cold
     - fast_hot
   * - gain (mV/photon)
     - 1.28 to 1.92
     - 1.62
     - 1.33
     - 1.69
   * - gain at 1.08 V and 85 C (mV/photon)
     - 1.28 to 1.92
     - 1.53
     - 1.31
     - 1.61
   * - compression, least slope (uV/photon)
     - >= 10
     - 202
     - 150
     - 200
   * - ENC, .noise estimate (e- rms)
     - <= 130
     - 136, fails
     - 135, fails
     - 152, fails
   * - supply step (mV)
     - <= 0.8
     - 11.1, fails
     - 10.5, fails
     - 7.2, fails
   * - settle at 40 ns of store (mV)
     - <= 0.5
     - 0.53, fails
     - 3.57, fails
     - 0.21
   * - DAC DNL, 20 samples (LSB)
     - <= 0.8
     - 0.19
     - 0.25
     - 0.16
   * - DAC charge error, 20 samples (%)
     - <= 4
     - 2.03
     - 2.24
     - 1.96
   * - charge into the CSA input at code 16, 10 samples (%)
     - <= 4
     - 1.71
     - 3.51
     - 1.01
   * - power (uW)
     - <= 600
     - 574
     -
     -
   * - one photon after 1000 (mV)
     - 1.28 to 1.92
     - 1.71
     -
     -
   * - 1000-photon swing (mV)
     - <= 700, rising
     - 529
     - 481
     - 444
   * - stability, least phase margin (deg)
     - >= 45
     - 62.3
     - 65.7
     - 53.3
   * - start-up (us)
     - <= 10
     - 7.8
     - 7.5
     - 5.9
   * - gain under mismatch, 10 samples (mV/photon)
     - 1.28 to 1.92
     - 1.54 to 1.74
     -
     -
   * - zero level under mismatch, 10 samples (V)
     - 0.15 to 0.30
     - 0.211 to 0.236
     -
     -
   * - CSA supply share under mismatch, 10 samples (mV)
     - <= 0.8
     - 3.19, fails
     -
     -

Drawn core
----------

The CSA core is drawn by ``layout/csa_core.py``, which places the kit's PCells, each made by KLayout on its
own, and wires them with gdstk (``make layout``). The input pair is split ABBA between dummies with its
cascodes on one side and the injection pair on the other, the held node's capacitor and its switch sit next
to it, the folding sources, their resistors and the clamps share one row, and the compression device sits
beside the feedback MIM. An NMOS whose diffusion would reach over 15 um from its substrate tie (the tail
source) has a tie on each side.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Area
     - 151.8 x 233.0 um (35 372 um2), 71 devices
   * - DRC (kit deck, one thread)
     - no errors; density and antenna rules not run
   * - Latch-up reach (``rimpix.latchup``, every part of each N+ diffusion)
     - 10.6 um at most from a substrate tie, against 20 um (LU.b)
   * - LVS (Magic, netgen)
     - match
   * - Extracted wiring capacitance
     - 1365 fF in all; det 33.0 fF, out 26.7 fF, det to out 3.2 fF
   * - CSA loop on the extracted core, C_f,min to C_f,max
     - least phase margin 56.9 deg over the three corners

These figures are from one ``signoff run signoff/rimpix_core.toml`` on the extracted layout, and the
latch-up reach from ``make layout`` on the same GDS. The planted layout fault
(``faults/crossed_centroid.patch``, one gate of the input pair's centroid wired to the held node) is caught
by LVS.

.. image:: csa_core_layout.png

Gain extraction
---------------

A tester measures each pixel's gain from two injection codes (``rimpix.measure.pixel_gain``): the output
difference over the charge difference, with the charge per code from the DAC's trimmed LSB. Codes 16 and 32
keep both readings on the linear part of the transfer. The full tester procedure is not written yet.

Known limitations
-----------------

- The ENC estimate is 135 to 152 e- against 130. The CSA alone gives 78 to 87 e- and the FCF amplifier's
  sampled pair 81 to 90 e-, because each of its samples carries 178 to 213 uV against the 77 uV allowed; its
  input pair runs at 0.46 mS, below the planned 0.7 mS, since the store settling at slow_cold took the current.
- A 50 mV vdda step moves the output by 7.2 to 11.1 mV. vfcf moves within the frame, coupled onto its
  high-impedance line by the pixel's and the tune loop's inputs, and the CSA's bias current follows the step,
  which alone gives 2.8 to 3.2 mV.
- At slow_cold a frame after a full frame carries a residue on the FCF summing node into its baseline, and
  the settle bench reads 3.57 mV.
- A photon that arrives after 75 ns reaches the signal window before the CSA has settled and gives less gain; at
  slow_cold its gain falls below the minimum of the gain row.
- The flip is not within 1 mV by 80 ns; the error is a pedestal at typical and partly depends on the signal at
  slow_cold.
- The tune loop locks to 0.1 % only 240 to 1520 ns after its operating point at the three corners and 600
  to 1400 ns at 1.08 V and 85 C (periph_tune, schematic), so the zero level moves over the first frames. The
  gain and transfer benches refer their smallest signals to the empty frames beside them, and the mismatch
  gain bench reads its zero and signal frames after a lock frame.
- The tune loop draws 26 to 38 uA against the 15 uA planned, and vpre carries about 80 uV of noise against the
  30 uV planned, mostly the reference's 1/f noise.
- The co-simulated frame bench's operating point converges only by source stepping, and three benches run at
  a current tolerance of 10 pA, where the reference's HBT stalled the solver.
