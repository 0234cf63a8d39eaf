Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix that was made.

CSA
---

- **Oscillation at C_f,max.** At 1000 photons the CSA ran into a 25 MHz limit cycle and the transfer was
  not monotonic (phase margin -23 deg with the compression device on). The feedback factor is about four
  times larger at C_f,max, and the turned-on compression device loads the output. One Miller capacitor onto
  the NMOS output gate with a series rppd, and about 50 uA in the output stage, give 50 to 68 deg.
- **Class-AB stack did not fit.** The PMOS replica stack of the output bias was taller than vdda at
  slow_cold, so its control node sat near 0 V and the quiescent current was off by about two. The output and
  control PMOS now run in weak inversion, with the replicas set for 8 uA per control device.
- **Supply step of 3 mV at the output.** The held reference and the input moved through the pair's 22 fF
  drain overlap, because the NMOS mirror feeding the PMOS gate line had a low output resistance, the cascode
  gate source was not cascoded, and the cascodes ran near triode at fast_hot. Both are cascoded now and the
  cascode gate is higher. This read 0.08 mV with a bench bias of 8.6 uA, but at the bias block's real current
  the block bench gives 1.3 to 2.1 mV 30 ns after the step, so the CSA's part of the supply step is still
  open. The folding nodes move 9 to 16 mV per 50 mV step through the PMOS cascode wells, the folding sources'
  output conductance and the recovery of the PMOS gate line.
- **Quasi-floating-gate output stage dropped.** Its PMOS gate drifted 0.15 V and the loop latched, because
  the gate leakage of the output device flows through the pseudo-resistor. The floating-pair class-AB stage
  was kept.

- **A 1000-photon frame left its mark on the next one.** The 0.5 um reset switch (about 15 kOhm) could not
  discharge the 1 pF of the turned-on compression device in the 20 ns reset, so the next frame started
  26 mV low at typical and a repeated 1000-photon frame read 39 mV apart in the channel. At 4 um the switch's
  own charge at turn-off threw the output 90 mV the other way. At 1 um the residual is about 5 mV at typical
  and 13 mV at fast_hot. At slow_cold the CSA still did not recover from a 1000-photon frame with either
  switch. The next four entries give the causes.
- **Folding nodes collapsed after a 1000-photon frame.** The 127 uA tail exceeded each 73 uA folding source,
  so the reset pulled one folding node to 0.19 V (0.10 V at slow_cold) and the tail to 0.17 V. Its recovery
  after the hold opened lifted the held reference by 12.6 mV at typical, and by 71 mV and on to the rail at
  slow_cold. NMOS followers from vdda, gated from the folding sources' resistor nodes, now catch the folding
  nodes near 0.53 V (0.4 V at slow_cold) with no rest current.
- **Diode clamps from vdda did not track the corners.** vdda less the folding node is about 0.3 V at every
  corner, while the clamp's threshold moves by about 0.2 V from slow_cold to fast_hot, so a clamp that leaked
  little at fast_hot barely clamped at slow_cold. The follower's gate on the source resistor node, 54 to
  106 mV below vdda, cut the fast_hot leakage to about 40 nA.
- **Held node 4.6 % above the input node.** An AC run at the rest point gave 466 fF at det and 487 fF on the
  held node. The hold capacitor is now 14.5 um square, which gives -0.2 % at typical, +2.9 % at slow_cold and
  -5.1 % at fast_hot.
- **Memory of 3.5 mV with the folding nodes clamped.** The reset's up-slew closed the gap between the two
  output gates by about 40 mV. With one Miller capacitor on xn and 3 pF across the gap, the gap came back
  with a 40 ns time constant, so the amplifier's input was still 1 to 2.5 mV off when the reset opened, and
  the output drifted through the baseline window. A larger or smaller gap capacitor, another split of the
  class-AB pair and longer cascodes each left 2.7 to 12 mV. Two changes together cured it: split Miller
  compensation (0.7 pF on each gate, 0.3 pF across the gap), and a CSA reset that starts as the SAR-DAC
  sample ends, 50 ns in all, so the slew of a 1000-photon reset is over well before the baseline. The CSA
  recovery bench now reads 0.025, 0.12 and 0.00 mV at typical, slow_cold and fast_hot, against 3.5, 3.3 and
  1.2 mV with the clamps alone. A 40 ns reset left 0.18 mV at slow_cold, and a 30 ns one 26 mV.
- **Folding nodes followed vdda by 17 to 18 mV per 50 mV step.** The PMOS cascodes had their wells on
  vdda, so the step moved their threshold. With the wells on their sources the folding nodes still moved 8.5
  and 11 mV at typical (first attempt, CSA block supply bench), and the CSA output shift grew from 0.93 to
  1.6 mV, because the rest of the move is the folding sources' gate lagging vdda through their drain overlap
  (about 1 % of the folding current for 100 ns) and the cascode gate, an I R drop fed from the same line.
  Second attempt: NMOS cascodes between the input pair and the folding nodes, their gate a replica over a
  resistor drop that follows ib, behind a 0.4 us filter. The pair's drains now move 0.57 / 0.72 mV at
  typical, 0.39 / 0.56 at slow_cold and 1.12 / 1.84 at fast_hot, and the CSA output 30 ns after the step
  0.34 / 0.58 / 1.35 mV (0.93 / 1.24 / 1.50 before). At fast_hot the folding PMOS cascode on the output side
  has about 0.1 V across it, so that folding node follows the class-AB gate and the pair drains differ by
  0.7 mV. The plan's 0.5 mV per node and 0.1 mV between them are not met yet.
- **A filtered cascode gate kept the memory of the reset.** A 2 pF filter on the folding cascode's gate
  line (tried to quiet it against vdda) was kicked by the reset of a 1000-photon frame and came back over
  about 200 ns. That line keeps its 0.34 pF.
- **The input cascodes rang in reset.** With a 1 um reset switch the CSA in reset is a follower with little
  phase margin, and after a 1000-photon frame it was still 0.3 mV off at the end of the 50 ns reset, so the
  next frame started 1.2 mV low and the recovery bench read -0.26 mV at slow_cold against 0.16. The recovery
  bench gives 1.28 / -0.26 / 0.07 / 0.004 mV at slow_cold for 0.8 / 1.33 / 2.5 / 4 um. A 4 um switch
  injects about 90 mV at its opening, which the swing cannot spare, so the switch is 2.5 um by 0.6 um
  (0.003 / 0.066 / -0.007 mV at typical, slow_cold, fast_hot, about 45 mV of pedestal).
