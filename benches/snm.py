"""Read static noise margin from the two half-cell curves that benches/snm.sp wrote.

snm_a.txt holds Q against forced QB (curve A, y = fA(x) with x = QB, y = Q);
snm_b.txt holds QB against forced Q (curve B, x = fB(y)). Both fall monotonically.
The largest square between the curves in a lobe touches A and B at opposite corners of
its diagonal, which runs at slope +1; along the line y = x + c its side is |xA - xB|.
The margin of a lobe is the largest side over its lines, and the cell's SNM is the smaller
lobe's. Prints snm_mv = ..., or exits non-zero if a file is missing or a curve is unread.
"""

import os
import sys


def curve(path):
    points = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            # wrdata writes (sweep, value) for each vector: u, v(x), u, v(out)
            points.append((float(words[1]), float(words[3])))
    if len(points) < 20:
        sys.exit(f"{path}: only {len(points)} points")
    return points


def interpolate(points, x):
    """Linear interpolation of a curve given as (input, output) pairs sorted by input."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def root(function, low, high):
    """Bisection on an increasing function; None where it has no sign change in [low, high]."""
    if function(low) > 0 or function(high) < 0:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    a = curve(os.path.join(folder, "snm_a.txt"))  # (QB, Q)
    b = curve(os.path.join(folder, "snm_b.txt"))  # (Q, QB)
    vdd = a[-1][0]
    lobes = {"upper": 0.0, "lower": 0.0}
    steps = 400
    for n in range(-steps, steps + 1):
        c = vdd * n / steps
        # curve A meets y = x + c where fA(x) - x - c = 0 (decreasing in x, so negate it)
        xa = root(lambda x: x + c - interpolate(a, x), 0.0, vdd)
        # curve B: x = fB(y) with y = x + c, so x - fB(x + c) = 0 (increasing in x)
        xb = root(lambda x: x - interpolate(b, x + c), 0.0, vdd)
        if xa is None or xb is None:
            continue
        lobe = "upper" if c > 0 else "lower"
        # inside the upper eye curve A lies right of curve B on the line, in the lower one left
        if (lobe == "upper" and xa <= xb) or (lobe == "lower" and xa >= xb):
            continue
        lobes[lobe] = max(lobes[lobe], abs(xa - xb))
    snm = min(lobes.values())
    print(f"snm_upper_mv = {lobes['upper'] * 1e3:.2f}")
    print(f"snm_lower_mv = {lobes['lower'] * 1e3:.2f}")
    print(f"snm_mv = {snm * 1e3:.2f}")


if __name__ == "__main__":
    main()
