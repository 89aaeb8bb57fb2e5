"""SPICE netlist text: logical lines and values."""
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BadNetlist(Exception):
    pass


def lines(text):
    """Logical lines, continuations joined, comments and blank lines dropped."""
    joined = []
    for raw in text.split("\n"):
        line = re.split(r"[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BadNetlist("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def number(text):
    """A SPICE value with its scale letter; a unit after it is ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise BadNetlist(f"'{text}' is not a value")
    return float(match[1]) * SCALES.get(match[2] or "", 1)
