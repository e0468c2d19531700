"""Hand analysis of the companding (dynamic-translinear) integrator.

Papers cited: Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters" (1998), and the brief paper
"Translinear filters: dynamic range and maximal SNR".

Names follow Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 2: e1 at the integrator input, e2 at the multiplier/divider output
(dv/dt), e3 at the derivative block dF/dv, e4 at the output; G1, G2 are eq. (10), (11).
"""
from __future__ import annotations

import math

import numpy as np
from scipy import integrate, optimize

Q_E = 1.602176634e-19  # C
K_B = 1.380649e-23  # J/K

TRANSCONDUCTORS = ("exp", "sinh", "quad", "lin")


def ut_v(temp_c: float = 27.0) -> float:
    """Thermal voltage kT/q at temp_c."""
    return K_B * (temp_c + 273.15) / Q_E


# ----------------------------------------------------------------------------- cutoff law
def cutoff_hz(i_f: float, c: float, n: float, ut: float | None = None, temp_c: float = 27.0) -> float:
    """fc = I_F / (2*pi*n*U_T*C): the unity-feedback integrator of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4,
    tau = V_T*C/I_F with V_T -> n*U_T for a weak-inversion MOS loop (the capacitor drives gates)."""
    ut = ut_v(temp_c) if ut is None else ut
    return i_f / (2 * math.pi * n * ut * c)


def i_f_for_cutoff(fc_hz: float, c: float, n: float, ut: float | None = None, temp_c: float = 27.0) -> float:
    """Inverse of cutoff_hz: the I_F that puts the -3 dB point at fc_hz."""
    ut = ut_v(temp_c) if ut is None else ut
    return 2 * math.pi * fc_hz * n * ut * c


# ----------------------------------------------------------------------------- max SNR
def max_snr_db(c: float, vt: float) -> float:
    """Maximal SNR of a class-AB translinear filter, "Translinear filters: dynamic range and maximal SNR", eq. (4): SNR_max = C*V_T/q.
    (10 pF, 26 mV -> 62.1 dB.) For MOS in weak inversion use vt = n*U_T."""
    return 10 * math.log10(c * vt / Q_E)


def c_min_for_snr(snr_db: float, vt: float) -> float:
    """Smallest integrating capacitance whose eq. (4) limit reaches snr_db."""
    return Q_E * 10 ** (snr_db / 10) / vt


# ----------------------------------------------------------------------------- Table 1
def noise_factors(transconductor: str, *, A: float, i_ref: float, alpha: float | None = None):
    """Noise-multiplication factors (gamma, delta) of Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Table 1 for a sinusoidal integrator
    output y = A*sin(w0 t) (class AB) or A*(alpha + sin(w0 t)) (class A), written as in the table,
    i.e. without the 1/V_ref^2 and V_ref^2*w0^2 factors of eq. (32), (36), (40), (43).
    alpha is used by "exp" and "quad" (alpha > 1) and ignored by "sinh" and "lin"."""
    if transconductor not in TRANSCONDUCTORS:
        raise ValueError(f"unknown transconductor {transconductor!r}; expected one of {TRANSCONDUCTORS}")
    if A <= 0 or i_ref <= 0:
        raise ValueError("A and i_ref must be positive")
    if transconductor in ("exp", "quad") and (alpha is None or alpha <= 1):
        raise ValueError(f"{transconductor}: class-A operation needs alpha > 1, got {alpha!r}")
    if transconductor == "exp":  # eq. (31)
        r = math.sqrt(alpha**2 - 1)
        return A**2 * (2 * alpha**2 + 1) / 2, (alpha - r) / r
    if transconductor == "sinh":  # eq. (35)
        return (A**2 + 8 * i_ref**2) / 2, (math.sqrt(A**2 + 4 * i_ref**2) - 2 * i_ref) / (2 * i_ref)
    if transconductor == "quad":  # eq. (39)
        r = math.sqrt(alpha**2 - 1)
        return 4 * A * alpha * i_ref, A * (alpha - r) / (4 * i_ref)
    return 16 * i_ref**2, A**2 / (32 * i_ref**2)  # "lin", eq. (42)


