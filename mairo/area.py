"""Device area of the project's subcircuits, for an estimate of a block's drawn area."""

import re
from pathlib import Path

SUFFIX = {"meg": "e6", "f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "g": "e9"}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkg])?(?![\w.])", re.I)

# footprint of a device beyond its own size (um): diffusion ends and contacts, resistor heads,
# capacitor plate margins
MARGIN = {"sg13_hv_nmos": (1.0, 1.2), "sg13_hv_pmos": (1.0, 1.2), "rhigh": (0.8, 1.8), "cap_cmim": (1.2, 1.2)}


class AreaError(ValueError):
    pass


def value(text, scope):
    """A SPICE number or {expression} in SI units, with the parameters in scope."""
    expression = text.strip().strip("{}").strip("'")
    expression = NUMBER.sub(lambda m: m[1] + (m[2] or "") + SUFFIX.get((m[3] or "").lower(), ""), expression)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(scope)))
    except Exception as error:
        raise AreaError(f"can't evaluate {text!r}: {error}") from None


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def read(paths):
    """Subcircuits of the files: name to (default parameters, instances of (model, parameters))."""
    circuits, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            word = tokens[0].lower()
            if word == ".subckt":
                current = circuits.setdefault(tokens[1], (parameters(tokens[2:]), []))
            elif word == ".ends":
                current = None
            elif current is not None and word.startswith("x"):
                model = [token for token in tokens[1:] if "=" not in token][-1]
                current[1].append((model, parameters(tokens[1:])))
    return circuits


def footprint(circuits, top, given=None):
    """Device footprint of top and everything below it, in um², by kind of device."""
    if top not in circuits:
        raise AreaError(f"no subcircuit {top}")
    defaults, instances = circuits[top]
    scope = {name: value(text, {}) for name, text in defaults.items()}
    scope.update(given or {})
    total = {}
    for model, settings in instances:
        if model in MARGIN:
            width = value(settings["w"], scope) * 1e6
            length = value(settings["l"], scope) * 1e6
            extra = MARGIN[model]
            fingers = value(settings.get("ng", "1"), scope)
            area = (width + extra[0] * fingers) * (length + extra[1]) if model.startswith("sg13") else \
                (width + extra[0]) * (length + extra[1])
            total[model] = total.get(model, 0.0) + area
        elif model in circuits:
            inner = {name: value(text, scope) for name, text in settings.items()}
            for kind, area in footprint(circuits, model, inner).items():
                total[kind] = total.get(kind, 0.0) + area
        else:
            raise AreaError(f"{top} instantiates {model}, which is neither a device nor a subcircuit")
    return total
