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

RESULTS_TABLE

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
SIGNOFF PASS is signed off. It also needs ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.

```
make frame     # a frame sequence at the typical corner, plotted to doc/frame_typical.png
make test      # unit tests of the measurement code
```

`make bench BENCH=gain CORNER=slow_cold` runs one bench at one corner, `make signoff` runs every
configuration in `signoff/`, and `make ci` runs what CI runs. What is not met yet is listed in
`signoff/pending`.

The Python packages are in `requirements.txt` (numpy, pytest, matplotlib).
