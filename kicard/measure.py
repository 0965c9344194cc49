import numpy as np


class MeasureError(Exception):
    pass


class ConductanceError(MeasureError):
    pass


def threshold_cc(vgs, current, level):
    """Gate voltage at which |current| first rises through level, interpolated in log10 between the two points around it.

    vgs and current are on the polarity-normalised scale, so vgs rises towards strong inversion for both types."""
    vgs = np.asarray(vgs, dtype=float)
    magnitude = np.abs(np.asarray(current, dtype=float))
    if vgs.shape != magnitude.shape or vgs.size < 2:
        raise MeasureError("threshold needs two or more matching points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(magnitude)) and np.isfinite(level) and level > 0):
        raise MeasureError("threshold needs finite gate voltages and currents and a positive level")
    if np.any(np.diff(vgs) <= 0):
        raise MeasureError("threshold needs a rising gate sweep")
    above = magnitude >= level
    if not above.any():
        raise MeasureError(f"current never reaches {level:.3g} A")
    index = int(np.argmax(above))
    if index == 0:
        raise MeasureError(f"current is already above {level:.3g} A at the first gate voltage")
    if magnitude[index - 1] <= 0:
        raise MeasureError(f"current is zero at {vgs[index - 1]:g} V, just below {level:.3g} A, so the threshold "
                           "cannot be interpolated in log10")
    lower, upper = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = (np.log10(level) - lower) / (upper - lower)
    return float(vgs[index - 1] + share * (vgs[index] - vgs[index - 1]))


def transconductance(vgs, current):
    """Central-difference gm of |Id| at every inner point of a transfer sweep."""
    vgs = np.asarray(vgs, dtype=float)
    magnitude = np.abs(np.asarray(current, dtype=float))
    if vgs.shape != magnitude.shape or vgs.size < 3:
        raise MeasureError("transconductance needs three or more matching points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(magnitude))) or np.any(np.diff(vgs) <= 0):
        raise MeasureError("transconductance needs a rising gate sweep of finite values")
    return (magnitude[2:] - magnitude[:-2]) / (vgs[2:] - vgs[:-2])


def peak_transconductance(vgs, current):
    """Index into the sweep and value of the largest central-difference gm, away from the sweep's two ends."""
    gm = transconductance(vgs, current)
    at = int(np.argmax(gm))
    return at + 1, float(gm[at])


def cc_level(w_um, l_um, per_square=100e-9):
    return per_square * w_um / l_um


def output_resistance(vds, current, at):
    """dVds/dId at vds = at, from a straight line through the three sweep points nearest to it."""
    vds = np.asarray(vds, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vds.shape != current.shape or vds.size < 3:
        raise MeasureError("output resistance needs three or more matching points")
    nearest = np.sort(np.argsort(np.abs(vds - at))[:3])
    if np.max(np.abs(vds[nearest] - at)) > 2.5 * np.min(np.diff(np.sort(vds))):
        raise MeasureError(f"the sweep has no points around {at} V")
    slope = np.polyfit(vds[nearest], current[nearest], 1)[0]
    if slope <= 0:
        raise ConductanceError(f"output conductance at {at} V is not positive ({slope:.3g} S)")
    return float(1.0 / slope)


def relative_error(model, reference):
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    return (model - reference) / np.abs(reference)


def decade_error(model, reference):
    return np.log10(np.abs(np.asarray(model, dtype=float))) - np.log10(np.abs(np.asarray(reference, dtype=float)))


def worst(errors, *axes):
    """Index and value of the largest magnitude in errors; axes name the dimensions for the report."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no points to judge")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error value is not finite")
    flat = int(np.argmax(np.abs(errors)))
    index = np.unravel_index(flat, errors.shape)
    return float(errors[index]), tuple(int(i) for i in index)