def g1(transconductor: str, y, *, i_ref: float, v_ref: float):
    """G1 = dF/dv evaluated at v = F^-1(y), eq. (10), for the four transconductors of eq. (28)-(41)."""
    y = np.asarray(y, dtype=float)
    if transconductor == "exp":
        return y / v_ref
    if transconductor == "sinh":
        return np.sqrt(y**2 + 4 * i_ref**2) / v_ref
    if transconductor == "quad":
        return 2 * np.sqrt(i_ref * y) / v_ref
    if transconductor == "lin":
        return np.full_like(y, 4 * i_ref / v_ref)
    raise ValueError(f"unknown transconductor {transconductor!r}; expected one of {TRANSCONDUCTORS}")


def noise_factors_quadrature(transconductor: str, *, A: float, i_ref: float, alpha: float | None = None,
                             v_ref: float = 1.0, w0: float = 1.0):
    """(gamma, delta) by direct numerical integration of eq. (30) over one period: the check on Table 1."""
    offset = alpha if transconductor in ("exp", "quad") else 0.0

    def y(t):
        return A * (offset + np.sin(w0 * t))

    def x(t):
        return A * w0 * np.cos(w0 * t)

    period = 2 * math.pi / w0
    kw = dict(limit=400, epsabs=0.0, epsrel=1e-11)
    e_g1sq = integrate.quad(lambda t: g1(transconductor, y(t), i_ref=i_ref, v_ref=v_ref) ** 2,
                            -period / 2, period / 2, **kw)[0] / period
    e_g2sq = integrate.quad(lambda t: (x(t) / g1(transconductor, y(t), i_ref=i_ref, v_ref=v_ref)) ** 2,
                            -period / 2, period / 2, **kw)[0] / period
    return e_g1sq * v_ref**2, e_g2sq / (v_ref**2 * w0**2)


# ----------------------------------------------------------------------------- eq. (20)-(25)
def output_noise_psd(omega, *, s_e1, s_e2, s_e3, s_e4, e_g1sq, e_g2sq):
    """Integrator output noise PSD, eq. (20): sources e1..e4 (white), E_x[G1^2], E_x[G2^2]."""
    omega = np.asarray(omega, dtype=float)
    return (s_e1 + s_e2 * e_g1sq + s_e3 * e_g2sq) / omega**2 + s_e4


def output_noise_power(w1, w2, **kw):
    """Average output noise power in [w1, w2], eq. (22)/(24) for stationary white sources."""
    return integrate.quad(lambda w: output_noise_psd(w, **kw), w1, w2, limit=200)[0] / (2 * math.pi)


def signal_power(w1, w2, s_x):
    """Output signal power, eq. (21), for an input PSD function s_x(omega)."""
    return integrate.quad(lambda w: s_x(w) / w**2, w1, w2, limit=200)[0] / (2 * math.pi)


