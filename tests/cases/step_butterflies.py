from pathlib import Path

import numpy as np

VDD = 1.2
STEP = 0.01  # in Q and QB, so that every corner of a step VTC falls on a row


def step_curves(switch_q, switch_qb):
    """Rotated butterfly of two ideal step inverters.

    The first inverter drops QB from VDD to 0 as Q passes switch_q, the second
    drops Q as QB passes switch_qb. The lobes are then rectangles, and the
    largest square in each has the shorter side of its rectangle.
    """
    points = round(2 * VDD / STEP) + 1
    u = np.linspace(-VDD, VDD, points) / np.sqrt(2)

    corner_1 = (switch_q - VDD) / np.sqrt(2)
    v1 = np.where(u < corner_1, u + np.sqrt(2) * VDD,
                  np.where(u < switch_q / np.sqrt(2), -u + np.sqrt(2) * switch_q, u))
    corner_2 = (VDD - switch_qb) / np.sqrt(2)
    v2 = np.where(u < -switch_qb / np.sqrt(2), -u,
                  np.where(u < corner_2, u + np.sqrt(2) * switch_qb, -u + np.sqrt(2) * VDD))
    return u, v1, v2


def write(name, switch_q, switch_qb):
    u, v1, v2 = step_curves(switch_q, switch_qb)
    np.savetxt(Path(__file__).parent / name, np.column_stack([u, v1, v2]), fmt="%.10e",
               header="u v1 v2", comments="")


if __name__ == "__main__":
    write("step_symmetric.txt", 0.6, 0.6)        # SNM 600 mV, equal lobes
    write("step_left_smaller.txt", 0.4, 0.6)     # lobes 400 and 600 mV
    write("step_right_smaller.txt", 0.8, 0.6)    # lobes 600 and 400 mV
    write("step_stuck_low.txt", 0.0, 0.6)        # QB never high, no left lobe
