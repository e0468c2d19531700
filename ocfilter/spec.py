"""The fixed specification (spec/ocfilter.yaml): load, validate, and judge a measured value."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

SPEC_FILE = Path(__file__).resolve().parents[1] / "spec" / "ocfilter.yaml"


class SpecError(ValueError):
    """The spec file is missing, malformed, or a figure is not defined in it."""


@dataclass(frozen=True)
class Figure:
    name: str
    description: str
    unit: str
    minimum: float | None
    typical: float | None
    maximum: float | None
    bench: str
    original: str | None = None  # the specification table's figure, printed beside the limit (None: a project line)
    project: str | None = None   # for a line the project adds: why it holds it
    over: tuple = ()             # the conditions it must hold over (corners, supply_v, temperature_c, monte_carlo)

    @property
    def origin(self) -> str:
        """What the judge prints beside the limit: the table's figure, or that the line is the project's."""
        return self.original if self.original is not None else "— (a line of the project)"

    def margin(self, value: float) -> float:
        """Distance to the nearest limit in the figure's unit: >= 0 passes, < 0 fails."""
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise SpecError(f"{self.name}: no measured value to judge")
        m = [value - self.minimum] if self.minimum is not None else []
        m += [self.maximum - value] if self.maximum is not None else []
        return min(m)

    @property
    def scale(self) -> float:
        """The largest magnitude of the limits: what a margin is divided by to compare figures."""
        return max(abs(x) for x in (self.minimum, self.maximum) if x is not None) or 1.0

    def passes(self, value: float) -> bool:
        return self.margin(value) >= 0

    def limit_text(self) -> str:
        if self.minimum is not None and self.maximum is not None:
            return f"{_g(self.minimum)} to {_g(self.maximum)} {self.unit}"
        if self.minimum is not None:
            return f">= {_g(self.minimum)} {self.unit}"
        return f"<= {_g(self.maximum)} {self.unit}"


def _g(x: float) -> str:
    return f"{x:.4g}"


def load(path: str | Path | None = None) -> tuple[dict, dict[str, Figure]]:
    """Return (conditions, {name: Figure})."""
    path = Path(path) if path else SPEC_FILE
    if not path.is_file():
        raise SpecError(f"spec file not found: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError) as exc:
        raise SpecError(f"{path}: unreadable: {exc}") from None
    except yaml.YAMLError as exc:
        raise SpecError(f"{path}: malformed YAML: {exc}") from None
    if not isinstance(data, dict) or "figures" not in data or "conditions" not in data:
        raise SpecError(f"{path}: needs top-level 'conditions' and 'figures'")
    if not isinstance(data["figures"], dict) or not data["figures"]:
        raise SpecError(f"{path}: 'figures' must be a mapping of at least one figure, got {data['figures']!r:.80}")
    if not isinstance(data["conditions"], dict):
        raise SpecError(f"{path}: 'conditions' must be a mapping, got {data['conditions']!r:.80}")
    figs = {}
    for name, body in data["figures"].items():
        try:
            lim = body["spec"]
            for gone in ("brief", "revised"):
                if gone in body:
                    raise SpecError(f"{path}: figure {name!r} has {gone!r}: the table's figure is `original:`, and a "
                                    f"limit of the table is never revised")
            over = (body.get("conditions") or {}).get("over", ())
            if not isinstance(over, (list, tuple)):
                raise SpecError(f"{path}: figure {name!r}: conditions.over must be a list, got {over!r}")
            fig = Figure(name, body["description"], body["unit"], lim.get("minimum"), lim.get("typical"),
                         lim.get("maximum"), body["bench"], body["original"], body.get("project"), tuple(over))
        except (KeyError, TypeError, AttributeError) as exc:
            raise SpecError(f"{path}: figure {name!r} lacks {exc}") from None
        for k in ("minimum", "typical", "maximum"):
            v = getattr(fig, k)
            if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)):
                raise SpecError(f"{path}: figure {name!r} {k} must be a finite number or null, got {v!r}")
        if fig.minimum is None and fig.maximum is None:
            raise SpecError(f"{path}: figure {name!r} has no limit")
        if fig.minimum is not None and fig.maximum is not None and fig.minimum > fig.maximum:
            raise SpecError(f"{path}: figure {name!r}: minimum {fig.minimum} above maximum {fig.maximum}")
        unknown = set(fig.over) - {"corners", "supply_v", "temperature_c", "monte_carlo"}
        if unknown:
            raise SpecError(f"{path}: figure {name!r} holds over unknown conditions {sorted(unknown)}")
        if fig.original is None:
            if not isinstance(fig.project, str) or not fig.project.strip():
                raise SpecError(f"{path}: figure {name!r} has no figure of the table (original: null) and no "
                                f"`project:` reason for the line")
        elif not isinstance(fig.original, str) or not fig.original.strip():
            raise SpecError(f"{path}: figure {name!r} needs the specification table's figure (original)")
        elif fig.project is not None:
            raise SpecError(f"{path}: figure {name!r} is a line of the table (original) and of the project at once")
        figs[name] = fig
    cond = data["conditions"]
    for key, allowed in (("corners", ("tt", "ss", "ff", "sf", "fs")), ("mim_corners", ("nom", "low", "high"))):
        vals = cond.get(key)
        if not isinstance(vals, list) or not vals or any(v not in allowed for v in vals):
            raise SpecError(f"{path}: conditions.{key} must be a list of {allowed}, got {vals!r}")
    fs = cond.get("fc_setting")
    if not isinstance(fs, dict) or set(fs) != {"fc_hz", "i_z_code"} or not isinstance(fs["fc_hz"], (int, float)) \
            or isinstance(fs["i_z_code"], bool) or not isinstance(fs["i_z_code"], int):
        raise SpecError(f"{path}: conditions.fc_setting must be {{fc_hz: <Hz>, i_z_code: <code>}} (the I_F code is "
                        f"derived from the design's cutoff law), got {fs!r}")
    return cond, figs


def setting(cond: dict, p) -> tuple[int, int]:
    """(I_F code, I_Z code) of the spec's "1 kHz setting": the I_F code whose fc is nearest fc_setting.fc_hz on
    the design's cutoff law (p.fc_law_hz), derived here and nowhere typed; the I_Z code as the spec gives it."""
    fs = cond["fc_setting"]
    return p.code_nearest_fc(float(fs["fc_hz"])), _iz(fs["i_z_code"], p)


def _iz(code: int, p) -> int:
    p.i_z(code)  # range check by name
    return int(code)
