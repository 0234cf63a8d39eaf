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

Every figure is from the schematic (no layout is drawn yet), from one `.ci/run` of commit 4797c75 in a clean
clone, which ran `signoff run signoff/rimpix.toml` with the corners typical (tt, 1.20 V, 27 C), slow_cold (ss,
1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C) in 30.5 minutes on 8 cores. The phase margins are read from
that run's loop files by `rimpix.post`'s own functions, because the bench's post refuses a run with three of
its eight loops missing. Open rows and their reasons are in `signoff/pending`.

| row | limit | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| gain (mV/photon) | 1.28 to 1.92 | 1.36 | 1.30 | 1.34 | met |
| compression, least slope (uV/photon) | >= 10 | 158 | 144 | 143 | met |
| ENC, .noise estimate (e- rms) | <= 130 | 858 | 1012 | 917 | open |
| supply step (mV) | <= 0.8 | 8.3 | 10.2 | 8.0 | open |
| settle at 40 ns of store (mV) | <= 0.5 | 0.04 | 1.03 | 0.33 | open at slow_cold |
| DAC DNL, 20 samples (LSB) | <= 0.8 | 0.19 | 0.25 | 0.16 | met |
| DAC charge error, 20 samples (%) | <= 4 | 3.37 | 3.62 | 3.23 | met |
| power (uW) | <= 600 | 593 | | | met |
| one photon after 1000 (mV) | 1.28 to 1.92 | 1.38 | | | met |
| 1000-photon swing (mV) | <= 700, rising | 383 | 409 | 303 | met |
| stability, least phase margin (deg) | >= 45 | 60 | 53 | 60 | open, 3 of 8 loops not probed |
| start-up (us) | <= 10 | 6.0 | 9.5 | 4.5 | met |
| model, sequencer bench, flow | | | | | not built |

One photon read right after a 1000-photon frame gives 1.38 mV at typical, and the empty frames before and
after it read the same zero to within 0.02 mV. Three changes made the channel forget a large frame:

- the CSA's folding nodes are clamped and its output gates have split Miller compensation, so its class-AB
  stage recovers within a few ns;
- the CSA reset starts as the SAR-DAC sample ends, which leaves 50 ns for a 1000-photon reset;
- the sequencer holds the CSA in reset while its own reset is low, so the held reference never dumps a stray
  charge into the vcsa line, whose string takes microseconds to settle.

At slow_cold the frames after a 1000-photon frame still read their zero about 1.4 mV high, which the settle
row shows. The gain sits only 1.5 % (slow_cold) to 6 % (typical) above its lower limit. The operating point
of the channel benches at slow_cold converges only by ngspice's transient fallback, which signoff notes.

![frame sequence at typical](doc/frame_typical.png)

## Blocks

| file | block |
|---|---|
| `spice/csa_amp.sp` | CSA forward amplifier: folded cascode with a cascoded input pair, clamped folding nodes, class-AB output, split Miller compensation |
| `spice/csa_feedback.sp` | compression NMOS, cap_cmim and reset switch |
| `spice/inj_cell.sp` | pixel PMOS of the injection mirror and the steering pair |
| `spice/csa_core.sp` | the three above with the reference hold; the drawn core |
| `spice/rin.sp` | R_in with its trim device and S0, also the tune loop's replica |
| `spice/fcf_ota.sp` | two-stage class-AB OTA with a slew-boosted input stage |
| `spice/fcf.sp` | R_in, capacitor array in an H-bridge, two-step reset, OTA |
| `spice/drivers.sp` | non-overlap logic on vdda and level shifters to vddh |
| `spice/bias.sp` | constant-gm currents with start-up, bandgap-derived references, the vpre buffer on its 50 pF reservoir, the vdump buffer |
| `spice/tune.sp` | replica of R_in servoed to a switched-capacitor resistor on the clock divided by four |
| `spice/inj_dac.sp` | 8-bit binary current-steering DAC, 108 nA per code, 4:1 into the pixel |
| `spice/channel.sp` | the pixel and its periphery |
| `rtl/sequencer.sv` | the frame sequencer |
| `layout/csa_core.py` | the drawn core: the kit's PCells, made one at a time by KLayout, placed and wired by gdstk |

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
