# rimpix

rimpix is a pixel readout channel for a soft X-ray imager on IHP SG13G2. A charge-sensitive amplifier (CSA)
whose feedback capacitance grows with the signal reads a 100 fF sensor pixel, so one 3 keV photon (833 e-)
gives about 1.6 mV at the output while 1000 photons still fit in 700 mV. A flip-capacitor filter (FCF)
weights the CSA output with a 50 ns trapezoid, baseline against signal, and drives a 2.5 pF SAR-DAC at a
5 MHz frame rate. An 8-bit current DAC injects known charge so that a tester can measure every pixel's gain.
A SystemVerilog sequencer runs the 200 ns frame.

```
 det --+------------------+  csa_core                                  fcf
 100fF | +--[ Mfb ]--+    |                              +--[ C_FCF, four binary units in an H-bridge ]--+
       | +--[ Cf  ]--+    |                              |                                               |
       | +--[ rst ]--+    |   rin (rppd, trim, S0)       |        +--------+                             |
       +-+-[-]csa_amp+----+-- csa_out --/\/\--S0---------+--------|- ota   |------+------------------ out --[S]-- SAR-DAC 2.5 pF
 inj_cell  [+] held vcsa (sampled in reset)                   +---|+       |      |
   ^ vinj                                                   vfcf  +--------+    vpre (two-step reset)
   |
 inj_dac (8 bit)        periphery: bias (constant-gm currents, start-up, references), tune (R_in servoed to a
                        switched-capacitor resistor)
 sequencer (SystemVerilog) --> drivers (non-overlap on vdda, level shift to vddh) --> switch gates
```

Every block is a hand-written SPICE subcircuit under `spice/`, sized from gm/ID tables that
`python3 -m rimpix.gmid` builds from ngspice sweeps of the kit's devices (`design/gmid/`, generated).
Every switch on a pixel signal node is a thick-oxide `sg13_hv_nmos` whose gate swings between ground and the
quiet 2.5 V supply vddh, so a step on the analog supply vdda reaches no switch gate.

## Results

Every figure is from the schematic (no layout is drawn yet), from one `signoff run signoff/rimpix.toml` in a
clean clone by `.ci/run`, with the corners typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and
fast_hot (ff, 1.32 V, 85 C). The supply-step figure is from the same run's log, read by `rimpix.post`, because
that run stopped the supply bench at its 30-minute limit after it had printed its readings; the limit is now
90 minutes. Open rows and their reasons are in `signoff/pending`.

| row | limit | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| gain (mV/photon) | 1.28 to 1.92 | 1.54 | -3.81 | 1.32 | open |
| compression, least slope (uV/photon) | >= 10 | -212 | broken | -188 | open |
| ENC, .noise estimate (e- rms) | <= 130 | 860 | 1014 | 919 | open |
| supply step (mV) | <= 0.8 | 5.6 | not read | not read | open |
| settle at 40 ns of store (mV) | <= 0.5 | 5.0 | 270 | 10.3 | open |
| DAC DNL, 20 samples (LSB) | <= 0.8 | 0.19 | 0.25 | 0.16 | met |
| DAC charge error, 20 samples (%) | <= 4 | 3.37 | 3.62 | 3.23 | met |
| power (uW) | <= 600 | 592 | | | met |
| one photon after 1000 (mV) | 1.28 to 1.92 | -4.06 | | | open |
| 1000-photon swing (mV) | <= 700 | 374 | -364 | 301 | passes the limit; slow_cold broken |
| stability, least phase margin (deg) | >= 45 | 60 of 5 loops | | | open, 3 loops not probed |
| start-up (us) | <= 10 | 6.0 | 9.5 | 4.5 | met |
| model, sequencer bench, flow | | | | | not built |

The channel works at typical and fast_hot for a single frame: one photon reads 1.54 mV at typical, and
1000 photons fold into 374 mV. What breaks the main row is memory: a 1000-photon frame leaves the CSA
drifting for about 150 ns after its reset, so the next frame reads about 5 mV low. At slow_cold the output
alternates from frame to frame, which is not diagnosed yet.

![frame sequence at typical](doc/frame_typical.png)

## Blocks

| file | block |
|---|---|
| `spice/csa_amp.sp` | CSA forward amplifier: folded cascode, class-AB output, Miller compensation |
| `spice/csa_feedback.sp` | compression NMOS, cap_cmim and reset switch |
| `spice/inj_cell.sp` | pixel PMOS of the injection mirror and the steering pair |
| `spice/csa_core.sp` | the three above with the reference hold; the block to be drawn |
| `spice/rin.sp` | R_in with its trim device and S0, also the tune loop's replica |
| `spice/fcf_ota.sp` | two-stage class-AB OTA with a slew-boosted input stage |
| `spice/fcf.sp` | R_in, capacitor array in an H-bridge, two-step reset, OTA |
| `spice/drivers.sp` | non-overlap logic on vdda and level shifters to vddh |
| `spice/bias.sp` | constant-gm currents with start-up, bandgap-derived references, vpre and vdump buffers |
| `spice/tune.sp` | replica of R_in servoed to a switched-capacitor resistor at 100 MHz |
| `spice/inj_dac.sp` | 8-bit binary current-steering DAC, 108 nA per code, 4:1 into the pixel |
| `spice/channel.sp` | the pixel and its periphery |
| `rtl/sequencer.sv` | the frame sequencer |

## Running

The project needs the `signoff` command, which is installed on the machine: it runs the benches at the
corners and under mismatch and holds each figure to its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. It also needs ngspice with its XSPICE co-simulation of Icarus Verilog, and the
IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine two commands do all the set-up (the Python packages of `requirements.txt`, the compiled
sequencer and its phase sources):

```
make frame     # a frame sequence at the typical corner, plotted to doc/frame_typical.png
make test      # unit tests of the measurement code, as CI runs them
```

`make bench BENCH=gain CORNER=slow_cold` runs one bench at one corner, `make gmid` rebuilds the sizing
tables, `make signoff` runs every configuration in `signoff/`, and `make ci` runs what CI runs. What is not
met or not built yet is listed in `signoff/pending`, one row each with its reason.
