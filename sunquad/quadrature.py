# ============================================================================
# quadrature.py   I/Q error and duty cycle of the four outputs
# ============================================================================

from typing import NamedTuple

import numpy as np

from sunquad.measure import MeasurementError, duty_cycles, iq_phase_errors

PAIRS   = (("out_i_p", "out_q_p"), ("out_i_n", "out_q_n"))
OUTPUTS = ("out_i_p", "out_q_p", "out_i_n", "out_q_n")


class Quadrature(NamedTuple):
    iq_error_deg:   float
    iq_worst_pair:  str
    duty_min_pct:   float
    duty_min_node:  str
    duty_max_pct:   float
    duty_max_node:  str
    cycles:         int


# ----------------------------------------------------------------------------
# One record
# ----------------------------------------------------------------------------

def quadrature(t, outputs, level, *, start=None, stop=None):
    """Worst I/Q error and duty extremes of the four outputs in the window.

    outputs maps each name of OUTPUTS to its trace. The I/Q error is the
    deviation of Q's lag behind I from 90 deg in every I cycle, for the pair
    (out_i_p, out_q_p) and the pair (out_i_n, out_q_n); the largest in size
    is returned with its sign (positive means Q lags by more than 90 deg).
    A pair in the wrong order reads near 180 deg. The duty cycles are those of
    every whole cycle of every output.
    """
    if not hasattr(outputs, "keys"):
        raise MeasurementError("outputs must map each output name to its trace")
    missing = [name for name in OUTPUTS if name not in outputs]
    if missing:
        raise MeasurementError(f"no trace for {', '.join(missing)}")

    worst, worst_pair, cycles = None, "", None
    for name_i, name_q in PAIRS:
        errors = iq_phase_errors(t, outputs[name_i], outputs[name_q], level,
                                 start=start, stop=stop)
        if len(errors) == 0:
            raise MeasurementError(f"no whole {name_i} cycle in the window")
        cycles = len(errors) if cycles is None else min(cycles, len(errors))
        pick = float(errors[np.argmax(np.abs(errors))])
        if worst is None or abs(pick) > abs(worst):
            worst, worst_pair = pick, f"{name_i}/{name_q}"

    lowest, highest = None, None
    for name in OUTPUTS:
        duties = duty_cycles(t, outputs[name], level, start=start, stop=stop)
        if lowest is None or duties.min() < lowest[0]:
            lowest = (float(duties.min()), name)
        if highest is None or duties.max() > highest[0]:
            highest = (float(duties.max()), name)

    return Quadrature(worst, worst_pair, lowest[0], lowest[1], highest[0], highest[1],
                      int(cycles))


def pair_means(t, outputs, level, *, start=None, stop=None):
    """Mean I/Q error of each pair over the window, keyed "I/Q" as in PAIRS.

    Taken stage by stage along a clock path, the differences between stages
    give each stage's share of the error at the outputs.
    """
    if not hasattr(outputs, "keys"):
        raise MeasurementError("outputs must map each output name to its trace")
    means = {}
    for name_i, name_q in PAIRS:
        for name in (name_i, name_q):
            if name not in outputs:
                raise MeasurementError(f"no trace for {name}")
        errors = iq_phase_errors(t, outputs[name_i], outputs[name_q], level,
                                 start=start, stop=stop)
        means[f"{name_i}/{name_q}"] = float(np.mean(errors))
    return means


# ----------------------------------------------------------------------------
# Worst over records
# ----------------------------------------------------------------------------

def worst_of(results):
    """One Quadrature holding the worst of each figure over several records."""
    results = list(results)
    if not results:
        raise MeasurementError("no quadrature result to combine")
    for result in results:
        if not isinstance(result, Quadrature):
            raise MeasurementError(f"not a quadrature result: {result!r}")
    error = max(results, key=lambda result: abs(result.iq_error_deg))
    lowest = min(results, key=lambda result: result.duty_min_pct)
    highest = max(results, key=lambda result: result.duty_max_pct)
    return Quadrature(error.iq_error_deg, error.iq_worst_pair,
                      lowest.duty_min_pct, lowest.duty_min_node,
                      highest.duty_max_pct, highest.duty_max_node,
                      min(result.cycles for result in results))
