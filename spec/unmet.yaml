# The ONE list of figures not yet met (issue 13): each figure and judge point that misses its limit, with
# the value measured when the row was written (the judge prints today's beside it), the reason and the
# plan. CI fails on a miss that is not listed and on a listed row that passes; nothing else is skipped.
# point: a column of the judge (ocfilter/signoff/judge.py): tt_27C_1.2V, the extreme points
# ss_caphigh_-40C_1.1V / ff_caplow_85C_1.3V, the noise points ss_caphigh_-40C_1.3V / tt_caphigh_-40C_1.1V,
# or mc (the judge's Monte Carlo dies; the full 30-die run is reports/mc_block.md).
unmet:
  - figure: fc_code0_hz
    point: ff_caplow_85C_1.3V
    measured: "213.4"
    reason: "fc ∝ 1/C: the smallest MIM (cap_low, −11.6 %) on the fast, hot corner where the pfet mirrors' leakage already lifts code 0 (188.4 Hz with the nominal MIM)"
    plan: "issue 16: fc over the capacitor corners (trim or a wider window for the MIM spread, area first)"
  - figure: fc_code0_hz
    point: mc
    measured: "283.9 (seed 27)"
    reason: "mismatch of the loop nfets and pfet mirrors: σ(fc) ≈ 20 % over the dies (reports/mc_block.md; sensitivities reports/mc_sensitivity.md, of the design before issue 14)"
    plan: "issue 16: fc over Monte Carlo"
  - figure: fc_code31_hz
    point: ss_caphigh_-40C_1.1V
    measured: "4187"
    reason: "fc ∝ 1/C: the largest MIM (cap_high, +12.2 %) on the slow, cold corner at 1.1 V, where headroom lowers code 31 (4732 Hz with the nominal MIM)"
    plan: "issue 16: fc over the capacitor corners"
  - figure: fc_code31_hz
    point: ff_caplow_85C_1.3V
    measured: "6379"
    reason: "fc ∝ 1/C: the smallest MIM lifts every code by 13 %"
    plan: "issue 16: fc over the capacitor corners"
  - figure: fc_code31_hz
    point: mc
    measured: "8600 (seed 27)"
    reason: "mismatch: σ(fc) ≈ 20 % (reports/mc_sensitivity.md)"
    plan: "issue 16: fc over Monte Carlo"
  - figure: fc_step
    point: ss_caphigh_-40C_1.1V
    measured: "-21.49"
    reason: "the MIM's +12.2 % on top of the corner's −11.3 % at code 31"
    plan: "issue 16: fc over the capacitor corners"
  - figure: fc_step
    point: ff_caplow_85C_1.3V
    measured: "28.02"
    reason: "the MIM's −11.6 % on top of the corner's +13.0 % at code 0"
    plan: "issue 16: fc over the capacitor corners"
  - figure: dc_gain_db
    point: mc
    measured: "1.354 (seed 26)"
    reason: "mismatch of the sinh-loop output and feedback copies, the output mirror and the splitter mirror (reports/mc_sensitivity.md)"
    plan: "issue 16: DC gain over Monte Carlo"
  - figure: thd_pct
    point: mc
    measured: "1.233 (seed 7)"
    reason: "mismatch; mechanism not yet named (reports/mc_block.md)"
    plan: "issue 16: THD over Monte Carlo"
  - figure: snr_max_db
    point: tt_27C_1.2V
    measured: "54.28"
    reason: "after issue 14's quiet bias (idle noise 19.5 → 11.2 pA): the class-AB output's quiescent shot noise over the whole band (E1O/E2O, MOD/MOO ~55 % of the idle power), and the noise with the signal present 2.3 × the idle noise at the THD-limited input 10 × I_X (reports/noise.md)"
    plan: "issue 15: C = 20 pF with the currents doubled, the class-AB mirrors at lower Vsg"
  - figure: snr_max_db
    point: ss_caphigh_-40C_1.3V
    measured: "52.73"
    reason: "as at tt; cold (THD-limited input 5.5 × I_X: the cascodes into the pfet diodes have no headroom and the loops are in moderate inversion, reports/thd_loops.md) with the large MIM: the worst SNR of the 55-point corner run"
    plan: "issue 15: headroom and exponential loops at −40 °C, then C = 20 pF"
  - figure: snr_max_db
    point: tt_caphigh_-40C_1.1V
    measured: "52.84"
    reason: "as at ss cap_high −40 °C 1.3 V (THD-limited input 5.6 × I_X)"
    plan: "issue 15: headroom and exponential loops at −40 °C, then C = 20 pF"
  - figure: dr_idle_db
    point: tt_27C_1.2V
    measured: "61.94"
    reason: "idle noise 11.2 pA rms against a THD-limited input of 10 × I_X (reports/noise.md); the output floor (E1O/E2O, MOD/MOO) is most of the idle power"
    plan: "issue 15: C = 20 pF with the currents doubled"
  - figure: dr_idle_db
    point: ss_caphigh_-40C_1.3V
    measured: "58.36"
    reason: "cold: THD-limited input 5.5 × I_X (9.3 pA idle noise): the cascodes into the pfet diodes have no headroom and the loops are in moderate inversion (reports/thd_loops.md); the worst DR of the 55-point corner run"
    plan: "issue 15: headroom and exponential loops at −40 °C, then C = 20 pF"
  - figure: dr_idle_db
    point: tt_caphigh_-40C_1.1V
    measured: "58.67"
    reason: "as at ss cap_high −40 °C 1.3 V (THD-limited input 5.6 × I_X)"
    plan: "issue 15: headroom and exponential loops at −40 °C, then C = 20 pF"