- **Phase margin at C_f,max of 37 deg with slow devices and fast passives.** The crossed corners (ss, cold,
  1.08 V, resistors and capacitors at bcs) shrink the Miller capacitors while the output devices are slow,
  and the recovery bench read -0.81 mV there. The Miller capacitors went from 0.7 to 0.83 pF, which gives
  45.5 deg and 0.08 mV there, and 61 / 63 / 57 deg at typical, slow_cold and fast_hot. The lasting supply
  shift of the CSA output (95 ns after the step) does not change with them.
- **Folding PMOS cascode in triode at fast_hot.** With the folding cascode's gate at 0.45 V, the output-side
  cascode had 0.10 V across it at fast_hot (0.05 V at 1.08 V, fast and hot), so the first stage lost its
  gain there and the CSA output moved 1.45 mV (13 mV at 1.08 V) for a 50 mV step. The headroom between vdda
  and the class-AB gate is only the output PMOS's gate voltage less the folding source's resistor drop,
  about 0.36 V at fast_hot, and the cascode's gate now sits 60 mV higher (0.51 V at typical), which splits it
  0.18 / 0.18 V. The lasting shift is now -0.30 mV at fast_hot and 3.0 mV at 1.08 V fast and hot, where
  0.3 V is all there is.
- **Folding sources in triode at 1.08 V and 85 C.** The channel gain fell to 0.71 to 0.86 mV per photon
  there. The block benches had fed ib from a stand-in set by the supply alone (6.6 uA at 1.08 V), while the
  bias block gives 9.9 to 13.5 uA when hot, so they now take ib from the bias block. With it the cascode
  gate, an I R drop from ground, rose to 0.57 to 0.65 V and left the folding sources 0.09 to 0.10 V with
  every process. The cascodes' current fell from about 13 to 4 uA, the loop crossed over at 6 to 7.5 MHz
  (5.3 to 6.3 MHz on the extracted core) and the CSA gain as the signal window averages it fell to 0.78 to
  0.98 mV per photon, against 1.27 at typical. No level made from ground can mend it, because the source's
  top and the class-AB gate under the cascode both follow vdda, and at ff and 85 C the 0.36 V between them
  must serve the source and the cascode at 1.08 V and at 1.32 V with one folding-node level. The cascode
  gate is now a replica of the folding branch from vdda (the source resistor's drop, the source's share on
  rhigh and the cascode's gate-source voltage, fed by an L = 8 um copy of ib), filtered at 1.4 us onto 1 pF,
  so within a frame it is still held against ground. On the block benches (schematic, bias block) the
  sources keep 0.17 to 0.26 V at 1.08 V and 85 C, the window gain is 1.24 / 1.13 / 1.33 mV per photon at
  tt / ss / ff, the crossover 20 / 17 / 21 MHz (18 / 16 / 19 MHz on the extracted core) and the recovery
  within 0.02 mV. At the locked corners the folding nodes move 15 to 40 % less for a supply step, the lasting
  output shift is up to 0.03 mV larger, noise and phase margins move by under 0.5 %, and the CSA draws
  1.5 uA more. With ff devices and wcs resistors at 1.32 V the output-side cascode has 0.09 V (0.11 V
  before), and that crossing's supply shift rose from 0.6 to 1.2 mV.
- **The CSA's own bias could stay off after power-up.** The PMOS line pb feeds the cascode gate vcb of its
  own diode branch through xmb6, so the state with no current in either is stable. A block run of the CSA
  with the bias block, reset on and vdda ramped in 100 ns, found pb still at vdda and the input cascode gate
  at 11 mV 19 us after the ramp at slow_cold (schematic); at typical the input cascode gate settled only at
  19 us. The channel start-up bench did not hold the CSA, and every other bench starts from an operating
  point, which finds the live state. A 0.3/10 um PMOS (xmkick) now feeds vcb from vdda with its gate on the
  input cascode gate vck, which comes up from pb and turns it off, so it draws nothing once the CSA runs.
  The same block run settles vck within 6 / 7 / 5 us of the ramp at typical / slow_cold / fast_hot, and the
  CSA block benches read the same gain, noise, margins and supply current as without it (within 0.01 %).

FCF and drivers
---------------

- **Level shifter inverted.** The output buffer was driven from the wrong side of the latch, so every
  switch gate was inverted and reset tied the summing node to vpre. The buffer is now driven from the other
  side.
- **OTA current 1.5 to 2 times the intended value.** Drain-induced barrier lowering in the short mirrors.
  The mirror and output devices were resized against simulated currents.
- **Pre-charge from the vfcf line moved vfcf by 25 mV.** The plate charge now returns through the OTA
  output, which sits at vfcf in unity gain during the reset.
- **Pre-charge depended on the previous frame.** The shorted array's common mode floated, so one plate is
  now held on the summing node while the array is shorted.
- **Summing node kicked about 0.3 V in the H-bridge gap and the OTA railed.** Charge injection of the
  summing-side bridge switches and a 1.9 ns gap. Those switches were halved to 5 um and the gap cut to 1.4 ns.
- **Falling store error of -31 mV and most of a 5 mV frame-to-frame memory.** Once the output PMOS gate hit
  the rail, the capacitor-coupled NMOS gate bled back to its bias within a few ns, so long sinks fell to the
  12.5 uA rest current. The output stage is now DC-coupled class-AB, with a common-gate device and a
  translinear replica bias on the PMOS gate, so no bias is held on a capacitor.
- **Memory of 13 mV after that fix.** The amplifier could not forget a 0.3 V swing within the 10 ns plate
  short, and the slew-limited pre-charge kept the difference. The drivers now also short the plates from the
  end of the SAR sample until the pre-charge, which leaves 45 ns to settle.
- **Mirror pole near 95 MHz limited the OTA's phase margin.** The PMOS mirror loads were shortened to
  L = 0.25 um.

- **Folding sources in triode at the real bias current.** The PMOS cascode gate was I R, so it rose with
  ib_csa and left the folding sources 0.14 V where they need 0.18 V. At fast_hot e_n reached 22 nV/rtHz. The
  sources are degenerated with rppd, the cascode gates re-levelled and the cascodes widened.
- **Folding current drifted 5 to 25 uA over corners.** A bias mirror ran at 0.17 V drain-source against
  0.31 V on its diode, so the folding-to-tail ratio moved. Its cascode gate now copies the diode level and the
  mirrors are 2 um long.
- **Bias noise reached the output at 10 MHz.** A common change of the folding currents passed through the
  class-AB control pair. A 3 pF capacitor between the two output gates took that part from 3.8 to
  1.8 nV/rtHz.
- **Phase margin at C_f,max fell to 40 deg at fast_hot** once the output devices were narrowed. The Miller
  zero resistor was raised to about 2 kOhm together with the gate-tie capacitor.
- **The CSA figures of the first cut were taken at the wrong bias.** Its block bench fed 8.6 uA where the
  bias block gives 9.8 uA at typical (6.6 and 14.6 uA at the extremes). The block bench's stand-in now follows
  the corner.
- **Pre-charge loop at 23 deg.** Once p2 went to the output, the 2.8 pF array hung on the OTA output through a
  low-resistance switch. A narrow p2 switch (3 um, about 1 kOhm) puts a zero near the pre-charge loop's
  crossover, and the summing-node switch xr2 is wider.
- **OTA margin of 5 to 30 deg at slow_cold with the crossover not set by C_c.** The PMOS output was driven only
  through the class-AB control, so its gate made a pole-zero pair inside the loop bandwidth. A 0.22 pF
  feed-forward capacitor to that gate and more output current mend it.
- **Class-AB bias adding 26 to 40 uV of sampled noise.** Longer devices and 1 pF filters on the bias nodes.
- **Slow store tail of about 10 ns.** The PMOS gate restored at 1.3 uA. A 10 uA control branch and a 1.8 pF
  Miller capacitor took the rising store error at typical from 2.4 to 0.68 mV.
- **The noise bench left the hold switch on.** It added 84 e- of the switch's own noise and the vcsa line to
  the CSA term. The switch now sits in weak inversion in the windows, its gate set for each corner, and a
  nodeset on the held node keeps slow_cold off the transient fallback.
- **ENC integrals undersampled the pair weight.** 40 points a decade gave 1.92 instead of 2 for white noise
  through the pair, so the spectra are interpolated onto 32 points a ripple period.
- **Pre-charge term read across the enable switch.** It took in that switch's own 52 uV; it is now read across
  the capacitor group.
- **Settle missed at slow_cold (1.03 mV) in the first cut.** The bias block gives the FCF about 6.7 uA at
  slow_cold where the block benches fed 10 uA, and the starved OTA settled the store too slowly (the store
  block bench at 1.5 times less bias reads -1.16 mV, as the channel did). The FCF benches now take the bias
  that the channel gives.
- **PMOS output cut off by the SAR-DAC dump at slow_cold.** The upward dump lifted the first-stage output and
  the PMOS gate and cut the output device off, so the output undershot 30 to 50 mV. A clamp (xmfp, with a
  replica reference filtered on 1 pF) keeps a minimum current in the PMOS output.
- **10 ns settling tail at slow_cold.** The fast path through the feed-forward capacitor into the PMOS gate
  fought the slow path through the class-AB control. Without the capacitor the slow_cold store errors went
  from -0.94 / -1.63 to +0.08 / -0.13 mV. The price is that the control device's noise now reaches the
  output, and the sampled pair term rose from 140 to 194 uV.
- **Ringing undershoot at slow_cold once the currents were cut.** The zero resistor went from 2.1 to 3.2 kOhm.
- **Pre-charge 24 mV short.** The 1 kOhm p2 switch did not finish the 10 ns pre-charge. At 0.25 kOhm it does,
  and the pre-charge loop keeps 56 deg or more.
- **SAR-DAC fixture switch too slow at the top of the range.** At 2 um by 0.45 um its plate trailed the output
  by 2 mV at 40 ns at slow_cold; it is 6.6 um by 0.6 um now, at most 1.6 ns with the 2.5 pF.
- **Cutting the OTA's control branch or output rest current further failed the slow_cold falling step**
  (0.8 to 1.0 mV), so both stay. The OTA averages 91.8 uA over a frame at typical, and its input pair runs at
  0.46 mS, below the plan's 0.7 mS.
- **The noise bench's held reference sat 3 to 7 mV off vcsa.** Its hold switch was biased in weak inversion
  against 7 to 28 pA of leakage at the held node, and at slow_cold the transient fallback left the node where
  its short ramp had put it. The switch is open in the bench, as in the windows, and a noiseless 10 MOhm from
  vcsa sets the held node's level (a corner near 34 kHz, where the gated weight is 1e-4 of its peak).
- **Store tail at slow_cold with the 150 fF units.** The larger swing made a bigger dump and a 44 mV undershoot
  with the 3.2 kOhm zero resistor (falling error -0.65 mV). 2.4 kOhm brings it to 0.26 mV.
- **The OTA's gated term grew above the loop bandwidth.** It referred the OTA's output noise to the summing
  node through the closed-loop gain, which falls away above the bandwidth faster than the window weight, so
  most of the term came from above 300 MHz and moved by 40 e- with the zero resistor alone. The term now
  takes the summing node's own noise from a .noise run in unity gain (the pre-charge), an upper bound
  because the loop is slower in the windows. A test rolls a flat input noise off above 8 MHz, where the old
  method fails.

Periphery
---------

- **References 12 % low in the larger bench.** The HBT self-heating node received NaN from the model. Self
  heating is off on both HBTs; it is below 0.1 K at 1 uA.
- **vdump 30 mV below vcsa.** The buffer's output sat far from its mirror diode's level. Longer devices and
  a narrow sink whose gate sits near the diode level brought it to 0.5 mV.
- **DAC unit current 35 % low.** The reference had wide fingers and the units narrow ones, so the narrow-width
  effect did not cancel. The reference is made of fingers of the unit width.
- **DAC DNL up to 1.24 LSB under mismatch at slow_cold.** The units (8 um2 at gm/ID 17) were too small for
  matching. They are now 40 um2 at gm/ID near 10.
- **Charge error met only through the bench's tolerance.** At reltol 1e-4 the strobe's charge at the low
  codes moved by tenths of a percent with the time step, and the charge error by up to a point: slow_cold
  read 0.60 % for a sample that is 1.54 % at reltol 1e-6, where steps of 0.1 and 0.02 ns agree within 0.02 %.
  With the tolerance tightened, one sample of twenty read 4.31 % at slow_cold, all of it in the DC currents
  (code 16 carried 4.2 % more than an eighth of code 128). The pixel mirror's mismatch did it: its gm/ID
  differs between the two codes, so its threshold offset bends the low codes against the trim code. The
  mirror and the four periphery diodes went from 4/2 um to 8/4 um (same W/L, so the same headroom), and the
  worst sample at slow_cold fell to 2.32 %. The drawn core kept its area.
- **DAC bench spent 28 s in gmin stepping.** A switching bit drags vinj, the mirror's high-impedance diode
  node, and Newton from the previous code failed at 208 of 256 codes. The sweep now visits the codes in Gray
  order, four points a code, and a conductance to vdda - 0.35 V holds vinj at the first point after each bit
  switches and falls by a decade a point, to exactly zero at the whole positions where codes are read. A run
  went from about 98,000 to 20,000 Newton iterations.
- **Tune error of 6 mV at the replica node, so R_in 10 % high.** The first stage's output sat at another
  level than its load diode. A second stage copying the diode at the same current removed the offset.
- **Tune loop ringing, phase margin near 25 deg.** The integrating capacitor went from 0.5 to 1.2 pF, and the
  line filter was moved behind a 204 kOhm resistor so that it no longer loads the output stage.
- **Start-up of 21 us.** Filter and reservoir capacitors were charged by uA currents. Smaller capacitors
  brought it to about 5 us.
- **String current rejected the supply by 43 dB.** The reference amplifier's tail came from the constant-gm
  core, which moves about 70 %/V, and its load ran at another current density than the core. A cascoded
  self-biased tail, density-matched loads and taps at 7/8 of the core level give 70 to 73 dB at DC. Within a
  frame vfcf still moves 523 uV for a 50 mV step at typical, because above the reference loop's 2 kHz the
  mirror's gate follows vdda only through its capacitance.
- **Reference held at a false operating point.** With both devices off the core balanced on its resistors
  and the start-up kill, which read the core node, let go too early. The kill now watches the top of the
  string.
- **Start-up of 10 us from the vfcf filter.** The 15 pF filter capacitor was charged from the string. 1 MOhm
  of rhigh on 1.5 pF now.
- **Tune lock from the operating point took 520 ns.** The copies stepped when the clock started, because the
  stopped-clock paths did not carry the running currents. Matched start paths give 160 to 360 ns (600 ns at
  slow_cold).
- **Tune logic drew 13 uA.** The parasitic capacitance of the rppd monitor resistors was charged at 25 MHz;
  rhigh and minimum-size logic bring it to about 6 uA.
- **vdump at 25 deg and tune at 31 to 35 deg.** A Miller capacitor and a lighter line on vdump, a lighter
  replica node and a larger zero resistor in tune.
- **The tune loop was half of a channel frame.** On the divided clock the gain bench took 62 s a frame at
  typical (78 s before, 31 s with the clock held), because the first divider stage and the clock buffers
  still switch at 100 MHz. The divider moved into the sequencer, which gives the tune clock (tclk) at
  25 MHz, five periods a frame, switching on the odd cycles, among them those where the frame's phases switch.
  In a two-frame gain run at typical the 100 MHz clock and the divider cost 5,801 time points and 102 s of CPU
  against 3,671 points and 53 s with the divided clock given from outside, and the channel netlist lost 44
  transistors.
- **vpre drifted after the operating point.** The first Miller-compensated vpre buffer took 6 us to take up
  the pre-charge's 4.2 uA, so every channel bench's zero level ran 7 to 14 mV a frame in its first frames, and
  any slow integrating loop holds the running level about 8.5 mV off the operating point. A flipped follower
  now pulls the reservoir back within about 40 ns after each pre-charge, and a third-scale replica on its own
  reservoir, held on the tap by a slow amplifier, sets the level. Frames 2 to 40 sit within 67 uV of the last.
- **Supply steps kicked the string taps.** The vpre buffer's input pair, its wells on vdda, lifted the vpre tap
  by 17 mV for a 1 ns step, and the string cascode's drain junction lifted vcsatap by 5.7 mV. The wells sit
  on the tail now, the buffer reads the tap through 50 kOhm on 4 pF, and the top taps carry 2 pF.
- **vdump 10 mV off vcsa at slow_cold.** Its first stage sat at 0.99 V with vdda at 1.08 V and its two drains
  far apart. A symmetrical amplifier with a long mirror brings it within 2.1 mV at every corner.
- **Start-up aborted at slow_cold** with "timestep too small" on an HBT. 0.2 pF on the HBT nodes and a 5 ns
  step limit on the slow ramps let it run; this mends the solver, not the circuit.
- **vfcf moved 578 uV within a frame after a 50 mV step in the channel**, where the string alone gives 20 uV.
  The pixel's and the tune loop's inputs couple the step onto the high-impedance vfcf line. Open.
- **Start-up grew to 10.2 us (11.6 at slow_cold).** The start-up kick pulls the core's gate line down, the
  string runs at several times its current for about 1 us and charges its taps, and the taps then fall back
  through the 250 kOhm string with 2 to 2.5 us; vtune follows the vfcf copy at about 5 mV a mV and comes
  last. The string now runs at twice the core current on half the resistance (vcsa, vfcf and vpre taps
  unchanged), which gives 7.7 / 7.5 / 5.7 us. A faster string costs supply rejection in proportion, so the
  tap's own move after a step rises (40 to about 70 uV at the string), against a channel that reads 578 uV
  on vfcf from the pixel's coupling.
- **The reference HBT stalled the solver at slow_cold again** ("timestep too small" on xq1 at 7 us of the
  start-up bench and at 0.95 us of the settle bench) once the string changed. 0.5 pF on each HBT node lets
  every bench run; it mends the solver, not the circuit.

Layout
------

- **MIM top plates open in LVS.** Five of the nine MIMs had their top plate unconnected, with TM1.b and
  MIM.e errors, because the kit's cmim PCell insets its TopMetal1 by 0.32 um at some sizes (14.5 um among
  them) and the contact tab missed it. One TopMetal1 rectangle over the whole plate mends it.
