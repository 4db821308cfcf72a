import math


def log_bisect(g, lo, hi, iters=200):
    """The frequency in [lo, hi] where g changes sign, by bisection in
    log-frequency (g(lo) and g(hi) of opposite signs)."""
    a, b = lo, hi
    for _ in range(iters):
        c = math.sqrt(a * b)
        if (g(a) > 0) == (g(c) > 0):
            a = c
        else:
            b = c
    return math.sqrt(a * b)
