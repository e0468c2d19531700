# Transistor-view noise (`make noise`, `ocfilter.benches.noise`)

Run: `make noise` · design `6d9a9cd5be13` · commit `8d8b90957db2` · 2026-12-17 19:22 UTC

Idle output noise from ngspice `.noise` at the quiescent point of the 1 kHz setting (no signal), output pin current read through a unity transresistance, integrated over the spec's noise band. Device shares are each device's integrated output contribution (BSIM4 channel noise, white + 1/f). The THD-limited input is interpolated on a transient grid of input peaks (THD bench). DR = rms of that input over the idle output noise (spec `dr_idle_db`). SNR with the signal present from a transient with each device's white channel noise as a fixed-seed stream (see the module's docstring), fundamental over in-band noise with the harmonic bins excluded.

## tt_27C_1.2V

- idle output noise 11.15 pA rms in 20 Hz–20 kHz (1.2 % of its power 1/f)
- largest input with THD ≤ 1 %: 9.96 × I_X (19.72 nA peak); THD grid: 1×: 0.063 %, 1.486×: 0.102 %, 2.208×: 0.171 %, 3.281×: 0.288 %, 4.876×: 0.47 %, 7.246×: 0.731 %, 10.767×: 1.08 %, 16×: 1.52 %
- idle-noise DR 61.9 dB (spec ≥ 65 dB: **MISSED**, margin -3.1 dB)
- max SNR with the signal present 54.3 dB at 9.9579 × I_X (spec ≥ 57 dB: **MISSED**, margin -2.7 dB); device-noise transient, 67 device streams covering 99.93 % of the idle noise power; its idle output 10.47 pA rms against .noise 11.15 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 2.4895 | 48.7 | 12.44 |
| 4.979 | 52.3 | 16.46 |
| 9.9579 | 54.3 | 26.19 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 7.99 | 51.4 % |
| bias | 3.99 | 12.8 % |
| out | 3.85 | 11.9 % |
| div | 3.49 | 9.8 % |
| split | 3.31 | 8.8 % |
| dac | 2.56 | 5.3 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e1o | 5.20 | 0.34 | 21.8 % |
| sc.e2o | 5.11 | 0.34 | 21.0 % |
| bias.lr | 2.92 | 0.12 | 6.9 % |
| out.moo | 2.75 | 0.24 | 6.1 % |
| out.mod | 2.70 | 0.23 | 5.8 % |
| div.d2b | 2.08 | 0.29 | 3.5 % |
| div.d1b | 2.07 | 0.29 | 3.4 % |
| sc.e1a | 1.82 | 0.07 | 2.7 % |
| sc.e2a | 1.80 | 0.07 | 2.6 % |
| bias.bz3 | 1.67 | 0.12 | 2.2 % |
| dac.uz2 | 1.57 | 0.18 | 2.0 % |
| dac.ref | 1.54 | 0.19 | 1.9 % |

## ss_caphigh_-40C_1.1V

- idle output noise 9.00 pA rms in 20 Hz–20 kHz (1.3 % of its power 1/f)
- largest input with THD ≤ 1 %: 6.45 × I_X (12.78 nA peak); THD grid: 1×: 0.207 %, 1.486×: 0.292 %, 2.208×: 0.407 %, 3.281×: 0.559 %, 4.876×: 0.744 %, 7.246×: 1.13 %, 10.767×: 2.6 %, 16×: 4.85 %
- idle-noise DR 60.0 dB (spec ≥ 65 dB: **MISSED**, margin -5.0 dB)
- max SNR with the signal present 53.4 dB at 6.4548 × I_X (spec ≥ 57 dB: **MISSED**, margin -3.6 dB); device-noise transient, 66 device streams covering 99.84 % of the idle noise power; its idle output 8.84 pA rms against .noise 9.00 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 1.6137 | 46.8 | 9.98 |
| 3.2274 | 50.8 | 12.59 |
| 6.4548 | 53.4 | 18.98 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 6.63 | 54.2 % |
| bias | 3.09 | 11.8 % |
| out | 3.08 | 11.7 % |
| div | 2.64 | 8.6 % |
| split | 2.53 | 7.9 % |
| dac | 2.16 | 5.7 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 4.40 | 0.30 | 23.9 % |
| sc.e1o | 4.19 | 0.25 | 21.7 % |
| bias.lr | 2.38 | 0.10 | 7.0 % |
| out.moo | 2.22 | 0.23 | 6.1 % |
| out.mod | 2.13 | 0.22 | 5.6 % |
| sc.e2a | 1.64 | 0.06 | 3.3 % |
| div.d2b | 1.63 | 0.23 | 3.3 % |
| div.d1b | 1.58 | 0.23 | 3.1 % |
| sc.e1a | 1.40 | 0.05 | 2.4 % |
| dac.ref | 1.37 | 0.19 | 2.3 % |
| dac.uz2 | 1.28 | 0.16 | 2.0 % |
| split.s1a | 1.25 | 0.26 | 1.9 % |

