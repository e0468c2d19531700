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
    brief: str = ""              # the user's original figure, printed beside the limit
    revised: str | None = None   # the revision of the limit and its reason, if it was revised
    over: tuple = ()             # the conditions it must hold over (corners, supply_v, temperature_c, monte_carlo)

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
    except yaml.YAMLError as exc:
        raise SpecError(f"{path}: malformed YAML: {exc}") from None
    if not isinstance(data, dict) or "figures" not in data or "conditions" not in data:
        raise SpecError(f"{path}: needs top-level 'conditions' and 'figures'")
    figs = {}
    for name, body in data["figures"].items():
        try:
            lim = body["spec"]
            fig = Figure(name, body["description"], body["unit"], lim.get("minimum"), lim.get("typical"),
                         lim.get("maximum"), body["bench"], body["brief"], body.get("revised"),
                         tuple((body.get("conditions") or {}).get("over", ())))
        except (KeyError, TypeError, AttributeError) as exc:
            raise SpecError(f"{path}: figure {name!r} lacks {exc}") from None
        for k in ("minimum", "typical", "maximum"):
            v = getattr(fig, k)
            if v is not None and not isinstance(v, (int, float)):
                raise SpecError(f"{path}: figure {name!r} {k} must be a number or null, got {v!r}")
        if fig.minimum is None and fig.maximum is None:
            raise SpecError(f"{path}: figure {name!r} has no limit")
        unknown = set(fig.over) - {"corners", "supply_v", "temperature_c", "monte_carlo"}
        if unknown:
            raise SpecError(f"{path}: figure {name!r} holds over unknown conditions {sorted(unknown)}")
        if not isinstance(fig.brief, str) or not fig.brief.strip():
            raise SpecError(f"{path}: figure {name!r} needs the user's original figure (brief)")
        figs[name] = fig
    cond = data["conditions"]
    for key, allowed in (("corners", ("tt", "ss", "ff", "sf", "fs")), ("mim_corners", ("nom", "low", "high"))):
        vals = cond.get(key)
        if not isinstance(vals, list) or not vals or any(v not in allowed for v in vals):
            raise SpecError(f"{path}: conditions.{key} must be a list of {allowed}, got {vals!r}")
    return cond, figs
