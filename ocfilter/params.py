"""The design's parameter file (ocfilter/params.toml): load, validate, and the DAC code laws.

Everything that needs a size or a bias current reads it from here, so nothing is typed twice.
"""
from __future__ import annotations

import math
import numbers
import re
import tomllib
from dataclasses import make_dataclass
from pathlib import Path

PARAMS_FILE = Path(__file__).with_name("params.toml")
# cap_mim_m3_1 in libs.tech/combined: C = 2.0 fF/um^2 * (W + 0.15) * (L + 0.15) ("SKY130 toolchain facts for the log-domain filter", §3)
MIM_F_PER_UM2 = 2.0e-15
# I_REF at the reference pin is PTAT, i_ref_a at 27 C (the spec's conditions): Params.i_ref_at
T_NOM_K = 300.15

# key -> (section, lower bound, upper bound); bounds are physical sanity limits, not spec limits
_SCHEMA = {
    "vdd_v": ("supply", 0.9, 1.5),
    "mim_w_um": ("integrator", 2.0, 30.0),
    "mim_m": ("integrator", 1, 200),
    "core_m": ("integrator", 1, 16),
    "filt_w_um": ("integrator", 1.0, 100.0),
    "filt_l_um": ("integrator", 1.0, 100.0),
    "filt_z_m": ("integrator", 0, 64),
    "filt_r_m": ("integrator", 0, 64),
    "filt_x_m": ("integrator", 0, 64),
    "i_unit_a": ("bias", 1e-12, 1e-6),
    "i_f_bits": ("bias", 1, 8),
    "i_z_bits": ("bias", 1, 8),
    "i_x_units": ("bias", 1, 64),
    "ref_units": ("bias", 1, 64),
    "i_z_code": ("bias", 0, 255),
    "fc_lsb_hz": ("bias", 1.0, 1e5),
    "nfet_w_um": ("loop", 0.42, 100.0),
    "nfet_l_um": ("loop", 0.15, 20.2),
    "n_wi": ("loop", 1.0, 2.0),
    "i_spec_a": ("loop", 1e-9, 1e-4),
    "noise_excess": ("loop", 0.5, 4.0),
    "lift_w_um": ("loop", 0.42, 100.0),
    "lift_l_um": ("loop", 0.15, 20.2),
    "lift_m": ("loop", 1, 64),
    "lift_bias_m": ("loop", 0, 64),
    "lift_bias_l_um": ("loop", 0.35, 20.0),
    "quiet_m": ("loop", 1, 64),
    "kc_w_um": ("loop", 0.42, 100.0),
    "ik_ratio": ("loop", 1, 64),
    "ik_mirror_m": ("mirror", 1, 64),
    "ab_mirror_w_um": ("mirror", 0.42, 100.0),
    "ab_mirror_l_um": ("mirror", 0.35, 20.0),
    "tail_w_um": ("tail", 0.42, 100.0),
    "tail_l_um": ("tail", 0.15, 100.0),
    "casc_w_um": ("tail", 0.42, 100.0),
    "casc_l_um": ("tail", 0.15, 100.0),
    "a_casc": ("tail", 0, 1),
    "comp_mim_w_um": ("tail", 2.0, 30.0),
    "mirror_w_um": ("mirror", 0.42, 100.0),
    "mirror_l_um": ("mirror", 0.35, 20.0),
    "ik_mirror_w_um": ("mirror", 0.42, 100.0),
    "ik_mirror_l_um": ("mirror", 0.35, 20.0),
    "iz_mirror_w_um": ("mirror", 0.42, 100.0),
    "iz_mirror_l_um": ("mirror", 0.35, 20.0),
    "ima_mirror_w_um": ("mirror", 0.42, 100.0),
    "ima_mirror_l_um": ("mirror", 0.35, 20.0),
    "unit_w_um": ("dac", 0.42, 100.0),
    "unit_l_um": ("dac", 0.15, 100.0),
    "switch_w_um": ("dac", 0.42, 100.0),
    "switch_l_um": ("dac", 0.15, 100.0),
}


class ParamError(ValueError):
    """The parameter file is missing a key, has a wrong type, or a value outside its physical range."""


def _is_int(key: str) -> bool:
    _, lo, hi = _SCHEMA[key]
    return isinstance(lo, int) and isinstance(hi, int)


# the fields are the schema's keys, typed by their bounds: nothing is listed twice
_Fields = make_dataclass("_Fields", [(k, int if _is_int(k) else float) for k in _SCHEMA], frozen=True)


