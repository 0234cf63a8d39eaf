.subckt csa_feedback in out rst vssa

* COMPRESSION DEVICE
* Off at rest because gate and channel both sit at vcsa. It turns on once out
* has fallen by about its body-affected threshold and adds up to 1.0 pF, so
* 1000 photons leave out near 0.22 V at slow_cold with vcsa at 0.595 V.
xmfb out in out vssa sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* LINEAR PART
xcf in out cap_cmim w=7.5u l=7.5u  ; 84 fF, 100 fF with overlap and wiring

* RESET
xmrst in rst out vssa sg13_hv_nmos w=2.5u l=0.6u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; settles the CSA in reset within 50 ns after a 1000-photon frame; 4 um settles better but injects 90 mV

.ends csa_feedback
