# Transistor-view noise (`make noise`, `ocfilter.benches.noise`)

Run: `make noise` · design `01117e7e1e3a` · commit `132467bce1b1` · 2026-12-22 03:50 UTC · wall 1545 s, 6 workers on 6 cores

Idle output noise from ngspice `.noise` at the quiescent point of the 1 kHz setting (no signal), output pin current read through a unity transresistance, integrated over the spec's noise band. Device shares are each device's integrated output contribution (BSIM4 channel noise, white + 1/f). The THD-limited input is interpolated on a transient grid of input peaks (THD bench). DR = rms of that input over the idle output noise (spec `dr_idle_db`). SNR with the signal present from a transient with each device's white channel noise as a fixed-seed stream (see the module's docstring), fundamental over in-band noise with the harmonic bins excluded.

## tt_27C_1.2V

- idle output noise 16.60 pA rms in 20 Hz–20 kHz (2.6 % of its power 1/f)
- largest input with THD ≤ 1 %: 21.39 × I_X (93.19 nA peak); THD grid: 1×: 0.0503 %, 1.486×: 0.0762 %, 2.208×: 0.117 %, 3.281×: 0.182 %, 4.876×: 0.275 %, 7.246×: 0.402 %, 10.767×: 0.568 %, 16×: 0.789 %, 23.776×: 1.09 %, 35.332×: 1.53 %, 52.504×: 2.27 %, 78.023×: 4.04 %
- idle-noise DR 72.0 dB (spec ≥ 65 dB: met, margin +7.0 dB)
- max SNR with the signal present 59.3 dB at 21.3929 × I_X (spec ≥ 57 dB: met, margin +2.3 dB); device-noise transient, 66 device streams covering 99.87 % of the idle noise power; its idle output 15.82 pA rms against .noise 16.60 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 5.3482 | 56.1 | 24.97 |
| 10.6965 | 58.2 | 39.42 |
| 21.3929 | 59.3 | 69.59 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 11.97 | 52.0 % |
| bias | 6.02 | 13.2 % |
| out | 5.56 | 11.2 % |
| div | 5.22 | 9.9 % |
| split | 5.07 | 9.3 % |
| dac | 3.49 | 4.4 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 7.74 | 0.52 | 21.7 % |
| sc.e1o | 7.73 | 0.53 | 21.7 % |
| bias.lr | 4.53 | 0.19 | 7.5 % |
| out.moo | 3.94 | 0.86 | 5.6 % |
| out.mod | 3.92 | 0.85 | 5.6 % |
| div.d2b | 3.10 | 0.45 | 3.5 % |
| div.d1b | 3.09 | 0.45 | 3.5 % |
| sc.e1a | 2.73 | 0.10 | 2.7 % |
| sc.e2a | 2.68 | 0.10 | 2.6 % |
| bias.bz3 | 2.49 | 0.35 | 2.3 % |
| dac.ref | 2.25 | 0.39 | 1.8 % |
| split.s1a | 2.18 | 0.46 | 1.7 % |

## ss_caphigh_-40C_1.1V

- idle output noise 13.52 pA rms in 20 Hz–20 kHz (3.0 % of its power 1/f)
- largest input with THD ≤ 1 %: 9.73 × I_X (42.40 nA peak); THD grid: 1×: 0.147 %, 1.486×: 0.209 %, 2.208×: 0.294 %, 3.281×: 0.414 %, 4.876×: 0.585 %, 7.246×: 0.812 %, 10.767×: 1.07 %, 16×: 1.34 %
- idle-noise DR 66.9 dB (spec ≥ 65 dB: met, margin +1.9 dB)
- max SNR with the signal present 58.0 dB at 9.7338 × I_X (spec ≥ 57 dB: met, margin +1.0 dB); device-noise transient, 66 device streams covering 99.90 % of the idle noise power; its idle output 12.86 pA rms against .noise 13.52 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 2.4335 | 53.1 | 16.16 |
| 4.8669 | 56.2 | 22.60 |
| 9.7338 | 58.0 | 36.64 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 10.02 | 54.9 % |
| bias | 4.82 | 12.7 % |
| out | 4.35 | 10.4 % |
| div | 3.97 | 8.6 % |
| split | 3.92 | 8.4 % |
| dac | 3.01 | 5.0 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 6.79 | 0.47 | 25.3 % |
| sc.e1o | 6.20 | 0.38 | 21.0 % |
| bias.lr | 3.78 | 0.16 | 7.8 % |
| out.moo | 3.10 | 0.83 | 5.3 % |
| out.mod | 3.06 | 0.82 | 5.1 % |
| sc.e2a | 2.52 | 0.10 | 3.5 % |
| div.d2b | 2.45 | 0.37 | 3.3 % |
| div.d1b | 2.36 | 0.37 | 3.1 % |
| sc.e1a | 2.06 | 0.08 | 2.3 % |
| dac.ref | 2.04 | 0.40 | 2.3 % |
| split.s1a | 1.87 | 0.41 | 1.9 % |
| bias.bz3 | 1.85 | 0.32 | 1.9 % |

