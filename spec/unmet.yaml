# The ONE list of figures not yet met (issue 13): each figure and judge point that misses its limit, with
# the value measured when the row was written (the judge prints today's beside it), the reason and the
# plan. CI fails on a miss that is not listed and on a listed row that passes; nothing else is skipped.
# point: a column of the judge (ocfilter/signoff/judge.py): tt_27C_1.2V, the extreme points
# ss_caphigh_-40C_1.1V / ff_caplow_85C_1.3V, the noise points ss_caphigh_-40C_1.3V / tt_caphigh_-40C_1.1V,
# or mc (the judge's Monte Carlo dies; the full 30-die run is reports/mc_block.md).
unmet:
  - figure: fc_code0_hz
    point: ff_caplow_85C_1.3V
    measured: "216.4"
    reason: "fc ∝ 1/C: the smallest MIM (cap_low, −11.6 %) on the fast, hot corner where the pfet mirrors' leakage already lifts code 0 (190.8 Hz with the nominal MIM)"
    plan: "issue 16: fc over the capacitor corners (trim or a wider window for the MIM spread, area first)"
  - figure: fc_code0_hz
    point: mc
    measured: "268.3 (seed 3)"
    reason: "mismatch of the loop nfets and pfet mirrors: σ(fc) ≈ 20 % over the dies (reports/mc_sensitivity.md)"
    plan: "issue 16: fc over Monte Carlo"
  - figure: fc_code31_hz
    point: ss_caphigh_-40C_1.1V
    measured: "4131"
    reason: "fc ∝ 1/C: the largest MIM (cap_high, +12.2 %) on the slow, cold corner at 1.1 V, where headroom already lowers code 31 (4684 Hz with the nominal MIM)"
    plan: "issue 16: fc over the capacitor corners"
  - figure: fc_code31_hz
    point: ff_caplow_85C_1.3V
    measured: "6571"
    reason: "fc ∝ 1/C: the smallest MIM lifts every code by 13 %"
    plan: "issue 16: fc over the capacitor corners"
  - figure: fc_code31_hz
    point: mc
    measured: "8268 (seed 3)"
    reason: "mismatch: σ(fc) ≈ 20 % (reports/mc_sensitivity.md)"
    plan: "issue 16: fc over Monte Carlo"
  - figure: fc_step
    point: ss_caphigh_-40C_1.1V
    measured: "-22.54"
    reason: "the MIM's +12.2 % on top of the corner's −13 % at code 31"
    plan: "issue 16: fc over the capacitor corners"
  - figure: fc_step
    point: ff_caplow_85C_1.3V
    measured: "29.82"
    reason: "the MIM's −11.6 % on top of the corner's +14.5 % at code 0"
    plan: "issue 16: fc over the capacitor corners"
  - figure: dc_gain_db
    point: mc
    measured: "1.461 (seed 20)"
    reason: "mismatch of the sinh-loop output and feedback copies, the output mirror and the splitter mirror (reports/mc_sensitivity.md)"
    plan: "issue 16: DC gain over Monte Carlo"
  - figure: thd_pct
    point: mc
    measured: "1.458 (seed 5)"
    reason: "mismatch; mechanism not yet named (reports/mc_block.md)"
    plan: "issue 16: THD over Monte Carlo"
  - figure: snr_max_db
    point: tt_27C_1.2V
    measured: "45.41"
    reason: "noise of the I_Z chain and the sinh cells' forced A sides, and the THD-limited input of the moderate-inversion loops (reports/noise.md)"
    plan: "issues 14 and 15: the noise redesign"
  - figure: snr_max_db
    point: ss_caphigh_-40C_1.3V
    measured: "44.13"
    reason: "as at tt; cold slow corner, the large MIM (fc −11 %, and the THD-limited input with it)"
    plan: "issues 14 and 15: the noise redesign"
  - figure: snr_max_db
    point: tt_caphigh_-40C_1.1V
    measured: "44.1"
    reason: "as at tt; cold, low supply, the large MIM: the worst SNR of the 55-point corner run"
    plan: "issues 14 and 15: the noise redesign"
  - figure: dr_idle_db
    point: tt_27C_1.2V
    measured: "52.62"
    reason: "idle noise 19.5 pA rms against a THD-limited input of 5.9 × I_X (reports/noise.md)"
    plan: "issues 14 and 15: the noise redesign"
  - figure: dr_idle_db
    point: ss_caphigh_-40C_1.3V
    measured: "49.61"
    reason: "as at tt; cold slow corner, the large MIM: the worst DR of the 55-point corner run"
    plan: "issues 14 and 15: the noise redesign"
  - figure: dr_idle_db
    point: tt_caphigh_-40C_1.1V
    measured: "49.64"
    reason: "as at tt; cold, low supply, the large MIM"
    plan: "issues 14 and 15: the noise redesign"
