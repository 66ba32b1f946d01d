import math

import numpy as np

PERIOD = 15.625e-9
LADDER_STEPS = 7.5  # lad_top - lad_bot over dq
NOMINAL_K = 1.0  # C_int = 2 C_q


class IntegratorError(ValueError):
    pass


def impulse_response(deltas, codes, taps):
    """Least-squares fit of deltas[n] = drift + sum over m < taps of h[m] * codes[n - m], the codes
    before the record taken as zero. Returns h, the drift per period and the rms residual."""
    deltas = np.asarray(deltas, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if deltas.ndim != 1 or deltas.shape != codes.shape:
        raise IntegratorError("each period needs one code and one output change")
    if not np.all(np.isfinite(deltas)) or not np.all(np.isfinite(codes)):
        raise IntegratorError("a code or an output change is not finite")
    if taps < 1 or deltas.size < 2 * (taps + 1):
        raise IntegratorError(f"{deltas.size} periods are too few for {taps} taps")
    columns = [np.ones_like(deltas)]
    for m in range(taps):
        columns.append(np.concatenate([np.zeros(m), codes[:codes.size - m]]))
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise IntegratorError("the code sequence does not separate the taps from the drift")
    solution, *_ = np.linalg.lstsq(matrix, deltas, rcond=None)
    residual = deltas - matrix @ solution
    return solution[1:], float(solution[0]), float(np.sqrt(np.mean(residual ** 2)))


def step_gain(response, dq):
    """k from the fitted response of the differential integrator output to one main-DAC unit: the
    change over the two sampling edges that the unit's period straddles, in quantizer steps. A positive
    unit lowers the output, so a rising response means a swapped sign and fails."""
    response = np.asarray(response, dtype=float)
    if response.size < 2 or not np.all(np.isfinite(response)):
        raise IntegratorError("the step response needs two finite taps")
    if not dq > 0:
        raise IntegratorError(f"dq = {dq} is not positive")
    k = -float(response[0] + response[1]) / dq
    if not k > 0:
        raise IntegratorError("a positive unit does not lower the integrator output")
    return k, -float(np.sum(response)) / dq


def k_terms(k, unit_current, integrated_current, hold_volts, ladder_current, ladder_volts, follower_current,
            follower_volts, c_q, c_int, period=PERIOD):
    """k taken apart into ratios that are each 1 by design:
    k = capacitors * currents * resistors * integrator / (hold * v_to_i).
    ladder_volts is lad_top - lad_bot, ladder_current the mean of the ladder's top and bottom currents,
    follower_current and follower_volts the current and voltage of R_v."""
    values = {"k": k, "unit_current": unit_current, "integrated_current": integrated_current,
              "hold_volts": hold_volts, "ladder_current": ladder_current, "ladder_volts": ladder_volts,
              "follower_current": follower_current, "follower_volts": follower_volts, "c_q": c_q, "c_int": c_int}
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise IntegratorError(f"{name} = {value!r} is not a positive number")
    dq = ladder_volts / LADDER_STEPS
    r_segment = dq / (2 * ladder_current)
    r_follower = follower_volts / follower_current
    ideal = 2 * unit_current * period / (c_int * dq)
    return {
        "capacitors": 2 * c_q / c_int,
        "currents": 4 * unit_current / integrated_current,
        "resistors": r_follower / (8 * r_segment),
        "hold": hold_volts * c_q / (integrated_current * period),
        "v_to_i": ladder_current * r_follower / hold_volts,
        "integrator": k / ideal,
        "qref": ideal,
        "dq": dq,
        "r_segment": r_segment,
    }