# ----------------------------------------------------------------------------- I_Z trade-off
def iz_tradeoff(i_z, *, a: float, f0_hz: float, c: float, vt: float, i_f: float,
                s_i2: float, s_i3: float):
    """Input-referred noise PSD (A^2/Hz) of the sinh integrator (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4) from e2 and e3,
    for an output sinusoid of amplitude a at f0_hz, versus I_Z (= I_ref of the sinh transconductor).

    e2 is a current s_i2 (A^2/Hz) into the capacitor, so S_e2 = s_i2/C^2; e3 a current s_i3 in
    I_cosh = V_T*dF/dv, so S_e3 = s_i3/V_T^2 (eq. (34)). With eq. (36) the dy/dt noise is
    S_e2*gamma/V_T^2 + S_e3*V_T^2*w0^2*delta; referred to the integrator input current
    (dy/dt = I_F*i_in/(C*V_T)) it is multiplied by (C*V_T/I_F)^2.
    Returns (p_e2, p_e3) arrays: e2 falls as I_Z falls, e3 rises (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Figs. 9, 10)."""
    i_z = np.atleast_1d(np.asarray(i_z, dtype=float))
    w0 = 2 * math.pi * f0_hz
    gam = np.array([noise_factors("sinh", A=a, i_ref=i)[0] for i in i_z])
    dlt = np.array([noise_factors("sinh", A=a, i_ref=i)[1] for i in i_z])
    p_e2 = s_i2 / (c * vt) ** 2 * gam * (c * vt / i_f) ** 2
    p_e3 = s_i3 / vt**2 * vt**2 * w0**2 * dlt * (c * vt / i_f) ** 2
    return p_e2, p_e3


def optimum_i_z(*, a: float, f0_hz: float, c: float, vt: float, i_f: float, s_i2: float, s_i3: float,
                i_z_min: float = 1e-12, i_z_max: float = 1e-5) -> float:
    """The I_Z that minimises e2 + e3 noise (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", eq. (27)) for the given input."""
    def total(log_iz):
        p2, p3 = iz_tradeoff(math.exp(log_iz), a=a, f0_hz=f0_hz, c=c, vt=vt, i_f=i_f, s_i2=s_i2, s_i3=s_i3)
        return math.log(p2[0] + p3[0])

    res = optimize.minimize_scalar(total, bounds=(math.log(i_z_min), math.log(i_z_max)), method="bounded",
                                   options=dict(xatol=1e-6))
    return math.exp(res.x)


# ----------------------------------------------------------------------------- block-level estimates
def idle_noise_rms(*, i_f: float, i_x: float, i_z: float, c: float, vt: float, noise_excess: float,
                   band=(20.0, 20e3)) -> float:
    """Output noise (A rms) with no signal, from the same device sources as the behavioural model
    at the quiescent point (i_a = i_b = I_X, I2 = I3 = I_Z, e3 has no effect since x = 0, eq. (11)):
    e1 (4 splitter-mirror devices) and e2 (two dividers, i_m = I_F*I_X/(2 I_Z)) are low-pass
    filtered by the loop (noise bandwidth pi/2*fc), e4 (output mirrors, 2*q*2*I_cosh) is white."""
    q2k = 2 * Q_E * noise_excess
    i_cosh = 2 * i_z
    i_m = i_f * i_x / i_cosh
    s_e1 = q2k * 4 * i_x
    s_e2_in = 2 * (q2k * i_m**2 * (1 / i_f + 1 / i_x + 1 / i_cosh) + q2k * i_m) * (i_cosh / i_f) ** 2
    fc = i_f / (2 * math.pi * vt * c)
    lp = fc * (math.atan(band[1] / fc) - math.atan(band[0] / fc))  # integral of 1/(1+(f/fc)^2)
    s_e4 = q2k * 2 * i_cosh
    return math.sqrt((s_e1 + s_e2_in) * lp + s_e4 * (band[1] - band[0]))


def ekv_gain_error(i_out, *, i_z: float, i_spec: float) -> float:
    """Relative integrator-gain error I_cosh/(V_T dF/dv) - 1 of the EKV sinh/cosh loop at output current
    i_out (the moderate-inversion mechanism the behavioural model carries)."""
    x0 = 2 * math.log(math.expm1(math.sqrt(i_z / i_spec)))
    v = optimize.brentq(lambda u: _ekv(u, x0, i_spec) - _ekv(-u, x0, i_spec) - i_out, -60, 60)
    dfdv = _ekv_d(v, x0, i_spec) + _ekv_d(-v, x0, i_spec)
    return (_ekv(v, x0, i_spec) + _ekv(-v, x0, i_spec)) / dfdv - 1


def _ekv(u, x0, i_spec):
    return i_spec * math.log1p(math.exp((u + x0) / 2)) ** 2