## ff_caplow_85C_1.3V

- idle output noise 12.74 pA rms in 20 Hz–20 kHz (1.1 % of its power 1/f)
- largest input with THD ≤ 1 %: 9.96 × I_X (19.71 nA peak); THD grid: 1×: 0.127 %, 1.486×: 0.184 %, 2.208×: 0.258 %, 3.281×: 0.357 %, 4.876×: 0.495 %, 7.246×: 0.71 %, 10.767×: 1.09 %, 16×: 1.77 %
- idle-noise DR 60.8 dB (spec ≥ 65 dB: **MISSED**, margin -4.2 dB)
- max SNR with the signal present 54.4 dB at 9.9554 × I_X (spec ≥ 57 dB: **MISSED**, margin -2.6 dB); device-noise transient, 67 device streams covering 99.89 % of the idle noise power; its idle output 11.97 pA rms against .noise 12.74 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 2.4888 | 48.0 | 13.60 |
| 4.9777 | 52.0 | 17.08 |
| 9.9554 | 54.4 | 25.83 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 8.88 | 48.6 % |
| bias | 4.69 | 13.6 % |
| out | 4.45 | 12.2 % |
| div | 4.20 | 10.9 % |
| split | 3.95 | 9.6 % |
| dac | 2.88 | 5.1 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e1o | 5.92 | 0.42 | 21.6 % |
| sc.e2o | 5.47 | 0.36 | 18.4 % |
| bias.lr | 3.27 | 0.14 | 6.6 % |
| out.moo | 3.21 | 0.24 | 6.4 % |
| out.mod | 3.08 | 0.23 | 5.9 % |
| div.d1b | 2.45 | 0.33 | 3.7 % |
| div.d2b | 2.44 | 0.34 | 3.7 % |
| sc.e1a | 2.14 | 0.08 | 2.8 % |
| bias.bz3 | 2.09 | 0.13 | 2.7 % |
| sc.e2a | 1.86 | 0.07 | 2.1 % |
| dac.uz2 | 1.80 | 0.19 | 2.0 % |
| split.s2a | 1.78 | 0.35 | 2.0 % |

## ss_caphigh_-40C_1.3V

- idle output noise 9.32 pA rms in 20 Hz–20 kHz (1.3 % of its power 1/f)
- largest input with THD ≤ 1 %: 5.51 × I_X (10.91 nA peak); THD grid: 1×: 0.0888 %, 1.486×: 0.164 %, 2.208×: 0.303 %, 3.281×: 0.535 %, 4.876×: 0.878 %, 7.246×: 1.34 %, 10.767×: 1.92 %, 16×: 2.64 %
- idle-noise DR 58.4 dB (spec ≥ 65 dB: **MISSED**, margin -6.6 dB)
- max SNR with the signal present 52.7 dB at 5.5084 × I_X (spec ≥ 57 dB: **MISSED**, margin -4.3 dB); device-noise transient, 66 device streams covering 99.87 % of the idle noise power; its idle output 9.12 pA rms against .noise 9.32 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 1.3771 | 45.4 | 9.93 |
| 2.7542 | 49.8 | 11.93 |
| 5.5084 | 52.7 | 17.11 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 6.88 | 54.6 % |
| bias | 3.22 | 12.0 % |
| out | 3.11 | 11.1 % |
| div | 2.80 | 9.0 % |
| split | 2.66 | 8.1 % |
| dac | 2.13 | 5.2 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 4.53 | 0.30 | 23.6 % |
| sc.e1o | 4.40 | 0.27 | 22.3 % |
| bias.lr | 2.48 | 0.10 | 7.1 % |
| out.moo | 2.22 | 0.23 | 5.7 % |
| out.mod | 2.18 | 0.22 | 5.5 % |
| div.d2b | 1.70 | 0.24 | 3.3 % |
| div.d1b | 1.69 | 0.24 | 3.3 % |
| sc.e2a | 1.64 | 0.06 | 3.1 % |
| sc.e1a | 1.51 | 0.05 | 2.6 % |
| dac.ref | 1.32 | 0.18 | 2.0 % |
| dac.uz2 | 1.29 | 0.16 | 1.9 % |
| bias.bz3 | 1.25 | 0.11 | 1.8 % |

## tt_caphigh_-40C_1.1V

