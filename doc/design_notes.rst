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
  gate source was not cascoded, and the cascodes ran near triode at fast_hot. Both are cascoded now, the
  cascode gate is higher, and the hold capacitor is close to the total capacitance at the input.
- **Quasi-floating-gate output stage dropped.** Its PMOS gate drifted 0.15 V and the loop latched, because
  the gate leakage of the output device flows through the pseudo-resistor. The floating-pair class-AB stage
  was kept.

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
- **Mirror pole near 95 MHz limited the OTA's phase margin.** The PMOS mirror loads were shortened to
  L = 0.25 um.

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