- **First floorplan with large parasitics.** Every port and multi-row net ran on a long minimum-pitch spine at
  the left edge, MIM stubs ran under their own plates and short devices sat at the foot of tall rows: 12.4 fF
  from det to out, 58 fF on det and about 150 fF on xp and xn, which left the CSA loop 43.5 deg at fast_hot
  on the extracted core. Spines are now drawn only for nets that span rows, signal nodes get a free track
  on each side and Metal5 spines among their own devices, MIM terminals leave above the plate and devices
  hang from the row top, which gives 48.4 deg (det 33 fF, out 26 fF, det to out 3.2 fF).
- **Clamp terminals too close.** At L 0.13 um the clamps' source and drain stubs were closer than their via
  pads allow, so the drain terminal leaves along its Metal2 bar on another level.
- **Metal4 notch.** A spine via landed 0.52 um from a stub pad on the same track (M4.b). Spines keep clear of
  their own net's terminals.
- **Core bench passed a failed run.** ``! grep`` does not stop a ``bash -e`` script, so the bench's error
  guard is an ``if``.
- **Tail source out of latch-up reach.** The far fingers of the 19.3 um wide tail source xmt lay 20.25 um
  from its one substrate tie, against the 20 um of LU.b. The kit's deck passes a diffusion once any part of it
  is in reach, so signoff's DRC showed nothing. An NMOS whose diffusion reaches over 15 um from its tie now
  has a second tie on its right, and ``make layout`` measures the reach of every part of each N+ diffusion
  (``rimpix.latchup``): 10.6 um at most.

