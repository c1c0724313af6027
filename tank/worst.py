import math
from collections.abc import Mapping

DIRECTIONS = ("max", "min")


def worst(figures, direction):
    """The worst of a set of figures as (key, value).

    direction "max" means the largest value is the worst (phase noise in
    dBc/Hz, pushing), "min" the smallest (amplitude margin, Gm Rp). figures
    is a mapping such as corner to value, or a sequence, whose keys are then
    the indices.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    items = list(figures.items()) if isinstance(figures, Mapping) else list(enumerate(figures))
    if not items:
        raise ValueError("no figures to pick from")
    for key, value in items:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"figure {key!r} is {value!r}, not a finite number")

    pick = max if direction == "max" else min
    return pick(items, key=lambda item: item[1])
