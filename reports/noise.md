# Transistor-view noise (`make noise`, `ocfilter.benches.noise`)

Idle output noise from ngspice `.noise` at the quiescent point of the 1 kHz setting (no signal), output pin current read through a unity transresistance, integrated over the spec's noise band. Device shares are each device's integrated output contribution (BSIM4 channel noise, white + 1/f). The THD-limited input is interpolated on a transient grid of input peaks (THD bench). DR = rms of that input over the idle output noise (spec `dr_idle_db`). SNR with the signal present from a transient with each device's white channel noise as a fixed-seed stream (see the module's docstring), fundamental over in-band noise with the harmonic bins excluded.

## tt_27C_1.2V

- idle output noise 19.54 pA rms in 20 Hz–20 kHz (0.6 % of its power 1/f)
- largest input with THD ≤ 1 %: 5.88 × I_X (11.82 nA peak); THD grid: 1×: 0.106 %, 1.486×: 0.174 %, 2.208×: 0.294 %, 3.281×: 0.499 %, 4.876×: 0.815 %, 7.246×: 1.26 %, 10.767×: 1.82 %, 16×: 2.49 %
- idle-noise DR 52.6 dB (spec ≥ 65 dB: **MISSED**, margin -12.4 dB)
- max SNR with the signal present 45.4 dB at 5.8787 × I_X (spec ≥ 57 dB: **MISSED**, margin -11.6 dB); device-noise transient, 59 device streams covering 99.86 % of the idle noise power; its idle output 19.21 pA rms against .noise 19.54 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 1.4697 | 39.4 | 21.61 |
| 2.9394 | 43.3 | 27.67 |
| 5.8787 | 45.4 | 43.52 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| bias | 12.43 | 40.5 % |
| sc | 9.93 | 25.8 % |
| dac | 9.63 | 24.3 % |
| out | 3.85 | 3.9 % |
| div | 3.33 | 2.9 % |
| split | 3.17 | 2.6 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| bias.lr | 9.34 | 0.39 | 22.8 % |
| dac.uz2 | 7.22 | 0.45 | 13.6 % |
| bias.bz3 | 5.18 | 0.35 | 7.0 % |
| bias.bzd | 4.98 | 0.34 | 6.5 % |
| sc.e1o | 4.95 | 0.36 | 6.4 % |
| sc.e2o | 4.84 | 0.35 | 6.1 % |
| sc.e2a | 4.84 | 0.20 | 6.1 % |
| sc.e1a | 4.81 | 0.19 | 6.1 % |
| dac.uzon | 3.62 | 0.23 | 3.4 % |
| dac.uz0 | 3.62 | 0.23 | 3.4 % |
| dac.ref | 3.61 | 0.33 | 3.4 % |
| out.moo | 2.75 | 0.24 | 2.0 % |

## ss_caphigh_-40C_1.1V

- idle output noise 15.73 pA rms in 20 Hz–20 kHz (0.8 % of its power 1/f)
- largest input with THD ≤ 1 %: 3.74 × I_X (7.52 nA peak); THD grid: 1×: 0.185 %, 1.486×: 0.308 %, 2.208×: 0.525 %, 3.281×: 0.87 %, 4.876×: 1.33 %, 7.246×: 1.83 %, 10.767×: 2.96 %, 16×: 4.47 %
- idle-noise DR 50.6 dB (spec ≥ 65 dB: **MISSED**, margin -14.4 dB)
- max SNR with the signal present 45.0 dB at 3.74 × I_X (spec ≥ 57 dB: **MISSED**, margin -12.0 dB); device-noise transient, 57 device streams covering 99.71 % of the idle noise power; its idle output 15.02 pA rms against .noise 15.73 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 0.935 | 38.0 | 16.13 |
| 1.87 | 42.4 | 19.47 |
| 3.74 | 45.0 | 28.70 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| bias | 9.76 | 38.5 % |
| dac | 8.26 | 27.6 % |
| sc | 7.95 | 25.6 % |
| out | 3.06 | 3.8 % |
| div | 2.41 | 2.4 % |
| split | 2.33 | 2.2 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| bias.lr | 7.53 | 0.32 | 22.9 % |
| dac.uz2 | 6.22 | 0.41 | 15.6 % |
| sc.e2a | 4.12 | 0.18 | 6.9 % |
| sc.e2o | 3.97 | 0.31 | 6.4 % |
| bias.bzd | 3.90 | 0.33 | 6.2 % |
| sc.e1o | 3.87 | 0.27 | 6.0 % |
| bias.bz3 | 3.83 | 0.31 | 5.9 % |
| sc.e1a | 3.61 | 0.15 | 5.3 % |
| dac.uz0 | 3.11 | 0.20 | 3.9 % |
| dac.uzon | 3.11 | 0.20 | 3.9 % |
| dac.ref | 3.08 | 0.30 | 3.8 % |
| out.moo | 2.20 | 0.22 | 2.0 % |