Channel and benches
-------------------

- **Sequencer clocked twice a cycle under co-simulation.** The logic bridge's input band (0.3 to 0.9 V)
  passes the clock through an unknown state, and both 0 to x and x to 1 are rising edges in Verilog. The
  bridge's two thresholds are now equal (vdd/2), so no unknown state exists.
- **Channel operating point failed.** Nodes between open switches (capacitor plates, the SAR-DAC sample)
  have no DC path, so gmin and source stepping gave up. The benches set ``rshunt=1e12``, a 1 TOhm path to
  ground on every node, which moves nothing in a 200 ns frame.
- **Noise bench moved the whole reference string.** The ammeter that holds the summing node was tied to the
  vfcf line, which then had to sink R_in's 9 uA resting current. The ammeter now returns to a 0.5 V bench
  source, and the vfcf line's own noise is read apart and added at the amplifier's positive input.
- **Channel benches took 25 minutes a frame sequence.** ngspice tightens its truncation-error tolerance
  (trtol 1) whenever an XSPICE device is present, which doubled the time points, and the 255 unit devices of
  the injection DAC were 60 % of the transistors. Only the frame bench runs the co-simulated sequencer; the
  other channel benches take its phases as sources written from an Icarus run of the same RTL
  (``rimpix.phases``).