- idle output noise 9.20 pA rms in 20 Hz–20 kHz (1.2 % of its power 1/f)
- largest input with THD ≤ 1 %: 5.64 × I_X (11.16 nA peak); THD grid: 1×: 0.0695 %, 1.486×: 0.144 %, 2.208×: 0.283 %, 3.281×: 0.514 %, 4.876×: 0.856 %, 7.246×: 1.31 %, 10.767×: 1.85 %, 16×: 2.44 %
- idle-noise DR 58.7 dB (spec ≥ 65 dB: **MISSED**, margin -6.3 dB)
- max SNR with the signal present 52.8 dB at 5.6373 × I_X (spec ≥ 57 dB: **MISSED**, margin -4.2 dB); device-noise transient, 66 device streams covering 99.86 % of the idle noise power; its idle output 9.02 pA rms against .noise 9.20 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 1.4093 | 45.7 | 9.88 |
| 2.8186 | 50.0 | 11.98 |
| 5.6373 | 52.8 | 17.34 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 6.79 | 54.6 % |
| bias | 3.18 | 11.9 % |
| out | 3.10 | 11.4 % |
| div | 2.74 | 8.8 % |
| split | 2.60 | 8.0 % |
| dac | 2.11 | 5.3 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 4.47 | 0.29 | 23.6 % |
| sc.e1o | 4.34 | 0.27 | 22.3 % |
| bias.lr | 2.44 | 0.10 | 7.0 % |
| out.moo | 2.21 | 0.21 | 5.8 % |
| out.mod | 2.17 | 0.21 | 5.6 % |
| div.d2b | 1.67 | 0.24 | 3.3 % |
| div.d1b | 1.65 | 0.24 | 3.2 % |
| sc.e2a | 1.62 | 0.06 | 3.1 % |
| sc.e1a | 1.49 | 0.05 | 2.6 % |
| dac.ref | 1.31 | 0.17 | 2.0 % |
| dac.uz2 | 1.27 | 0.15 | 1.9 % |
| bias.bz3 | 1.24 | 0.10 | 1.8 % |

## ss_-40C_1.1V

- idle output noise 9.15 pA rms in 20 Hz–20 kHz (1.3 % of its power 1/f)
- largest input with THD ≤ 1 %: 6.56 × I_X (12.99 nA peak); THD grid: 1×: 0.193 %, 1.486×: 0.269 %, 2.208×: 0.371 %, 3.281×: 0.507 %, 4.876×: 0.683 %, 7.246×: 1.14 %, 10.767×: 2.67 %, 16×: 4.65 %
- idle-noise DR 60.0 dB (spec ≥ 65 dB: **MISSED**, margin -5.0 dB)
- max SNR with the signal present 53.5 dB at 6.562 × I_X (spec ≥ 57 dB: **MISSED**, margin -3.5 dB); device-noise transient, 67 device streams covering 99.93 % of the idle noise power; its idle output 8.60 pA rms against .noise 9.15 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 1.6405 | 47.1 | 9.89 |
| 3.281 | 51.0 | 12.63 |
| 6.562 | 53.5 | 19.30 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 6.65 | 52.8 % |
| bias | 3.18 | 12.1 % |
| out | 3.08 | 11.3 % |
| div | 2.80 | 9.3 % |
| split | 2.68 | 8.5 % |
| dac | 2.24 | 6.0 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e2o | 4.40 | 0.30 | 23.1 % |
| sc.e1o | 4.19 | 0.25 | 21.0 % |
| bias.lr | 2.44 | 0.10 | 7.1 % |
| out.moo | 2.22 | 0.23 | 5.9 % |
| out.mod | 2.13 | 0.22 | 5.4 % |
| div.d2b | 1.72 | 0.24 | 3.5 % |
| div.d1b | 1.67 | 0.23 | 3.3 % |
| sc.e2a | 1.65 | 0.06 | 3.2 % |
| dac.ref | 1.41 | 0.19 | 2.4 % |
| sc.e1a | 1.39 | 0.05 | 2.3 % |
| dac.uz2 | 1.34 | 0.16 | 2.1 % |
| split.s1a | 1.32 | 0.26 | 2.1 % |

## ff_85C_1.3V

