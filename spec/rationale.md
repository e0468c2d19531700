# ocfilter specification — rationale

Every line of `spec/ocfilter.yaml` with its reason. Every limit is the specification table's, as the table
gives it (printed beside each limit: `original:`); no limit of the table is eased, and one that was eased is
restored (revision 3, "fc range" below). A line the project adds (`fc_step`) says so (`project:`).

Where the figures quoted below come from: unless a paragraph names another run, they were measured by
`make datasheet` on the Release 1 design (commit a710ab2, 2026-12-16): `ocfilter.hand`, the behavioural
model (`ocfilter.model`) and the first transistor benches (`ocfilter/benches/nfet_wi`, `nfet_noise`,
`leakage`), before the transistor view of the block existed. They are the reasons the lines were set, not
today's figures: today's are in `datasheet/ocfilter.md` (its run line names the design, commit and date) and
the reports under `reports/`.

## The circuit this specification is written for

Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Fig. 4 in unity feedback, in weak-inversion MOS: a geometric-mean class-AB splitter
(i_a·i_b = I_X²) feeds two class-A multiplier/dividers (i_m = I_F·i_a/I_cosh), whose outputs meet in
**one** integrating capacitor; the capacitor voltage drives the sinh/cosh translinear loop biased by
I_Z, which makes I_sinh = 2 I_Z sinh(v/V_T) (the output) and I_cosh = V_T dF/dv (back to the dividers),
eq. (33)–(34). Then dI_sinh/dt = I_F·i_in/(C·V_T) with V_T = n·U_T, and unity feedback gives
fc = I_F/(2π n U_T C). I_Z changes nothing in the transfer function and trades the e2 noise against
the e3 noise (eq. (27), (35)); it is the 4-bit I_Z DAC.

## Conditions

* **Temperature −40 … 85 °C.** The table named none; a sensor microcontroller is specified over the
  industrial range, so the block is too. The upper end is where leakage stops being negligible
  (`python -m ocfilter.benches.leakage`, Vgs = 0, |Vds| = 1.2 V, per µm of W):

  | corner, T | nfet_01v8_lvt L=4 | nfet_01v8 L=4 | pfet_01v8_lvt L=0.35 | pfet_01v8 L=4 |
  |---|---|---|---|---|
  | tt, 27 °C | 0.23 pA | 0.04 pA | 2.4 nA | 0.002 pA |
  | tt, 85 °C | 4.8 pA | 1.6 pA | 41 nA | 0.43 pA |
  | ff, 85 °C | 8.1 pA | 2.3 pA | 280 nA | 0.43 pA |

  At 125 °C these grow about tenfold again, and the nfet_01v8_lvt off-current of a unit cell would
  reach a third of the 360 pA LSB: an automotive range would need longer devices or a larger LSB and
  is not offered.
* **Where each device type may sit** (follows from the table; revised in Release 2a when the circuit
  was drawn — device placement is a design choice, not a spec line):
  * `nfet_01v8_lvt` (W = 2, L = 4 µm): every translinear loop device and log diode, weak inversion.
    Loop devices are never switched off; their currents are set by the loop, and their gate-source
    voltage can go negative where a loop current must fall below the Vgs = 0 value, so the 8 pA/µm
    is not a floor for them. The leakage that does add is junction leakage (fA to 1 pA at 85 °C,
    *SKY130 toolchain facts for the log-domain filter*, §2). Also the cascodes, the lift diode and the DAC steering switches (a switch whose gate
    is at 1.1 V must still conduct at ss −40 °C with its source ~0.5 V up; off, its Vgs is negative).
  * `nfet_01v8` (standard Vt, W = 3, L = 8 µm): the DAC unit cells (off-leakage 2.3 pA/µm at ff 85 °C
    is 1.9 % of the LSB for W = 3 µm), and the nullor tails (their higher Vgs keeps the cells' A drains
    above their sources).
  * `pfet_01v8_lvt` at L = 20 µm, W = 1 µm: every pfet current mirror. The standard-Vt `pfet_01v8`
    needs 0.76–1.0 V of Vsg at nA, which leaves a loop stack no room at 1.1 V; the lvt device needs
    0.35–0.62 V. At L = 20 its off-current at ff 85 °C is ~50 pA per device (0.26 nA·µm⁻¹ at L = 4,
    scaled by 4/20), so a mirror carrying ≥ 2 nA errs by < 1 % through its diode's triode region
    (Vsg ≈ n U_T ln(I/I_off) ≥ 0.17 V); at the smallest I_F (code 0, 0.36 nA) it errs by ~5 % at ff 85 °C.
  * `pfet_01v8_lvt` at L = 0.35 µm: nowhere. At ff 85 °C it passes 280 nA per µm at Vsg = 0, more than
    the whole quiescent budget of the filter core, so it can be neither a mirror nor a current source;
    it was first considered for the loops, but the leakage bench shows it cannot carry the loop's nA
    currents where its gate sits at its source.