def _ekv_d(u, x0, i_spec):  # d/du of _ekv(u) + contribution sign handled by caller
    z = (u + x0) / 2
    return i_spec * math.log1p(math.exp(z)) / (1 + math.exp(-z))


def dac_mismatch_3sigma(*, bits: int, unit_w_um: float, unit_l_um: float, avt_mv_um: float, n_ut_v: float):
    """3-sigma DNL (worst, the MSB step: 2^bits - 1 cells change) and end-point INL (mid-scale) in LSB of
    an offset-binary unit-cell current DAC in weak inversion: sigma_u = A_VT/sqrt(WL)/(n*U_T)."""
    sigma_u = avt_mv_um * 1e-3 / math.sqrt(unit_w_um * unit_l_um) / n_ut_v
    dnl = 3 * sigma_u * math.sqrt(2**bits - 1)
    inl = 3 * sigma_u * math.sqrt(2**bits) / 2
    return dnl, inl


def supply_branches(p, code_f: int, code_z: int) -> dict[str, float]:
    """Quiescent current (A) of every branch that draws from VDD in the rendered block (ocfilter/templates), at
    rest (no input, output at a DC level), at the mirrors' nominal ratios (m x W/L) and I_unit = p.i_unit_a.
    Keyed "<block>.<device>" as the op report names them, plus "iref": I_REF, which every bench drives from
    vdd into the pin. Every device with a drain or source on vdd has its entry (0 where none flows at rest).

    At rest i_a = i_b = I_X (splitter), I2 = I3 = I_Z (sinh/cosh), I_cosh = 2 I_Z, and the K cell forms
    I_k = I_F I_X / I_cosh, ik_ratio times larger in its B device; each divider's B output is I_k.
    - DAC: every cell of both arrays and I_X's cells draws from vdd at every code: a cell whose bit is 1 (and
      the always-on cell) through its line's pfet diode (BFD, BZD, BXD), one whose bit is 0 through its dump
      switch D; the code-bit inverters carry no static current.
    - bias: BF1 copies I_F into the K cell; BZ1/BZ2/BZ3 are quiet_m x BZD (the sinh cells' forced sides and
      the I_Z log diode LR); BX1..BX4 copy I_X (splitter, log diode LX, cascode-gate replica); BXL adds
      lift_bias_m x I_X to the lift node at its drawn W/L ratio. BXL is L = lift_bias_l_um against the
      mirror's L: at tt 27 C, at the same Vsg as the diode BXD, the kit's model gives it 0.70 x the W/L
      ratio's current (0.73 x this count's; the op report, issue 32). The count keeps the ratio the parameter
      file states.
    - splitter: MKD/MKO carry i_b + I3 (the diode) and their copy into k.
    - divider: MID/MI1/MI2 each ik_ratio x I_k (the K cell's B device and the two dividers' forced sides);
      MPD/MPO i_ma = I_k (diode and copy into p).
    - sinh/cosh: MCD/MCO I_cosh (diode and copy into the cosh log diode LC). output: MOD/MOO I3 each."""
    u = p.i_unit_a
    i_f, i_z, i_x = p.i_f(code_f), p.i_z(code_z), p.i_x_a  # these refuse a code out of range or not an integer
    i_cosh = 2 * i_z
    i_k = i_f * i_x / i_cosh
    b = {"iref": p.i_ref_a}
    for dac, bits, code in (("f", p.i_f_bits, int(code_f)), ("z", p.i_z_bits, int(code_z))):
        for k in range(bits):
            b[f"dac.d{dac}{k}"] = 0.0 if (code >> k) & 1 else 2**k * u
            b[f"dac.ip{dac}{k}"] = 0.0
    b.update({"bias.bfd": i_f, "bias.bf1": i_f,
              "bias.bzd": i_z, "bias.bz1": p.quiet_m * i_z, "bias.bz2": p.quiet_m * i_z,
              "bias.bz3": p.quiet_m * i_z,
              "bias.bxd": i_x, "bias.bx1": i_x, "bias.bx2": i_x, "bias.bx3": i_x, "bias.bx4": i_x})
    if p.lift_bias_m > 0:
        b["bias.bxl"] = p.lift_bias_m * i_x
    b.update({"split.mkd": i_x + i_z, "split.mko": i_x + i_z,
              "div.mid": p.ik_ratio * i_k, "div.mi1": p.ik_ratio * i_k, "div.mi2": p.ik_ratio * i_k,
              "div.mpd": i_k, "div.mpo": i_k,
              "sc.mcd": i_cosh, "sc.mco": i_cosh,
              "out.mod": i_z, "out.moo": i_z})
    return b