## ff_caplow_85C_1.3V

- idle output noise 19.30 pA rms in 20 Hz–20 kHz (2.3 % of its power 1/f)
- largest input with THD ≤ 1 %: 14.34 × I_X (62.46 nA peak); THD grid: 1×: 0.109 %, 1.486×: 0.157 %, 2.208×: 0.22 %, 3.281×: 0.297 %, 4.876×: 0.39 %, 7.246×: 0.513 %, 10.767×: 0.719 %, 16×: 1.13 %
- idle-noise DR 67.2 dB (spec ≥ 65 dB: met, margin +2.2 dB)
- max SNR with the signal present 58.6 dB at 14.3387 × I_X (spec ≥ 57 dB: met, margin +1.6 dB); device-noise transient, 66 device streams covering 99.81 % of the idle noise power; its idle output 18.38 pA rms against .noise 19.30 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 3.5847 | 53.5 | 22.58 |
| 7.1694 | 56.7 | 31.18 |
| 14.3387 | 58.6 | 50.51 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 13.34 | 47.8 % |
| bias | 7.41 | 14.7 % |
| out | 6.42 | 11.1 % |
| div | 6.31 | 10.7 % |
| split | 5.98 | 9.6 % |
| dac | 4.80 | 6.2 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e1o | 8.90 | 0.67 | 21.3 % |
| sc.e2o | 8.24 | 0.55 | 18.2 % |
| bias.lr | 5.32 | 0.22 | 7.6 % |
| out.moo | 4.65 | 0.89 | 5.8 % |
| out.mod | 4.43 | 0.82 | 5.3 % |
| div.d1b | 3.67 | 0.51 | 3.6 % |
| div.d2b | 3.67 | 0.52 | 3.6 % |
| sc.e1a | 3.27 | 0.13 | 2.9 % |
| bias.bz3 | 3.24 | 0.38 | 2.8 % |
| dac.ref | 3.07 | 0.48 | 2.5 % |
| sc.e2a | 2.74 | 0.11 | 2.0 % |
| split.s2a | 2.65 | 0.54 | 1.9 % |

## ff_caphigh_85C_1.3V

- idle output noise 18.88 pA rms in 20 Hz–20 kHz (2.4 % of its power 1/f)
- largest input with THD ≤ 1 %: 13.40 × I_X (58.37 nA peak); THD grid: 1×: 0.107 %, 1.486×: 0.155 %, 2.208×: 0.22 %, 3.281×: 0.306 %, 4.876×: 0.416 %, 7.246×: 0.562 %, 10.767×: 0.788 %, 16×: 1.21 %
- idle-noise DR 66.8 dB (spec ≥ 65 dB: met, margin +1.8 dB)
- max SNR with the signal present 58.4 dB at 13.3991 × I_X (spec ≥ 57 dB: met, margin +1.4 dB); device-noise transient, 66 device streams covering 99.83 % of the idle noise power; its idle output 18.09 pA rms against .noise 18.88 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 3.3498 | 53.1 | 21.73 |
| 6.6995 | 56.5 | 29.61 |
| 13.3991 | 58.4 | 47.72 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 13.25 | 49.2 % |
| bias | 7.40 | 15.4 % |
| out | 6.42 | 11.6 % |
| div | 5.61 | 8.8 % |
| split | 5.36 | 8.1 % |
| dac | 4.99 | 7.0 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e1o | 8.90 | 0.67 | 22.2 % |
| sc.e2o | 8.24 | 0.55 | 19.1 % |
| bias.lr | 5.36 | 0.23 | 8.1 % |
| out.moo | 4.65 | 0.89 | 6.1 % |
| out.mod | 4.43 | 0.82 | 5.5 % |
| sc.e1a | 3.28 | 0.13 | 3.0 % |
| div.d1b | 3.27 | 0.50 | 3.0 % |
| div.d2b | 3.26 | 0.51 | 3.0 % |
| bias.bz3 | 3.26 | 0.39 | 3.0 % |
| dac.ref | 3.22 | 0.53 | 2.9 % |
| sc.e2a | 2.74 | 0.11 | 2.1 % |
| dac.uz2 | 2.50 | 0.41 | 1.8 % |

## tt_caphigh_-40C_1.1V

