"""Parameters of model/vco.va from frequencies and amplitudes read on the transistor circuit."""

import numpy as np


class FitError(ValueError):
    pass


# TANK EQUATIONS
# The same equations as model/vco.va. The tank capacitance falls with vtune along a tanh and
# rises by one step a band code.

def varactor_shape(vtune, middle, width):
    return 0.5 * (1.0 - np.tanh((np.asarray(vtune, dtype=float) - middle) / width))


def capacitance(params, code, vtune):
    vtune = np.asarray(vtune, dtype=float)
    return (params["c_fixed"] + params["c_step"] * np.asarray(code, dtype=float)
            + params["c_span"] * varactor_shape(vtune, params["v_mid"], params["v_width"])
            + params.get("c_slope", 0.0) * vtune)


def frequency(params, code, vtune):
    return 1.0 / (2 * np.pi * np.sqrt(params["l_tank"] * capacitance(params, code, vtune)))


def amplitude(params, code, vtune):
    return params["amp0"] + params["amp_code"] * np.asarray(code, dtype=float) + params["amp_vtune"] * np.asarray(vtune, dtype=float)


# INPUT CHECKS

def _points(codes, vtunes, values, name):
    codes = np.asarray(codes, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    values = np.asarray(values, dtype=float)
    if not codes.ndim == vtunes.ndim == values.ndim == 1:
        raise FitError("codes, vtune values and readings must be one-dimensional")
    if not codes.size == vtunes.size == values.size:
        raise FitError(f"{codes.size} codes, {vtunes.size} vtune values and {values.size} {name} do not pair up")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(vtunes)) and np.all(np.isfinite(values))):
        raise FitError(f"the points hold a value that is not finite")
    if np.any(values <= 0):
        raise FitError(f"every {name} must be positive")
    return codes, vtunes, values


# TUNING CURVE
# For a given tanh centre and width the capacitance is linear in the other parameters, so the
# centre and width are searched on a grid, refined twice around the best, and the rest solved by
# least squares on the relative capacitance error at each node.

def _solve(codes, vtunes, target, middle, width, slope):
    columns = [np.ones_like(codes), codes, varactor_shape(vtunes, middle, width)]
    if slope:
        columns.append(vtunes)
    design = np.column_stack(columns) / target[:, None]
    solution, *_ = np.linalg.lstsq(design, np.ones_like(target), rcond=None)
    residual = design @ solution - 1.0
    return float(residual @ residual), solution


def fit_tuning(codes, vtunes, frequencies, inductance, slope=False):
    """l_tank, c_fixed, c_step, c_span, v_mid, v_width and c_slope from frequencies in Hz."""
    codes, vtunes, frequencies = _points(codes, vtunes, frequencies, "frequency")
    unknowns = 6 if slope else 5
    if np.unique(codes).size < 2:
        raise FitError("the band step needs at least two band codes")
    if np.unique(vtunes).size < 4:
        raise FitError("the tanh needs at least four vtune values")
    if codes.size <= unknowns:
        raise FitError(f"{codes.size} points cannot fit {unknowns} parameters")
    if not inductance > 0:
        raise FitError("the inductance must be positive")

    target = 1.0 / ((2 * np.pi * frequencies) ** 2 * inductance)
    low, high = vtunes.min(), vtunes.max()
    span = high - low
    middles = np.linspace(low - 0.5 * span, high + 0.5 * span, 81)
    widths = np.geomspace(0.02 * span, 2.0 * span, 61)
    best = None
    for _ in range(3):
        for middle in middles:
            for width in widths:
                cost, solution = _solve(codes, vtunes, target, middle, width, slope)
                if best is None or cost < best[0]:
                    best = (cost, middle, width, solution)
        _, middle, width, _ = best
        step_m = middles[1] - middles[0]
        ratio = widths[1] / widths[0]
        middles = np.linspace(middle - 2 * step_m, middle + 2 * step_m, 41)
        widths = np.geomspace(width / ratio ** 2, width * ratio ** 2, 41)

    _, middle, width, solution = best
    params = {
        "l_tank": float(inductance),
        "c_fixed": float(solution[0]),
        "c_step": float(solution[1]),
        "c_span": float(solution[2]),
        "v_mid": float(middle),
        "v_width": float(width),
        "c_slope": float(solution[3]) if slope else 0.0,
    }
    if not np.all(capacitance(params, codes, vtunes) > 0):
        raise FitError("the fitted tank capacitance is not positive at every point")
    return params


def fit_amplitude(codes, vtunes, amplitudes):
    """amp0, amp_code and amp_vtune of a plane through the amplitudes in V."""
    codes, vtunes, amplitudes = _points(codes, vtunes, amplitudes, "amplitude")
    design = np.column_stack([np.ones_like(codes), codes, vtunes])
    if codes.size < 4 or np.linalg.matrix_rank(design) < 3:
        raise FitError("the amplitude plane needs points off one line")
    solution, *_ = np.linalg.lstsq(design, amplitudes, rcond=None)
    return {"amp0": float(solution[0]), "amp_code": float(solution[1]), "amp_vtune": float(solution[2])}


def relative_errors(predicted, measured):
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or measured.size == 0:
        raise FitError("predicted and measured values do not pair up")
    if not (np.all(np.isfinite(predicted)) and np.all(measured > 0)):
        raise FitError("a predicted value is not finite or a measured value is not positive")
    return (predicted - measured) / measured