class Params(_Fields):
    # --- DAC laws: offset-binary so code 0 is one LSB, never zero current (a zero I_F would stall
    # the integrator and leave the output floating); see spec/rationale.md "fc range".
    def i_f(self, code: int) -> float:
        return self.i_unit_a * (_check_code(code, self.i_f_bits, "I_F") + 1)

    def i_z(self, code: int | None = None) -> float:
        code = self.i_z_code if code is None else code
        return self.i_unit_a * (_check_code(code, self.i_z_bits, "I_Z") + 1)

    def fc_law_hz(self, code: int) -> float:
        """The cutoff the design states for an I_F code: fc_lsb_hz per unit of the DAC's law, so it follows the
        DAC (today offset-binary: fc_lsb_hz * (code + 1)). fc_step is every code's fc against it."""
        return self.fc_lsb_hz * self.i_f(code) / self.i_unit_a

    def code_nearest_fc(self, fc_hz: float) -> int:
        """The I_F code whose fc on the design's law is nearest fc_hz (the spec's "1 kHz setting")."""
        return min(self.i_f_codes, key=lambda k: (abs(self.fc_law_hz(k) - fc_hz), k))

    @property
    def c_int_f(self) -> float:
        """Integrating capacitance of the MIM array (combined-library law, "SKY130 toolchain facts for the log-domain filter", §3)."""
        return MIM_F_PER_UM2 * (self.mim_w_um + 0.15) ** 2 * self.mim_m

    @property
    def i_ref_a(self) -> float:
        return self.i_unit_a * self.ref_units

    def i_ref_at(self, temp_c: float) -> float:
        """I_REF at the pin at temp_c (PTAT, i_ref_a at 27 C). Every bench drives the pin with it, and the design's
        identity (spice.design_id) holds it at the spec's temperatures."""
        return self.i_ref_a * (temp_c + 273.15) / T_NOM_K

    @property
    def i_x_a(self) -> float:
        return self.i_unit_a * self.i_x_units

    def n_at(self, i_d: float) -> float:
        """Effective slope factor Id/(gm*U_T) of the loop nfet at drain current i_d (EKV)."""
        a = math.sqrt(i_d / self.i_spec_a)
        return self.n_wi * a / -math.expm1(-a)

    @property
    def n_loop(self) -> float:
        """n at the sinh/cosh loop's quiescent current I_Z: sets V_T = n*U_T of the cutoff law."""
        return self.n_at(self.i_z())

    @property
    def i_f_codes(self) -> range:
        return range(2 ** self.i_f_bits)

    @property
    def i_z_codes(self) -> range:
        return range(2 ** self.i_z_bits)

    def values(self) -> dict:
        """Every value of the parameter file, by key (the file's order)."""
        return {k: getattr(self, k) for k in _SCHEMA}

    def replace(self, **kw) -> "Params":
        d = self.values()
        d.update(kw)
        return _validated(d, "<replace>")


def _check_code(code, bits: int, name: str) -> int:
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"{name} DAC code must be an integer, got {code!r}")
    code = int(code)
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"{name} DAC code {code} is out of range 0..{2 ** bits - 1} ({bits} bits)")
    return code


def _validated(flat: dict, where: str) -> Params:
    out = {}
    for key, (section, lo, hi) in _SCHEMA.items():
        if key not in flat:
            raise ParamError(f"{where}: missing [{section}] {key}")
        val = flat[key]
        want_int = _is_int(key)
        if want_int and (isinstance(val, bool) or not isinstance(val, int)):
            raise ParamError(f"{where}: [{section}] {key} must be an integer, got {val!r}")
        if not want_int and (isinstance(val, bool) or not isinstance(val, (int, float))):
            raise ParamError(f"{where}: [{section}] {key} must be a number, got {val!r}")
        if not lo <= val <= hi:
            raise ParamError(f"{where}: [{section}] {key} = {val} is outside its range [{lo}, {hi}]")
        out[key] = float(val) if not want_int else int(val)
    unknown = set(flat) - set(_SCHEMA)
    if unknown:
        raise ParamError(f"{where}: unknown parameter(s) {sorted(unknown)}")
    p = Params(**out)
    _check_code(p.i_z_code, p.i_z_bits, "I_Z")
    return p


_VALUE_LINE = re.compile(r"^(?P<key>[a-z_0-9]+)(?P<eq>\s*=\s*)(?P<val>[^#\n]*?)(?P<tail>\s*(#.*)?)$")


def _toml_value(v) -> str:
    return str(v) if isinstance(v, int) else repr(float(v))


def dumps(p: Params, template: str | Path | None = None) -> str:
    """The parameter file's text with p's values: every `key = value` line of the template (default: the
    committed file) gets p's value, so its sections and comments stay. Round-trips through load()."""
    text = Path(template or PARAMS_FILE).read_text()
    seen, out = set(), []
    for ln in text.splitlines():
        m = _VALUE_LINE.match(ln)
        if m and m.group("key") in _SCHEMA:
            key = m.group("key")
            seen.add(key)
            ln = f"{key}{m.group('eq')}{_toml_value(getattr(p, key))}{m.group('tail')}"
        out.append(ln)
    missing = set(_SCHEMA) - seen
    if missing:
        raise ParamError(f"{template or PARAMS_FILE}: no line for {sorted(missing)} to write into")
    return "\n".join(out) + "\n"


def dump(p: Params, path: str | Path, template: str | Path | None = None) -> Path:
    """Write p as a parameter file (written whole to a temporary name, then renamed: never half-written)."""
    path = Path(path)
    text = dumps(p, template)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    if _validated_text(text, str(path)) != p:
        tmp.unlink()
        raise ParamError(f"{path}: the written file does not load back to the same parameters")
    tmp.replace(path)
    return path


def _validated_text(text: str, where: str) -> Params:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise ParamError(f"{where}: malformed TOML: {exc}") from None
    flat = {}
    for section, body in data.items():
        if not isinstance(body, dict):
            raise ParamError(f"{where}: top-level key {section!r} is not a [section]")
        for k, v in body.items():
            if k in _SCHEMA and _SCHEMA[k][0] != section:
                raise ParamError(f"{where}: {k} belongs in [{_SCHEMA[k][0]}], found in [{section}]")
            flat[k] = v
    return _validated(flat, where)


def load(path: str | Path | None = None) -> Params:
    path = Path(path) if path else PARAMS_FILE
    if not path.is_file():
        raise ParamError(f"parameter file not found: {path}")
    return _validated_text(path.read_text(), str(path))
