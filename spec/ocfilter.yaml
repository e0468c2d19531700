# ocfilter specification -- fixed by Release 1 (see spec/rationale.md for the reason behind every line).
# Style of a CACE datasheet: each figure has limits (minimum/typical/maximum, null = none), a unit, the
# conditions it must hold over, and the bench that measures it. Later releases measure against this
# file; a limit changes only with a written engineering reason in spec/rationale.md.
name: ocfilter
description: >-
  Tunable first-order class-AB dynamic-translinear (log-domain) low-pass filter, current in / current
  out, 5-bit cutoff (I_F) and 4-bit noise-optimisation (I_Z) current DACs, SKY130, 1.2 V.
revision: 2   # 2: the MIM capacitor's corners joined the conditions (stricter; rationale "Capacitor corners")

# Conditions shared by the figures (a figure may narrow them).
conditions:
  supply_v: {minimum: 1.1, typical: 1.2, maximum: 1.3}
  temperature_c: {minimum: -40, typical: 27, maximum: 85}
  corners: [tt, ss, ff]              # FET process sections of libs.tech/combined/sky130.lib.spice
  mim_corners: [nom, low, high]      # MIM capacitance with every FET corner: cap_nom / cap_low / cap_high
                                     # (parameters_cap_*.spice of the kit; revision 2)
  monte_carlo: {runs: 30, section: mc, mismatch: MC_MM_SWITCH=1, seeds: "1..30"}
  reference: >-
    I_REF at its pin from an ideal PTAT source (I_REF proportional to absolute temperature, nominal
    at 27 C), as seed 000 Sec. 4 makes tau = n*U_T*C/I_F temperature independent
  fc_setting: {i_f_code: 5, i_z_code: 5}   # the "1 kHz setting"
  test_tone_hz: 250                  # in-band test frequency at the 1 kHz setting (fc/4)
  noise_band_hz: [20, 20000]         # audio band over which noise is integrated

figures:
  fc_code0_hz:
    brief: "fc range 100 Hz to 5 kHz"                 # the user's original figure
    revised: "Release 1: 167 Hz to 5.33 kHz, 167 Hz x (code + 1) +-15 % (rationale: fc range)"
    description: cutoff (-3 dB) frequency at I_F code 0, the low end of the range
    unit: Hz
    spec: {minimum: 142, typical: 167, maximum: 192}
    conditions: {i_f_code: 0, over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: fc_vs_code (.ac, -3 dB)
  fc_code31_hz:
    brief: "fc range 100 Hz to 5 kHz"                 # the user's original figure
    revised: "Release 1: 167 Hz to 5.33 kHz, 167 Hz x (code + 1) +-15 % (rationale: fc range)"
    description: cutoff (-3 dB) frequency at I_F code 31, the high end of the range
    unit: Hz
    spec: {minimum: 4530, typical: 5330, maximum: 6130}
    conditions: {i_f_code: 31, over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: fc_vs_code (.ac, -3 dB)
  fc_step:
    brief: "fc range 100 Hz to 5 kHz"                 # the user's original figure
    revised: "Release 1: 167 Hz to 5.33 kHz, 167 Hz x (code + 1) +-15 % (rationale: fc range)"
    description: cutoff law fc = fc_LSB*(code+1), fc_LSB = 1000/6 Hz; every code within +-15 % of it
    unit: "%"
    spec: {minimum: -15, typical: 0, maximum: 15}
    conditions: {i_f_code: all, over: [corners, supply_v, temperature_c]}
    bench: fc_vs_code (.ac, -3 dB)
  dc_gain_db:
    brief: "0 +-0.5 dB"                 # the user's original figure
    description: low-frequency output/input current gain
    unit: dB
    spec: {minimum: -0.5, typical: 0.0, maximum: 0.5}
    conditions: {i_f_code: [0, 5, 31], frequency_hz: 1, over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: dc_gain (.ac at 1 Hz / .op)
  thd_pct:
    brief: "<= 1 % at peak equal to quiescent current"                 # the user's original figure
    description: total harmonic distortion (harmonics 2..9) at an input peak equal to the quiescent current I_X
    unit: "%"
    spec: {minimum: null, typical: null, maximum: 1.0}
    conditions: {input_peak: 1 x I_X, frequency_hz: 250, setting: fc_setting,
                 over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: thd (transient, >= 6 settled periods, FFT of whole cycles)
  snr_max_db:
    brief: ">= 57 dB"                 # the user's original figure
    description: >-
      maximal SNR with the signal present (seed 001 Fig. 7): fundamental over in-band noise (harmonic
      bins excluded, their share of noise restored), maximised over input amplitudes whose THD <= 1 %
    unit: dB
    spec: {minimum: 57, typical: null, maximum: null}
    conditions: {frequency_hz: 250, setting: fc_setting, band: noise_band_hz, over: [corners, temperature_c]}
    bench: snr_vs_input (transient with device noise)
  dr_idle_db:
    brief: ">= 65 dB"                 # the user's original figure
    description: >-
      idle-noise dynamic range (seed 000 "virtual DR"): rms of the largest sine input whose THD <= 1 %
      over the rms output noise with no signal, in the noise band
    unit: dB
    spec: {minimum: 65, typical: null, maximum: null}
    conditions: {frequency_hz: 250, setting: fc_setting, band: noise_band_hz, over: [corners, temperature_c]}
    bench: dr_idle (THD search + idle noise)
  dac_dnl_lsb:
    brief: "<= 0.5 LSB"                 # the user's original figure
    description: differential non-linearity of the I_F (5-bit) and I_Z (4-bit) DACs, every code, end-point line
    unit: LSB
    spec: {minimum: -0.5, typical: 0.0, maximum: 0.5}
    conditions: {over: [corners, monte_carlo]}
    bench: dac_linearity (.dc on each code, output current into a fixed node)
  dac_inl_lsb:
    brief: "<= 1 LSB"                 # the user's original figure
    description: integral non-linearity of both DACs, every code, end-point line
    unit: LSB
    spec: {minimum: -1.0, typical: 0.0, maximum: 1.0}
    conditions: {over: [corners, monte_carlo]}
    bench: dac_linearity
  i_supply_a:
    brief: "<= 2 uA at 1 kHz"                 # the user's original figure
    description: total current drawn from VDD and I_REF at the 1 kHz setting, no signal
    unit: A
    spec: {minimum: null, typical: null, maximum: 2.0e-6}
    conditions: {setting: fc_setting, over: [corners, supply_v, temperature_c]}
    bench: supply_current (.op)
  area_mm2:
    brief: "<= 0.02 mm2"                 # the user's original figure
    description: block area, bounding box of the DRC/LVS-clean layout (until Release 3, the estimate of ocfilter.hand)
    unit: mm^2
    spec: {minimum: null, typical: null, maximum: 0.02}
    conditions: {}
    bench: layout (bounding box)
