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

Every figure is from one `.ci/run` of commit e75d268 in a clean clone, which ran `signoff run` on
`signoff/rimpix.toml` and `signoff/rimpix_core.toml` with the corners typical (tt, 1.20 V, 27 C), slow_cold
(ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C) in 32.6 minutes on 8 cores. The channel benches simulate
the drawn CSA core from its extracted netlist and every other block from its schematic. The mismatch rows run
10 fixed-seed samples at typical, the DAC rows 20 at each corner and the injection row 10 at each corner. The
gain row at 1.08 V and 85 C takes each corner's devices and passives at that supply and temperature. Open rows
and their reasons are in `signoff/pending`.

| row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| gain (mV/photon) | 1.28 to 1.92 | 1.62 | 1.33 | 1.69 |
| gain at 1.08 V and 85 C (mV/photon) | 1.28 to 1.92 | 1.53 | 1.31 | 1.61 |
| compression, least slope (uV/photon) | >= 10 | 202 | 150 | 200 |
| ENC, .noise estimate (e- rms) | <= 130 | 136, fails | 135, fails | 152, fails |
| supply step (mV) | <= 0.8 | 11.1, fails | 10.5, fails | 7.2, fails |
| settle at 40 ns of store (mV) | <= 0.5 | 0.53, fails | 3.57, fails | 0.21 |
| DAC DNL, 20 samples (LSB) | <= 0.8 | 0.19 | 0.25 | 0.16 |
| DAC charge error, 20 samples (%) | <= 4 | 2.03 | 2.24 | 1.96 |
| charge into the CSA input at code 16, 10 samples (%) | <= 4 | 1.71 | 3.51 | 1.01 |
| power (uW) | <= 600 | 574 |  |  |
| one photon after 1000 (mV) | 1.28 to 1.92 | 1.71 |  |  |
| 1000-photon swing (mV) | <= 700, rising | 529 | 481 | 444 |
| stability, least phase margin (deg) | >= 45 | 62.3 | 65.7 | 53.3 |
| start-up (us) | <= 10 | 7.8 | 7.5 | 5.9 |
| gain under mismatch, 10 samples (mV/photon) | 1.28 to 1.92 | 1.54 to 1.74 |  |  |
| zero level under mismatch, 10 samples (V) | 0.15 to 0.30 | 0.211 to 0.236 |  |  |
| CSA supply share under mismatch, 10 samples (mV) | <= 0.8 | 3.19, fails |  |  |

The drawn core passes DRC and LVS, no part of an N+ diffusion lies over 10.6 um from a substrate tie (LU.b
allows 20 um; `make layout`), and the CSA loop on its extracted netlist keeps at least 56.9 deg from
C_f,min to C_f,max over the three corners (`rimpix_core`, SIGNOFF PASS). In the channel the pre-charge puts
p1 on vpre and p2 on the OTA output, so the output is a correlated double sample of the summing node and vpre
(0.20 V) is the zero level. The ENC estimate comes from .noise runs: gated terms through R_in weighted by the
two windows, and sampled terms at the end of the pre-charge and in store combined as the difference of the two
samples.

Three rows are still missed, each after three recorded attempts (`doc/design_notes.rst`):

- ENC: the CSA alone gives 78 to 87 e- and the FCF amplifier's sampled pair 81 to 90 e-; the amplifier's input
  pair runs at 0.46 mS, below the planned 0.7 mS, because the store settling at slow_cold took its current.
- Supply step: vfcf moves within a frame, coupled onto its high-impedance line by the pixel's and the tune
  loop's inputs, and the CSA's bias current follows the step (the CSA share alone is 2.8 to 3.2 mV).
- Settle at typical (0.53 mV) and slow_cold (3.57 mV): a frame after a full frame carries a residue on the
  FCF summing node into its baseline.

CI took 32.6 minutes on 8 cores, over the 30 minutes aimed at; the same benches took 26.4 minutes in the
run of c5929ed on a faster machine. Bench times in the run of e75d268 (eight runs sharing the cores, s,
typical / slow_cold / fast_hot): supply 837 / 711 / 646, transfer 648 / 652 / 602, frame 548 / 604 / 473, gain
480 / 519 / 526 and 391 / 366 / 382 at 1.08 V and 85 C, settle 258 / 271 / 272, startup 428 / 468 / 401,
stability 75 / 66 / 72, noise 28 / 25 / 29, power 139; the DAC bench about 14 s a sample (60), injection about
46 s a sample (30), mismatch_gain about 136 s a sample (10, three frames each), mismatch_supply about 22 s a
sample (10).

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
| `spice/tune.sp` | replica of R_in servoed to a switched-capacitor resistor on the sequencer's 25 MHz tune clock |
| `spice/inj_dac.sp` | 8-bit binary current-steering DAC, 108 nA per code, 4:1 into the pixel |
| `spice/channel.sp` | the pixel and its periphery |
| `rtl/sequencer.sv` | the frame sequencer |
| `layout/csa_core.py` | the drawn core: the kit's PCells, made one at a time by KLayout, placed and wired by gdstk |
| `rimpix/latchup.py` | the drawn core's latch-up reach: every part of each N+ diffusion to its nearest substrate tie, which `make layout` holds to the 20 um of LU.b |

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
