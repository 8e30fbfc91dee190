"""SPICE numbers"""

import re

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# A value, its scale suffix, and any unit letters after it (1uF)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")


def spice_number(word, error=ValueError):
    """The value of a SPICE number such as 5.795u, 2meg or 1e-3; raises error where word is not one."""
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise error(f"{word!r} is not a SPICE number")
    return float(match[1]) * SCALES.get(match[2], 1)
