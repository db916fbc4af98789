"""Read noise margin from the butterfly that benches/snm.sp writes."""

import math
import os
import sys

import numpy as np

FILE_NAME = "butterfly.txt"


def load(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected four finite columns (q, qb, qb, q), got shape {table.shape}")
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def lobes(q_forced, qb_out, qb_forced, q_out):
    """Largest square in each eye, in volts, as (q low, q high).

    The plane (q, qb) is turned by 45 degrees so that the diagonal of every
    axis-parallel square runs along the new vertical axis.  Both curves are then
    single-valued in the new abscissa, and the side of the largest square in an
    eye is the largest vertical gap between them divided by sqrt(2).  An eye that
    is missing gives zero.
    """
    root = math.sqrt(2.0)
    u_first = (q_forced - qb_out) / root
    v_first = (q_forced + qb_out) / root
    u_second = (q_out - qb_forced) / root
    v_second = (q_out + qb_forced) / root
    order_first = np.argsort(u_first)
    order_second = np.argsort(u_second)
    u_first, v_first = u_first[order_first], v_first[order_first]
    u_second, v_second = u_second[order_second], v_second[order_second]
    if np.any(np.diff(u_first) <= 0) or np.any(np.diff(u_second) <= 0):
        raise ValueError("an inverter curve is not monotonic")

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")
    u = np.linspace(low, high, 4001)
    gap = np.interp(u, u_second, v_second) - np.interp(u, u_first, v_first)

    # the eyes lie either side of the metastable point, where the gap crosses
    # zero rising; near the rails the curves meet again with small gaps of the
    # other sign, which belong to neither eye
    rising = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    if rising.size == 0:
        return 0.0, 0.0
    best = None
    for index in rising:
        first_eye = max(-gap[: index + 1].min(), 0.0) / root
        second_eye = max(gap[index + 1 :].max(), 0.0) / root
        if best is None or min(first_eye, second_eye) > min(best):
            best = (first_eye, second_eye)
    return best


def snm(path):
    return min(lobes(*load(path)))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, FILE_NAME)
    print(f"snm_mv = {1000.0 * snm(path):.2f}")


if __name__ == "__main__":
    main(sys.argv)
