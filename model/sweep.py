# Reading operating points from DC sweeps

import numpy as np


class SweepError(ValueError):
    pass


def crossing(x, y, target, what):
    """The x where y first passes target, by linear interpolation between the two points around it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    side = np.sign(y - target)
    changes = np.nonzero(side[:-1] * side[1:] <= 0)[0]
    if len(changes) == 0:
        raise SweepError(f"{what}: {target:.6g} lies outside the swept {y.min():.6g} to {y.max():.6g}")
    k = changes[0]
    if y[k + 1] == y[k]:
        return float(x[k])
    return float(x[k] + (target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def value_at(x, y, at, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not x.min() <= at <= x.max():
        raise SweepError(f"{what}: {at:.6g} lies outside the swept {x.min():.6g} to {x.max():.6g}")
    order = np.argsort(x)
    return float(np.interp(at, x[order], y[order]))


def slope_at(x, y, at, half_width, what):
    """dy/dx at x = at, from the straight-line fit of the points within half_width of it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    near = np.abs(x - at) <= half_width * (1 + 1e-9)
    if near.sum() < 3:
        raise SweepError(f"{what}: fewer than 3 swept points within {half_width:g} of {at:.6g}")
    return float(np.polyfit(x[near], y[near], 1)[0])
