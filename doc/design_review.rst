Design review of the plan
=========================

The plan was reviewed once before any circuit was drawn, by readers who had only the requirements and the
plan. Each fault below was worked through with a concrete case and fixed in the plan. No limit was eased.
The table names the bench or test that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Thin-oxide switches on the 0.5 V nodes have V_GS of 0.58 V at slow_cold, below threshold. S0 alone
       would add 7 to 73 kOhm to R_in outside the tune loop, and widening the switches puts vdda-driven gate
       charge on the summing node.
     - breaks gain, compression, supply step
     - Every pixel switch is an sg13_hv_nmos driven between ground and vddh. The drivers shift to vddh after
       the non-overlap logic, and the tune replica holds a copy of S0.
     - ``gain`` and ``transfer`` at slow_cold, ``supply``
   * - 2
     - An NMOS sampling switch in the SAR-DAC fixture stops conducting near 0.6 V (0.43 V at slow_cold) while
       the output reaches 0.9 V, so 1000 photons would be sampled clipped.
     - breaks the main function
     - The fixture's switch is an sg13_hv_nmos on vddh, and every channel bench reads the SAR-DAC node.
     - ``frame``, ``settle`` and every channel bench read ``xsar.held``
   * - 3
     - PMOS cascode gates made against vdda make the folding nodes follow vdda, and the input device's
       overlap couples 0.2 to 0.8 fC into the input for a 50 mV step.
     - breaks supply step
     - Cascode gates over the input pairs' drains are biased against ground.
     - ``supply``
   * - 4
     - One reference line fed the CSA and the FCF virtual ground, so any change reached the output 3.7 times
       over, and the injection dump and pre-charge kicked it.
     - breaks supply step, ENC
     - The CSA reference is sampled in reset and held, vfcf is filtered, and vpre and vdump have their own
       buffers. The string current has at least 60 dB of supply rejection.
     - ``supply``, ``noise``
   * - 5
     - The ENC method read the spectrum at the FCF input and missed R_in, S0, the trim, the OTA and the
       frozen kT/C of the pre-charge.
     - breaks ENC
     - Weight the current noise into the FCF summing node and add the sampled terms, saying so.
     - ``noise`` prints each term
   * - 6
     - With the reference at 0.5 V and a 0.25 to 0.3 V kink, 1000 photons drive the CSA to 0.05 to 0.14 V,
       where it clips.
     - breaks compression at slow_cold
     - vcsa is 0.62 V, 0.12 V above vfcf, and the compression device is sized from a C(V) sweep at slow_cold
       with vcsa at its low tolerance.
     - ``transfer`` prints the CSA minimum at every corner
   * - 7
     - A reference tapped from the constant-gm current is PTAT and falls to 0.42 V at -20 C, so the CSA
       clips before the kink.
     - breaks compression
     - References come from a temperature-stable source through one string.
     - ``transfer`` at both temperature ends
   * - 8
     - After a 1000-photon frame an unbuffered pre-charge leaves 0.16 to 0.23 V that raises the next zero.
     - breaks main_typical
     - Two-step reset: the capacitor is shorted, then charged from a buffered vpre.
     - ``frame`` reads one photon right after 1000
   * - 9
     - A Miller OTA with a weak-inversion pair slews at 15 to 25 mV/ns, so the flip spills into the signal
       window and a full-swing SAR-DAC step leaves 5 mV at 40 ns.
     - breaks settle, erodes gain
     - Slew-boosted class-AB input stage.
     - ``settle`` runs both step orders
   * - 10
     - Measuring charge at codes 16 to 255 by transient costs 240 transients a sample.
     - makes the DAC rows unrunnable
     - DNL from one DC sweep, charge from the DC currents and a charge-versus-current curve of the pixel
       path, checked by direct transients at codes 16, 128 and 255.
     - ``dac`` prints the curve's disagreement with the direct transients

Second reading
--------------

A second reading of the plan found four more cases. Each holds for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 46 30 20

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 11
     - The supply step read only at mid-baseline, the flip and mid-signal misses the inner window edges, where
       a lasting shift and a glitch add. A step just after S0 closes at 80 ns can exceed the limit while the
       three plan instants pass.
     - The step also lands just before 70 ns, just after 80 ns and just before 130 ns. The largest absolute
       shift counts.
     - ``supply`` (six instants)
   * - 12
     - About 18 points from 0 to 1000 photons leave 59 photons between neighbours, so an output that clips at
       950 photons still shows 17 uV per photon.
     - A close pair at 990 and 1000 photons is part of the transfer, and its slope is in the minimum.
     - ``transfer``
   * - 13
     - The ENC estimate leaves out the OTA output noise that the SAR samples in store (about 45 e- for a
       60 uA OTA with a 4 ns loop).
     - A .noise run of the FCF output in store with the 2.5 pF load is integrated, referred to the input and
       added in quadrature. The OTA term through R_in is carried too.
     - ``noise`` prints the store term
   * - 14
     - The DAC rows bind at every corner but the plan ran them at typical. At slow_cold the pixel mirror and
       the cascoded sink lose 120 mV of headroom and can leave saturation at code 255.
     - The project adds its own rows that run both DAC figures with 20 samples at all three corners.
     - ``dac`` rows ``dac_dnl_corners`` and ``dac_charge_corners``

Review of the first cut
-----------------------