## ff_caplow_85C_1.3V

- idle output noise 22.19 pA rms in 20 Hz–20 kHz (0.6 % of its power 1/f)
- largest input with THD ≤ 1 %: 8.66 × I_X (17.40 nA peak); THD grid: 1×: 0.112 %, 1.486×: 0.167 %, 2.208×: 0.251 %, 3.281×: 0.377 %, 4.876×: 0.57 %, 7.246×: 0.847 %, 10.767×: 1.23 %, 16×: 1.73 %
- idle-noise DR 54.9 dB (spec ≥ 65 dB: **MISSED**, margin -10.1 dB)
- max SNR with the signal present 46.5 dB at 8.6577 × I_X (spec ≥ 57 dB: **MISSED**, margin -10.5 dB); device-noise transient, 59 device streams covering 99.83 % of the idle noise power; its idle output 21.71 pA rms against .noise 22.19 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 2.1644 | 41.4 | 25.57 |
| 4.3289 | 44.8 | 34.63 |
| 8.6577 | 46.5 | 56.73 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| bias | 14.32 | 41.6 % |
| sc | 11.29 | 25.9 % |
| dac | 10.39 | 21.9 % |
| out | 4.49 | 4.1 % |
| div | 4.11 | 3.4 % |
| split | 3.89 | 3.1 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| bias.lr | 10.46 | 0.42 | 22.2 % |
| dac.uz2 | 7.78 | 0.47 | 12.3 % |
| bias.bz3 | 6.29 | 0.37 | 8.0 % |
| sc.e1o | 5.74 | 0.43 | 6.7 % |
| sc.e1a | 5.70 | 0.22 | 6.6 % |
| bias.bzd | 5.69 | 0.33 | 6.6 % |
| sc.e2o | 5.36 | 0.38 | 5.8 % |
| sc.e2a | 5.22 | 0.21 | 5.5 % |
| dac.uzon | 3.90 | 0.24 | 3.1 % |
| dac.uz0 | 3.90 | 0.24 | 3.1 % |
| dac.ref | 3.86 | 0.34 | 3.0 % |
| bias.bz1 | 3.32 | 0.19 | 2.2 % |

## ss_caphigh_-40C_1.3V

- idle output noise 16.15 pA rms in 20 Hz–20 kHz (0.8 % of its power 1/f)
- largest input with THD ≤ 1 %: 3.44 × I_X (6.91 nA peak); THD grid: 1×: 0.149 %, 1.486×: 0.285 %, 2.208×: 0.534 %, 3.281×: 0.944 %, 4.876×: 1.54 %, 7.246×: 2.32 %, 10.767×: 3.22 %, 16×: 4.23 %
- idle-noise DR 49.6 dB (spec ≥ 65 dB: **MISSED**, margin -15.4 dB)
- max SNR with the signal present 44.1 dB at 3.437 × I_X (spec ≥ 57 dB: **MISSED**, margin -12.9 dB); device-noise transient, 58 device streams covering 99.81 % of the idle noise power; its idle output 16.18 pA rms against .noise 16.15 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 0.8592 | 36.6 | 17.27 |
| 1.7185 | 41.2 | 20.32 |
| 3.437 | 44.1 | 29.05 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| bias | 10.08 | 38.9 % |
| dac | 8.36 | 26.8 % |
| sc | 8.21 | 25.9 % |
| out | 3.09 | 3.7 % |
| div | 2.55 | 2.5 % |
| split | 2.44 | 2.3 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| bias.lr | 7.79 | 0.34 | 23.2 % |
| dac.uz2 | 6.29 | 0.41 | 15.1 % |
| sc.e2a | 4.13 | 0.18 | 6.5 % |
| sc.e2o | 4.09 | 0.32 | 6.4 % |
| sc.e1o | 4.03 | 0.29 | 6.2 % |
| bias.bz3 | 4.00 | 0.32 | 6.1 % |
| bias.bzd | 3.95 | 0.33 | 6.0 % |
| sc.e1a | 3.84 | 0.16 | 5.7 % |
| dac.uz0 | 3.14 | 0.21 | 3.8 % |
| dac.uzon | 3.14 | 0.21 | 3.8 % |
| dac.ref | 3.13 | 0.31 | 3.8 % |
| out.moo | 2.20 | 0.22 | 1.9 % |

## tt_caphigh_-40C_1.1V

