import os
import sys

# One BLAS thread, set before numpy loads. Starting the thread pool costs more
# CPU than the whole measurement, and it runs once for every sample.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

COS45 = np.sqrt(0.5)


class CurveError(Exception):
    pass


def read_butterfly(path):
    """Return u, v1 and v2 of a rotated butterfly as ngspice wrdata writes it.

    The file has three whitespace-separated columns in volts, one row for each
    point of the sweep: u, v1 and v2 (wrdata with wr_singlescale set). A first
    line of names, as wr_vecnames writes it, is skipped. The axes are those of
    the 45-degree rotation, u = (Q - QB)/sqrt(2) and v = (Q + QB)/sqrt(2).
    v1 is the curve QB = F1(Q) and v2 the mirrored curve Q = F2(QB), so v1 lies
    above v2 in the lobe at negative u and below it in the lobe at positive u.
    """
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CurveError("not a text file") from None

    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if not rows:
        raise CurveError("no curve points")
    if any(len(row) != 3 for row in rows):
        raise CurveError("expected three columns (u, v1, v2) on every line")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise CurveError("a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise CurveError("a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError("u does not rise from row to row")
    return table[:, 0], table[:, 1], table[:, 2]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def static_noise_margin(u, v1, v2):
    """Smaller lobe maximum of the rotated butterfly times cos 45, in volts.

    The method is that of Digital Integrated Circuits, Lecture 6: SRAM
    (Bar-Ilan University), section "Final SNM Calculation".
    """
    # The gap is taken with the sign each lobe has, not as |v1 - v2|. Beyond a
    # stable point the curves cross again with the other sign, and that tail
    # must never pass for a lobe of a cell that has lost one.
    gap = v1 - v2
    left = np.max(gap[u < 0], initial=-np.inf)
    right = np.max(-gap[u > 0], initial=-np.inf)
    if left <= 0 or right <= 0:
        raise CurveError("the curves do not give two lobes")
    return COS45 * min(left, right)


def main(paths):
    if not paths:
        print("usage: python3 -m buka.snm CURVEFILE...", file=sys.stderr)
        return 2

    margins = []
    for path in paths:
        try:
            margins.append(static_noise_margin(*read_butterfly(path)))
        except CurveError as error:
            print(f"buka.snm: {path}: {error}", file=sys.stderr)
            return 1

    print(f"snm_mv = {1000 * min(margins):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