def supply_current_a(p, code_f: int, code_z: int) -> float:
    """Quiescent supply current (A) drawn from VDD, I_REF included: the sum of supply_branches."""
    return sum(supply_branches(p, code_f, code_z).values())


# The hand area rule (the datasheet's hand column, and a cross-check in ocfilter.opt.area, which counts what
# is not drawn at the drawn DAC's box per gate area instead: this rule gives 1.50 x the DAC's drawn box): each
# transistor occupies its gate area grown by a halo (diffusion ends, contacts, spacing to its neighbours) on
# every side, times a routing factor; the MIM plate grows by its capm.2a spacing / met3 enclosure (~15 % on
# 30 um cells). The MIM (met3 bottom plate, capm, met4) is assumed drawn over the devices, whose routing stays
# on li/met1/met2 beneath it, so the footprint is the larger of the two, each with what its layout adds
# (halo and routing; plate overhead), not their sum. opt.area counts MOS capacitors at the drawn filter
# array's measured box per gate area (opt.area.moscap_mm2); its hand_estimate_mm2 gives them the
# halo like any FET.
# pfets: the halo is ASSUMED to cover the p-diffusion's n-well enclosure (0.18 um, difftap.8) and a share of
# the n-tap, i.e. the pfets on one net (the mirrors on vdd) sit in shared wells; the spacing between wells on
# different nets (1.27 um, nwell.2a) and a well's own tap ring are not in it. The core's transistors are not
# drawn yet, so the halo is not measured on them (the drawn DAC's box is smaller than its hand estimate:
# tests/test_layout.py).
# What the MIM-over-devices rule rests on: the toolchain notes ("SKY130 toolchain facts for the log-domain
# filter", §8) record a probe of a 20 x 20 um MIM over six active unit cells that was clean in both DRC decks
# and in LVS, and ocfilter/layout/mimover.py draws one over two MOS capacitors (make filtcap); the block's own
# MIM over its devices is not drawn (requirement layout_integrating_mim of spec/requirements.yaml).
AREA_HALO_UM = 1.5
AREA_ROUTING = 1.5
AREA_OVERHEAD_MIM = 1.15


def device_area_um2(w_um: float, l_um: float) -> float:
    return (w_um + 2 * AREA_HALO_UM) * (l_um + 2 * AREA_HALO_UM) * AREA_ROUTING


def area_parts_mm2(*, c: float, devices) -> tuple[float, float]:
    """(MIM plates with their overhead, devices [(w_um, l_um, count), ...] with halo and routing), mm^2."""
    from ocfilter.params import MIM_F_PER_UM2

    mim = c / MIM_F_PER_UM2 * AREA_OVERHEAD_MIM
    return mim * 1e-6, sum(device_area_um2(w, l) * n for w, l, n in devices) * 1e-6


def area_estimate_mm2(*, c: float, devices) -> float:
    """Footprint of MIM plates stacked over devices: the larger of the MIM plates (with overhead) and the
    devices [(w_um, l_um, count), ...] with halo and routing (area_parts_mm2), never their sum."""
    return max(area_parts_mm2(c=c, devices=devices))