- idle output noise 16.04 pA rms in 20 Hz–20 kHz (0.7 % of its power 1/f)
- largest input with THD ≤ 1 %: 3.43 × I_X (6.89 nA peak); THD grid: 1×: 0.144 %, 1.486×: 0.281 %, 2.208×: 0.534 %, 3.281×: 0.948 %, 4.876×: 1.55 %, 7.246×: 2.31 %, 10.767×: 3.18 %, 16×: 4.06 %
- idle-noise DR 49.6 dB (spec ≥ 65 dB: **MISSED**, margin -15.4 dB)
- max SNR with the signal present 44.1 dB at 3.4264 × I_X (spec ≥ 57 dB: **MISSED**, margin -12.9 dB); device-noise transient, 58 device streams covering 99.80 % of the idle noise power; its idle output 16.08 pA rms against .noise 16.04 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 0.8566 | 36.6 | 17.19 |
| 1.7132 | 41.2 | 20.29 |
| 3.4264 | 44.1 | 29.12 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| bias | 10.02 | 39.0 % |
| dac | 8.30 | 26.8 % |
| sc | 8.16 | 25.9 % |
| out | 3.09 | 3.7 % |
| div | 2.51 | 2.4 % |
| split | 2.40 | 2.2 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| bias.lr | 7.73 | 0.33 | 23.2 % |
| dac.uz2 | 6.24 | 0.40 | 15.1 % |
| sc.e2a | 4.12 | 0.18 | 6.6 % |
| sc.e2o | 4.06 | 0.31 | 6.4 % |
| sc.e1o | 4.00 | 0.28 | 6.2 % |
| bias.bz3 | 3.98 | 0.30 | 6.1 % |
| bias.bzd | 3.94 | 0.31 | 6.0 % |
| sc.e1a | 3.81 | 0.16 | 5.6 % |
| dac.uz0 | 3.12 | 0.20 | 3.8 % |
| dac.uzon | 3.12 | 0.20 | 3.8 % |
| dac.ref | 3.11 | 0.30 | 3.8 % |
| out.moo | 2.20 | 0.21 | 1.9 % |

## ss_-40C_1.1V

- idle output noise 15.83 pA rms in 20 Hz–20 kHz (0.7 % of its power 1/f)
- largest input with THD ≤ 1 %: 4.01 × I_X (8.06 nA peak); THD grid: 1×: 0.17 %, 1.486×: 0.283 %, 2.208×: 0.483 %, 3.281×: 0.805 %, 4.876×: 1.24 %, 7.246×: 1.75 %, 10.767×: 3 %, 16×: 4.33 %
- idle-noise DR 51.1 dB (spec ≥ 65 dB: **MISSED**, margin -13.9 dB)
- max SNR with the signal present 44.6 dB at 4.0095 × I_X (spec ≥ 57 dB: **MISSED**, margin -12.4 dB); device-noise transient, 58 device streams covering 99.79 % of the idle noise power; its idle output 15.90 pA rms against .noise 15.83 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 1.0024 | 38.0 | 17.52 |
| 2.0047 | 42.1 | 21.68 |
| 4.0095 | 44.6 | 32.69 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| bias | 9.80 | 38.4 % |
| dac | 8.29 | 27.4 % |
| sc | 7.99 | 25.5 % |
| out | 3.06 | 3.7 % |
| div | 2.56 | 2.6 % |
| split | 2.46 | 2.4 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| bias.lr | 7.56 | 0.32 | 22.8 % |
| dac.uz2 | 6.25 | 0.40 | 15.6 % |
| sc.e2a | 4.15 | 0.18 | 6.9 % |
| sc.e2o | 3.98 | 0.31 | 6.3 % |
| bias.bzd | 3.92 | 0.32 | 6.1 % |
| sc.e1o | 3.88 | 0.27 | 6.0 % |
| bias.bz3 | 3.84 | 0.30 | 5.9 % |
| sc.e1a | 3.62 | 0.15 | 5.2 % |
| dac.uz0 | 3.12 | 0.20 | 3.9 % |
| dac.uzon | 3.12 | 0.20 | 3.9 % |
| dac.ref | 3.05 | 0.30 | 3.7 % |
| out.moo | 2.20 | 0.22 | 1.9 % |

## ff_85C_1.3V

- idle output noise 22.08 pA rms in 20 Hz–20 kHz (0.6 % of its power 1/f)
- largest input with THD ≤ 1 %: 7.80 × I_X (15.67 nA peak); THD grid: 1×: 0.122 %, 1.486×: 0.182 %, 2.208×: 0.275 %, 3.281×: 0.417 %, 4.876×: 0.631 %, 7.246×: 0.935 %, 10.767×: 1.34 %, 16×: 1.87 %
- idle-noise DR 54.0 dB (spec ≥ 65 dB: **MISSED**, margin -11.0 dB)
- max SNR with the signal present 46.4 dB at 7.7976 × I_X (spec ≥ 57 dB: **MISSED**, margin -10.6 dB); device-noise transient, 59 device streams covering 99.83 % of the idle noise power; its idle output 21.60 pA rms against .noise 22.08 pA rms