- **The injection DAC's DC sweep needed gmin stepping at every code.** No bit order or iteration limit
  helped, and with the CSA in the netlist each of the 256 operating points took 0.5 s. The DAC bench
  delivers into a 0 V ammeter held at the CSA's rest level, which stands for the CSA's virtual ground, and
  sweeps every code in one DC analysis from a decoded bench source (1.6 min a sample).
- **The tune loop is 60 % of a channel transient.** Its switched capacitor at 100 MHz forces time points and
  rejected steps every clock edge (2 min 13 s for one frame with it, 54 s with vtune held).
- **The supply bench ran past its 30-minute limit.** Seven runs of two frames each took longer than
  signoff's default time-out with eight runs sharing the machine, so the row gave no value. The channel
  benches now allow 90 minutes, and the supply bench is listed first so that it starts first.
- **The references drifted through every channel bench.** At the operating point the sequencer's outputs
  were low, so the reference hold was open and the held node floated to about 0.38 V. The first hold then
  shared 0.11 pC with the vcsa line, which pulled the whole string down by 17 to 22 mV, and the string,
  fed from a current source through about 300 kOhm into the lines' capacitors, came back with a time constant
  near 1.5 us. vfcf and vpre moved by 1 to 1.5 mV from one frame to the next, which the first cut's
  pre-charge adds to the zero level, so one photon after 1000 read 0.27 mV with the CSA repaired. The
  sequencer now holds the CSA in reset while rst_n is low, the phase sources start at that level, and the
  co-simulated frame bench takes rst inverted out of d_cosim and turns it back with an XSPICE inverter,
  because d_cosim presents every output as 0 at the operating point.
- **The noise and stability benches lost their CSA operating point at slow_cold.** Once the folding nodes
  were clamped, gmin and source stepping failed there and ngspice's transient fallback left the open-loop
  CSA railed, so the ENC estimate read 1.7e9 e- and the CSA loop at C_f,min had no crossover. A nodeset at
  the rest level on the CSA's input and output starts the search where the solution is. The channel fixture
  has the same nodeset, which mends the typical corner, while slow_cold still takes the transient fallback.
- **A falling swing passed the swing row.** At slow_cold the 1000-photon frame read 364 mV below the zero
  frame, and the row's lone 700 mV maximum passed it. A row of the project's own holds the swing positive.
- **The supply post script refused its own log.** A measure inside a loop prints its name once a pass, so
  the log held ``stepped`` six times with different values. A name printed twice is now refused only where
  a figure uses it.
- **The channel benches' print step capped the time step.** With ``tran 0.1n``, ngspice takes no step
  longer than 0.1 ns, even where nothing moves. At 1 ns the gain bench ran in 357 s instead of 474 s at
  typical; every frame's output moved by the same 0.24 mV and the differences between frames by at most
  0.02 mV, so the benches print at 1 ns and leave the step to the truncation control.