* **Supply 1.1 … 1.3 V, corners tt/ss/ff** (the combined library's process sections), **Monte Carlo**
  30 fixed seeds of `mc` with MC_MM_SWITCH=1 (process and mismatch; *SKY130 toolchain facts for the log-domain filter*, §1).
* **Reference current.** I_REF comes in at a pin and is PTAT (an ideal PTAT source in the benches),
  because τ = n U_T C/I_F is temperature independent only if I_F is PTAT (Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Sec. 4). The
  product integrating the IP provides it (MCU bias generators commonly have a PTAT output).
* **Test tone 250 Hz at the 1 kHz setting (fc/4), noise band 20 Hz – 20 kHz.** In band, one octave and
  more below fc so THD is the integrator's and not the roll-off's; the band is the audio band a
  microphone front end is judged over.

* **Capacitor corners (revision 2, 2026-12-16: a condition added, no limit moved).** The combined
  library's FET sections (tt, ss, ff, and `mc`) all load `parameters_cap_nom.spice`: the MIM capacitance
  moves only in `ll` / `hh` (measured on a 30 × 30 µm `cap_mim_m3_1`: 1.818 pF nominal, 1.608 pF low
  (−11.6 %), 2.040 pF high (+12.2 %)), which pair it with tt FETs. The MIM's spread is a separate process
  step from the FETs' and fc ∝ 1/C, so a corner run over the FET sections alone never saw it. The
  conditions therefore pair every FET corner with every MIM corner (`mim_corners: [nom, low, high]`);
  the pairs the kit lacks are sections of ours composed from the kit's own files under `build/models`
  (the FET section with `parameters_cap_nom.spice` swapped for `parameters_cap_low/high.spice`;
  `ocfilter.spice.model_lib`), the kit untouched. This makes the specification stricter: fc at code 0
  on ff with the small MIM at 85 °C and code 31 on ss with the large MIM at −40 °C now miss their
  windows (216 Hz, 4131 Hz, `make corners` of 2026-12-16 on that day's design); they are on `spec/unmet.yaml`
  with their plan. Every limit stays the specification table's; its figure is printed beside each limit
  (`original:` in `spec/ocfilter.yaml`).

## Headroom at 1.1 V

The weak-inversion nfet_01v8_lvt W2 L4 needs 185 / 261 / 343 / 435 mV of Vgs at 0.1 / 1 / 10 / 100 nA
(tt 27 °C; ss adds ≈ 21 mV, *SKY130 toolchain facts for the log-domain filter*, §2), and about 2 mV/°C more when cold. A MOS sinh/cosh or
multiplier loop with the capacitor on gates stacks two Vgs: ≤ 0.9 V at ss, −40 °C and the ~60 nA the
loop reaches at the largest usable signal. The pfet sources on top need only their saturation voltage
(4 U_T ≈ 0.1 V in weak inversion), so a branch is ≤ 1.0 V: the loops fit 1.1 V with about 0.1 V to
spare, provided no pfet *diode* is stacked on a loop (pfet diodes sit in their own reference branches).
Release 2a must show every loop device with Vds ≥ 4 U_T at ss / 1.1 V / −40 °C in its operating-point
report. If a stack does not fit, the loop is re-arranged with the capacitor on sources, which changes
V_T from n·U_T to U_T in the cutoff law (and lowers the max SNR by n, 1.2 dB).

Status (requirements `loop_vds_cold_rest` and `loop_vds_cold_signal` of `spec/requirements.yaml`, decided by
`tests/test_transistor.py` in every CI run): at the operating point of the 1 kHz setting at ss / 1.1 V / −40 °C
every loop device holds ≥ 4 U_T (issue 22's design; the CI run decides it again on each design); over the signal
at the THD-limited input it does not: on issue 23's design at 12.5 × I_X (`make loops`, reports/thd_loops.md)
S2B falls to 37 mV, E1C 52 mV, D1B 62 mV, E2C 0 mV and E2F 79 mV against 4 U_T = 80 mV at the peaks (the
cascodes into the pfet diodes above them have no headroom there, S2C, E2KF, KC, D1C, E1KC, E2KC, E2KO already
at 1 × I_X) — a row of `spec/unmet.yaml`.

## The lines

### fc range — **the specification table's: 100 Hz to 5 kHz** (restored in revision 3, 2026-12-17)

The table asks for a cutoff range of 100 Hz to 5 kHz: `fc_code0_hz` ≤ 100 Hz at the lowest I_F code and
`fc_code31_hz` ≥ 5 kHz at the highest, over every condition the spec names (FET × MIM corners, supply,
temperature, the 30 Monte Carlo dies).

Release 1 had replaced this line by "167 Hz to 5.33 kHz": code 0 within 142–192 Hz and code 31 within
4.53–6.13 kHz (167 Hz·(code + 1) ±15 %). That was an easing: 100 Hz was never reached, and code 31 could sit
at 4.53 kHz, below 5 kHz. Revision 3 restores the table's line. Release 1's reasons are design facts the
redesign has to answer, not grounds to move the line:

* a linear offset-binary 5-bit DAC (I_F = I_unit·(code + 1); code 0 is one unit, never zero current, which
  would stall the integrator) spans at most 32:1, where 100 Hz – 5 kHz is 50:1 before any spread; the two
  extreme corners alone ask for ~92:1 and the Monte Carlo spread on top for ~325:1 (issue 24's probe);
* I_REF at 0.6 of nominal reaches 100 Hz, but the range the table asks for is the block's at its pin's
  nominal reference, not a second setting of the product.

The options Release 1 weighed (exponential or segmented coding, a switched second capacitor, a range bit)
are the redesign's (issue 24: e.g. a floating-point law, 3-bit exponent × 2-bit mantissa, with DNL/INL
defined against the stated law and their limits unmoved). Until it lands, the restored lines miss at every
point the judge measures and are rows of `spec/unmet.yaml` with their measured values.

How fc is read (2026-12-17, issue 22): the cutoff is the frequency 3.0103 dB under the pass band, the gain at
1 Hz where every .ac sweep starts, not −3 dB absolute. The two differ by the DC gain's share of the slope: at ss
with the large MIM, −40 °C, 1.1 V the pass band sits at +0.11 dB and code 31 read 4187 Hz absolute against
4087 Hz relative; under a gain error (a loop device at 2 × W, +4.46 dB) the absolute reading meant nothing.
The limits are unmoved; the DC gain keeps its own line.

`fc_step` is a line of the project, not of the table: every code's fc within ±15 % of the cutoff law the
design states, so that the codes between the ends are usable steps. The law is the design's and follows
the DAC (`Params.fc_law_hz`: today fc_LSB·(code + 1) with fc_LSB = 166.7 Hz, the parameter file's
`fc_lsb_hz`, on which the unit current is centred); a non-linear DAC brings its own law. The ±15 % does not
move: the MIM density varies ±11 % (cap_low/cap_high), n ±1 % across process corners and a few % over
temperature (*SKY130 toolchain facts for the log-domain filter*, §2), and the DAC < 1 % at 3σ. The "1 kHz
setting" of the conditions is the I_F code whose fc on the design's law is nearest 1 kHz (`spec.setting`:
code 5 today), derived, never typed. Release 1 (hand): 166 Hz and 5.32 kHz at codes 0 and 31; behavioural:
166 Hz and 5.30 kHz.

Where it stands after issue 23 (`make corners`, design 622603784029, commit d32a176, 2026-12-17): −31.84 % (code
31, ss with the large MIM, −40 °C, 1.1 V) to +30.84 % (code 0, ff with the small MIM, 85 °C, 1.3 V); at tt
+10.79 %. Against issue 22's design (−23.38 % to +27.52 %) code 31 fell 10–12 % at every point: the K cell's A
device KA and the cosh diode LC at W 16 (issue 23's lever for the cold THD limit: 6.2 → 11.6 × I_X going
from W 4 to 16, in scratch probes at core_m 2 before the final filters and C) leave I_k 8.2 % under its law at
code 31 at ss −40 °C 1.1 V (`block.op_report` on design 622603784029: KB 66.9 nA against 8 · I_F · I_X / I_cosh
= 72.9 nA; the same design with W 4: −1.1 %). The cutoff law has no such error: at ss −40 °C 1.1 V the transistor's fc is 12.7 % and
18.3 % under the law fed by its own operating point at codes 15 and 31 (requirement `fc_op_model_ss_cold`, a row
of `spec/unmet.yaml`). fc_step leaves the ±15 % window at 22 more of the 55 points. The cutoff law and its
range are the next issue's (issue 24).

### DC gain — **confirmed: 0 ± 0.5 dB**

The known DC-accuracy problem of class-AB log-domain filters is the dynamic common mode: when each class-A
half has its own capacitor and exponential output, the halves' common mode is a second state that only
the non-linear splitter sets, and any mismatch between the halves turns that large common-mode swing into
output error. The chosen circuit has **one capacitor and one state**: the two dividers' outputs are
subtracted in the capacitor (C dv/dt = I_F(i_a − i_b)/I_cosh = I_F·i_in/I_cosh), so their common mode
never reaches a state variable. What is left:

* finite integrator DC gain (conductance at the capacitor node): the node sees only gates and the
  dividers' output drains, and unity feedback reduces the error by the loop gain; an integrator DC gain
  of 17 already keeps the error inside 0.5 dB;
* mismatch between the output copy and the feedback copy of I_sinh, which is a gain error one-for-one.
  In the drawn circuit every copy of I2 and I3 is cascoded, so the output copy and the feedback copy see
  the same drain voltage whatever the output pin does. Their mismatch (nfet_01v8_lvt W2 L4 copies and
  the pfet_01v8_lvt I3 mirror) is the Monte Carlo question of Release 2b; a 3σ error inside 0.5 dB needs
  W·L ≈ 140 µm² (nfet) and ≈ 500 µm² (pfet lvt, A_VT = 10.9 mV·µm) for that pair, which is where
  this line's area goes.

The ideal model gives 0.000 dB; the transistor view (Release 2a, 2b with Monte Carlo) is the measurement.

### THD at input peak = quiescent current I_X — **confirmed: ≤ 1 %**

Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Fig. 6 reports 0.12 % for the bipolar class-AB integrator at this level. The behavioural
model with EKV loop devices gives 0.03 % at 250 Hz (1.0 % is reached at 28.7 × I_X); there is room
for the second-order effects of the transistor circuit (finite output resistance, divider and splitter
devices leaving weak inversion at corners). THD counts harmonics 2 … 9.

### Max SNR — **confirmed: ≥ 57 dB**, over inputs whose THD ≤ 1 %

*Translinear filters: dynamic range and maximal SNR*, eq. (4): SNR_max = C·V_T/q with V_T = n·U_T for a weak-inversion loop with the capacitor on
gates. With n = 1.333 (nfet_wi bench at I_Z, tt 27 °C):

* C_min for 57 dB is 2.3 pF at 27 °C and 3.0 pF at −40 °C (U_T = 20.1 mV);
* the behavioural model with all four device-noise sources reaches 61.8 dB at the largest input that
  meets the THD limit, 1.5 dB below eq. (4) for 10 pF (63.3 dB);
* eq. (4) leaves out 1/f noise, the mirror, DAC and reference noise, and loses 1.1 dB at −40 °C.

C = 10 pF is chosen: eq. (4) gives 62.2 dB at −40 °C, ≈ 60.7 dB after the model's 1.5 dB, so 3.7 dB are
left for the noise the model lacks. Its MIM area is 5000 µm² (5750 µm² with spacing), 29 % of the area
line. If Release 2b measures less than 57 dB, C grows (the area line has room for ≈ 2×), not the limit.
"Max SNR" is searched only over inputs whose THD meets the 1 % line: beyond that the block is not
usable and the SNR, which keeps rising a little in the model, would be a figure no user can have.

Transistor view (issue 23, `make corners` on design 622603784029, commit d32a176, 2026-12-17, 55 points):
worst 58.02 dB at ss with the large MIM, −40 °C, 1.1 V (margin 1.02 dB), 59.32 dB at tt. The core is scaled
uniformly by `core_m` = 2 (every device outside the DAC, the compensation capacitors, the bias filters) under
C = 22 pF (2.2 × the 10 pF above, with the unit current, so fc is unchanged); eq. (4) at that point
(C = 24.7 pF with cap_high, n = 1.31, U_T = 20.1 mV) is 66.1 dB: the transistor view sits 8.1 dB under it.
Its idle noise there is 13.52 pA rms: the sinh loop's output copies E2O/E1O 46 % (the output's own shot
noise), the log diode LR 7.8 %, the output mirror MOO/MOD 10.4 %, the dividers 8.6 %, the splitter 8.4 %,
the DAC 5.0 %. With the signal present the noise grows with the class-AB currents; the bias filters (pfet
accumulation capacitors) on iz_line and vr took 1.0 dB of it off when doubled, that on vx none.

### Idle-noise dynamic range — **confirmed: ≥ 65 dB**

the "virtual DR" of Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*: rms of the largest sine with THD ≤ 1 % over the rms output noise with no signal,
20 Hz – 20 kHz. Behavioural: 71.8 dB (28.7 × I_X peak over 11.3 pA rms idle noise; the hand idle-noise
estimate agrees to 0.1 %). The hand bound that stops the signal at the weak-inversion edge of the loop
devices (IC = 0.1) gives 64.5 dB; it is conservative (the model shows usable signal well into moderate
inversion). The bipolar filter measured in Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters* (Sec. 4) reached 76 dB.

Transistor view (issue 23, the same corner run): worst 66.79 dB at ff with the large MIM, 85 °C, 1.3 V (margin
1.79 dB; idle noise 18.88 pA rms, the hot points' shot noise the largest), 66.92 dB at ss with the large MIM,
−40 °C, 1.1 V (THD-limited input 9.73 × I_X), 71.98 dB at tt (21.39 × I_X). The THD-limited input was raised at
both ends before the core was scaled: cold by the wider K cell (`kc_w_um` 16), the class-AB mirrors at L 5,
a stiffer lift (`lift_bias_m` 40) and the I_k mirror at L 10 (6 → 12.5 × I_X at ss −40 °C 1.1 V); hot by the
i_ma mirror at L 20 (its off-current at L 10 set the hot limit: 11.1 → 13.6 × I_X at ff with the small MIM,
85 °C, 1.3 V). Cost: the K cell's tilt (code 31 10–12 % lower at every corner, see "fc range") and a supply
current of 408 nA at tt, 497.5 nA worst (limit 2 µA).

### DAC DNL / INL — **confirmed: ≤ 0.5 LSB / ≤ 1 LSB**, both DACs, every code, end-point line

Linear offset-binary coding (above) keeps them meaningful. One unit-cell array serves both DACs and
I_X (32 + 16 + 6 cells and the reference cell). Unit cell nfet_01v8 W = 3, L = 8 µm in weak inversion:
σ(I)/I = A_VT/√(WL)/(n U_T) = 3.356 mV·µm/√24 µm² /(1.478 · 25.9 mV) = 1.8 %. The worst DNL step is the
MSB transition, where 31 cells change: 3σ = 0.30 LSB; end-point INL at mid-scale 3σ = 0.15 LSB. Both are
measured by Monte Carlo since Release 2b (`make mc`: `reports/mc.md`, 30 seeds and every FET corner).

### Supply current at the 1 kHz setting — **confirmed: ≤ 2 µA**

Branch count (hand, `ocfilter.hand.supply_branches`): every branch of the netlist that draws from VDD, at its
mirror's nominal ratio, I_REF included: 445.8 nA at the 1 kHz setting (I_F and I_Z code 5) against the
transistor view's 408.5 nA at tt, 27 °C, 1.2 V (design 01117e7e1e3a, 2026-12-18; `tests/test_hand_supply.py`
holds the two within ±15 %). The largest branches: the lift bias BXL (lift_bias_m × I_X = 174 nA by hand; the L
4 device, at the Vsg of the L 20 diode, carries 0.73 × that in the kit's model, so the hand is 48 nA over it,
more than the whole +9 %: the rest of the count is −2.6 %), the three quiet feeds (3 × quiet_m × I_Z = 105 nA),
the K cell's I_k and its two copies (3 × ik_ratio × I_k = 52 nA), and the DAC, whose 54 cells draw from VDD at
every code (39 nA: a cell whose bit is 0 is dumped to vdd). The count before issue 32 (55 nA, then 110.4 nA) was
the bipolar block of Fig. 4 of *Design of High Dynamic Range Fully Integratable Translinear Filters* and had
none of these four. The limit is kept, not tightened: leakage at ff 85 °C and the corners raise it (497.5 nA
worst, above), and a limit moves only with a reason, not with an estimate.

### Area — **confirmed: ≤ 0.02 mm²**, bounding box of the DRC/LVS-clean layout

Estimate (hand): 0.0161 mm² = MIM 0.0058 mm² + devices (55 DAC cells, 16 loop nfets, 12 pfet mirrors,
each gate grown by a 1.5 µm halo, × 1.5 for routing). The largest items are the MIM (set by max SNR),
the output/feedback pfet pair (set by DC gain) and the DAC cells (set by DNL). Release 2c minimises it;
Release 3 replaces the estimate with the layout's bounding box.

The line is judged only on that bounding box (revision 4; `ocfilter/signoff/area.py`): the top cell drawn and
clean in both DRC decks and in LVS. Until then `area_mm2` is **not measured**, a row of `spec/unmet.yaml` that
the judge prints with the estimate below beside it and what the estimate assumes; an estimate never passes the
line. (Revision 3 and before let "the estimate of ocfilter.hand" stand in for the layout, and the judge passed
the line on it.)

How it is estimated until the whole block is drawn (`ocfilter/opt/area.py`, the optimiser's objective; issue 23): the DAC
by its drawn bounding box, beside the rest (its column lines are metal3, the MIM's bottom plate); the rest is
"MIM over devices", the larger of the MIM plates × 1.15 and the devices under them (met3 bottom plate, capm,
met4 above devices whose routing stays on li/met1/met2), never their sum. Of the devices, the bias filters'
MOS capacitors count by their drawn array (`ocf_filtcap`, DRC and LVS clean: box 5962 µm² for 4800 µm² of
gate, 1.242 × — n-wells, their tap rings and well spacing inside the box), and the transistors, not drawn yet,
by their gate area times the drawn DAC's own box per gate area (3.04 ×: unit cells, a full ring of dummies,
guard ring, switch bank and routing). The hand rule used before (each gate grown by a 1.5 µm halo, × 1.5 for
routing) is kept only as a cross-check: applied to the DAC's own devices it gives 1.50 × the drawn box, and
it counts the core's long, narrow mirrors at up to 6.9 × their gate area. At design 622603784029
(`area.breakdown`, 2026-12-17): DAC 4544 µm² + max(MIM 13 461, transistors 7411 + filter array 5962 = 13 373)
= 18 005 µm² = 0.0180 mm², an estimate 10 % under the line (not a measurement, so not a pass); the MIM sets the rest, and the devices under it are 1 % short
of it. What this rests on: a cell of this project draws a cap_mim_m3_1 over two of the filters' MOS
capacitors, clean in both DRC decks and in LVS with no metal3 under it (`ocfilter/layout/mimover.py`,
`make filtcap`); the block's own MIM over its devices is not drawn (requirement `layout_integrating_mim`, a row
of `spec/unmet.yaml`). The limit is unchanged.
