"""Numbers in SPICE notation with their scale letters."""

import re


def format_number(value):
    return f"{value:.6g}"


# scale letters of a SPICE number
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?"


def spice_number(text, unit=""):
    """The value of a SPICE number with its scale letter, and the unit letter after it where one is given."""
    match = re.fullmatch(NUMBER + (f"(?:{unit})?" if unit else ""), text, re.I)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