- **The zero level drifts through the first frames.** A run with no photons read 218.31, 217.85, 217.59,
  217.42 and 217.39 mV in frames 1 to 5 at typical, which biases the gain bench by about -0.074 mV a photon
  (5 %) and puts about 0.2 mV into one photon after 1000. R_in carries 0.12 V at rest, and each window
  integrates about 200 mV of that current before the flip cancels it, so a change of R_in between the two
  windows moves the zero level by about 0.2 mV per 0.1 %, and the tune loop takes 600 to 1640 ns to lock from
  its operating point. A tune loop with a sampled output, a start offset and balanced start paths locked to
  0.1 % within 240 to 600 ns on its block bench and held frames 1 to 6 within 0.05 mV of each other, but with
  it the channel's operating point failed in 4 of 10 mismatch samples at typical, so it was not taken. This
  stays open.
- **The gain bench overstated the gain at slow_cold.** It read its zero frame at 405 ns, while the tune loop
  still moved (it locks to 0.1 % only after 1640 ns at slow_cold), and fitted one line through that zero and
  the photon frames: 1.36 mV a photon, where the slope from 1 to 10 photons of the same run was 1.22. In a
  run of 15 frames with 10 photons in every other frame, each referred to the empty frames beside it, the
  gain of frames 3 to 5 was within 0.7 % of the last photon frame (13 at typical, 11 at slow_cold, where the
  run stopped on the reference's HBT), while frame 1 read 17 % high at typical and 20 % low at slow_cold. The bench now lets frames 0 to 3 lock, then reads 0, 1, 2, 0, 5, 10 and
  0 photons and refers each photon frame to the empty frames around it. It reads 1.61, 1.27 and 1.69 mV a
  photon at typical, slow_cold and fast_hot (signoff sim, extracted core), so the gain at slow_cold is open.
  Its 11 frames take 320 to 390 s at one corner with three runs sharing the machine.
- **The channel missed its gain by far at 1.08 V and 85 C.** No locked corner crosses the low supply with the
  high temperature. The new row ``gain_low_supply_hot`` runs the gain bench there with each process: 0.95,
  0.74 and 1.08 mV a photon with tt, ss and ff. A 10-photon step of the CSA output reaches 12 to 13 mV, but
  only 58 to 60 % of it on average over the signal window, against 92 % at typical, because the folding
  sources have 0.09 V across them.
- **With the CSA mended, the gain at ss, 1.08 V and 85 C still missed through the tune loop.** The row read
  1.45 / 1.13 / 1.62 mV a photon with tt / ss / ff devices, because with ss devices the loop locked R_in
  times C 24 % above its value at typical. The tune bench (periph_tune, schematic) now also gives the lock
  against the ideal switched capacitor, R_in 4 C_half / T, and runs at the three hot, low-supply crossings.
  At ss, 1.08 V and 85 C the plate waveforms showed the 1 um plate switches settling only about 90 % of the
  plate voltage in a phase. Three attempts, each run on periph_tune at the three locked corners and the three
  crossings; the lock is given against its value at typical:

  1. Plate switches 3 um wide: the plates settle, but each packet then carries 17 % more than
     C (vcsa - vfcf) at typical and 12 % more at slow_cold, where the switches' overdrive is large, and 1 %
     less at ss, 1.08 V and 85 C, so that crossing stood at +18 % and slow_cold at +4 %.
  2. Bottom-plate phases (the switches to fcfb and x let go first) and break-before-make on vddh: +17 % at
     ss, 1.08 V and 85 C and +4 % at slow_cold, with vtune 0.065 and 0.13 V below vddh there: the trim ran
     out of range.
  3. Trim device 3 um wide instead of 1.5, the vfcf copy's sink 2 / 2 um instead of 2 / 1 (its error at
     fast_hot from -34 to -22 mV) and the C_sc halves 20.15 um square instead of 20.75: +3.4 / +4.0 / +4.2
     / +6.5 / +4.8 % at slow_cold / fast_hot and tt / ss / ff at 1.08 V and 85 C, and the gain bench (signoff
     sim, extracted core) read 1.65 / 1.34 / 1.70 mV a photon at typical / slow_cold / fast_hot and 1.56 /
     1.35 / 1.63 with tt / ss / ff at 1.08 V and 85 C. The doubled trim took the tune loop's margin at
     fast_hot from 76 to 47 deg on the stability bench, and the integrating capacitor doubled in area to bring
     it back (59 deg).

  In the clean-clone run of that design the transfer row failed at fast_hot (-870 uV a photon): the loop's
  operating point, which follows the resistors and the vfcf copy, not the capacitors, sat 11 % below its lock
  there with the longer sink, and the zero level fell 2.6 mV between the zero frame and the one-photon frame.
  The sink went back to 2 / 1 um (start 1 % below the lock at fast_hot, 4 % above at typical, 12 % above at
  slow_cold), and the transfer bench now refers its one-photon frame to empty frames on both sides, as the
  gain bench does. The bottom-plate phases were dropped: with plain break-before-make phases the lock is
  within 0.5 points of theirs and the loop draws 5 uA less. The design kept is 3 um plate switches with
  break-before-make on vddh, a 3 um trim, C_sc halves of 20.15 um and the doubled integrating capacitor:
  +2.4 / +5.2 / +4.2 / +6.0 / +6.0 % at slow_cold / fast_hot and tt / ss / ff at 1.08 V and 85 C
  (periph_tune, schematic), with the loop drawing 26 to 38 uA (25 before) and keeping 53 deg at fast_hot on
  the stability bench.
  In the clean-clone run of c5929ed (extracted core) the gain row reads 1.62 / 1.33 / 1.69 mV a photon at
  typical / slow_cold / fast_hot and 1.53 / 1.31 / 1.61 at 1.08 V and 85 C, and the transfer's least slope
  200 uV a photon at fast_hot. Against the run of db5f185 some open figures moved the wrong way: the supply
  step from 10.7 / 10.3 / 6.9 to 11.1 / 10.5 / 7.2 mV at typical / slow_cold / fast_hot (the gain rose
  6 % at typical), the settle error at fast_hot from 0.17 to 0.21 mV, and the ENC at fast_hot from 151 to
  152 e-. The settle error fell from 1.86 to 0.53 mV at typical and from 4.25 to 3.57 mV at slow_cold, and
  the ENC from 139 / 137 to 136 / 135 e- at typical / slow_cold.