The first transistor-level cut was read with its waveforms, and its recovery from a large frame was measured
apart from the channel benches. The faults found are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The input pair's 127 uA tail exceeds each 73 uA folding source, so a 1000-photon frame and its reset
       pull one folding node to 0.1 V (slow_cold). Its recovery couples through the pair into the held
       reference, which ends 12 mV high at typical and runs to the rail at slow_cold. The next empty frame
       reads 1 mV (typical) and 219 mV (slow_cold) of false signal.
     - breaks main_typical, gain, compression, settle
     - Folding nodes clamped by followers with no rest current, the held node's capacitance matched to the
       input node's, split Miller compensation so that the output gates recover within a few ns, and a CSA
       reset that starts as the SAR-DAC sample ends (50 ns).
     - ``csa_recovery`` block bench at every corner, ``csa_hold``, ``main_typical``
   * - 12
     - With p1 pre-charged on the output and p2 on vpre, the output is x(t_s) + x(t_r) - vpre +
       (q_b - q_s)/C, so the OTA's offset, its 1/f noise and the slow noise of vfcf add twice and the zero
       level carries twice the OTA's offset from pixel to pixel.
     - breaks enc, fixed-pattern offset
     - p1 pre-charged on vpre and p2 on the OTA output, so the output is vpre + x(t_s) - x(t_r) +
       (q_b - q_s)/C, a correlated double sample of the summing node, and vpre (0.20 V) is the zero level.
     - ``noise`` sampled terms, ``zero_mismatch``, ``frame`` zero level
   * - 13
     - The first-cut OTA (0.2 mS, 0.34 pF) puts about 190 uV rms on the SAR-DAC plate (100 e-), which the
       noise budget missed, while the estimate counted the current through C_FCF and C_par as gated and took
       the held output from 1 kHz with no account of the sample pair.
     - breaks enc
     - Gated terms (current through R_in only) and sampled terms (closed-loop .noise at each instant,
       combined as x(t_s) - x(t_r)) are kept apart; OTA input pair of at least 0.7 mS with long loads.
     - ``noise`` prints each term; unit tests of the weighting
   * - 14
     - vfcf reaches the output directly and through R_in, 2.2 times for a step between the windows, and the
       first cut's string current rejects the supply by only 25 to 36 dB where 61 dB is needed.
     - breaks supply_step
     - vfcf may move by at most 45 uV within a frame for a 50 mV step.
     - ``supply`` prints the vfcf and vpre moves
   * - 15
     - A 5 ns closed-loop time constant for the OTA's noise leaves 0.76 mV at 40 ns of store at slow_cold.
     - breaks settle at slow_cold
     - Closed-loop time constant of 4 ns at slow_cold and no faster (about 3.3 ns at typical).
     - ``settle`` at slow_cold
   * - 16
     - At that bandwidth the two sampled terms come to 72 and 79 uV with the switches' kT/C, and vpre, now
       the zero level, carried no term; a fast buffer on a 1 pF line would add 95 e-.
     - breaks enc
     - vpre on a reservoir of about 50 pF behind a slow buffer (a 16 mV step, the same every frame, at most
       30 uV of noise), and 40 e- for each sampled term.
     - ``noise`` vpre term
   * - 17
     - One folding node moving 1 mV puts 0.022 fC on the input and moves the held node by 61 uV, so the 1 mV
       rule broke the 0.15 mV allowance.
     - breaks supply_step
     - Each node under the pair's drain overlap within 0.5 mV per 50 mV step and the two equal within 0.1 mV,
       the held node matched to the input node. The PMOS cascodes' wells sit on their sources, and NMOS
       cascodes keep the folding nodes off the pair's drains.
     - ``csa_supply`` block bench (folding nodes, pair drains, held node), ``supply_mismatch``
   * - 18
     - The power table kept 2 x 20 uA folding branches against a 120 uA tail and stood 87 uW below the
       measured 592 uW.
     - breaks power
     - Clamps instead of larger folding sources, and a budget rebased on the measured power (tune loop to
       15 uA, OTA to 90 uA, target 560 uW).
     - ``power`` at typical
   * - 19
     - At 30 s a frame the channel benches need 150 to 175 CPU-minutes, beyond the CI target.
     - breaks the CI time
     - 60 s a frame in the co-simulated frame bench and 30 s elsewhere, every bench timed at every corner.
       The sequencer gives the tune loop its clock divided by four, so no 100 MHz edge is left in the
       channel netlist, and the DAC sweep runs in Gray order without gmin stepping.
     - CI wall time; bench times in the README
   * - 20
     - At 1.08 V and 85 C the CSA's folding sources kept 0.09 V and, with ss devices, the tune plates
       settled 90 %: 0.74 to 1.13 mV/photon.
     - breaks gain
     - Folding-branch replica cascode gate; 3 um plate switches.
     - ``gain_low_supply_hot``, ``csa_op``
   * - 21
     - A 2 to 3 ns overlap of the injection pair and a 42 fF mirror-drain spine put code 16 up to 33 % off.
     - breaks dac_charge
     - Break-before-make pair, mirror beside it, drain on a 6 fF track.
     - ``injection_charge_corners``
   * - 22
     - A photon late in cycle 7 meets S0's signal window before the CSA settles and gives less gain.
     - breaks gain
     - The datasheet states the 70 to 75 ns window.
     - not run; datasheet limitation
