"""Worst of a set of figures"""

import math
import numbers


def worst(values, sense):
    """(label, value) of the worst figure: the smallest for "min", the largest for "max"."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise ValueError("no figures to compare")

    # Check every figure is a finite number
    for label, value in values.items():
        if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"figure {label!r} is missing or not a number ({value!r})")
        if not math.isfinite(value):
            raise ValueError(f"figure {label!r} is {value}")

    pick = min if sense == "min" else max
    label = pick(values, key=lambda key: values[key])
    return label, values[label]
