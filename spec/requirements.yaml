# The requirements of ocfilter beyond the figures of spec/ocfilter.yaml: every cell, view, sign-off step,
# planted fault and project rule the block must have, and how each is known to be built (ocfilter/unmet.py).
#   evidence:   files (path, or path::name for a function/test defined in it) that exist once it is built.
#               Not built: its row must be in spec/unmet.yaml; built: its row must leave it. CI checks both.
#   decided_by: a test (or, for ci_time, CI's own gate) that measures it; it fails on a miss not listed and on a
#               listed row that is met.
# Sources ("ocfilter — developers' guide", by section): "What counts" = a block counts when it meets its specification over corners, supply, temperature
# and Monte Carlo, is clean in DRC (the kit's full deck) and LVS (pins, sizes, no property errors, no black
# box), and still meets it after R+C extraction; "Gates and planted faults" = every gate has a case just past its limit that must
# fail, and LVS alone must fail one device's W or L just past the netgen setup's tolerance and two ports
# swapped in the .subckt line; the user's planted faults and views as the requirements name them.
requirements:
  # ---- the DAC: drawn and signed off (built) --------------------------------------------------------------
  layout_ocf_dac:
    title: layout of ocf_dac (unit-cell array, switches, inverters) from Python-written Magic Tcl
    source: "developers' guide, What counts: the taped-out transistor view"
    evidence: [ocfilter/layout/dac.py, tests/test_layout.py]
  signoff_ocf_dac:
    title: DRC (Magic full, KLayout), LVS (netgen, kit setup), layout check and R+C extraction of ocf_dac
    source: "developers' guide, What counts"
    evidence: [ocfilter/signoff/drc.py, ocfilter/signoff/lvs.py, ocfilter/signoff/layout_check.py,
               ocfilter/signoff/pex.py]
  # ---- the rest of the block: not drawn yet ---------------------------------------------------------------
  layout_ocf_bias:
    title: layout of ocf_bias (log diodes, lift, bias mirrors, the bias filters)
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    evidence: [ocfilter/layout/bias.py]
  layout_ocf_splitter:
    title: layout of ocf_splitter (the geometric-mean class-AB splitter and its K cell)
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    evidence: [ocfilter/layout/splitter.py]
  layout_ocf_divider:
    title: layout of ocf_divider (the two multiplier/divider halves and their pfet mirrors)
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    evidence: [ocfilter/layout/divider.py]
  layout_ocf_sinhcosh:
    title: layout of ocf_sinhcosh (the sinh/cosh translinear loop)
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    evidence: [ocfilter/layout/sinhcosh.py]
  layout_ocf_output:
    title: layout of ocf_output (the class-AB output mirrors)
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    evidence: [ocfilter/layout/output.py]
  layout_integrating_mim:
    title: layout of the integrating MIM capacitor (over the devices) and the compensation capacitors
    source: "developers' guide, What counts: the taped-out transistor view, cell by cell"
    evidence: [ocfilter/layout/mim.py]
  layout_top:
    title: layout of the top cell ocfilter (cells placed and abutted, pins)
    source: "developers' guide, What counts: the taped-out transistor view"
    # the area bench (ocfilter/signoff/area.py) draws the top cell by these two and checks it in DRC and LVS
    evidence: [ocfilter/layout/ocfilter.py::draw, ocfilter/layout/ocfilter.py::lvs_reference]
  drc_block:
    title: DRC of the whole block, Magic drc(full) and KLayout sky130A_mr.drc, zero markers
    source: "developers' guide, What counts: clean in DRC (the kit's full deck)"
    evidence: [tests/test_block_signoff.py::test_drc_of_the_whole_block_is_clean]
  lvs_block:
    title: LVS of the whole block against the rendered netlist (pins and their order, sizes, no property error, no black box)
    source: "developers' guide, What counts: clean in LVS"
    evidence: [tests/test_block_signoff.py::test_lvs_of_the_whole_block_is_clean]
  layout_check_core:
    title: layout check of the core (common-centroid quads of the translinear loops, guard rings, dummies)
    source: "developers' guide, What counts; Gates: every layout check with a case just past it"
    evidence: [tests/test_block_signoff.py::test_layout_check_of_the_core]
  pex_block:
    title: R+C extraction of the whole block and the spec re-simulated on it (a datasheet column per netlist source - schematic, layout, R+C)
    source: "developers' guide, What counts: still meets it after R+C extraction"
    evidence: [tests/test_block_signoff.py::test_the_block_meets_the_spec_after_rc_extraction]
  extraction_corners:
    title: extraction at the kit's parasitic corners (today one nominal extraction of ocf_dac)
    source: "developers' guide, Gates and planted faults: a test holds the benches' extraction corners to the spec's values"
    evidence: [tests/test_block_signoff.py::test_post_layout_at_every_extraction_corner]
  # ---- views ------------------------------------------------------------------------------------------------
  view_lef:
    title: LEF view of the block (pins, obstructions) for the integrating product
    source: "the requirements' views: SPICE, LEF, Verilog-A (small views committed)"
    evidence: [views/ocfilter.lef]
  view_verilog_a:
    title: Verilog-A view compiled with OpenVAF, held against the Python behavioural view in CI
    source: "the requirements: two views product teams trust, a system model (Python, Verilog-A) and the transistor view, with CI proving they agree"
    evidence: [views/ocfilter.va, tests/test_verilog_a.py::test_verilog_a_agrees_with_the_python_model]
  # ---- noise ------------------------------------------------------------------------------------------------
  noise_trnoise:
    title: device noise from trnoise sources sized from .noise (today fixed-seed filesource streams stand in, because trnoise does not repeat between runs), its run-to-run spread stated
    source: "the user's requirements: device noise from trnoise sources sized from .noise"
    evidence: [tests/test_noise.py::test_trnoise_transient_agrees_with_noise_analysis]
  crosscheck_every_figure:
    title: every reported figure compared with an independent simulation (another analysis or deck) tightly enough to catch a factor of 2, a swapped edge or sign and min for max
    source: "developers' guide, Gates and planted faults: each reported figure is compared with an independent simulation"
    evidence: [tests/test_crosscheck.py]
  # ---- planted faults -------------------------------------------------------------------------------------
  fault_loop_device_double_width:
    title: "planted fault: one translinear-loop device at double width, the gain error must fail"
    source: "the user's planted faults"
    evidence: [tests/test_faults.py::test_loop_device_at_double_width_fails_the_gain_error]
  fault_cap_top_plate_open:
    title: "planted fault: the capacitor's top plate opened in layout, LVS must fail and fc must fail"
    source: "the user's planted faults"
    evidence: [tests/test_faults.py::test_capacitor_top_plate_open_fails_lvs_and_fc]
  fault_iz_mirror_diode_double_l:
    title: "a netlist fault the checks do not catch yet: the I_Z mirror diode BZD at 2 x L (I_Z doubled in every copy, supply +32 %) passes every figure the judge measures at tt (fc and DC gain cannot see I_Z; only the noise benches can)"
    source: "developers' guide, Gates and planted faults: a planted fault must be caught (found by a random draw of eight netlist faults at tt)"
    evidence: [tests/test_faults.py::test_iz_mirror_diode_at_double_length_is_caught]
  fault_lvs_size_past_tolerance:
    title: "planted fault: one device's W or L just past the netgen setup's tolerance, LVS alone must fail (and +-0.5 % must pass)"
    source: "developers' guide, Gates and planted faults: LVS alone must fail one device's W or L just past the netgen setup's tolerance"
    evidence: [tests/test_layout.py::test_lvs_fails_on_a_size_just_past_the_setup_tolerance]
  fault_lvs_ports_swapped:
    title: "planted fault: two ports swapped in the .subckt line, LVS alone must fail (netgen matches the top cell's pins by name)"
    source: "developers' guide, Gates and planted faults: LVS alone must fail two ports swapped in the .subckt line"
    evidence: [tests/test_layout.py::test_lvs_fails_on_two_ports_swapped]
  # ---- the project's own rules, decided by the tests that measure them -------------------------------------
  loop_vds_cold_rest:
    title: every translinear-loop device with Vds >= 4 U_T in its operating point at ss / 1.1 V / -40 C, the 1 kHz setting
    source: "the specification's rationale, Headroom at 1.1 V"
    decided_by: tests/test_transistor.py::test_every_loop_device_has_4_ut_of_drain_voltage_at_ss_cold_low_supply
  loop_vds_cold_signal:
    title: every translinear-loop device keeps Vds >= 4 U_T over the signal up to the THD-limited input at ss / 1.1 V / -40 C (the rule's intent where the loops must stay exponential)
    source: "the specification's rationale, Headroom at 1.1 V"
    decided_by: tests/test_transistor.py::test_every_loop_device_keeps_4_ut_over_the_signal_at_ss_cold_low_supply
  # the views' agreement: the system view a product team is handed (ocfilter.model.Block.from_params at the
  # block's pins: the codes, the PTAT I_REF, the temperature, the kit's MIM corner) against the transistor view
  # at tt and the judge's points (ocfilter/agreement)
  views_agree_fc:
    title: fc of the system view within 10 % of the transistor view's at I_F codes 0, the 1 kHz code and 31, at tt 27 C 1.2 V and the judge's two extreme points
    source: "the requirements' proof of the two views: both views agree on fc within 10 %, THD within 3 dB, and max SNR within 1.5 dB"
    decided_by: tests/test_views_agreement.py::test_the_system_view_agrees_with_the_transistor_view
  views_agree_thd:
    title: THD at 1 x I_X of the system view within 3 dB of the transistor view's, at tt 27 C 1.2 V and the judge's two extreme points
    source: "the requirements' proof of the two views: both views agree on fc within 10 %, THD within 3 dB, and max SNR within 1.5 dB"
    decided_by: tests/test_views_agreement.py::test_the_system_view_agrees_with_the_transistor_view
  views_agree_snr:
    title: max SNR of the system view within 1.5 dB of the transistor view's, at tt 27 C 1.2 V and the judge's two noise points
    source: "the requirements' proof of the two views: both views agree on fc within 10 %, THD within 3 dB, and max SNR within 1.5 dB"
    decided_by: tests/test_views_agreement.py::test_the_system_view_agrees_with_the_transistor_view
  # the cutoff law on the transistor's own operating point: the analytic law fed by the same run's I_F, I_X, I_Z
  # and loop n (Block.from_op); a check of the law against the drawn loops (where the K cell's tilt shows), not
  # the agreement of the views (views_agree_fc)
  fc_op_model_ff_hot:
    title: fc of the transistor view within 10 % of the cutoff law on its own operating point at ff 85 C 1.3 V (every tested code)
    source: "the cutoff law of the hand analysis held on the drawn loops (tt and a corner with the least and the most headroom)"
    decided_by: tests/test_transistor.py::test_fc_follows_the_law_on_its_own_op_at_ff_hot
  fc_op_model_ss_cold:
    title: fc of the transistor view within 10 % of the cutoff law on its own operating point at ss -40 C 1.1 V (every tested code)
    source: "the cutoff law of the hand analysis held on the drawn loops (tt and a corner with the least and the most headroom)"
    decided_by: tests/test_transistor.py::test_fc_follows_the_law_on_its_own_op_at_ss_cold
  # ---- the project's own rules ------------------------------------------------------------------------------
  ci_time:
    title: ".ci/run on a clean clone, 2 cores, ends within 3600 s (the clock read before make install and after make test)"
    source: "developers' guide, How work gets done: CI runs .ci/run inside 60 minutes on 2 cores"
    decided_by: ocfilter/ci_time.py::gate
  # ---- phase-2 options of the requirements ----------------------------------------------------------------
  phase2_second_order:
    title: "phase-2 option: a second-order low-pass section from the same cells"
    source: "the requirements' phase-2 options"
    evidence: [ocfilter/templates/ocf_lp2.spice.j2]
  phase2_sg13g2:
    title: "phase-2 option: the same design on IHP SG13G2 with npn13G2 loops (the kit is on this machine)"
    source: "the requirements' phase-2 options"
    evidence: [ocfilter/sg13g2/templates/ocfilter.spice.j2]