- **The channel's operating point failed at ss, 1.08 V and 85 C with the break-before-make phases.** The tune
  loop's shifters hold each other through their NOR outputs, a latch that Newton's method did not meet, and
  ngspice's transient fallback stalled on the bias block's HBT; periph_tune failed the same way with tt
  devices at 1.08 V and 85 C. The nodeset of the channel fixture and of periph_tune now gives the shifters
  and the phase outputs the state with p1 low, and the operating point converged in dynamic gmin stepping,
  in 8 s against a failure after 3 minutes (four shifters then, two now).
- **The first plate short kicked vfcf by 24 mV and vtune by 19 mV.** At the operating point the FCF amplifier
  was open loop on a floating summing node, and the first plate short swung it back through its input pair
  into the vfcf line, whose filter then took 1.5 us to recover. The sequencer now holds the plate short
  while rst_n is low, as it holds the CSA reset, and the co-simulated frame bench turns fsh back from an
  inverted d_cosim output, as it does rst. Under co-simulation that operating point converges only by source
  stepping, from a nodeset on the summing node and the output.
- **The reference's HBT stalled the channel transients at slow_cold.** With the plate short held at the
  operating point and the faster-locking tune loop, every channel bench at slow_cold stopped at 63 ns with a
  time step of 1e-21 s in the bias block's HBT, and four of ten mismatch samples at typical lost their operating
  point in it. A current tolerance of 10 pA instead of 1 pA cured both, but it broke the operating point of the
  slow_cold benches with the present tune loop, so only the co-simulated frame bench, the mismatch gain bench
  and the start-up bench take it.
- **The start-up bench left the pixel out.** It loaded the bias outputs with diodes, so neither the CSA's
  nor the FCF amplifier's own bias was shown to start. The bench now holds the CSA core, its sensor, the FCF
  and the SAR-DAC fixture in the state the sequencer holds until its first frame (CSA in reset, FCF
  capacitor shorted) and records the core's and the FCF's supply currents. A first version returned R_in to
  the vfcf line instead of the FCF's summing node, and its current lifted vfcf by 9 mV for several
  microseconds. With the pixel in, the reference's HBT stalled the time step at typical on the 10 us ramps
  with the 5 ns step cap, so those ramps run at 2 ns. The core's and the FCF's currents settle 2.2 to 3.6 us
  after the ramps, and the slowest signal is still vtune (8.3 / 7.5 / 6.1 us at typical / slow_cold /
  fast_hot, signoff sim on the extracted core).
- **The datasheet left the photon's arrival time within cycle 7 open.** It said only that a photon is expected
  in the flip cycle, 70 to 80 ns. S0 closes for the signal window at 80 ns, so a photon late in that cycle
  reaches the window while the CSA is still settling its step, the window averages less of it, and the gain
  falls; at slow_cold, where the CSA is slowest, a late photon misses the gain row. The gain benches inject
  each photon from 70 to 75.5 ns, and no project bench runs a later arrival. The datasheet now states the 70 to
  75 ns window and lists the late arrival among its known limitations.

Injection path
--------------

The injection bench (``benches/injection.sp``, row ``injection_charge_corners``) runs the bias block, the DAC,
the drivers and the extracted core with its sensor and R_in, in the test-pin frame. An ammeter sits between
the bias block's vdump line and the core's vdump pin. The charge into det is what that meter misses over the
strobe and the 30 ns after it, against its level before the strobe. The figures below are the error at code 16
after the trim at code 128, from ``signoff sim`` on the extracted core, given as typical / slow_cold /
fast_hot, nominal and over 10 mismatch samples.

- **The DAC bench could not see the error at the CSA input.** It holds vdump and the virtual ground on one
  ideal 0.62 V source, so the move of det (35 to 50 mV at code 128 by the end of the strobe) and the offsets
  between det and vdump never reached it, and its comment said that the input moves by well under 1 mV. The
  injection bench read -9.2 / +5.1 / -15.7 % nominal and 2.5 to 12.2 / 0.3 to 32.7 / 8.3 to 20.1 % under
  mismatch.
- **The steering pair joined det to vdump at both edges.** The pair was made before break by 1.9 / 3.1 /
  1.3 ns at half vddh (fcf_drivers block bench). In each overlap the two switches, about 15 kOhm in series,
  carried the difference between det and vdump. Before the strobe det sat 2 to 4 mV off vdump (below it at
  typical and slow_cold, above it at fast_hot), and by its end det had risen by about 5 mV at code 16 and by
  35 to 50 mV at code 128. With ideal gate edges at typical, an overlap of 1.8 ns gave -8.6 % at code 16, no
  overlap +2.1 %, and gaps of 0.5 to 1.5 ns +2.1 to +2.2 %.
- **The mirror's drain ran on a long spine.** xmout sat in a bias row, so its drain spanned rows on a Metal3
  spine at the edge of the core: 42 fF of wiring, 7 fF of it to the input cascodes' gate line and 8 fF more to
  other CSA nodes, which moved charge into det while the pair was on det. With ideal gate edges at
  slow_cold, taking those couplings out of the extracted netlist brought code 16 from +7.2 to +1.3 %.
- **Fix.** The pair now breaks before it makes. The shifters make about 1 ns after they break, and a late fall
  of 0.5 ns on vdda (a 3 um delay capacitor instead of 10 um) leaves gaps of 0.47 / 0.23 / 0.60 ns at the
  start of the strobe and 0.57 / 0.41 / 0.66 ns at its end. The mirror's drain floats in the gap and its charge
  goes to the side that makes, so the strobe runs from one break to the other. xmout sits beside the pair in
  the input row. In a first try its drain had a track among the others, whose stubs ran 16 um beside the
  stubs of the steering gates (1.7 fF to each), and the drain jumped by 0.2 V at each gate edge in the gap:
  3.3 % nominal at slow_cold and up to 4.2 % under mismatch, with 0.25 points per mV between vdump and det
  (with S0 switching, which reads about 0.3 points lower at slow_cold).
  On the lowest free track the drain carries 6.2 fF of wiring and 0.7 fF to each gate: 0.65 / 1.88 / 0.11 %
  nominal and 0.35 to 1.84 / 1.07 to 2.82 / 0.08 to 1.80 % under mismatch. Codes 32 and 255 read 0.23 / 1.23 /
  0.31 % and -0.22 / -0.33 / -0.45 % nominal.
