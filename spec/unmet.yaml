# The ONE list of what is not yet met or not yet built (ocfilter/unmet.py); CI prints it with today's values.
# Figure rows {figure, point, measured, reason, plan}: a figure of spec/ocfilter.yaml that misses its limit at a
# column of the judge (ocfilter/judge): tt_27C_1.2V, the extreme points ss_caphigh_-40C_1.1V /
# ff_caplow_85C_1.3V, the noise points ff_caphigh_85C_1.3V / tt_caphigh_-40C_1.1V, or mc (the judge's Monte Carlo
# dies; the full 30-die run is reports/mc_block.md). `measured` is the value when the row was written (the
# judge prints today's beside it). CI fails on a miss that is not listed and on a listed row that passes.
# Requirement rows {requirement, what, source, plan [, measured]}: a requirement of spec/requirements.yaml that
# is not built (or, for one a test decides, not met). CI fails on a built one that is still listed and on one
# that is not built and not listed. Nothing else is skipped.
unmet:
  - figure: fc_code0_hz
    point: tt_27C_1.2V
    measured: "184.6"
    reason: "the fc range is the specification table's again (100 Hz - 5 kHz): the offset-binary 5-bit I_F DAC spans 32:1 (I_F = i_unit (code + 1)), and i_unit is centred on the design's law fc_LSB = 166.7 Hz, so code 0 sits at one fc_LSB; 100 Hz and 5 kHz need ~92:1 between the extreme corners alone (issue 24)"
    plan: "issue 24: a DAC law that covers 100 Hz - 5 kHz with margin (e.g. 3-bit exponent x 2-bit mantissa), the hot leakage floor lowered"
  - figure: fc_code0_hz
    point: ss_caphigh_-40C_1.1V
    measured: "152.9"
    reason: "as at tt: code 0 is one fc_LSB of the 32:1 DAC law; the large MIM lowers it 11 %"
    plan: "issue 24: the DAC law"
  - figure: fc_code0_hz
    point: ff_caplow_85C_1.3V
    measured: "218.1"
    reason: "code 0 is one fc_LSB of the 32:1 DAC law; fc ∝ 1/C, the smallest MIM (cap_low, −11.6 %) on the fast, hot corner where the pfet mirrors' leakage lifts code 0 (the hot floor: ≥ 54 Hz as I_F → 0)"
    plan: "issue 24: the DAC law and the hot leakage floor"
  - figure: fc_code0_hz
    point: mc
    measured: "272.7 (seed 27)"
    reason: "code 0 at one fc_LSB, and mismatch of the loop nfets and pfet mirrors: the fastest die 1.48 × tt at code 0 (±3σ 83.5 Hz about a mean of 188.9 Hz over the 30 dies, reports/mc_block.md, issue 23's core at core_m 2); LX, then the pfet mirrors BX3, BF1, BFD lead the sensitivities of fc (reports/mc_sensitivity.md: RSS 9.8 % against the Monte Carlo's σ(ln fc) 13.7 % at code 5)"
    plan: "issue 24: the DAC law with room for the spread, the spread reduced or trimmed"
  - figure: fc_code31_hz
    point: tt_27C_1.2V
    measured: "4776.2"
    reason: "the K cell's tilt: issue 23's K cell at W 16 (kc_w_um, which the cold THD limit needs) leaves I_k 8 % under its law at code 31, so code 31 sits 10.6 % under issue 22's design at tt (5343 Hz then, reports/corners.md); and the offset-binary DAC law puts code 31 at 32 fc_LSB = 5333 Hz only, with nothing left for the corners"
    plan: "issue 24: a DAC law that covers 100 Hz - 5 kHz with margin, and the K cell's tilt taken out (KA/LC density without the I_k error)"
  - figure: fc_code31_hz
    point: ss_caphigh_-40C_1.1V
    measured: "3635"
    reason: "fc ∝ 1/C: the largest MIM (cap_high, +12.2 %) on the slow, cold corner at 1.1 V, where the cascodes KC and D1C have 9 and 4 mV of drain voltage at code 31 (4101 Hz with the nominal MIM, reports/corners.md); and the K cell's tilt: issue 23's K cell at W 16 (the cold THD limit needs it) puts code 31 10-12 % lower at every corner than issue 22's design (tt 4776 against 5343 Hz)"
    plan: "issue 24: the DAC law with margin at the top, the cold headroom of MID/KC/D1C restored"
  - figure: fc_code31_hz
    point: mc
    measured: "3741 (seed 28)"
    reason: "mismatch: the slowest die is 0.78 × tt at code 31 (mean 4860 Hz over the 30 dies, reports/mc_block.md, issue 23's core); LX, then the pfet mirrors BX3, BF1, BFD lead the sensitivities of fc (reports/mc_sensitivity.md: RSS 9.8 % against the Monte Carlo's σ(ln fc) 13.7 % at code 5)"
    plan: "issue 24: the DAC law with room for the spread, the spread reduced or trimmed"
  - figure: fc_step
    point: ss_caphigh_-40C_1.1V
    measured: "-31.84"
    reason: "the MIM's +12.2 % on top of the corner's −23.1 % at code 31 (reports/corners.md); issue 23's K cell at W 16 added 8.5 points of that (−23.38 % on issue 22's design): the window is left at 22 more of the 55 points than before"
    plan: "issue 24: every code within ±15 % of the DAC's law over the FET × MIM corners (issue 16, which held it first, ended without it)"
  - figure: fc_step
    point: ff_caplow_85C_1.3V
    measured: "30.84"
    reason: "the MIM's −11.6 % on top of the corner's +15.5 % at code 0 (reports/corners.md; +27.52 % on issue 22's design)"
    plan: "issue 24: every code within ±15 % of the DAC's law over the FET × MIM corners (issue 16, which held it first, ended without it)"
  - figure: dc_gain_db
    point: mc
    measured: "1.302 (seed 14)"
    reason: "mismatch of the sinh-loop output and feedback copies, the output mirror and the splitter mirror (reports/mc_sensitivity.md)"
    plan: "no open issue holds it yet (issue 16, which did, ended without it): the output and feedback copies and the output and splitter mirrors sized for 3σ inside 0.5 dB (reports/mc_sensitivity.md gives the least-area sizing)"
  - figure: thd_pct
    point: mc
    measured: "1.358 (seed 14)"
    reason: "mismatch; mechanism not yet named: THD at 1 × I_X is 0.05 % at tt but 0.54 % on the mean die (reports/mc_block.md, issue 23's core)"
    plan: "no open issue holds it yet (issue 16, which did, ended without it): name the mechanism (make loops on seed 14), then size it"
  - figure: area_mm2
    point: tt_27C_1.2V
    measured: "not measured (estimate 0.0180 mm², design 622603784029)"
    reason: "the area line's measurement is the bounding box of the DRC/LVS-clean layout of the whole block (ocfilter/signoff/area.py), and the top cell ocfilter is not drawn (requirement layout_top). The estimate printed beside it (ocfilter/opt/area.py, the optimiser's objective) is not a measurement: the DAC's drawn box beside the rest, the rest the larger of the MIM plates and the devices under them. It assumes that the 22 pF MIM and the compensation MIMs sit over the core's devices (not drawn), and that the core's long, narrow mirrors pack at the drawn DAC's box per gate area; its two halves are equal within 1 % (MIM 13461 µm², devices 13373 µm²), so any rise in the transistors' area passes one-for-one into the block's. The hand rule gives 0.0398 mm²."
    plan: "with layout_top, drc_block and lvs_block: the top cell drawn, its bounding box judged"

  # ---- requirements not yet built (spec/requirements.yaml) ----------------------------------------------------
  - requirement: layout_ocf_bias
    what: "ocf_bias is not drawn, apart from its three bias filters: they are drawn as one array (ocf_filtcap, ocfilter/layout/filtcap.py, DRC and LVS clean, tests/test_filtcap.py), not yet placed in an ocf_bias cell; the log diodes, lift and bias mirrors are not drawn"
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    plan: "after the noise and fc redesigns (issues 23, 24) settle the netlist: one Python layout file per cell that places and abuts, as ocfilter/layout/dac.py"
  - requirement: layout_ocf_splitter
    what: "ocf_splitter is not drawn"
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    plan: "as layout_ocf_bias; its translinear quads common-centroid with dummies"
  - requirement: layout_ocf_divider
    what: "ocf_divider is not drawn"
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    plan: "as layout_ocf_bias"
  - requirement: layout_ocf_sinhcosh
    what: "ocf_sinhcosh is not drawn (a probe of one translinear cell exists in the toolchain notes, no project code)"
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    plan: "as layout_ocf_bias; the E1/E2 loop devices cross-coupled about the centre"
  - requirement: layout_ocf_output
    what: "ocf_output is not drawn"
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    plan: "as layout_ocf_bias"
  - requirement: layout_integrating_mim
    what: "the integrating MIM (22 pF) and the compensation capacitors are not drawn; the area model counts the MIM over the devices. A small cell shows a cap_mim_m3_1 over two MOS capacitors DRC and LVS clean with no metal3 under it (ocfilter/layout/mimover.py, tests/test_filtcap.py); the block's own MIM over its devices is not drawn"
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    plan: "with the core's cells: the integrating MIM drawn over ocf_filtcap and the core's devices, their wiring on metal1/metal2"
  - requirement: layout_top
    what: "no top cell ocfilter: area_mm2 is not measured (its figure row above), only estimated"
    source: "developers' guide, What counts: the taped-out transistor view"
    plan: "after the cells: the top cell placed and abutted, its bounding box judged as area_mm2"
  - requirement: drc_block
    what: "DRC of the whole block (Magic drc(full), KLayout sky130A_mr.drc): only ocf_dac is checked"
    source: "developers' guide, What counts: clean in DRC (the kit's full deck)"
    plan: "with layout_top: the DAC's DRC path (ocfilter/signoff/drc.py) on the top cell"
  - requirement: lvs_block
    what: "LVS of the whole block: only ocf_dac is compared"
    source: "developers' guide, What counts: clean in LVS (pins, sizes, no property errors, no black box)"
    plan: "with layout_top: the DAC's LVS path with the pin-order check of issue 22"
  - requirement: layout_check_core
    what: "no layout check of the core's translinear quads (common centroid), guard rings and dummies"
    source: "developers' guide, What counts; Gates: every layout check with a case just past it"
    plan: "with the core cells: a KLayout check like ocfilter/signoff/layout_check.py, with its planted faults"
  - requirement: pex_block
    what: "no R+C extraction or re-simulation of the whole block: the datasheet's post-layout column is the DAC's DNL/INL only"
    source: "developers' guide, What counts: still meets it after R+C extraction"
    plan: "with layout_top: the judge's short benches on the R+C netlist, a datasheet column per netlist source (schematic, layout, R+C)"
  - requirement: extraction_corners
    what: "one nominal extraction of ocf_dac; no extraction at the kit's parasitic corners"
    source: "developers' guide, Gates and planted faults: a test holds the benches' extraction corners to the spec's values"
    plan: "with pex_block: extraction corners named in the spec and held by a test"
  - requirement: view_lef
    what: "no LEF view of the block"
    source: "the requirements' views: SPICE, LEF, Verilog-A"
    plan: "with layout_top: `lef write -hide` of the top cell into views/, checked against the pins of the .subckt line"
  - requirement: view_verilog_a
    what: "no Verilog-A view: the system model is the Python view alone"
    source: "the requirements: a system model in Python and Verilog-A, with CI proving the views agree"
    plan: "a Verilog-A module of the behavioural view (one state, the sinh/cosh law, the DAC laws) compiled with OpenVAF and run in ngspice; fc, DC gain and THD against the Python view in CI"
  - requirement: noise_trnoise
    what: "device noise is played from fixed-seed numpy streams through filesource, not from trnoise sources (trnoise does not repeat between runs in ngspice 45): the substitution is a reason, not the build"
    source: "the user's requirements: device noise from trnoise sources sized from .noise"
    plan: "the trnoise transient beside the filesource one (sources sized from the .noise shares, band-limited), run a few times, its spread stated and its idle noise and max SNR held against .noise and the filesource result"
  - requirement: crosscheck_every_figure
    what: "the idle-noise DR and the max SNR that the judge judges (tt and its two noise points) have a second measurement the judge holds them to (benches.noise_second, issue 45), and the idle noise its device-noise transient; fc, THD, supply, DC gain, DNL/INL, the corner run's and Monte Carlo's figures and the datasheet's summary columns have none (the datasheet's DR and max SNR are the same bench's as the judge's, not compared with the second measurement themselves)"
    source: "developers' guide, Gates and planted faults: each reported figure is compared with an independent simulation"
    plan: "no open issue holds it yet (issue 17, which did, ended without it): fc from the step response, THD by ngspice's fourier (as benches.noise_second measures it at the THD limit), supply from the transient's average, DC gain from two .op points, DNL/INL from a second deck"
  - requirement: fault_loop_device_double_width
    what: "the user's planted fault (one translinear-loop device at double width, the gain error must fail) is not in CI"
    source: "the user's planted faults"
    plan: "a patch applied to a rendered copy of the netlist (first lines say it is a deliberate test bug), the judge's DC gain bench at tt must fail"
  - requirement: fault_cap_top_plate_open
    what: "the user's planted fault (the capacitor's top plate opened in layout: LVS fails and fc fails) cannot be planted: the integrating MIM is not drawn"
    source: "the user's planted faults"
    plan: "with layout_integrating_mim and pex_block: a patch to a copy of the drawn layout; LVS and the post-layout fc must fail"
  - requirement: fault_iz_mirror_diode_double_l
    what: "a netlist fault no check catches yet: BZD at 2 × L doubles I_Z in every copy (supply +32 %) and passes every figure the judge measures at tt; fc and DC gain cannot see I_Z (the translinear law cancels it), only the noise benches could"
    source: "developers' guide, Gates and planted faults: a planted fault must be caught (a random draw of eight netlist faults at tt left this one)"
    plan: "a check that sees I_Z: the supply current against its nominal within a stated band, or the I_Z mirror's current in the op report against the DAC law, with the fault as a patch in CI"
  - requirement: loop_vds_cold_signal
    what: "at ss −40 °C 1.1 V the loop devices keep ≥ 4 U_T at rest (the operating point meets the rule) but not over the signal: at the THD-limited input the cascodes into the pfet diodes (dead already at rest) let the B devices under them collapse at the peaks"
    measured: "at 12.5 x I_X (issue 23's core): S2B 37 mV, E1C 52 mV, D1B 62 mV, E2C 0 mV, E2F 79 mV against 4 U_T = 80 mV at the peaks (make loops, reports/thd_loops.md; tests/test_transistor.py decides)"
    source: "the specification's rationale, Headroom at 1.1 V"
    plan: "no open issue holds it yet: issue 23 raised the cold THD-limited input to 12.5 x I_X (shorter I_k mirror, stiffer lift, wider K cell) but the cascodes into the pfet diodes (S2C, E2KF, KC, D1C, E1KC, E2KC, E2KO) are below 4 U_T already at 1 x I_X: give them room"
  - requirement: views_agree_fc
    what: "the system view a product team is handed (Block.from_params at the block's pins) is more than 10 % from the transistor's fc at code 0 at tt and at both extreme points, and at code 31 at ss with the large MIM −40 °C 1.1 V: it holds the ideal cutoff law, without the K cell's tilt over the codes (fc per unit of I_F falls 17 % from code 0 to 31 at tt), the DAC's gain over its law (I_F 3–6 % high at tt) or any FET corner"
    measured: "worst ss_caphigh_-40C_1.1V code 31 +21.5 % (4416 against 3635 Hz); tt code 0 −16.3 % (154.6 / 184.6 Hz), code 5 −4.9 %, code 31 +3.6 %; ss_caphigh_-40C_1.1V code 0 −9.7 %, code 5 +4.3 %; ff_caplow_85C_1.3V code 0 −19.9 % (174.6 / 218.1 Hz), code 5 −6.6 %, code 31 +0.3 % (the system view over the transistor; tests/test_views_agreement.py on the judge's run, design 622603784029, 2026-12-18)"
    source: "the requirements' proof of the two views: both views agree on fc within 10 %, THD within 3 dB, and max SNR within 1.5 dB"
    plan: "no open issue holds it yet: give the system view the cutoff law the transistor has (the K cell's current-density term and the DAC's gain, from device-level benches of the K cell and the unit cell, not from the block's run), or take the tilt out of the block (issue 24)"
  - requirement: views_agree_thd
    what: "the system view's THD at 1 × I_X is 7–17 dB under the transistor's: it has EKV only in the sinh loop and an ideal splitter and dividers, no drawn loop's drain-voltage error, no i_ma mirror lag, no headroom limit and no FET corner"
    measured: "tt −7.3 dB (0.0217 against 0.0503 %); ss_caphigh_-40C_1.1V −13.3 dB (0.0318 / 0.147 %); ff_caplow_85C_1.3V −16.7 dB (0.0160 / 0.109 %) (tests/test_views_agreement.py on the judge's run, design 622603784029, 2026-12-18)"
    source: "the requirements' proof of the two views: both views agree on fc within 10 %, THD within 3 dB, and max SNR within 1.5 dB"
    plan: "no open issue holds it yet: the mirror lag (C_m n_p U_T from the mirror's drawn W·L and the kit's gate capacitance) and the moderate inversion of every loop device (the nfet_wi fit) in the system view, each held on a device-level bench; the extracted view (tests/test_transistor.py) shows the lag is what sets the 1 × I_X THD"
  - requirement: views_agree_snr
    what: "the system view's max SNR is 7–8 dB over the transistor's: its THD reaches 1 % at 46–51 × I_X (51.3 at tt), the transistor's at 21.4 × I_X at tt (the THD miss above), and its noise does not grow with the class-AB signal as the drawn devices' does"
    measured: "tt +7.3 dB (66.60 against 59.32 dB); ff_caphigh_85C_1.3V +8.1 dB (66.43 / 58.36 dB); tt_caphigh_-40C_1.1V +7.6 dB (65.85 / 58.24 dB) (tests/test_views_agreement.py on the judge's run, design 622603784029, 2026-12-18)"
    source: "the requirements' proof of the two views: both views agree on fc within 10 %, THD within 3 dB, and max SNR within 1.5 dB"
    plan: "no open issue holds it yet: follows views_agree_thd (the THD-limited input) and the noise laws of the drawn devices' groups (benches.noise.DEVICE_NOISE_MAP) sized from device-level .noise instead of the block's"
  - requirement: fc_op_model_ss_cold
    what: "at ss −40 °C 1.1 V the transistor's fc falls more than 10 % under the cutoff law fed by its own operating point (I_F, I_X, I_Z, loop n: Block.from_op) at the upper I_F codes: issue 23's K cell (KA/LC at W 16) leaves I_k under its law there (8 % at code 31), which the law does not hold"
    measured: "code 0 +6.5 %, code 5 −6.3 %, code 15 −12.7 %, code 31 −18.3 % (tests/test_transistor.py on design 622603784029)"
    source: "the cutoff law of the hand analysis held on the drawn loops (tt and a corner with the least and the most headroom)"
    plan: "issue 24: the K cell's I_k error taken out (then the law holds again; issue 22's design was within it), or the law given the K cell's term if it stays"
  - requirement: phase2_second_order
    what: "phase-2 option not started: a second-order low-pass section"
    source: "the requirements' phase-2 options"
    plan: "after the first-order block is drawn and signed off"
  - requirement: phase2_sg13g2
    what: "phase-2 option not started: the same design on IHP SG13G2 with npn13G2 loops (the kit is on this machine; the toolchain notes measured its exponential law and headroom)"
    source: "the requirements' phase-2 options"
    plan: "after the first-order block is drawn and signed off"