- idle output noise 13.66 pA rms in 20 Hz–20 kHz (2.8 % of its power 1/f)
- largest input with THD ≤ 1 %: 11.35 × I_X (49.44 nA peak); THD grid: 1×: 0.0641 %, 1.486×: 0.0977 %, 2.208×: 0.156 %, 3.281×: 0.258 %, 4.876×: 0.421 %, 7.246×: 0.652 %, 10.767×: 0.956 %, 16×: 1.34 %
- idle-noise DR 68.2 dB (spec ≥ 65 dB: met, margin +3.2 dB)
- max SNR with the signal present 58.2 dB at 11.3488 × I_X (spec ≥ 57 dB: met, margin +1.2 dB); device-noise transient, 66 device streams covering 99.89 % of the idle noise power; its idle output 13.02 pA rms against .noise 13.66 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 2.8372 | 53.8 | 17.23 |
| 5.6744 | 56.6 | 24.96 |
| 11.3488 | 58.2 | 41.51 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 10.14 | 55.1 % |
| bias | 4.89 | 12.8 % |
| out | 4.33 | 10.1 % |
| div | 4.08 | 8.9 % |
| split | 4.00 | 8.6 % |
| dac | 2.91 | 4.5 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 6.78 | 0.46 | 24.7 % |
| sc.e1o | 6.37 | 0.41 | 21.8 % |
| bias.lr | 3.83 | 0.16 | 7.9 % |
| out.moo | 3.07 | 0.79 | 5.1 % |
| out.mod | 3.06 | 0.78 | 5.0 % |
| div.d2b | 2.48 | 0.37 | 3.3 % |
| div.d1b | 2.46 | 0.37 | 3.2 % |
| sc.e2a | 2.45 | 0.09 | 3.2 % |
| sc.e1a | 2.17 | 0.08 | 2.5 % |
| dac.ref | 1.92 | 0.36 | 2.0 % |
| bias.bz3 | 1.90 | 0.31 | 1.9 % |
| split.s1a | 1.85 | 0.40 | 1.8 % |

## ss_-40C_1.1V

- idle output noise 13.66 pA rms in 20 Hz–20 kHz (3.0 % of its power 1/f)
- largest input with THD ≤ 1 %: 12.54 × I_X (54.61 nA peak); THD grid: 1×: 0.137 %, 1.486×: 0.192 %, 2.208×: 0.263 %, 3.281×: 0.359 %, 4.876×: 0.498 %, 7.246×: 0.691 %, 10.767×: 0.92 %, 16×: 1.14 %
- idle-noise DR 69.0 dB (spec ≥ 65 dB: met, margin +4.0 dB)
- max SNR with the signal present 58.5 dB at 12.536 × I_X (spec ≥ 57 dB: met, margin +1.5 dB); device-noise transient, 66 device streams covering 99.89 % of the idle noise power; its idle output 12.97 pA rms against .noise 13.66 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 3.134 | 54.4 | 18.05 |
| 6.268 | 57.0 | 26.75 |
| 12.536 | 58.5 | 44.96 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 10.05 | 54.1 % |
| bias | 4.82 | 12.4 % |
| out | 4.35 | 10.1 % |
| div | 4.21 | 9.5 % |
| split | 4.13 | 9.1 % |
| dac | 2.97 | 4.7 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 6.79 | 0.47 | 24.7 % |
| sc.e1o | 6.20 | 0.38 | 20.6 % |
| bias.lr | 3.76 | 0.15 | 7.6 % |
| out.moo | 3.10 | 0.83 | 5.1 % |
| out.mod | 3.06 | 0.82 | 5.0 % |
| div.d2b | 2.60 | 0.37 | 3.6 % |
| sc.e2a | 2.51 | 0.09 | 3.4 % |
| div.d1b | 2.50 | 0.37 | 3.4 % |
| sc.e1a | 2.06 | 0.08 | 2.3 % |
| dac.ref | 2.01 | 0.38 | 2.2 % |
| split.s1a | 1.98 | 0.41 | 2.1 % |
| split.s1b | 1.91 | 0.41 | 1.9 % |

## ff_85C_1.3V