- **Other rows after the fix.** The core is 151.8 by 232.3 um (142.9 by 231.6 before) and keeps 60.1 / 60.3 /
  56.9 deg on its extracted bench (60.1 / 60.4 / 57.0). The wiring on det is unchanged at 33.0 fF, and the
  held node's grew by 1.2 fF. The DAC bench now breaks the pair 0.4 ns before it makes: DNL unchanged (at
  most 0.25 LSB) and charge error at most 2.03 / 2.24 / 1.96 % over 20 samples (2.07 / 2.32 / 1.96 % before).
  ENC 139.1 / 137.7 / 151.3 e- as before. Power 562.9 uW at typical (562.2 before): the drivers draw 1.6 uA
  less from vdda, and the channel draws 1.0 uA more from vddh at the tune clock's edges that coincide with
  the strobe's, while the injection bench draws the same vddh charge at each edge.
- **Tolerance and time of the injection bench.** The charge at code 16 is the difference of two meter
  integrals three times its size. Against gear at reltol 1e-6, trapezoidal integration at 2e-5 was 0.6 points
  off at slow_cold and rang in the meter at the strobe's edges, while gear at 1e-5 stays within 0.3 points. At
  1e-5 the operating point failed in 3 of 10 slow_cold samples (seeds 1, 5 and 7): gmin and source stepping
  gave up and the transient operating point stopped on "trouble with xbias.xq1" (once on node vddh). A current
  tolerance of 10 pA did not help, and 1000 DC iterations (itl1) let every sample converge. S0 is held on,
  because its flip took a third of the run and moved the figure by 0.2 points. A sample took 54 / 58 / 50 s
  of wall time, with three runs sharing a loaded machine.

Crossed corners
---------------

The shortest block benches ran once outside CI (``benches/blocks/crossed.toml``) at slow and cold with
1.32 V, fast and hot with 1.08 V, and with the passives against the transistors (ss with bcs resistors and
capacitors, ff with wcs), all on the schematic.

- CSA: the loop at C_f,max fell to 37 deg with ss devices and bcs capacitors, and the recovery bench read
  -0.81 mV there; the larger Miller capacitors mend both (46 deg, 0.10 mV), and the case keeps its two rows.
  At 1.08 V and 85 C the folding sources sat in triode until the cascode gate became a replica of the
  folding branch (see the CSA entry); the three hot, low-supply crossings keep gain, crossover and margin
  rows.
- FCF amplifier: with ss devices and bcs passives its store and pre-charge loops keep 44.7 and 45.5 deg
  (listed); at 1.08 V, fast and hot, its gain falls to 24 to 32 dB and its loop slows to 5 to 7 ns (listed).
- References: every crossing keeps vcsa, vfcf and vpre within 6 mV of their typical levels and vdump within
  2.2 mV of vcsa; at 1.08 V, fast and hot, the string's rejection falls to 42 dB at 1 kHz and vfcf moves
  307 uV for a step (listed).

Open rows and their attempts
----------------------------

Three binding rows are still missed. Each attempt below was run on the channel or on the block named, and
the rows stand in ``signoff/pending`` with their best figure.

- **ENC (130 e-).**

  1. First cut: 858 / 1012 / 917 e- (typical / slow_cold / fast_hot). The FCF amplifier's voltage noise on
     the summing node and its held output dominated, and the estimate counted the current through C_FCF as
     gated.
  2. Pre-charge turned round (p1 on vpre, a correlated double sample of the summing node), a 0.7 mS OTA,
     and the estimate split into gated and sampled terms: 314 / 318 / 344 e-, of which vpre alone was 286 e-,
     because the first vpre buffer carried 0.5 mV of noise.
  3. vpre on a fast follower with a quiet replica loop (37 e-), a store clamp in the OTA and the OTA's gated
     term taken from the summing node: 138 / 137 / 151 e- on the extracted core. The CSA alone gives 79 to
     87 e- against its 76, and the OTA's sampled pair 83 to 89 e- against 40, because each of its samples
     carries about 215 uV against 77. The OTA's input pair runs at 0.46 mS, below the 0.7 mS of the plan,
     because the store settling at slow_cold took the current; the pair term is spread over a dozen devices,
     so it needs about three times less output noise density or a slower loop.

- **Supply step (0.8 mV).**

  1. First cut: cascode gates against ground, 5.6 mV at typical; 8.3 / 10.2 / 8.0 mV once the CSA was
     repaired.
  2. CSA: cascode wells on their sources and input cascodes with a filtered gate. With an ideal bias the
     CSA's lasting output shift is 0.03 / 0.03 / -0.30 mV, but with the bias block's currents the FCF reads
     2.7 to 3.1 mV of it (supply_mismatch), because the CSA's bias current follows the step within the frame.
  3. References: the string's rejection raised to 70 dB at DC and the taps shielded from the step. The
     channel still reads about 9 mV at typical: vfcf moves 578 uV within the frame, coupled onto its
     high-impedance line by the pixel's and the tune loop's inputs (20 uV from the string alone). A buffered
     or pixel-held vfcf and a bias current that rejects the supply within a frame are the next steps.

- **Settle (0.5 mV).**

  1. First cut: 0.02 / 1.03 / 0.33 mV; the OTA was starved at slow_cold (6.7 uA of bias where its benches
     fed 10 uA).
  2. OTA with a minimum PMOS current in store, its benches fed the bias the channel gives: the store block
     bench settles within 0.27 mV at every corner.
  3. Zero resistor 2.4 kOhm for the 150 fF units: within 0.26 mV on the block bench. A zero frame after a full
     frame still settles 1.5 to 1.9 mV higher than after a zero frame at slow_cold, a residue on the summing
     node carried into the next baseline whose cause is not found.