| input peak (× I_X) | SNR (dB) | output noise with the signal (pA rms) |
|---|---|---|
| 1.9494 | 40.7 | 24.71 |
| 3.8988 | 44.4 | 32.34 |
| 7.7976 | 46.4 | 51.61 |

| block | idle output noise (pA rms) | share of power |
|---|---|---|
| bias | 14.29 | 41.9 % |
| sc | 11.25 | 26.0 % |
| dac | 10.39 | 22.1 % |
| out | 4.49 | 4.1 % |
| div | 3.87 | 3.1 % |
| split | 3.67 | 2.8 % |

| largest device contributions | pA rms | of which 1/f (pA rms) | share of power |
|---|---|---|---|
| bias.lr | 10.45 | 0.43 | 22.4 % |
| dac.uz2 | 7.77 | 0.48 | 12.4 % |
| bias.bz3 | 6.28 | 0.37 | 8.1 % |
| sc.e1o | 5.73 | 0.43 | 6.7 % |
| sc.e1a | 5.70 | 0.23 | 6.7 % |
| bias.bzd | 5.68 | 0.34 | 6.6 % |
| sc.e2o | 5.35 | 0.38 | 5.9 % |
| sc.e2a | 5.21 | 0.21 | 5.6 % |
| dac.ref | 3.92 | 0.36 | 3.1 % |
| dac.uzon | 3.89 | 0.24 | 3.1 % |
| dac.uz0 | 3.89 | 0.24 | 3.1 % |
| bias.bz1 | 3.32 | 0.19 | 2.3 % |
## Behavioural view against the transistor view (max SNR)

Behavioural view = the transistor's extracted characteristic (static non-linearity and mirror lag) with the drawn devices' noise injected where each device acts, sized from the .noise shares above (`benches.noise.DEVICE_NOISE_MAP`, `model.calibrated_noise`) and following each device's current; max SNR measured as on the transistor (THD-limited input on the same grid, SNR with the signal present, 4 records). Agreement bar (issue 4): 1.5 dB.

| point | transistor max SNR (dB) | behavioural (dB) | difference (dB) | THD-limited input, transistor / behavioural (× I_X) | idle noise, .noise / behavioural (pA) |
|---|---|---|---|---|---|
| tt_27C_1.2V | 45.41 | 45.27 | -0.14 | 5.88 / 6.64 | 19.54 / 19.71 |
| ss_-40C_1.1V | 44.61 | 44.30 | -0.30 | 4.01 / 4.56 | 15.83 / 15.93 |
| ff_85C_1.3V | 46.40 | 46.19 | -0.20 | 7.80 / 9.03 | 22.08 / 22.23 |

## I_Z experiment (seed 000 Figs. 9, 10) at tt_27C_1.2V

Tone 10 × I_X at the test frequency, a 12-sine multisine (100 Hz–10 kHz, rms 0.1 × I_X) injected at e2 (across the integrating capacitor) or at e3 (into the cosh mirror's diode: I_cosh = V_T dF/dv), output noise = in-band rms of (injected − clean) (`benches.iz_sweep`); behavioural: the same tones on the analytic view.

| I_Z code | I_Z (nA) | e2 transistor (pA) | e2 behavioural (pA) | e3 transistor (pA) | e3 behavioural (pA) | e2+e3 transistor (pA) |
|---|---|---|---|---|---|---|
| 0 | 0.335 | 1016 | 953 | 599 | 166 | 1179 |
| 1 | 0.670 | 987 | 956 | 130 | 123 | 995 |
| 2 | 1.005 | 984 | 962 | 99 | 101 | 989 |
| 3 | 1.340 | 988 | 969 | 84 | 88 | 991 |
| 4 | 1.675 | 995 | 979 | 75 | 78 | 998 |
| 5 | 2.010 | 1005 | 991 | 68 | 70 | 1007 |
| 6 | 2.345 | 1018 | 1004 | 63 | 64 | 1019 |
| 7 | 2.680 | 1032 | 1020 | 59 | 60 | 1034 |
| 8 | 3.015 | 1049 | 1038 | 56 | 56 | 1050 |
| 9 | 3.350 | 1067 | 1057 | 53 | 52 | 1069 |
| 10 | 3.685 | 1088 | 1077 | 51 | 49 | 1089 |
| 11 | 4.020 | 1110 | 1100 | 49 | 46 | 1111 |
| 12 | 4.355 | 1133 | 1124 | 47 | 44 | 1134 |
| 13 | 4.690 | 1158 | 1149 | 45 | 42 | 1159 |
| 14 | 5.025 | 1185 | 1175 | 43 | 40 | 1186 |
| 15 | 5.360 | 1212 | 1203 | 42 | 38 | 1213 |

Optimum I_Z code (smallest e2+e3): transistor 2, behavioural 1.
