from dataclasses import dataclass
import math

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float          # pump current, A
    r: float            # filter zero resistor, ohm
    c1: float           # filter integrating capacitor, F
    c2: float           # every other capacitance on VCTRL, F
    kvco: float         # local oscillator gain at lock, Hz/V
    n: int              # feedback division
    fref: float         # reference frequency, Hz


def state_matrix(loop):
    """d/dt of (phase error in rad, C1 voltage, VCTRL), both voltages taken from the lock point.

    The pump gives icp * error / 2 pi on average, C1 charges through R, and the feedback phase
    advances at 2 pi kvco VCTRL / n, which the error loses.
    """
    return np.array([
        [0.0, 0.0, -2 * math.pi * loop.kvco / loop.n],
        [0.0, -1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1)],
        [loop.icp / (2 * math.pi * loop.c2), 1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2)],
    ])


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def error_response(loop, error0_s, vctrl0, step_s, steps):
    """Phase error at the detector, in seconds of the reference, from an initial error and VCTRL offset.

    error0_s is the feedback edge's lateness against the reference; vctrl0 is the control voltage's
    distance from the lock point, held on C1 and C2 alike, as after a preset.
    """
    period = 1 / loop.fref
    state = np.array([2 * math.pi * error0_s / period, vctrl0, vctrl0])
    stepper = expm(state_matrix(loop) * step_s)
    errors = np.empty(steps + 1)
    for index in range(steps + 1):
        errors[index] = state[0] * period / (2 * math.pi)
        state = stepper @ state
    return np.arange(steps + 1) * step_s, errors
