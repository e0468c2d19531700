# ocfilter specification (see spec/rationale.md for the reason behind every line).
# Style of a CACE datasheet: each figure has limits (minimum/typical/maximum, null = none), a unit, the
# conditions it must hold over, and the bench that measures it. Every limit of the specification table is
# held as the table gives it (`original:` beside it): no limit of the table is ever eased. A line the
# project adds (`original: null`) says why under `project:`.
name: ocfilter
description: >-
  Tunable first-order class-AB dynamic-translinear (log-domain) low-pass filter, current in / current
  out, 5-bit cutoff (I_F) and 4-bit noise-optimisation (I_Z) current DACs, SKY130, 1.2 V.
revision: 4   # 2: the MIM capacitor's corners joined the conditions (stricter); 3: the fc range restored to the
              # table's 100 Hz - 5 kHz (rationale "fc range"); 4: area only from the layout's bounding box, the
              # estimate's stand-in removed (rationale "Area")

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
    at 27 C), as Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Sec. 4 makes tau = n*U_T*C/I_F temperature independent
  # the "1 kHz setting": the I_F code whose fc is nearest fc_hz on the design's cutoff law (derived by
  # ocfilter.spec.setting from the parameter file's law, never typed), and this I_Z code
  fc_setting: {fc_hz: 1000, i_z_code: 5}
  test_tone_hz: 250                  # in-band test frequency at the 1 kHz setting (fc/4)
  noise_band_hz: [20, 20000]         # audio band over which noise is integrated

figures:
  fc_code0_hz:
    original: "fc range 100 Hz to 5 kHz"
    description: cutoff (-3 dB under the pass band) frequency at the lowest I_F code (0), the low end of the range
    unit: Hz
    spec: {minimum: null, typical: null, maximum: 100}
    conditions: {i_f_code: 0, over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: fc_vs_code (.ac, -3 dB relative to the gain at 1 Hz)
  fc_code31_hz:
    original: "fc range 100 Hz to 5 kHz"
    description: cutoff (-3 dB under the pass band) frequency at the highest I_F code (31), the high end of the range
    unit: Hz
    spec: {minimum: 5000, typical: null, maximum: null}
    conditions: {i_f_code: 31, over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: fc_vs_code (.ac, -3 dB relative to the gain at 1 Hz)
  fc_step:
    original: null
    project: >-
      a line of the project, not of the specification table: every code's fc within +-15 % of the cutoff
      law the design states (today fc_LSB x (code + 1), the DAC's offset-binary law; the parameter file's
      fc_lsb_hz), so that the codes between the ends are usable steps (rationale "fc range")
    description: every I_F code's fc against the design's cutoff law (Params.fc_law_hz), in %
    unit: "%"
    spec: {minimum: -15, typical: 0, maximum: 15}
    conditions: {i_f_code: all, over: [corners, supply_v, temperature_c]}
    bench: fc_vs_code (.ac, -3 dB relative to the gain at 1 Hz)
  dc_gain_db:
    original: "0 +-0.5 dB"
    description: low-frequency output/input current gain
    unit: dB
    spec: {minimum: -0.5, typical: 0.0, maximum: 0.5}
    conditions: {i_f_code: [0, 5, 31], frequency_hz: 1, over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: dc_gain (.ac at 1 Hz / .op)
  thd_pct:
    original: "<= 1 % at peak equal to quiescent current"
    description: total harmonic distortion (harmonics 2..9) at an input peak equal to the quiescent current I_X
    unit: "%"
    spec: {minimum: null, typical: null, maximum: 1.0}
    conditions: {input_peak: 1 x I_X, frequency_hz: 250, setting: fc_setting,
                 over: [corners, supply_v, temperature_c, monte_carlo]}
    bench: thd (transient, >= 6 settled periods, FFT of whole cycles)
  snr_max_db:
    original: ">= 57 dB"
    description: >-
      maximal SNR with the signal present (*Translinear filters: dynamic range and maximal SNR*, Fig. 7): fundamental over in-band noise (harmonic
      bins excluded, their share of noise restored), maximised over input amplitudes whose THD <= 1 %
    unit: dB
    spec: {minimum: 57, typical: null, maximum: null}
    conditions: {frequency_hz: 250, setting: fc_setting, band: noise_band_hz, over: [corners, temperature_c]}
    bench: snr_vs_input (transient with device noise)
  dr_idle_db:
    original: ">= 65 dB"
    description: >-
      idle-noise dynamic range (the "virtual DR" of Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*): rms of the largest sine input whose THD <= 1 %
      over the rms output noise with no signal, in the noise band
    unit: dB
    spec: {minimum: 65, typical: null, maximum: null}
    conditions: {frequency_hz: 250, setting: fc_setting, band: noise_band_hz, over: [corners, temperature_c]}
    bench: dr_idle (THD search + idle noise)
  dac_dnl_lsb:
    original: "<= 0.5 LSB"
    description: differential non-linearity of the I_F (5-bit) and I_Z (4-bit) DACs, every code, end-point line
    unit: LSB
    spec: {minimum: -0.5, typical: 0.0, maximum: 0.5}
    conditions: {over: [corners, monte_carlo]}
    bench: dac_linearity (.dc on each code, output current into a fixed node)
  dac_inl_lsb:
    original: "<= 1 LSB"
    description: integral non-linearity of both DACs, every code, end-point line
    unit: LSB
    spec: {minimum: -1.0, typical: 0.0, maximum: 1.0}
    conditions: {over: [corners, monte_carlo]}
    bench: dac_linearity
  i_supply_a:
    original: "<= 2 uA at 1 kHz"
    description: total current drawn from VDD and I_REF at the 1 kHz setting, no signal
    unit: A
    spec: {minimum: null, typical: null, maximum: 2.0e-6}
    conditions: {setting: fc_setting, over: [corners, supply_v, temperature_c]}
    bench: supply_current (.op)
  area_mm2:
    original: "<= 0.02 mm2"
    description: block area, bounding box of the DRC/LVS-clean layout of the whole block
    unit: mm^2
    spec: {minimum: null, typical: null, maximum: 0.02}
    conditions: {}
    bench: layout (bounding box)