- idle output noise 19.07 pA rms in 20 Hz–20 kHz (2.3 % of its power 1/f)
- largest input with THD ≤ 1 %: 13.88 × I_X (60.45 nA peak); THD grid: 1×: 0.108 %, 1.486×: 0.156 %, 2.208×: 0.219 %, 3.281×: 0.3 %, 4.876×: 0.401 %, 7.246×: 0.537 %, 10.767×: 0.753 %, 16×: 1.17 %
- idle-noise DR 67.0 dB (spec ≥ 65 dB: met, margin +2.0 dB)
- max SNR with the signal present 58.5 dB at 13.8774 × I_X (spec ≥ 57 dB: met, margin +1.5 dB); device-noise transient, 66 device streams covering 99.82 % of the idle noise power; its idle output 18.22 pA rms against .noise 19.07 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 3.4694 | 53.4 | 22.14 |
| 6.9387 | 56.6 | 30.40 |
| 13.8774 | 58.5 | 49.16 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 13.29 | 48.5 % |
| bias | 7.40 | 15.1 % |
| out | 6.42 | 11.3 % |
| div | 5.94 | 9.7 % |
| split | 5.65 | 8.8 % |
| dac | 4.90 | 6.6 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e1o | 8.90 | 0.67 | 21.8 % |
| sc.e2o | 8.24 | 0.55 | 18.7 % |
| bias.lr | 5.34 | 0.22 | 7.8 % |
| out.moo | 4.65 | 0.89 | 5.9 % |
| out.mod | 4.43 | 0.82 | 5.4 % |
| div.d1b | 3.46 | 0.51 | 3.3 % |
| div.d2b | 3.46 | 0.52 | 3.3 % |
| sc.e1a | 3.28 | 0.13 | 3.0 % |
| bias.bz3 | 3.25 | 0.38 | 2.9 % |
| dac.ref | 3.15 | 0.50 | 2.7 % |
| sc.e2a | 2.74 | 0.11 | 2.1 % |
| split.s2a | 2.49 | 0.54 | 1.7 % |
## Extracted view against the transistor view (max SNR)

Extracted view = the behavioural dynamics on the transistor's own extracted characteristic (static non-linearity and mirror lag) with the drawn devices' noise injected where each device acts, sized from the .noise shares above (`benches.noise.DEVICE_NOISE_MAP`, `model.calibrated_noise`) and following each device's current; max SNR measured as on the transistor (THD-limited input on the same grid, SNR with the signal present, 4 records). It is fed by the transistor run it is compared with, so it checks the extraction (tests/test_noise.py holds it within 1.5 dB at tt); it is not the system view a product team is handed, whose agreement with the transistor view tests/test_views_agreement.py decides (the datasheet's agreement section).

| point | transistor max SNR (dB) | extracted view (dB) | difference (dB) | THD-limited input, transistor / extracted (× I_X) | idle noise, .noise / extracted (pA) |
|---|---|---|---|---|---|
| tt_27C_1.2V | 59.32 | 59.57 | +0.25 | 21.39 / 28.55 | 16.60 / 16.47 |
| ss_-40C_1.1V | 58.53 | 58.53 | +0.00 | 12.54 / 20.47 | 13.66 / 13.54 |
| ff_85C_1.3V | 58.46 | 58.30 | -0.17 | 13.88 / 15.61 | 19.07 / 18.92 |

## I_Z experiment (Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Figs. 9, 10) at tt_27C_1.2V

Tone 10 × I_X at the test frequency, a 12-sine multisine (100 Hz–10 kHz, rms 0.1 × I_X) injected at e2 (across the integrating capacitor) or at e3 (into the cosh mirror's diode: I_cosh = V_T dF/dv), output noise = in-band rms of (injected − clean) (`benches.iz_sweep`); behavioural: the same tones on the system view (`Block.from_params`).

| I_Z code | I_Z (nA) | e2 transistor (pA) | e2 behavioural (pA) | e3 transistor (pA) | e3 behavioural (pA) | e2+e3 transistor (pA) |
|---|---|---|---|---|---|---|
| 0 | 0.726 | 1967 | 2077 | 360 | 360 | 1999 |
| 1 | 1.452 | 1982 | 2085 | 242 | 266 | 1996 |
| 2 | 2.178 | 1994 | 2097 | 194 | 219 | 2003 |
| 3 | 2.904 | 2011 | 2114 | 166 | 189 | 2018 |
| 4 | 3.630 | 2032 | 2135 | 146 | 168 | 2037 |
| 5 | 4.356 | 2058 | 2161 | 132 | 151 | 2062 |
| 6 | 5.082 | 2088 | 2192 | 121 | 139 | 2091 |
| 7 | 5.808 | 2122 | 2226 | 111 | 128 | 2125 |
| 8 | 6.534 | 2159 | 2264 | 104 | 120 | 2162 |
| 9 | 7.260 | 2200 | 2306 | 97 | 112 | 2202 |
| 10 | 7.986 | 2245 | 2351 | 92 | 106 | 2247 |
| 11 | 8.712 | 2293 | 2400 | 87 | 100 | 2294 |
| 12 | 9.438 | 2343 | 2452 | 83 | 95 | 2344 |
| 13 | 10.164 | 2396 | 2507 | 79 | 90 | 2397 |
| 14 | 10.890 | 2452 | 2565 | 75 | 86 | 2453 |
| 15 | 11.616 | 2510 | 2625 | 72 | 82 | 2511 |

Optimum I_Z code (smallest e2+e3): transistor 1, behavioural 1.
