import math

from .errors import MeasurementError

RANKS = {"max": lambda value: value, "min": lambda value: -value, "abs": abs}


def worst(results, sense):
    if sense not in RANKS:
        raise MeasurementError(f"unknown sense '{sense}', expected one of {', '.join(RANKS)}")
    pairs = list(results.items()) if hasattr(results, "items") else list(results)
    if not pairs:
        raise MeasurementError("no corner results to pick from")
    for corner, value in pairs:
        if not math.isfinite(value):
            raise MeasurementError(f"corner {corner} has no finite result ({value})")

    rank = RANKS[sense]
    corner, value = max(pairs, key=lambda pair: rank(pair[1]))
    return value, corner
