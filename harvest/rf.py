"""RF source quantities shared by the search and the tuning."""

import math

F_RF = 868e6
PERIOD = 1.0 / F_RF
STEPS_PER_PERIOD = 40


def dbm_to_watts(p_dbm):
    return 1e-3 * 10.0 ** (p_dbm / 10.0)


def watts_to_dbm(p_watts):
    if p_watts <= 0:
        raise ValueError(f"power must be positive, got {p_watts}")
    return 10.0 * math.log10(p_watts / 1e-3)