- idle output noise 12.50 pA rms in 20 Hz–20 kHz (1.2 % of its power 1/f)
- largest input with THD ≤ 1 %: 9.53 × I_X (18.86 nA peak); THD grid: 1×: 0.125 %, 1.486×: 0.181 %, 2.208×: 0.258 %, 3.281×: 0.363 %, 4.876×: 0.513 %, 7.246×: 0.746 %, 10.767×: 1.14 %, 16×: 1.82 %
- idle-noise DR 60.6 dB (spec ≥ 65 dB: **MISSED**, margin -4.4 dB)
- max SNR with the signal present 54.5 dB at 9.5276 × I_X (spec ≥ 57 dB: **MISSED**, margin -2.5 dB); device-noise transient, 67 device streams covering 99.91 % of the idle noise power; its idle output 11.73 pA rms against .noise 12.50 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 2.3819 | 47.8 | 13.17 |
| 4.7638 | 52.0 | 16.33 |
| 9.5276 | 54.5 | 24.41 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| sc | 8.85 | 50.1 % |
| bias | 4.57 | 13.4 % |
| out | 4.45 | 12.7 % |
| div | 3.96 | 10.0 % |
| split | 3.72 | 8.9 % |
| dac | 2.78 | 5.0 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| sc.e1o | 5.92 | 0.42 | 22.5 % |
| sc.e2o | 5.47 | 0.36 | 19.1 % |
| out.moo | 3.21 | 0.24 | 6.6 % |
| bias.lr | 3.20 | 0.14 | 6.5 % |
| out.mod | 3.08 | 0.23 | 6.1 % |
| div.d1b | 2.31 | 0.32 | 3.4 % |
| div.d2b | 2.30 | 0.33 | 3.4 % |
| sc.e1a | 2.15 | 0.08 | 2.9 % |
| bias.bz3 | 2.04 | 0.13 | 2.7 % |
| sc.e2a | 1.86 | 0.07 | 2.2 % |
| dac.uz2 | 1.73 | 0.19 | 1.9 % |
| split.s2a | 1.68 | 0.34 | 1.8 % |
## Behavioural view against the transistor view (max SNR)

Behavioural view = the transistor's extracted characteristic (static non-linearity and mirror lag) with the drawn devices' noise injected where each device acts, sized from the .noise shares above (`benches.noise.DEVICE_NOISE_MAP`, `model.calibrated_noise`) and following each device's current; max SNR measured as on the transistor (THD-limited input on the same grid, SNR with the signal present, 4 records). Agreement bar (issue 4): 1.5 dB.

| point | transistor max SNR (dB) | behavioural (dB) | difference (dB) | THD-limited input, transistor / behavioural (× I_X) | idle noise, .noise / behavioural (pA) |
|---|---|---|---|---|---|
| tt_27C_1.2V | 54.28 | 54.34 | +0.05 | 9.96 / 12.08 | 11.15 / 11.14 |
| ss_-40C_1.1V | 53.48 | 52.58 | -0.90 | 6.56 / 6.68 | 9.15 / 9.12 |
| ff_85C_1.3V | 54.49 | 54.32 | -0.17 | 9.53 / 10.77 | 12.50 / 12.47 |

## I_Z experiment (Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Figs. 9, 10) at tt_27C_1.2V

Tone 10 × I_X at the test frequency, a 12-sine multisine (100 Hz–10 kHz, rms 0.1 × I_X) injected at e2 (across the integrating capacitor) or at e3 (into the cosh mirror's diode: I_cosh = V_T dF/dv), output noise = in-band rms of (injected − clean) (`benches.iz_sweep`); behavioural: the same tones on the analytic view.

| I_Z code | I_Z (nA) | e2 transistor (pA) | e2 behavioural (pA) | e3 transistor (pA) | e3 behavioural (pA) | e2+e3 transistor (pA) |
|---|---|---|---|---|---|---|
| 0 | 0.330 | 934 | 953 | 183 | 163 | 952 |
| 1 | 0.660 | 945 | 956 | 113 | 120 | 952 |
| 2 | 0.990 | 951 | 962 | 91 | 98 | 955 |
| 3 | 1.320 | 959 | 970 | 78 | 85 | 962 |
| 4 | 1.650 | 969 | 980 | 70 | 75 | 971 |
| 5 | 1.980 | 981 | 992 | 64 | 68 | 983 |
| 6 | 2.310 | 996 | 1006 | 58 | 62 | 997 |
| 7 | 2.640 | 1012 | 1021 | 54 | 57 | 1014 |
| 8 | 2.970 | 1030 | 1039 | 51 | 54 | 1032 |
| 9 | 3.300 | 1051 | 1058 | 48 | 50 | 1052 |
| 10 | 3.630 | 1072 | 1079 | 45 | 47 | 1073 |
| 11 | 3.960 | 1096 | 1102 | 43 | 45 | 1097 |
| 12 | 4.290 | 1121 | 1125 | 41 | 42 | 1122 |
| 13 | 4.620 | 1148 | 1151 | 39 | 40 | 1148 |
| 14 | 4.950 | 1176 | 1177 | 38 | 39 | 1176 |
| 15 | 5.280 | 1205 | 1205 | 36 | 37 | 1205 |

Optimum I_Z code (smallest e2+e3): transistor 1, behavioural 1.
